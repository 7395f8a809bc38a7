module top (a, y);
  input a;
  output y;
  pad_buffer u1 (.a(a), .y(y));
endmodule
