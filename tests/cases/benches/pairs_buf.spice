* zisabl_buf_1 test case for the pairs bench, with device terminals
.subckt zisabl_buf_1 A A_N CLK VGND VNB VPB VPWR Y Y_N
X0 sy CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15 ad=0.1898 pd=1.98 as=0.1898 ps=1.98
X1 sy_n CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15 ad=0.1898 pd=1.98 as=0.1898 ps=1.98
X2 sy sy_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15 ad=0.1898 pd=1.98 as=0.1898 ps=1.98
X3 sy_n sy VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15 ad=0.1898 pd=1.98 as=0.1898 ps=1.98
X4 sy sy_n dy VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
X5 sy_n sy dy_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
X6 dy VPWR dy_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
X7 f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
X8 VGND CLK f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
X9 Y sy VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15 ad=0.1898 pd=1.98 as=0.1898 ps=1.98
X10 Y sy VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
X11 Y_N sy_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.73 l=0.15 ad=0.1898 pd=1.98 as=0.1898 ps=1.98
X12 Y_N sy_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
X13 dy A f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
X14 f A_N dy_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
Cw0 A VGND 2e-16
Cw1 A_N VGND 1.5e-16
Cw2 A CLK 1e-16
Cw3 A_N CLK 1e-16
Cw4 A dy 2e-17
Cw5 A_N dy_n 2e-17
Cw6 Y VGND 3e-16
Cw7 Y_N VGND 3e-16
Cw8 Y sy 5e-17
Cw9 Y_N sy_n 5e-17
Cw10 sy CLK 4e-16
Cw11 sy_n CLK 3.5e-16
Cw12 sy sy_n 7e-16
Cw13 dy f 2e-16
Cw14 dy_n f 3e-16
Cw15 dy dy_n 7e-17
.ends zisabl_buf_1
