* lsup_1: X = A, A referred to VDDL and X to VPWR; a cross-coupled
* low-to-high shifter whose input stage is two lvt nfets, M1 with its gate
* on VDDL and its source on A, M2 driven by A. n1's pull-up is cut by X, so
* that M1 pulls n1 down without a fight; n2's pull-up is a stack of four.
.SUBCKT lsup_1 A VDDL VGND VNB VPB VPWR X
* INPUT STAGE, LVT
XM1 n1 VDDL A VNB sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15
XM2a n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15
XM2b n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15
XM2c n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15
XM2d n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15
* N1 PULL-UP, CUT BY X
XP1a n1 n2 p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1b p1 n2 p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1c p2 X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* N2 PULL-UP, FOUR IN SERIES
XP2a n2 n1 q1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2b q1 n1 q2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2c q2 n1 q3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2d q3 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* OUTPUT INVERTER
XN3 X n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 X n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS
