* min3_1 cut short after its first devices
.subckt min3_1 A B C VGND VNB VPB VPWR Y
X0 VGND B x VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 x A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
