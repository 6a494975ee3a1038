* lsup_1 before the glitch repair: after a low glitch of A too short for X
* to fall, o is refilled only by the mirror's subthreshold current, and
* VPWR feeds e through XPA1, XPA2 and XPO against MA1 and MA2 meanwhile.
.SUBCKT lsup_1 A VDDL VGND VNB VPB VPWR X
XMA1 e A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15
XMA2 e A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15
XMB o VDDL A VNB sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15
XPD d d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPM1 q d VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XPM2 q d VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XPM3 q d VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XPC o e q VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPS e X d VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPA1 h1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPA2 h A h1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPO e o h VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPK d X h VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN3 X e VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 X e VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS
