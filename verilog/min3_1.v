// Three-input minority gate, the inverted carry of a mirrored adder.
`timescale 1ns / 1ps
`celldefine
module min3_1 (
    output Y,
    input  A,
    input  B,
    input  C
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    assign Y = ~((A & B) | (A & C) | (B & C));

endmodule
`endcelldefine
