// Written by zoset verilog --liberty lib/zoset_tt_025C_1v80.lib --cells zs_nand3_8
`timescale 1ns / 1ps
`celldefine
module zs_nand3_8 (
`ifdef USE_POWER_PINS
    input  VGND,
    input  VNB,
    input  VPB,
    input  VPWR,
`endif
    input  A,
    input  B,
    input  C,
    output Y
);
    assign Y = ~(A & B & C);

    // Delays of the Liberty's fastest table entry (least transition and load), in ns
    specify
        (A => Y) = (0.0202, 0.0273);
        (B => Y) = (0.0276, 0.0357);
        (C => Y) = (0.0319, 0.0396);
    endspecify
endmodule
`endcelldefine
