// Well tap: ties the nwell to VPWR and the substrate to VGND.
`timescale 1ns / 1ps
`celldefine
module tap_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND
`endif
);
endmodule
`endcelldefine
