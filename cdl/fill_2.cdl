* fill_2: rails, nwell and implants across 2 sites, no devices
.SUBCKT fill_2 VGND VPWR
.ENDS
