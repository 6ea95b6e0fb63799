(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "fa_sense")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "fa_sense")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a adder/A (0.000000:0.000000:0.000000))
    (INTERCONNECT adder/SUM sum (0.000000:0.000000:0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__fa_1")
  (INSTANCE adder)
  (DELAY
   (ABSOLUTE
    (COND B & ~CIN
     (IOPATH A SUM (0.204000:0.202000:0.206000) (0.213000:0.215000:0.211000)))
    (COND ~B & CIN
     (IOPATH A SUM (0.203000:0.205000:0.201000) (0.214000:0.212000:0.216000)))
    (COND B & CIN
     (IOPATH A SUM (0.103000:0.105000:0.101000) (0.112000:0.114000:0.110000)))
    (COND ~B & ~CIN
     (IOPATH A SUM (0.104000:0.102000:0.106000) (0.113000:0.111000:0.115000)))
    (IOPATH A COUT (0.301000:0.302000:0.303000) (0.311000:0.312000:0.313000))
    (COND ~A & CIN | A & ~CIN
     (IOPATH B SUM (0.221000:0.222000:0.223000) (0.231000:0.232000:0.233000)))
    (COND ~A & ~CIN | A & CIN
     (IOPATH B SUM (0.121000:0.122000:0.123000) (0.131000:0.132000:0.133000)))
   )
  )
 )
)
