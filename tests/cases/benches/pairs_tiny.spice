* pairs_tiny test case for the terminal arithmetic of the pairs bench
.subckt pairs_tiny A A_N Z Z_N VGND VNB
X0 Z A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.1 ps=1.2 w=0.5 l=0.15
X1 Z_N A_N VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=0.3 as=0.1 ps=1.2 w=0.5 l=0.15 m=2
Cw0 A VGND 1e-16
Cw1 Z Z_N 2e-17
.ends pairs_tiny
