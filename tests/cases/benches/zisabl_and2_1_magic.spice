* zisabl_and2_1, extracted by Magic
.subckt zisabl_and2_1 A A_N B B_N CLK VGND VNB VPB VPWR Y Y_N
X0 VPWR sy_n sy VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2993 pd=2.28 as=0.20805 ps=1.3 w=0.73 l=0.15
X1 sy_n sy dy_n VNB sky130_fd_pr__nfet_01v8 ad=0.189 pd=1.74 as=0.1722 ps=1.66 w=0.42 l=0.15
X2 n2 B_N dy_n VNB sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.231 ps=1.94 w=0.42 l=0.15
X3 dy_n VPWR dy VNB sky130_fd_pr__nfet_01v8 ad=0.16275 pd=1.195 as=0.06405 ps=0.725 w=0.42 l=0.15
X4 VGND sy Y VNB sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.1722 ps=1.66 w=0.42 l=0.15
X5 sy_n sy VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.20805 pd=1.3 as=0.2993 ps=2.28 w=0.73 l=0.15
X6 n1 A f VNB sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.1617 ps=1.19 w=0.42 l=0.15
X7 f A_N n2 VNB sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.231 ps=1.94 w=0.42 l=0.15
X8 Y_N sy_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2993 pd=2.28 as=0.15695 ps=1.16 w=0.73 l=0.15
X9 Y_N sy_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1722 pd=1.66 as=0.1302 ps=1.46 w=0.42 l=0.15
X10 dy B n1 VNB sky130_fd_pr__nfet_01v8 ad=0.06405 pd=0.725 as=0.1617 ps=1.19 w=0.42 l=0.15
X11 n1 B_N dy_n VNB sky130_fd_pr__nfet_01v8 ad=0.1722 pd=1.66 as=0.16275 ps=1.195 w=0.42 l=0.15
X12 dy_n B n2 VNB sky130_fd_pr__nfet_01v8 ad=0.1722 pd=1.66 as=0.1617 ps=1.19 w=0.42 l=0.15
X13 dy sy_n sy VNB sky130_fd_pr__nfet_01v8 ad=0.1722 pd=1.66 as=0.189 ps=1.74 w=0.42 l=0.15
X14 sy CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.20805 pd=1.3 as=0.15695 ps=1.16 w=0.73 l=0.15
X15 f CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.2394 ps=1.98 w=0.42 l=0.15
X16 dy VGND dy VNB sky130_fd_pr__nfet_01v8 ad=0.1722 pd=1.66 as=0.6447 ps=6.43 w=0.42 l=0.15
X17 VGND CLK f VNB sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.1617 ps=1.19 w=0.42 l=0.15
X18 VPWR sy Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.15695 pd=1.16 as=0.2993 ps=2.28 w=0.73 l=0.15
X19 VPWR CLK sy_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.15695 pd=1.16 as=0.20805 ps=1.3 w=0.73 l=0.15
Cw0 A B 1.294e-17
Cw1 A CLK 1.352e-17
Cw2 A VGND 1.604e-17
Cw3 A VNB 8.061e-17
Cw4 A VPB 1.293e-17
Cw5 A VPWR 3.42e-18
Cw6 A dy 4.07e-18
Cw7 A dy_n 1.24e-17
Cw8 A f 2.475e-17
Cw9 A n1 3.401e-17
Cw10 A_N B 7.63e-18
Cw11 A_N CLK 1.352e-17
Cw12 A_N VGND 1.989e-17
Cw13 A_N VNB 8.415e-17
Cw14 A_N VPB 1.293e-17
Cw15 A_N VPWR 3.4e-18
Cw16 A_N dy_n 1.67e-18
Cw17 A_N f 4.262e-17
Cw18 A_N n2 2.428e-17
Cw19 B B_N 1.878e-17
Cw20 B CLK 3.9726e-16
Cw21 B VGND 3.43e-17
Cw22 B VNB 1.736e-16
Cw23 B VPB 8.139e-17
Cw24 B VPWR 9.224e-17
Cw25 B dy 7.57e-18
Cw26 B dy_n 5.814e-17
Cw27 B f 4.2354e-16
Cw28 B n1 6.542e-17
Cw29 B n2 8.207e-17
Cw30 B sy 1.77e-18
Cw31 B_N CLK 1.27e-18
Cw32 B_N VGND 2.1146e-16
Cw33 B_N VNB 1.8079e-16
Cw34 B_N VPB 2.586e-17
Cw35 B_N VPWR 2.009e-17
Cw36 B_N dy 9.2e-18
Cw37 B_N dy_n 2.8532e-16
Cw38 B_N f 9.89e-18
Cw39 B_N n1 8.177e-17
Cw40 B_N n2 6.799e-17
Cw41 CLK VGND 8.795e-17
Cw42 CLK VNB 3.051e-16
Cw43 CLK VPB 3.8155e-16
Cw44 CLK VPWR 7.4547e-16
Cw45 CLK Y 2.155e-17
Cw46 CLK Y_N 5.588e-17
Cw47 CLK dy 5.13e-18
Cw48 CLK dy_n 1.2641e-16
Cw49 CLK f 2.6675e-16
Cw50 CLK n1 3.0686e-16
Cw51 CLK n2 2.259e-16
Cw52 CLK sy 3.7016e-16
Cw53 CLK sy_n 3.1333e-16
Cw54 VGND VNB 2.01745e-15
Cw55 VGND VPB 1.129e-16
Cw56 VGND VPWR 1.5683e-16
Cw57 VGND Y 4.769e-17
Cw58 VGND Y_N 5.543e-17
Cw59 VGND dy 1.03865e-15
Cw60 VGND dy_n 2.509e-16
Cw61 VGND f 1.5033e-16
Cw62 VGND n1 4.673e-17
Cw63 VGND n2 5.962e-17
Cw64 VGND sy 1.5366e-16
Cw65 VGND sy_n 1.0925e-16
Cw66 VNB VPB 3.35124e-15
Cw67 VNB VPWR 1.56798e-15
Cw68 VNB Y 7.485e-17
Cw69 VNB Y_N 2.067e-17
Cw70 VNB dy 5.666e-17
Cw71 VNB dy_n 1.1678e-16
Cw72 VNB f 8.49e-17
Cw73 VNB n1 3.245e-17
Cw74 VNB n2 3.911e-17
Cw75 VNB sy 3.0573e-16
Cw76 VNB sy_n 3.0746e-16
Cw77 VPB VPWR 7.7851e-16
Cw78 VPB Y 2.157e-17
Cw79 VPB Y_N 3.468e-17
Cw80 VPB dy 7.35e-18
Cw81 VPB dy_n 2.376e-17
Cw82 VPB f 3.119e-17
Cw83 VPB n1 1.1765e-16
Cw84 VPB n2 1.1276e-16
Cw85 VPB sy 1.7711e-16
Cw86 VPB sy_n 1.8879e-16
Cw87 VPWR Y 4.652e-17
Cw88 VPWR Y_N 4.231e-17
Cw89 VPWR dy 1.523e-17
Cw90 VPWR dy_n 3.115e-17
Cw91 VPWR f 2.158e-17
Cw92 VPWR n1 3.4684e-16
Cw93 VPWR n2 2.0751e-16
Cw94 VPWR sy 1.3223e-16
Cw95 VPWR sy_n 1.3215e-16
Cw96 Y sy 6.745e-17
Cw97 Y_N dy 3.352e-17
Cw98 Y_N dy_n 1.748e-17
Cw99 Y_N n1 2.47e-18
Cw100 Y_N sy_n 6.627e-17
Cw101 dy dy_n 7.1672e-16
Cw102 dy f 2.192e-17
Cw103 dy n1 3.675e-17
Cw104 dy sy 6.719e-17
Cw105 dy sy_n 7.446e-17
Cw106 dy_n f 5.9579e-16
Cw107 dy_n n1 6.814e-17
Cw108 dy_n n2 7.965e-17
Cw109 dy_n sy 3.535e-17
Cw110 dy_n sy_n 2.5081e-16
Cw111 f n1 5.733e-17
Cw112 f n2 6.503e-17
Cw113 f sy_n 3.67e-18
Cw114 n1 n2 3.037e-17
Cw115 sy sy_n 5.344e-16
.ends zisabl_and2_1
