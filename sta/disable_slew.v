module disable_slew (data, enable, tri_pad, bidir_pad, core);
  input data, enable;
  output tri_pad;
  inout bidir_pad;
  output core;
  sg13g2_IOPadTriOut16mA three_state (.c2p(data), .c2p_en(enable), .pad(tri_pad));
  sg13g2_IOPadInOut30mA bidirectional (.c2p(data), .c2p_en(enable), .pad(bidir_pad), .p2c(core));
endmodule
