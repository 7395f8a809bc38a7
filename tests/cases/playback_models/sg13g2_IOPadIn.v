// Test model for check-playback in the layout of the Verilog views, with made-up delays that all differ.
`timescale 1ns/1ps
`celldefine
module sg13g2_IOPadIn (iovdd, iovss, vdd, vss, pad, p2c);
    inout iovdd;
    inout iovss;
    inout vdd;
    inout vss;
    inout pad;
    output p2c;

    assign p2c = pad;

    specify
        specparam InCap$pad = 0.201466:0.207538:0.212290;
        specparam OutCap$p2c = 0.001802:0.001869:0.001960;
        specparam R_Ramp$pad$p2c = 2.0519:2.7980:3.8845;
        specparam F_Ramp$pad$p2c = 1.8106:2.4719:3.4557;
        (pad => p2c) = (0.188:0.259:0.377, 0.176:0.246:0.361);
    endspecify
endmodule
`endcelldefine
