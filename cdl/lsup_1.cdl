* lsup_1, a current-mirror shifter. MA pulls e down when A rises, and the
* mirror XPD, XPM1-3 copies that current into o through XPC until XPS
* opens; MB pulls o down into A when A falls, against only the mirror's
* subthreshold hold. e is pulled up through XPA1-2, weakened while A is
* high, and XPO; XPK lifts d with it so that the mirror stays off on the
* fall. While A is high and o is short of VPWR, XPR senses o as XPO does
* and the mirror XNM1, XNM2 pulls d down by XPR's current, so that the
* mirror refills o whether or not X switched; XNA1, XNA2 cut it while A
* is low.
.SUBCKT lsup_1 A VDDL VGND VNB VPB VPWR X
* INPUT STAGE, LVT
XMA1 e A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15
XMA2 e A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15
XMB o VDDL A VNB sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15
* MIRROR
XPD d d VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPM1 q d VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XPM2 q d VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XPM3 q d VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XPC o e q VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPS e X d VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* E PULL-UP, WEAKENED BY A
XPA1 h1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPA2 h A h1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPO e o h VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPK d X h VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* REFILL OF O WHILE A IS HIGH
XPR r o VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNM1 r r s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA1 s1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM2 d r s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2 s2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* OUTPUT
XN3 X e VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 X e VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS
