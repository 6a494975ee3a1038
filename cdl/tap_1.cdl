* tap_1: well taps, ntap to VPWR and ptap to VGND
.SUBCKT tap_1 VGND VPWR
.ENDS
