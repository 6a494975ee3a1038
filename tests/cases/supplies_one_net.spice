* Two lsup_1 input stages and an inverter on one VGND and one VDDL net,
* written for tests/block.test in the form of Magic's flat ext2spice
X0 n1 VDDL a0 VSUBS sky130_fd_pr__nfet_01v8_lvt ad=0.119 pd=1.13 as=0.119 ps=1.13 w=0.85 l=0.15
X1 n2 VDDL a1 VSUBS sky130_fd_pr__nfet_01v8_lvt ad=0.119 pd=1.13 as=0.119 ps=1.13 w=0.85 l=0.15
X2 y a0 VGND VSUBS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.42 l=0.15
X3 y a0 VDDL w1 sky130_fd_pr__pfet_01v8
+ ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.64 l=0.15
