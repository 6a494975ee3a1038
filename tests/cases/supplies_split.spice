* VGND of one row left on a net of its own (a tap's pin), and one lsup_1
* input stage whose gate is on a shifter's own VDDL pin
X0 n1 VDDL a0 VSUBS sky130_fd_pr__nfet_01v8_lvt ad=0.119 pd=1.13 as=0.119 ps=1.13 w=0.85 l=0.15
X1 n2 s_1_shifter.VDDL a1 VSUBS sky130_fd_pr__nfet_01v8_lvt ad=0.119 pd=1.13 as=0.119 ps=1.13 w=0.85 l=0.15
X2 y a0 VGND VSUBS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.42 l=0.15
X3 z a1 PHY_EDGE_ROW_3_Left_11.VGND VSUBS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.42 l=0.15
