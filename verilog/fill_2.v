// Fill, 2 sites: rails, nwell and implants across its width, no devices.
`timescale 1ns / 1ps
`celldefine
module fill_2 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND
`endif
);
endmodule
`endcelldefine
