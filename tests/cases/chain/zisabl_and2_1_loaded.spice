* zisabl_and2_1 test case for the chain bench, with 0.5 fF added on B and 1 fF on Y
.subckt zisabl_and2_1 A A_N B B_N CLK VGND VNB VPB VPWR Y Y_N
X0 sy CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.73 l=0.15
X1 sy_n CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.73 l=0.15
X2 sy sy_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.73 l=0.15
X3 sy_n sy VPWR VPB sky130_fd_pr__pfet_01v8 w=0.73 l=0.15
X4 dy sy_n sy VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X5 sy_n sy dy_n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X6 dy_n VPWR dy VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X7 f CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X8 VGND CLK f VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X9 VPWR sy Y VPB sky130_fd_pr__pfet_01v8 w=0.73 l=0.15
X10 VGND sy Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X11 Y_N sy_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.73 l=0.15
X12 Y_N sy_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X13 n1 A f VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X14 f A_N n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X15 dy B n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X16 n1 B_N dy_n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X17 dy_n B n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X18 n2 B_N dy_n VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X19 dy VGND dy VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Cw0 A VNB 8e-17
Cw1 A_N VNB 8.4e-17
Cw2 A f 2.5e-17
Cw3 A_N f 4.3e-17
Cw4 A n1 3.4e-17
Cw5 A_N n2 2.4e-17
Cw6 B CLK 4e-16
Cw7 B_N CLK 1e-18
Cw8 B f 4.2e-16
Cw9 B_N f 1e-17
Cw10 B VGND 3.4e-17
Cw11 B_N VGND 2.1e-16
Cw12 B dy_n 5.8e-17
Cw13 B_N dy_n 2.85e-16
Cw14 B B_N 1.9e-17
Cw15 B n1 6.5e-17
Cw16 B_N n1 8.2e-17
Cw17 B VNB 1.74e-16
Cw18 B_N VNB 1.81e-16
Cw19 Y VGND 4.8e-17
Cw20 Y_N VGND 5.5e-17
Cw21 Y sy 6.7e-17
Cw22 Y_N sy_n 6.6e-17
Cw23 sy sy_n 5.34e-16
Cw24 sy CLK 3.7e-16
Cw25 sy_n CLK 3.13e-16
Cw26 dy dy_n 7.17e-16
Cw27 dy VGND 1.039e-15
Cw28 dy_n VGND 2.51e-16
Cw29 dy_n f 5.96e-16
Cw30 dy f 2.2e-17
Cw31 dy sy 6.7e-17
Cw32 dy_n sy_n 2.51e-16
Cw33 VGND VNB 2.0e-15
Cw34 CLK VPWR 7.5e-16
Cx0 B VGND 0.5f
Cx1 Y VGND 1f
.ends zisabl_and2_1
