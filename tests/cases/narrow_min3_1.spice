* min3_1 with XN5 at W = 0.30 um, which the combined models do not bin
.subckt min3_1 A B C VGND VNB VPB VPWR Y
XN1 x A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 x B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y C x VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 Y A nm VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 nm B VGND VNB sky130_fd_pr__nfet_01v8 w=0.30 l=0.15
XP1 z A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 z B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP3 Y C z VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP4 Y A pm VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP5 pm B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
