* maj3_1: X = A&B | A&C | B&C, a min3 stage (node m) followed by an inverter
.SUBCKT maj3_1 A B C VGND VNB VPB VPWR X
* MIN3 STAGE, PULL-DOWN
XN1 nx A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 nx B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 m C nx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 m A nm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 nm B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* MIN3 STAGE, PULL-UP
XP1 pz A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 pz B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP3 m C pz VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP4 m A pm VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP5 pm B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* OUTPUT INVERTER
XN6 X m VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP6 X m VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS
