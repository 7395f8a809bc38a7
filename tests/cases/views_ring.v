// Test case of check-views: rings/ring.v cut down to its three-state and bidirectional pads.
module ring (clk, reset_b, data, pad_tri, pad_bidir);
  input clk, reset_b, data;
  output pad_tri;
  inout pad_bidir;

  wire high;
  wire q_bidir, c2p_bidir, p2c_bidir, q_bidir_capture;
  wire q_enable, c2p_en_tri;

  sg13g2_tiehi tie (.L_HI(high));

  sg13g2_dfrbpq_1 launch_bidir (.CLK(clk), .D(data), .RESET_B(reset_b), .Q(q_bidir));
  sg13g2_buf_2 drive_bidir (.A(q_bidir), .X(c2p_bidir));
  sg13g2_IOPadInOut30mA bidir (.c2p(c2p_bidir), .c2p_en(high), .pad(pad_bidir), .p2c(p2c_bidir));
  sg13g2_dfrbpq_1 capture_bidir (.CLK(clk), .D(p2c_bidir), .RESET_B(reset_b), .Q(q_bidir_capture));

  sg13g2_dfrbpq_1 launch_enable (.CLK(clk), .D(data), .RESET_B(reset_b), .Q(q_enable));
  sg13g2_buf_2 drive_enable (.A(q_enable), .X(c2p_en_tri));
  sg13g2_IOPadTriOut16mA three (.c2p(high), .c2p_en(c2p_en_tri), .pad(pad_tri));
endmodule
