(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "ring")
 (DATE "Mon Dec 21 08:17:18 2026")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.080::1.080)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 125.000::125.000)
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
    (IOPATH c2p pad (2.735917::2.735925) (2.835421::2.835427))
    (IOPATH c2p_en pad (2.675133::2.675133) (2.301654::2.301654))
    (COND c2p_en == 1'b0
     (IOPATH pad p2c (0.092156::0.092390) (0.574658::0.575263)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE capture_bidir)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.282508::0.282508) (0.282189::0.282189))
    (IOPATH RESET_B Q () (0.389110::0.389110))
   )
  )
  (TIMINGCHECK
    (REMOVAL (posedge RESET_B) (posedge CLK) (-0.183848::-0.183848))
    (RECOVERY (posedge RESET_B) (posedge CLK) (0.218795::0.218795))
    (SETUP (posedge D) (posedge CLK) (0.174498::0.174644))
    (SETUP (negedge D) (posedge CLK) (0.195863::0.196044))
    (HOLD (posedge D) (posedge CLK) (-0.085729::-0.085858))
    (HOLD (negedge D) (posedge CLK) (-0.065687::-0.065847))
    (WIDTH (posedge CLK) (0.259697::0.259697))
    (WIDTH (negedge CLK) (0.318665::0.318665))
    (WIDTH (negedge RESET_B) (0.278460::0.278460))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_buf_2")
  (INSTANCE drive_bidir)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.166095::0.167180) (0.161969::0.162914))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_buf_2")
  (INSTANCE drive_enable)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.159239::0.160324) (0.157312::0.158256))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE launch_bidir)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.293130::0.294597) (0.291241::0.292478))
    (IOPATH RESET_B Q () (0.398129::0.399361))
   )
  )
  (TIMINGCHECK
    (REMOVAL (posedge RESET_B) (posedge CLK) (-0.183848::-0.183848))
    (RECOVERY (posedge RESET_B) (posedge CLK) (0.218795::0.218795))
    (SETUP (posedge D) (posedge CLK) (0.207647::0.207647))
    (SETUP (negedge D) (posedge CLK) (0.187488::0.187488))
    (HOLD (posedge D) (posedge CLK) (-0.115055::-0.115055))
    (HOLD (negedge D) (posedge CLK) (-0.058244::-0.058244))
    (WIDTH (posedge CLK) (0.259697::0.259697))
    (WIDTH (negedge CLK) (0.318665::0.318665))
    (WIDTH (negedge RESET_B) (0.278460::0.278460))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE launch_enable)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.293130::0.294597) (0.291241::0.292478))
    (IOPATH RESET_B Q () (0.398129::0.399361))
   )
  )
  (TIMINGCHECK
    (REMOVAL (posedge RESET_B) (posedge CLK) (-0.183848::-0.183848))
    (RECOVERY (posedge RESET_B) (posedge CLK) (0.218795::0.218795))
    (SETUP (posedge D) (posedge CLK) (0.207647::0.207647))
    (SETUP (negedge D) (posedge CLK) (0.187488::0.187488))
    (HOLD (posedge D) (posedge CLK) (-0.115055::-0.115055))
    (HOLD (negedge D) (posedge CLK) (-0.058244::-0.058244))
    (WIDTH (posedge CLK) (0.259697::0.259697))
    (WIDTH (negedge CLK) (0.318665::0.318665))
    (WIDTH (negedge RESET_B) (0.278460::0.278460))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_IOPadTriOut16mA")
  (INSTANCE three)
  (DELAY
   (ABSOLUTE
    (IOPATH c2p pad (2.643279::2.643279) (2.582598::2.582598))
    (IOPATH c2p_en pad (2.669036::2.669045) (2.426240::2.426249))
   )
  )
 )
)
