zisabl drives bench: clock-to-output delay of zisabl_buf at x1, x2 and x4
* ============================================================================
* benches/drives_buf.sp   clock-to-output delay of buf by drive
* ============================================================================
* Each code is set during precharge and held through evaluation. Delays run
* from CLK at 50% to the rising rail at 50%, with 10 fF on each rail.

* ----------------------------------------------------------------------------
* Supplies, clock and inputs
* ----------------------------------------------------------------------------
vpwr   vpwr  0  {vdd}
vclk   clk   0  pulse(0 {vdd} 1n 50p 50p 950p 2n)

* cycle 0: A=0, cycle 1: A=1
va     a     0  pwl(0 0  2.5n 0  2.55n {vdd}  4.1n {vdd}  4.15n 0)
va_n   a_n   0  pwl(0 0  0.5n 0  0.55n {vdd}  2.1n {vdd}  2.15n 0)

* ----------------------------------------------------------------------------
* Cells under test
* ----------------------------------------------------------------------------
x1     a a_n clk 0 0 vpwr vpwr y_1 y_n_1  zisabl_buf_1
x2     a a_n clk 0 0 vpwr vpwr y_2 y_n_2  zisabl_buf_2
x4     a a_n clk 0 0 vpwr vpwr y_4 y_n_4  zisabl_buf_4

cy_1   y_1   0  10f
cyn_1  y_n_1 0  10f
cy_2   y_2   0  10f
cyn_2  y_n_2 0  10f
cy_4   y_4   0  10f
cyn_4  y_n_4 0  10f

.tran 1p 4n

* ----------------------------------------------------------------------------
* Delays
* ----------------------------------------------------------------------------
.meas tran t_x1_a0 trig v(clk) val={vdd/2} rise=1 targ v(y_n_1) val={vdd/2} rise=1 td=1n
.meas tran t_x1_a1 trig v(clk) val={vdd/2} rise=2 targ v(y_1)   val={vdd/2} rise=1 td=3n
.meas tran t_x2_a0 trig v(clk) val={vdd/2} rise=1 targ v(y_n_2) val={vdd/2} rise=1 td=1n
.meas tran t_x2_a1 trig v(clk) val={vdd/2} rise=2 targ v(y_2)   val={vdd/2} rise=1 td=3n
.meas tran t_x4_a0 trig v(clk) val={vdd/2} rise=1 targ v(y_n_4) val={vdd/2} rise=1 td=1n
.meas tran t_x4_a1 trig v(clk) val={vdd/2} rise=2 targ v(y_4)   val={vdd/2} rise=1 td=3n

.meas tran delay_x1_ps   param='max(t_x1_a0, t_x1_a1) * 1e12'
.meas tran delay_x2_ps   param='max(t_x2_a0, t_x2_a1) * 1e12'
.meas tran delay_x4_ps   param='max(t_x4_a0, t_x4_a1) * 1e12'
.meas tran least_step_ps param='min(delay_x1_ps - delay_x2_ps, delay_x2_ps - delay_x4_ps)'

.end
