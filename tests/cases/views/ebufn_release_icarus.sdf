(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "cell_arcs")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.800:1.800:1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000:25.000:25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__ebufn_4")
  (INSTANCE driver)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.155000:0.156000:0.157000) (0.155000:0.156000:0.157000))
    (IOPATH TE_B Z (0.081000:0.082000:0.083000) (0.111000:0.112000:0.113000) (0.311000:0.312000:0.313000) (0.081000:0.082000:0.083000) (0.241000:0.242000:0.243000) (0.111000:0.112000:0.113000))
   )
  )
 )
)
