zisabl drives bench: clock-to-output delay of zisabl_and2 at x1, x2 and x4
* ============================================================================
* benches/drives_and2.sp   clock-to-output delay of and2 by drive
* ============================================================================
* Each code is set during precharge and held through evaluation. Delays run
* from CLK at 50% to the rising rail at 50%. Every drive carries 10 fF on each
* rail, and a second x2 and x4 carry 20 fF and 40 fF for the scaling row. The
* kit's xnor2_1 has 10 fF and inputs of its own with the same 50 ps ramps, and
* its delay is the worst of eight input moves that toggle Y.

* ----------------------------------------------------------------------------
* Supplies, clock and inputs
* ----------------------------------------------------------------------------
vpwr   vpwr  0  {vdd}

* 3 ns period, 1.5 ns high. With the DPDN nodes precharged, the x4 cell at
* 40 fF takes about 1 ns at ss, which a 1 ns high phase no longer holds.
vclk   clk   0  pulse(0 {vdd} 1.5n 50p 50p 1.45n 3n)

* cycles 0 to 3: AB = 00, 01, 10, 11
va     a     0  pwl(0 0  7.0n 0  7.05n {vdd}  12.6n {vdd}  12.65n 0)
va_n   a_n   0  pwl(0 0  1.0n 0  1.05n {vdd}  6.6n {vdd}  6.65n 0)
vb     b     0  pwl(0 0  4.0n 0  4.05n {vdd}  6.6n {vdd}  6.65n 0
+                   10.0n 0  10.05n {vdd}  12.6n {vdd}  12.65n 0)
vb_n   b_n   0  pwl(0 0  1.0n 0  1.05n {vdd}  3.6n {vdd}  3.65n 0
+                   7.0n 0  7.05n {vdd}  9.6n {vdd}  9.65n 0)

* kit inputs, one move every 0.5 ns: AB = 10 11 01 00 01 11 10 00
vka    ka    0  pwl(0 0  0.5n 0  0.55n {vdd}  1.5n {vdd}  1.55n 0
+                 3.0n 0  3.05n {vdd}  4.0n {vdd}  4.05n 0)
vkb    kb    0  pwl(0 0  1.0n 0  1.05n {vdd}  2.0n {vdd}  2.05n 0
+                 2.5n 0  2.55n {vdd}  3.5n {vdd}  3.55n 0)

* ----------------------------------------------------------------------------
* Cells under test
* ----------------------------------------------------------------------------
x1     a a_n b b_n clk 0 0 vpwr vpwr y_1 y_n_1  zisabl_and2_1
x2     a a_n b b_n clk 0 0 vpwr vpwr y_2 y_n_2  zisabl_and2_2
x4     a a_n b b_n clk 0 0 vpwr vpwr y_4 y_n_4  zisabl_and2_4
x2_20f a a_n b b_n clk 0 0 vpwr vpwr y_2_20f y_n_2_20f  zisabl_and2_2
x4_40f a a_n b b_n clk 0 0 vpwr vpwr y_4_40f y_n_4_40f  zisabl_and2_4

cy_1       y_1        0  10f
cyn_1      y_n_1      0  10f
cy_2       y_2        0  10f
cyn_2      y_n_2      0  10f
cy_4       y_4        0  10f
cyn_4      y_n_4      0  10f
cy_2_20f   y_2_20f    0  20f
cyn_2_20f  y_n_2_20f  0  20f
cy_4_40f   y_4_40f    0  40f
cyn_4_40f  y_n_4_40f  0  40f

* kit cell beside the x1 gate
xkit   ka kb 0 0 vpwr vpwr ky  sky130_fd_sc_hd__xnor2_1
cky    ky    0  10f

.tran 1p 12n

* ----------------------------------------------------------------------------
* Delays
* ----------------------------------------------------------------------------
.meas tran t_x1_00 trig v(clk) val={vdd/2} rise=1 targ v(y_n_1) val={vdd/2} rise=1 td=1.5n
.meas tran t_x1_01 trig v(clk) val={vdd/2} rise=2 targ v(y_n_1) val={vdd/2} rise=1 td=4.5n
.meas tran t_x1_10 trig v(clk) val={vdd/2} rise=3 targ v(y_n_1) val={vdd/2} rise=1 td=7.5n
.meas tran t_x1_11 trig v(clk) val={vdd/2} rise=4 targ v(y_1)   val={vdd/2} rise=1 td=10.5n
.meas tran t_x2_00 trig v(clk) val={vdd/2} rise=1 targ v(y_n_2) val={vdd/2} rise=1 td=1.5n
.meas tran t_x2_01 trig v(clk) val={vdd/2} rise=2 targ v(y_n_2) val={vdd/2} rise=1 td=4.5n
.meas tran t_x2_10 trig v(clk) val={vdd/2} rise=3 targ v(y_n_2) val={vdd/2} rise=1 td=7.5n
.meas tran t_x2_11 trig v(clk) val={vdd/2} rise=4 targ v(y_2)   val={vdd/2} rise=1 td=10.5n
.meas tran t_x4_00 trig v(clk) val={vdd/2} rise=1 targ v(y_n_4) val={vdd/2} rise=1 td=1.5n
.meas tran t_x4_01 trig v(clk) val={vdd/2} rise=2 targ v(y_n_4) val={vdd/2} rise=1 td=4.5n
.meas tran t_x4_10 trig v(clk) val={vdd/2} rise=3 targ v(y_n_4) val={vdd/2} rise=1 td=7.5n
.meas tran t_x4_11 trig v(clk) val={vdd/2} rise=4 targ v(y_4)   val={vdd/2} rise=1 td=10.5n

.meas tran t_x2_20f_00 trig v(clk) val={vdd/2} rise=1 targ v(y_n_2_20f) val={vdd/2} rise=1 td=1.5n
.meas tran t_x2_20f_01 trig v(clk) val={vdd/2} rise=2 targ v(y_n_2_20f) val={vdd/2} rise=1 td=4.5n
.meas tran t_x2_20f_10 trig v(clk) val={vdd/2} rise=3 targ v(y_n_2_20f) val={vdd/2} rise=1 td=7.5n
.meas tran t_x2_20f_11 trig v(clk) val={vdd/2} rise=4 targ v(y_2_20f)   val={vdd/2} rise=1 td=10.5n
.meas tran t_x4_40f_00 trig v(clk) val={vdd/2} rise=1 targ v(y_n_4_40f) val={vdd/2} rise=1 td=1.5n
.meas tran t_x4_40f_01 trig v(clk) val={vdd/2} rise=2 targ v(y_n_4_40f) val={vdd/2} rise=1 td=4.5n
.meas tran t_x4_40f_10 trig v(clk) val={vdd/2} rise=3 targ v(y_n_4_40f) val={vdd/2} rise=1 td=7.5n
.meas tran t_x4_40f_11 trig v(clk) val={vdd/2} rise=4 targ v(y_4_40f)   val={vdd/2} rise=1 td=10.5n

.meas tran t_kit_1 trig v(ka) val={vdd/2} rise=1 td=0.4n targ v(ky) val={vdd/2} fall=1 td=0.5n
.meas tran t_kit_2 trig v(kb) val={vdd/2} rise=1 td=0.9n targ v(ky) val={vdd/2} rise=1 td=1.0n
.meas tran t_kit_3 trig v(ka) val={vdd/2} fall=1 td=1.4n targ v(ky) val={vdd/2} fall=1 td=1.5n
.meas tran t_kit_4 trig v(kb) val={vdd/2} fall=1 td=1.9n targ v(ky) val={vdd/2} rise=1 td=2.0n
.meas tran t_kit_5 trig v(kb) val={vdd/2} rise=1 td=2.4n targ v(ky) val={vdd/2} fall=1 td=2.5n
.meas tran t_kit_6 trig v(ka) val={vdd/2} rise=1 td=2.9n targ v(ky) val={vdd/2} rise=1 td=3.0n
.meas tran t_kit_7 trig v(kb) val={vdd/2} fall=1 td=3.4n targ v(ky) val={vdd/2} fall=1 td=3.5n
.meas tran t_kit_8 trig v(ka) val={vdd/2} fall=1 td=3.9n targ v(ky) val={vdd/2} rise=1 td=4.0n

.meas tran delay_x1_ps   param='max(max(t_x1_00, t_x1_01), max(t_x1_10, t_x1_11)) * 1e12'
.meas tran delay_x2_ps   param='max(max(t_x2_00, t_x2_01), max(t_x2_10, t_x2_11)) * 1e12'
.meas tran delay_x4_ps   param='max(max(t_x4_00, t_x4_01), max(t_x4_10, t_x4_11)) * 1e12'
.meas tran least_step_ps param='min(delay_x1_ps - delay_x2_ps, delay_x2_ps - delay_x4_ps)'

.meas tran delay_x2_20f_ps   param='max(max(t_x2_20f_00, t_x2_20f_01), max(t_x2_20f_10, t_x2_20f_11)) * 1e12'
.meas tran delay_x4_40f_ps   param='max(max(t_x4_40f_00, t_x4_40f_01), max(t_x4_40f_10, t_x4_40f_11)) * 1e12'
.meas tran scaling_margin_ps param='delay_x1_ps - max(delay_x2_20f_ps, delay_x4_40f_ps)'

.meas tran kit_xnor2_1_ps param='max(max(max(t_kit_1, t_kit_2), max(t_kit_3, t_kit_4)), max(max(t_kit_5, t_kit_6), max(t_kit_7, t_kit_8))) * 1e12'
.meas tran x1_kit_ratio   param='delay_x1_ps / kit_xnor2_1_ps'

* ----------------------------------------------------------------------------
* Rails at the clock's fall
* ----------------------------------------------------------------------------
* Each measured rail is read as CLK starts to fall in its cycle and counts as
* late below 90% of VDD. The delay measures would take a crossing after the
* fall as a delay of the evaluation, so a delay holds only with late_rails 0.
.func late(rail) 'rail < 0.9*vdd'

.meas tran rail_x1_00 find v(y_n_1) at=3n
.meas tran rail_x1_01 find v(y_n_1) at=6n
.meas tran rail_x1_10 find v(y_n_1) at=9n
.meas tran rail_x1_11 find v(y_1)   at=12n
.meas tran rail_x2_00 find v(y_n_2) at=3n
.meas tran rail_x2_01 find v(y_n_2) at=6n
.meas tran rail_x2_10 find v(y_n_2) at=9n
.meas tran rail_x2_11 find v(y_2)   at=12n
.meas tran rail_x4_00 find v(y_n_4) at=3n
.meas tran rail_x4_01 find v(y_n_4) at=6n
.meas tran rail_x4_10 find v(y_n_4) at=9n
.meas tran rail_x4_11 find v(y_4)   at=12n

.meas tran rail_x2_20f_00 find v(y_n_2_20f) at=3n
.meas tran rail_x2_20f_01 find v(y_n_2_20f) at=6n
.meas tran rail_x2_20f_10 find v(y_n_2_20f) at=9n
.meas tran rail_x2_20f_11 find v(y_2_20f)   at=12n
.meas tran rail_x4_40f_00 find v(y_n_4_40f) at=3n
.meas tran rail_x4_40f_01 find v(y_n_4_40f) at=6n
.meas tran rail_x4_40f_10 find v(y_n_4_40f) at=9n
.meas tran rail_x4_40f_11 find v(y_4_40f)   at=12n

.meas tran late_x1     param='late(rail_x1_00) + late(rail_x1_01) + late(rail_x1_10) + late(rail_x1_11)'
.meas tran late_x2     param='late(rail_x2_00) + late(rail_x2_01) + late(rail_x2_10) + late(rail_x2_11)'
.meas tran late_x4     param='late(rail_x4_00) + late(rail_x4_01) + late(rail_x4_10) + late(rail_x4_11)'
.meas tran late_x2_20f param='late(rail_x2_20f_00) + late(rail_x2_20f_01) + late(rail_x2_20f_10) + late(rail_x2_20f_11)'
.meas tran late_x4_40f param='late(rail_x4_40f_00) + late(rail_x4_40f_01) + late(rail_x4_40f_10) + late(rail_x4_40f_11)'
.meas tran late_rails  param='late_x1 + late_x2 + late_x4 + late_x2_20f + late_x4_40f'

.end
