* isolo_1: X = A & SLEEP_B, an AND-type isolation clamp; a NAND2 with
* SLEEP_B on the nfet next to VGND, and an output inverter
.SUBCKT isolo_1 A SLEEP_B VGND VNB VPB VPWR X
* NAND2
XN1 nand A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 mid SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 nand A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 nand SLEEP_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* OUTPUT INVERTER
XN3 X nand VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 X nand VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS
