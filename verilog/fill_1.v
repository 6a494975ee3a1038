// Fill, 1 site: rails, nwell and implants across its width, no devices.
`timescale 1ns / 1ps
`celldefine
module fill_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND
`endif
);
endmodule
`endcelldefine
