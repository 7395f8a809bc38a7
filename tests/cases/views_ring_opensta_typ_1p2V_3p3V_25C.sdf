(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "ring")
 (DATE "Mon Dec 21 08:17:17 2026")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.200::1.200)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "ring")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT clk launch_bidir/CLK (0.000000::0.000000))
    (INTERCONNECT clk capture_bidir/CLK (0.000000::0.000000))
    (INTERCONNECT clk launch_enable/CLK (0.000000::0.000000))
    (INTERCONNECT reset_b launch_bidir/RESET_B (0.000000::0.000000))
    (INTERCONNECT reset_b capture_bidir/RESET_B (0.000000::0.000000))
    (INTERCONNECT reset_b launch_enable/RESET_B (0.000000::0.000000))
    (INTERCONNECT data launch_bidir/D (0.000000::0.000000))
    (INTERCONNECT data launch_enable/D (0.000000::0.000000))
    (INTERCONNECT pad_bidir bidir/pad (0.000000::0.000000))
    (INTERCONNECT bidir/pad pad_bidir (0.000000::0.000000))
    (INTERCONNECT bidir/p2c capture_bidir/D (0.000000::0.000000))
    (INTERCONNECT drive_bidir/X bidir/c2p (0.000000::0.000000))
    (INTERCONNECT drive_enable/X three/c2p_en (0.000000::0.000000))
    (INTERCONNECT launch_bidir/Q drive_bidir/A (0.000000::0.000000))
    (INTERCONNECT launch_enable/Q drive_enable/A (0.000000::0.000000))
    (INTERCONNECT three/pad pad_tri (0.000000::0.000000))
    (INTERCONNECT tie/L_HI bidir/c2p_en (0.000000::0.000000))
    (INTERCONNECT tie/L_HI three/c2p (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_IOPadInOut30mA")
  (INSTANCE bidir)
  (DELAY
   (ABSOLUTE
    (IOPATH c2p pad (1.632395::1.632402) (1.499676::1.499683))
    (IOPATH c2p_en pad (1.588383::1.588383) (1.135857::1.135857))
    (COND c2p_en == 1'b0
     (IOPATH pad p2c (0.068423::0.068636) (0.359037::0.359434)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE capture_bidir)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.192026::0.192026) (0.190465::0.190465))
    (IOPATH RESET_B Q () (0.263723::0.263723))
   )
  )
  (TIMINGCHECK
    (REMOVAL (posedge RESET_B) (posedge CLK) (-0.114173::-0.114173))
    (RECOVERY (posedge RESET_B) (posedge CLK) (0.133321::0.133321))
    (SETUP (posedge D) (posedge CLK) (0.100398::0.100485))
    (SETUP (negedge D) (posedge CLK) (0.112256::0.112351))
    (HOLD (posedge D) (posedge CLK) (-0.049725::-0.049799))
    (HOLD (negedge D) (posedge CLK) (-0.035405::-0.035489))
    (WIDTH (posedge CLK) (0.216812::0.216812))
    (WIDTH (negedge CLK) (0.248976::0.248976))
    (WIDTH (negedge RESET_B) (0.232895::0.232895))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_buf_2")
  (INSTANCE drive_bidir)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.107547::0.108252) (0.104009::0.104549))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_buf_2")
  (INSTANCE drive_enable)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.102824::0.103527) (0.100967::0.101506))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE launch_bidir)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.199235::0.200336) (0.196321::0.197228))
    (IOPATH RESET_B Q () (0.269562::0.270467))
   )
  )
  (TIMINGCHECK
    (REMOVAL (posedge RESET_B) (posedge CLK) (-0.114173::-0.114173))
    (RECOVERY (posedge RESET_B) (posedge CLK) (0.133321::0.133321))
    (SETUP (posedge D) (posedge CLK) (0.126687::0.126687))
    (SETUP (negedge D) (posedge CLK) (0.121089::0.121089))
    (HOLD (posedge D) (posedge CLK) (-0.072118::-0.072118))
    (HOLD (negedge D) (posedge CLK) (-0.043200::-0.043200))
    (WIDTH (posedge CLK) (0.216812::0.216812))
    (WIDTH (negedge CLK) (0.248976::0.248976))
    (WIDTH (negedge RESET_B) (0.232895::0.232895))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE launch_enable)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.199235::0.200336) (0.196321::0.197228))
    (IOPATH RESET_B Q () (0.269562::0.270467))
   )
  )
  (TIMINGCHECK
    (REMOVAL (posedge RESET_B) (posedge CLK) (-0.114173::-0.114173))
    (RECOVERY (posedge RESET_B) (posedge CLK) (0.133321::0.133321))
    (SETUP (posedge D) (posedge CLK) (0.126687::0.126687))
    (SETUP (negedge D) (posedge CLK) (0.121089::0.121089))
    (HOLD (posedge D) (posedge CLK) (-0.072118::-0.072118))
    (HOLD (negedge D) (posedge CLK) (-0.043200::-0.043200))
    (WIDTH (posedge CLK) (0.216812::0.216812))
    (WIDTH (negedge CLK) (0.248976::0.248976))
    (WIDTH (negedge RESET_B) (0.232895::0.232895))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_IOPadTriOut16mA")
  (INSTANCE three)
  (DELAY
   (ABSOLUTE
    (IOPATH c2p pad (1.555893::1.555893) (1.334440::1.334440))
    (IOPATH c2p_en pad (1.573370::1.573380) (1.219394::1.219403))
   )
  )
 )
)
