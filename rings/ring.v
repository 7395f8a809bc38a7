// A small pad ring: one pad of each kind, driven and read by sg13g2_stdcell flip-flops.
module ring (clk, reset_b, data, pad_out16, pad_out30, pad_tri, pad_bidir);
  input clk, reset_b, data;
  output pad_out16, pad_out30, pad_tri;
  inout pad_bidir;

  wire high;
  wire q_loop, c2p_loop, board, p2c_loop, d_loop, q_capture;
  wire q_heavy, c2p_heavy, board_heavy, p2c_heavy, d_heavy, q_heavy_capture;
  wire q_bidir, c2p_bidir, p2c_bidir, q_bidir_capture;
  wire q_enable, c2p_en_tri;
  wire q_out16, q_out30;

  sg13g2_tiehi tie (.L_HI(high));

  // loop-back: out through Out4mA, over the board net and back through IOPadIn
  sg13g2_dfrbpq_1 launch_loop (.CLK(clk), .D(data), .RESET_B(reset_b), .Q(q_loop));
  sg13g2_buf_2 drive_loop (.A(q_loop), .X(c2p_loop));
  sg13g2_IOPadOut4mA out4 (.c2p(c2p_loop), .pad(board));
  sg13g2_IOPadIn receiver (.pad(board), .p2c(p2c_loop));
  sg13g2_buf_1 receive_loop (.A(p2c_loop), .X(d_loop));
  sg13g2_dfrbpq_1 capture_loop (.CLK(clk), .D(d_loop), .RESET_B(reset_b), .Q(q_capture));

  // the same loop-back at Out4mA's largest board load, whose slow edge IOPadIn reads; the
  // SDF and OpenSTA cover it, check-paths does not time it yet (doc/paths.rst)
  sg13g2_dfrbpq_1 launch_heavy (.CLK(clk), .D(data), .RESET_B(reset_b), .Q(q_heavy));
  sg13g2_buf_2 drive_heavy (.A(q_heavy), .X(c2p_heavy));
  sg13g2_IOPadOut4mA out4_heavy (.c2p(c2p_heavy), .pad(board_heavy));
  sg13g2_IOPadIn receiver_heavy (.pad(board_heavy), .p2c(p2c_heavy));
  sg13g2_buf_1 receive_heavy (.A(p2c_heavy), .X(d_heavy));
  sg13g2_dfrbpq_1 capture_heavy (.CLK(clk), .D(d_heavy), .RESET_B(reset_b), .Q(q_heavy_capture));

  // bidirectional pad, always enabled; its receiver feeds a flop of its own
  sg13g2_dfrbpq_1 launch_bidir (.CLK(clk), .D(data), .RESET_B(reset_b), .Q(q_bidir));
  sg13g2_buf_2 drive_bidir (.A(q_bidir), .X(c2p_bidir));
  sg13g2_IOPadInOut30mA bidir (.c2p(c2p_bidir), .c2p_en(high), .pad(pad_bidir), .p2c(p2c_bidir));
  sg13g2_dfrbpq_1 capture_bidir (.CLK(clk), .D(p2c_bidir), .RESET_B(reset_b), .Q(q_bidir_capture));

  // three-state pad with its data held high, enabled by a flop
  sg13g2_dfrbpq_1 launch_enable (.CLK(clk), .D(data), .RESET_B(reset_b), .Q(q_enable));
  sg13g2_buf_2 drive_enable (.A(q_enable), .X(c2p_en_tri));
  sg13g2_IOPadTriOut16mA three (.c2p(high), .c2p_en(c2p_en_tri), .pad(pad_tri));

  // output pads straight from their flops
  sg13g2_dfrbpq_1 launch_out16 (.CLK(clk), .D(data), .RESET_B(reset_b), .Q(q_out16));
  sg13g2_IOPadOut16mA out16 (.c2p(q_out16), .pad(pad_out16));
  sg13g2_dfrbpq_1 launch_out30 (.CLK(clk), .D(data), .RESET_B(reset_b), .Q(q_out30));
  sg13g2_IOPadOut30mA out30 (.c2p(q_out30), .pad(pad_out30));
endmodule
