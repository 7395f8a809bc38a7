module pad_load (data, enable, pad, core);
  input data, enable;
  inout pad;
  output core;
  sg13g2_IOPadInOut30mA bidirectional (.c2p(data), .c2p_en(enable), .pad(pad), .p2c(core));
endmodule
