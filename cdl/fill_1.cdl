* fill_1: rails, nwell and implants across 1 site, no devices
.SUBCKT fill_1 VGND VPWR
.ENDS
