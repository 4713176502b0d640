// Written by zoset verilog --liberty lib/zoset_tt_025C_1v80.lib --cells zs_inv_1
`timescale 1ns / 1ps
`celldefine
module zs_inv_1 (
`ifdef USE_POWER_PINS
    input  VGND,
    input  VNB,
    input  VPB,
    input  VPWR,
`endif
    input  A,
    output Y
);
    assign Y = ~A;

    // Delays of the Liberty's fastest table entry (least transition and load), in ns
    specify
        (A => Y) = (0.0165, 0.0122);
    endspecify
endmodule
`endcelldefine
