// Written by zoset verilog --liberty lib/zoset_tt_025C_1v80.lib --cells zs_nand3_2
`timescale 1ns / 1ps
`celldefine
module zs_nand3_2 (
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
        (A => Y) = (0.0213, 0.0289);
        (B => Y) = (0.0288, 0.0373);
        (C => Y) = (0.0331, 0.0411);
    endspecify
endmodule
`endcelldefine
