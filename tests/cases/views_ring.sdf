// Test case of check-views: the SDF writer's output for views_ring.v; its constraints give pad_bidir no input transition, so bidir's pad to p2c is read at 0 ns.
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "ring")
 (VENDOR "ilpadcorner")
 (PROGRAM "ilpadcorner.views.sdf")
 (VERSION "triads over fast_1p32V_3p6V_m40C typ_1p2V_3p3V_25C slow_1p08V_3p0V_125C, typical typ_1p2V_3p3V_25C")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sg13g2_IOPadInOut30mA")
  (INSTANCE bidir)
  (DELAY
   (ABSOLUTE
    (IOPATH c2p pad (1.1596:1.6324:2.7359) (0.9533:1.4997:2.8354))
    (IOPATH c2p_en pad (1.1231:1.5884:2.6751) (0.6696:1.1359:2.3017) (0.7776:1.0835:1.8828) (1.1231:1.5884:2.6751) (1.1194:1.6941:3.0722) (0.6696:1.1359:2.3017))
    (COND c2p_en == 1'b0 (IOPATH pad p2c (0.0553:0.0686:0.0924) (0.2173:0.3594:0.5753)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE capture_bidir)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.1342:0.1920:0.2825) (0.1342:0.1905:0.2822))
    (IOPATH RESET_B Q () (0.1851:0.2637:0.3891))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_buf_2")
  (INSTANCE drive_bidir)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.0740:0.1083:0.1672) (0.0718:0.1045:0.1629))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_buf_2")
  (INSTANCE drive_enable)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.0706:0.1035:0.1603) (0.0694:0.1015:0.1583))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE launch_bidir)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.1400:0.2003:0.2946) (0.1392:0.1972:0.2925))
    (IOPATH RESET_B Q () (0.1901:0.2705:0.3994))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE launch_enable)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.1400:0.2003:0.2946) (0.1392:0.1972:0.2925))
    (IOPATH RESET_B Q () (0.1901:0.2705:0.3994))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_IOPadTriOut16mA")
  (INSTANCE three)
  (DELAY
   (ABSOLUTE
    (IOPATH c2p pad (1.0940:1.5559:2.6433) (0.8314:1.3344:2.5826))
    (IOPATH c2p_en pad (1.1024:1.5734:2.6690) (0.7313:1.2194:2.4262) (0.6558:0.9443:1.7010) (1.1024:1.5734:2.6690) (0.7665:1.2184:2.3682) (0.7313:1.2194:2.4262))
   )
  )
 )
)
