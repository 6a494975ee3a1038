* A device line cut short
X0 n1 VDDL a0 VSUBS sky130_fd_pr__nfet_01v8_lvt ad=0.119 pd=1.13 as=0.119 ps=1.13 w=0.85 l=0.15
X1 y a0
