zisabl drives bench: delay and output slew of zisabl_clkdrv at x1, x2 and x4
* ============================================================================
* benches/drives_clkdrv.sp   delay and slew of clkdrv by drive
* ============================================================================
* A ramps in 0.1 ns from 20% to 80% of VDD (0.1667 ns whole), the middle
* input slew of the Liberty tables. Each drive has one copy at its rated
* load (20 fF per unit of drive) and one at the common load of 30 fF.

* ----------------------------------------------------------------------------
* Supply and input
* ----------------------------------------------------------------------------
vpwr   vpwr  0  {vdd}
va     a     0  pwl(0 0  1n 0  1.16667n {vdd}  3n {vdd}  3.16667n 0)

* ----------------------------------------------------------------------------
* Cells at their rated loads
* ----------------------------------------------------------------------------
x1     a 0 0 vpwr vpwr y_1    zisabl_clkdrv_1
x2     a 0 0 vpwr vpwr y_2    zisabl_clkdrv_2
x4     a 0 0 vpwr vpwr y_4    zisabl_clkdrv_4

cy_1   y_1   0  20f
cy_2   y_2   0  40f
cy_4   y_4   0  80f

* ----------------------------------------------------------------------------
* Cells at the common load
* ----------------------------------------------------------------------------
x1c    a 0 0 vpwr vpwr yc_1   zisabl_clkdrv_1
x2c    a 0 0 vpwr vpwr yc_2   zisabl_clkdrv_2
x4c    a 0 0 vpwr vpwr yc_4   zisabl_clkdrv_4

cyc_1  yc_1  0  30f
cyc_2  yc_2  0  30f
cyc_4  yc_4  0  30f

.tran 1p 5n

* ----------------------------------------------------------------------------
* Delay and slew at the rated load
* ----------------------------------------------------------------------------
.meas tran t_x1_rise trig v(a) val={vdd/2} rise=1 targ v(y_1) val={vdd/2} rise=1
.meas tran t_x1_fall trig v(a) val={vdd/2} fall=1 targ v(y_1) val={vdd/2} fall=1
.meas tran t_x2_rise trig v(a) val={vdd/2} rise=1 targ v(y_2) val={vdd/2} rise=1
.meas tran t_x2_fall trig v(a) val={vdd/2} fall=1 targ v(y_2) val={vdd/2} fall=1
.meas tran t_x4_rise trig v(a) val={vdd/2} rise=1 targ v(y_4) val={vdd/2} rise=1
.meas tran t_x4_fall trig v(a) val={vdd/2} fall=1 targ v(y_4) val={vdd/2} fall=1

.meas tran s_x1_rise trig v(y_1) val={0.2*vdd} rise=1 targ v(y_1) val={0.8*vdd} rise=1
.meas tran s_x1_fall trig v(y_1) val={0.8*vdd} fall=1 targ v(y_1) val={0.2*vdd} fall=1
.meas tran s_x2_rise trig v(y_2) val={0.2*vdd} rise=1 targ v(y_2) val={0.8*vdd} rise=1
.meas tran s_x2_fall trig v(y_2) val={0.8*vdd} fall=1 targ v(y_2) val={0.2*vdd} fall=1
.meas tran s_x4_rise trig v(y_4) val={0.2*vdd} rise=1 targ v(y_4) val={0.8*vdd} rise=1
.meas tran s_x4_fall trig v(y_4) val={0.8*vdd} fall=1 targ v(y_4) val={0.2*vdd} fall=1

.meas tran rise_x1_ps      param='t_x1_rise * 1e12'
.meas tran fall_x1_ps      param='t_x1_fall * 1e12'
.meas tran rise_x2_ps      param='t_x2_rise * 1e12'
.meas tran fall_x2_ps      param='t_x2_fall * 1e12'
.meas tran rise_x4_ps      param='t_x4_rise * 1e12'
.meas tran fall_x4_ps      param='t_x4_fall * 1e12'
.meas tran rise_slew_x1_ps param='s_x1_rise * 1e12'
.meas tran fall_slew_x1_ps param='s_x1_fall * 1e12'
.meas tran rise_slew_x2_ps param='s_x2_rise * 1e12'
.meas tran fall_slew_x2_ps param='s_x2_fall * 1e12'
.meas tran rise_slew_x4_ps param='s_x4_rise * 1e12'
.meas tran fall_slew_x4_ps param='s_x4_fall * 1e12'
.meas tran worst_slew_ps   param='max(max(max(s_x1_rise, s_x1_fall), max(s_x2_rise, s_x2_fall)), max(s_x4_rise, s_x4_fall)) * 1e12'

* ----------------------------------------------------------------------------
* Delay at the common load, the slower edge
* ----------------------------------------------------------------------------
.meas tran c_x1_rise trig v(a) val={vdd/2} rise=1 targ v(yc_1) val={vdd/2} rise=1
.meas tran c_x1_fall trig v(a) val={vdd/2} fall=1 targ v(yc_1) val={vdd/2} fall=1
.meas tran c_x2_rise trig v(a) val={vdd/2} rise=1 targ v(yc_2) val={vdd/2} rise=1
.meas tran c_x2_fall trig v(a) val={vdd/2} fall=1 targ v(yc_2) val={vdd/2} fall=1
.meas tran c_x4_rise trig v(a) val={vdd/2} rise=1 targ v(yc_4) val={vdd/2} rise=1
.meas tran c_x4_fall trig v(a) val={vdd/2} fall=1 targ v(yc_4) val={vdd/2} fall=1

.meas tran common_x1_ps  param='max(c_x1_rise, c_x1_fall) * 1e12'
.meas tran common_x2_ps  param='max(c_x2_rise, c_x2_fall) * 1e12'
.meas tran common_x4_ps  param='max(c_x4_rise, c_x4_fall) * 1e12'
.meas tran least_step_ps param='min(common_x1_ps - common_x2_ps, common_x2_ps - common_x4_ps)'

.end
