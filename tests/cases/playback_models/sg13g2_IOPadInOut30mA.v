// Test model for check-playback in the layout of the Verilog views, with made-up delays that all differ.
`timescale 1ns/1ps
`celldefine
module sg13g2_IOPadInOut30mA (iovdd, iovss, vdd, vss, pad, c2p, c2p_en, p2c);
    inout iovdd;
    inout iovss;
    inout vdd;
    inout vss;
    inout pad;
    input c2p;
    input c2p_en;
    output p2c;

    assign pad = c2p_en ? c2p : 1'bz;
    assign p2c = pad;

    specify
        specparam InCap$c2p = 0.003901:0.004017:0.004188;
        specparam InCap$c2p_en = 0.004377:0.004502:0.004689;
        specparam InCap$pad = 0.228714:0.236120:0.241905;
        specparam OutCap$pad = 0.228714:0.236120:0.241905;
        specparam OutCap$p2c = 0.001873:0.001942:0.002036;
        specparam R_Ramp$c2p$pad = 0.1452:0.1963:0.2718;
        specparam F_Ramp$c2p$pad = 0.1247:0.1668:0.2290;
        specparam R_Ramp$c2p_en$pad = 0.1453:0.1965:0.2720;
        specparam F_Ramp$c2p_en$pad = 0.1249:0.1669:0.2288;
        specparam R_Ramp$pad$p2c = 2.1184:2.8906:4.0127;
        specparam F_Ramp$pad$p2c = 1.8833:2.5710:3.5941;
        if (c2p_en == 1'b1) (c2p => pad) = (1.017:1.488:2.196, 0.968:1.415:2.087);
        (c2p_en => pad) = (1.189:1.733:2.552, 1.146:1.679:2.473, 0.447:0.662:1.012, 1.189:1.733:2.552, 0.424:0.639:0.977, 1.146:1.679:2.473);
        if (c2p_en == 1'b0) (pad => p2c) = (0.193:0.268:0.391, 0.205:0.287:0.419);
    endspecify
endmodule
`endcelldefine
