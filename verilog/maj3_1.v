// Three-input majority gate, the voter of the datapath.
`timescale 1ns / 1ps
`celldefine
module maj3_1 (
    output X,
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

    assign X = (A & B) | (A & C) | (B & C);

endmodule
`endcelldefine
