zisabl drives bench: clock-to-output delay of zisabl_xnor2 at x1, x2 and x4
* ============================================================================
* benches/drives_xnor2.sp   clock-to-output delay of xnor2 by drive
* ============================================================================
* Each code is set during precharge and held through evaluation. Delays run
* from CLK at 50% to the rising rail at 50%, with 10 fF on each rail.

* ----------------------------------------------------------------------------
* Supplies, clock and inputs
* ----------------------------------------------------------------------------
vpwr   vpwr  0  {vdd}
vclk   clk   0  pulse(0 {vdd} 1n 50p 50p 950p 2n)

* cycles 0 to 3: AB = 00, 01, 10, 11
va     a     0  pwl(0 0  4.5n 0  4.55n {vdd}  8.1n {vdd}  8.15n 0)
va_n   a_n   0  pwl(0 0  0.5n 0  0.55n {vdd}  4.1n {vdd}  4.15n 0)
vb     b     0  pwl(0 0  2.5n 0  2.55n {vdd}  4.1n {vdd}  4.15n 0
+                   6.5n 0  6.55n {vdd}  8.1n {vdd}  8.15n 0)
vb_n   b_n   0  pwl(0 0  0.5n 0  0.55n {vdd}  2.1n {vdd}  2.15n 0
+                   4.5n 0  4.55n {vdd}  6.1n {vdd}  6.15n 0)

* ----------------------------------------------------------------------------
* Cells under test
* ----------------------------------------------------------------------------
x1     a a_n b b_n clk 0 0 vpwr vpwr y_1 y_n_1  zisabl_xnor2_1
x2     a a_n b b_n clk 0 0 vpwr vpwr y_2 y_n_2  zisabl_xnor2_2
x4     a a_n b b_n clk 0 0 vpwr vpwr y_4 y_n_4  zisabl_xnor2_4

cy_1   y_1   0  10f
cyn_1  y_n_1 0  10f
cy_2   y_2   0  10f
cyn_2  y_n_2 0  10f
cy_4   y_4   0  10f
cyn_4  y_n_4 0  10f

.tran 1p 8n

* ----------------------------------------------------------------------------
* Delays
* ----------------------------------------------------------------------------
.meas tran t_x1_00 trig v(clk) val={vdd/2} rise=1 targ v(y_1)   val={vdd/2} rise=1 td=1n
.meas tran t_x1_01 trig v(clk) val={vdd/2} rise=2 targ v(y_n_1) val={vdd/2} rise=1 td=3n
.meas tran t_x1_10 trig v(clk) val={vdd/2} rise=3 targ v(y_n_1) val={vdd/2} rise=1 td=5n
.meas tran t_x1_11 trig v(clk) val={vdd/2} rise=4 targ v(y_1)   val={vdd/2} rise=1 td=7n
.meas tran t_x2_00 trig v(clk) val={vdd/2} rise=1 targ v(y_2)   val={vdd/2} rise=1 td=1n
.meas tran t_x2_01 trig v(clk) val={vdd/2} rise=2 targ v(y_n_2) val={vdd/2} rise=1 td=3n
.meas tran t_x2_10 trig v(clk) val={vdd/2} rise=3 targ v(y_n_2) val={vdd/2} rise=1 td=5n
.meas tran t_x2_11 trig v(clk) val={vdd/2} rise=4 targ v(y_2)   val={vdd/2} rise=1 td=7n
.meas tran t_x4_00 trig v(clk) val={vdd/2} rise=1 targ v(y_4)   val={vdd/2} rise=1 td=1n
.meas tran t_x4_01 trig v(clk) val={vdd/2} rise=2 targ v(y_n_4) val={vdd/2} rise=1 td=3n
.meas tran t_x4_10 trig v(clk) val={vdd/2} rise=3 targ v(y_n_4) val={vdd/2} rise=1 td=5n
.meas tran t_x4_11 trig v(clk) val={vdd/2} rise=4 targ v(y_4)   val={vdd/2} rise=1 td=7n

.meas tran delay_x1_ps   param='max(max(t_x1_00, t_x1_01), max(t_x1_10, t_x1_11)) * 1e12'
.meas tran delay_x2_ps   param='max(max(t_x2_00, t_x2_01), max(t_x2_10, t_x2_11)) * 1e12'
.meas tran delay_x4_ps   param='max(max(t_x4_00, t_x4_01), max(t_x4_10, t_x4_11)) * 1e12'
.meas tran least_step_ps param='min(delay_x1_ps - delay_x2_ps, delay_x2_ps - delay_x4_ps)'

.end
