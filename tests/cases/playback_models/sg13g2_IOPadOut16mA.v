// Test model for check-playback in the layout of the Verilog views, with made-up delays that all differ.
`timescale 1ns/1ps
`celldefine
module sg13g2_IOPadOut16mA (iovdd, iovss, vdd, vss, pad, c2p);
    inout iovdd;
    inout iovss;
    inout vdd;
    inout vss;
    inout pad;
    input c2p;

    assign pad = c2p;

    specify
        specparam InCap$c2p = 0.003655:0.003790:0.003968;
        specparam OutCap$pad = 0.162307:0.168422:0.171980;
        specparam R_Ramp$c2p$pad = 0.1984:0.2677:0.3702;
        specparam F_Ramp$c2p$pad = 0.1712:0.2290:0.3135;
        (c2p => pad) = (1.112:1.634:2.405, 1.020:1.511:2.250);
    endspecify
endmodule
`endcelldefine
