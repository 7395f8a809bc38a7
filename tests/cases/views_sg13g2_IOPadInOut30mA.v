// Test case of check-views: sg13g2_IOPadInOut30mA as the views write it from the views_*.lib cases.
// Delays in ns at the reference points of views_set.toml, capacitances in pF, R_Ramp and F_Ramp in ns/pF.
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
        specparam InCap$c2p = 0.032810:0.033162:0.033592;
        specparam InCap$c2p_en = 0.030115:0.030486:0.030925;
        specparam InCap$pad = 0.229702:0.236014:0.241873;
        specparam OutCap$pad = 0.229511:0.235987:0.241602;
        specparam OutCap$p2c = 0.004012:0.004137:0.004298;
        specparam R_Ramp$c2p$pad = 0.2101:0.2840:0.3922;
        specparam F_Ramp$c2p$pad = 0.1805:0.2412:0.3301;
        specparam R_Ramp$c2p_en$pad = 0.2102:0.2841:0.3925;
        specparam F_Ramp$c2p_en$pad = 0.1806:0.2413:0.3300;
        specparam R_Ramp$pad$p2c = 1.3712:1.4420:1.5538;
        specparam F_Ramp$pad$p2c = 0.8804:0.9317:1.0052;
        if (c2p_en == 1'b1) (c2p => pad) = (0.912:1.634:2.405, 0.871:1.511:2.250);
        (c2p_en => pad) = (1.104:1.902:2.801, 1.052:1.844:2.719, 0.302:0.611:0.950, 1.104:1.902:2.801, 0.281:0.588:0.911, 1.052:1.844:2.719);
        if (c2p_en == 1'b0) (pad => p2c) = (0.061:0.080:0.132, 0.344:0.505:0.744);
    endspecify
endmodule
`endcelldefine
