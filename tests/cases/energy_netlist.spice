* two-input cell in the flat extracted form, with a continued port line
.subckt cell_two A A_N B
+ B_N CLK VGND VNB VPB VPWR Y Y_N
X0 sy_n sy VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.3 as=0.3 ps=2.28 w=0.73 l=0.15
X1 n1 A f VNB sky130_fd_pr__nfet_01v8_lvt ad=0.16 pd=1.19 as=0.16 ps=1.19 w=0.42 l=0.15
X2 dy B n1 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.06 pd=0.72 as=0.16 ps=1.19 w=0.42 l=0.15
X3 dy_n A_N f VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X4 dy sy_n sy VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X5 sy_n sy dy_n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X6 f CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X7 Y sy VPWR VPB sky130_fd_pr__pfet_01v8 w=0.73 l=0.15
X8 Y_N sy_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X9 dy_n B_N n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Cw0 A B 1.3e-17
Cw1 B n2 8.2e-17
.ends

.subckt cell_reset A A_N CLK VGND VNB VPB VPWR Y Y_N
X0 n1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 VPWR CLK n2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 n3 CLK VGND VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 n4 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 n5 CLK VPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
M5 n6 CLK VPWR VPB pmos_model w=0.42u l=0.15u
X6 dy A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X7 dy_n A_N n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends

.subckt cell_garbled A A_N CLK VGND VNB VPB VPWR Y Y_N
X0 dy A f VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
L1 dy f 1n
.ends

.subckt cell_open A A_N CLK VGND VNB VPB VPWR Y Y_N
X0 dy A f VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

