(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "ring")
 (DATE "Mon Dec 21 08:17:17 2026")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.320::1.320)
 (PROCESS "1.000::1.000")
 (TEMPERATURE -40.000::-40.000)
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
    (IOPATH c2p pad (1.159613::1.159618) (0.953247::0.953255))
    (IOPATH c2p_en pad (1.123102::1.123102) (0.669615::0.669615))
    (COND c2p_en == 1'b0
     (IOPATH pad p2c (0.055157::0.055315) (0.217031::0.217256)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE capture_bidir)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.134191::0.134191) (0.134156::0.134156))
    (IOPATH RESET_B Q () (0.185113::0.185113))
   )
  )
  (TIMINGCHECK
    (REMOVAL (posedge RESET_B) (posedge CLK) (-0.076842::-0.076842))
    (RECOVERY (posedge RESET_B) (posedge CLK) (0.090384::0.090384))
    (SETUP (posedge D) (posedge CLK) (0.064707::0.064761))
    (SETUP (negedge D) (posedge CLK) (0.061043::0.061087))
    (HOLD (posedge D) (posedge CLK) (-0.033084::-0.033131))
    (HOLD (negedge D) (posedge CLK) (-0.015846::-0.015884))
    (WIDTH (posedge CLK) (0.192689::0.192689))
    (WIDTH (negedge CLK) (0.211452::0.211452))
    (WIDTH (negedge RESET_B) (0.203411::0.203411))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_buf_2")
  (INSTANCE drive_bidir)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.073568::0.073994) (0.071379::0.071764))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_buf_2")
  (INSTANCE drive_enable)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.070183::0.070607) (0.069058::0.069442))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE launch_bidir)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.139095::0.139957) (0.138357::0.139163))
    (IOPATH RESET_B Q () (0.189306::0.190110))
   )
  )
  (TIMINGCHECK
    (REMOVAL (posedge RESET_B) (posedge CLK) (-0.076842::-0.076842))
    (RECOVERY (posedge RESET_B) (posedge CLK) (0.090384::0.090384))
    (SETUP (posedge D) (posedge CLK) (0.086211::0.086211))
    (SETUP (negedge D) (posedge CLK) (0.075072::0.075072))
    (HOLD (posedge D) (posedge CLK) (-0.051610::-0.051610))
    (HOLD (negedge D) (posedge CLK) (-0.028025::-0.028025))
    (WIDTH (posedge CLK) (0.192689::0.192689))
    (WIDTH (negedge CLK) (0.211452::0.211452))
    (WIDTH (negedge RESET_B) (0.203411::0.203411))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE launch_enable)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.139095::0.139957) (0.138357::0.139163))
    (IOPATH RESET_B Q () (0.189306::0.190110))
   )
  )
  (TIMINGCHECK
    (REMOVAL (posedge RESET_B) (posedge CLK) (-0.076842::-0.076842))
    (RECOVERY (posedge RESET_B) (posedge CLK) (0.090384::0.090384))
    (SETUP (posedge D) (posedge CLK) (0.086211::0.086211))
    (SETUP (negedge D) (posedge CLK) (0.075072::0.075072))
    (HOLD (posedge D) (posedge CLK) (-0.051610::-0.051610))
    (HOLD (negedge D) (posedge CLK) (-0.028025::-0.028025))
    (WIDTH (posedge CLK) (0.192689::0.192689))
    (WIDTH (negedge CLK) (0.211452::0.211452))
    (WIDTH (negedge RESET_B) (0.203411::0.203411))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_IOPadTriOut16mA")
  (INSTANCE three)
  (DELAY
   (ABSOLUTE
    (IOPATH c2p pad (1.093989::1.093989) (0.831416::0.831416))
    (IOPATH c2p_en pad (1.102377::1.102384) (0.731326::0.731332))
   )
  )
 )
)
