(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "fa_sense")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.800:1.800:1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000:25.000:25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__fa_1")
  (INSTANCE adder)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge A) SUM (0.101000:0.102000:0.103000) (0.211000:0.212000:0.213000))
    (IOPATH (negedge A) SUM (0.201000:0.202000:0.203000) (0.111000:0.112000:0.113000))
    (IOPATH A COUT (0.301000:0.302000:0.303000) (0.311000:0.312000:0.313000))
   )
  )
 )
)
