// Written by zoset verilog --liberty lib/zoset_tt_025C_1v80.lib --cells zs_nand2_8
`timescale 1ns / 1ps
`celldefine
module zs_nand2_8 (
`ifdef USE_POWER_PINS
    input  VGND,
    input  VNB,
    input  VPB,
    input  VPWR,
`endif
    input  A,
    input  B,
    output Y
);
    assign Y = ~(A & B);

    // Delays of the Liberty's fastest table entry (least transition and load), in ns
    specify
        (A => Y) = (0.0171, 0.0182);
        (B => Y) = (0.0241, 0.0227);
    endspecify
endmodule
`endcelldefine
