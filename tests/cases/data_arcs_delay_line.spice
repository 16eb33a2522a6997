* tests/cases/data_arcs_delay_line.spice   model-free buf stand-in: each output is its input rail 100 ps late
.subckt zisabl_buf_1 A A_N CLK VGND VNB VPB VPWR Y Y_N
t_a A 0 a_late 0 z0=50 td=100p
r_a a_late 0 50
e_y Y 0 a_late 0 1
t_a_n A_N 0 a_n_late 0 z0=50 td=100p
r_a_n a_n_late 0 50
e_y_n Y_N 0 a_n_late 0 1
r_clk CLK 0 1meg
.ends
