(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "chain")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "chain")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT b u1/B (0.000000::0.000000))
    (INTERCONNECT n1 u2/A (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.090000::0.090000) (0.085000::0.085000))
    (IOPATH B Y (0.090000::0.090000) (0.085000::0.085000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE u2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.170000::0.170000) (0.070000::0.070000))
   )
  )
 )
)
