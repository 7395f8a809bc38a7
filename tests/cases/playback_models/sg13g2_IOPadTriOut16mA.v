// Test model for check-playback in the layout of the Verilog views, with made-up delays that all differ.
`timescale 1ns/1ps
`celldefine
module sg13g2_IOPadTriOut16mA (iovdd, iovss, vdd, vss, pad, c2p, c2p_en);
    inout iovdd;
    inout iovss;
    inout vdd;
    inout vss;
    inout pad;
    input c2p;
    input c2p_en;

    assign pad = c2p_en ? c2p : 1'bz;

    specify
        specparam InCap$c2p = 0.003812:0.003921:0.004105;
        specparam InCap$c2p_en = 0.004210:0.004338:0.004501;
        specparam OutCap$pad = 0.180512:0.186903:0.190254;
        specparam R_Ramp$c2p$pad = 0.2101:0.2840:0.3922;
        specparam F_Ramp$c2p$pad = 0.1805:0.2412:0.3301;
        specparam R_Ramp$c2p_en$pad = 0.2102:0.2841:0.3925;
        specparam F_Ramp$c2p_en$pad = 0.1806:0.2413:0.3300;
        if (c2p_en == 1'b1) (c2p => pad) = (1.131:1.652:2.421, 1.043:1.527:2.268);
        (c2p_en => pad) = (1.301:1.902:2.801, 1.250:1.844:2.719, 0.402:0.611:0.950, 1.301:1.902:2.801, 0.381:0.588:0.911, 1.250:1.844:2.719);
    endspecify
endmodule
`endcelldefine
