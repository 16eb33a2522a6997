zisabl drives bench: clock-to-output delay of zisabl_mux2 at x1, x2 and x4
* ============================================================================
* benches/drives_mux2.sp   clock-to-output delay of mux2 by drive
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

* cycles 0 to 7: (A0 A1 S) = 000, 001, 010, 011, 100, 101, 110, 111
va0    a0    0  pwl(0 0  13.0n 0  13.05n {vdd})
va0_n  a0_n  0  pwl(0 0  1.0n 0  1.05n {vdd}
+                  12.6n {vdd}  12.65n 0)
va1    a1    0  pwl(0 0  7.0n 0  7.05n {vdd}
+                  12.6n {vdd}  12.65n 0
+                  19.0n 0  19.05n {vdd})
va1_n  a1_n  0  pwl(0 0  1.0n 0  1.05n {vdd}
+                  6.6n {vdd}  6.65n 0
+                  13.0n 0  13.05n {vdd}
+                  18.6n {vdd}  18.65n 0)
vs     s     0  pwl(0 0  4.0n 0  4.05n {vdd}
+                  6.6n {vdd}  6.65n 0
+                  10.0n 0  10.05n {vdd}
+                  12.6n {vdd}  12.65n 0
+                  16.0n 0  16.05n {vdd}
+                  18.6n {vdd}  18.65n 0
+                  22.0n 0  22.05n {vdd})
vs_n   s_n   0  pwl(0 0  1.0n 0  1.05n {vdd}
+                  3.6n {vdd}  3.65n 0
+                  7.0n 0  7.05n {vdd}
+                  9.6n {vdd}  9.65n 0
+                  13.0n 0  13.05n {vdd}
+                  15.6n {vdd}  15.65n 0
+                  19.0n 0  19.05n {vdd}
+                  21.6n {vdd}  21.65n 0)

* kit inputs, one move every 0.5 ns: AB = 10 11 01 00 01 11 10 00
vka    ka    0  pwl(0 0  0.5n 0  0.55n {vdd}  1.5n {vdd}  1.55n 0
+                 3.0n 0  3.05n {vdd}  4.0n {vdd}  4.05n 0)
vkb    kb    0  pwl(0 0  1.0n 0  1.05n {vdd}  2.0n {vdd}  2.05n 0
+                 2.5n 0  2.55n {vdd}  3.5n {vdd}  3.55n 0)

* ----------------------------------------------------------------------------
* Cells under test
* ----------------------------------------------------------------------------
x1     a0 a0_n a1 a1_n s s_n clk 0 0 vpwr vpwr y_1 y_n_1  zisabl_mux2_1
x2     a0 a0_n a1 a1_n s s_n clk 0 0 vpwr vpwr y_2 y_n_2  zisabl_mux2_2
x4     a0 a0_n a1 a1_n s s_n clk 0 0 vpwr vpwr y_4 y_n_4  zisabl_mux2_4
x2_20f a0 a0_n a1 a1_n s s_n clk 0 0 vpwr vpwr y_2_20f y_n_2_20f  zisabl_mux2_2
x4_40f a0 a0_n a1 a1_n s s_n clk 0 0 vpwr vpwr y_4_40f y_n_4_40f  zisabl_mux2_4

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

.tran 1p 24n

* ----------------------------------------------------------------------------
* Delays
* ----------------------------------------------------------------------------
.meas tran t_x1_000 trig v(clk) val={vdd/2} rise=1 targ v(y_n_1) val={vdd/2} rise=1 td=1.5n
.meas tran t_x1_001 trig v(clk) val={vdd/2} rise=2 targ v(y_n_1) val={vdd/2} rise=1 td=4.5n
.meas tran t_x1_010 trig v(clk) val={vdd/2} rise=3 targ v(y_n_1) val={vdd/2} rise=1 td=7.5n
.meas tran t_x1_011 trig v(clk) val={vdd/2} rise=4 targ v(y_1)   val={vdd/2} rise=1 td=10.5n
.meas tran t_x1_100 trig v(clk) val={vdd/2} rise=5 targ v(y_1)   val={vdd/2} rise=1 td=13.5n
.meas tran t_x1_101 trig v(clk) val={vdd/2} rise=6 targ v(y_n_1) val={vdd/2} rise=1 td=16.5n
.meas tran t_x1_110 trig v(clk) val={vdd/2} rise=7 targ v(y_1)   val={vdd/2} rise=1 td=19.5n
.meas tran t_x1_111 trig v(clk) val={vdd/2} rise=8 targ v(y_1)   val={vdd/2} rise=1 td=22.5n
.meas tran t_x2_000 trig v(clk) val={vdd/2} rise=1 targ v(y_n_2) val={vdd/2} rise=1 td=1.5n
.meas tran t_x2_001 trig v(clk) val={vdd/2} rise=2 targ v(y_n_2) val={vdd/2} rise=1 td=4.5n
.meas tran t_x2_010 trig v(clk) val={vdd/2} rise=3 targ v(y_n_2) val={vdd/2} rise=1 td=7.5n
.meas tran t_x2_011 trig v(clk) val={vdd/2} rise=4 targ v(y_2)   val={vdd/2} rise=1 td=10.5n
.meas tran t_x2_100 trig v(clk) val={vdd/2} rise=5 targ v(y_2)   val={vdd/2} rise=1 td=13.5n
.meas tran t_x2_101 trig v(clk) val={vdd/2} rise=6 targ v(y_n_2) val={vdd/2} rise=1 td=16.5n
.meas tran t_x2_110 trig v(clk) val={vdd/2} rise=7 targ v(y_2)   val={vdd/2} rise=1 td=19.5n
.meas tran t_x2_111 trig v(clk) val={vdd/2} rise=8 targ v(y_2)   val={vdd/2} rise=1 td=22.5n
.meas tran t_x4_000 trig v(clk) val={vdd/2} rise=1 targ v(y_n_4) val={vdd/2} rise=1 td=1.5n
.meas tran t_x4_001 trig v(clk) val={vdd/2} rise=2 targ v(y_n_4) val={vdd/2} rise=1 td=4.5n
.meas tran t_x4_010 trig v(clk) val={vdd/2} rise=3 targ v(y_n_4) val={vdd/2} rise=1 td=7.5n
.meas tran t_x4_011 trig v(clk) val={vdd/2} rise=4 targ v(y_4)   val={vdd/2} rise=1 td=10.5n
.meas tran t_x4_100 trig v(clk) val={vdd/2} rise=5 targ v(y_4)   val={vdd/2} rise=1 td=13.5n
.meas tran t_x4_101 trig v(clk) val={vdd/2} rise=6 targ v(y_n_4) val={vdd/2} rise=1 td=16.5n
.meas tran t_x4_110 trig v(clk) val={vdd/2} rise=7 targ v(y_4)   val={vdd/2} rise=1 td=19.5n
.meas tran t_x4_111 trig v(clk) val={vdd/2} rise=8 targ v(y_4)   val={vdd/2} rise=1 td=22.5n

.meas tran t_x2_20f_000 trig v(clk) val={vdd/2} rise=1 targ v(y_n_2_20f) val={vdd/2} rise=1 td=1.5n
.meas tran t_x2_20f_001 trig v(clk) val={vdd/2} rise=2 targ v(y_n_2_20f) val={vdd/2} rise=1 td=4.5n
.meas tran t_x2_20f_010 trig v(clk) val={vdd/2} rise=3 targ v(y_n_2_20f) val={vdd/2} rise=1 td=7.5n
.meas tran t_x2_20f_011 trig v(clk) val={vdd/2} rise=4 targ v(y_2_20f)   val={vdd/2} rise=1 td=10.5n
.meas tran t_x2_20f_100 trig v(clk) val={vdd/2} rise=5 targ v(y_2_20f)   val={vdd/2} rise=1 td=13.5n
.meas tran t_x2_20f_101 trig v(clk) val={vdd/2} rise=6 targ v(y_n_2_20f) val={vdd/2} rise=1 td=16.5n
.meas tran t_x2_20f_110 trig v(clk) val={vdd/2} rise=7 targ v(y_2_20f)   val={vdd/2} rise=1 td=19.5n
.meas tran t_x2_20f_111 trig v(clk) val={vdd/2} rise=8 targ v(y_2_20f)   val={vdd/2} rise=1 td=22.5n
.meas tran t_x4_40f_000 trig v(clk) val={vdd/2} rise=1 targ v(y_n_4_40f) val={vdd/2} rise=1 td=1.5n
.meas tran t_x4_40f_001 trig v(clk) val={vdd/2} rise=2 targ v(y_n_4_40f) val={vdd/2} rise=1 td=4.5n
.meas tran t_x4_40f_010 trig v(clk) val={vdd/2} rise=3 targ v(y_n_4_40f) val={vdd/2} rise=1 td=7.5n
.meas tran t_x4_40f_011 trig v(clk) val={vdd/2} rise=4 targ v(y_4_40f)   val={vdd/2} rise=1 td=10.5n
.meas tran t_x4_40f_100 trig v(clk) val={vdd/2} rise=5 targ v(y_4_40f)   val={vdd/2} rise=1 td=13.5n
.meas tran t_x4_40f_101 trig v(clk) val={vdd/2} rise=6 targ v(y_n_4_40f) val={vdd/2} rise=1 td=16.5n
.meas tran t_x4_40f_110 trig v(clk) val={vdd/2} rise=7 targ v(y_4_40f)   val={vdd/2} rise=1 td=19.5n
.meas tran t_x4_40f_111 trig v(clk) val={vdd/2} rise=8 targ v(y_4_40f)   val={vdd/2} rise=1 td=22.5n

.meas tran t_kit_1 trig v(ka) val={vdd/2} rise=1 td=0.4n targ v(ky) val={vdd/2} fall=1 td=0.5n
.meas tran t_kit_2 trig v(kb) val={vdd/2} rise=1 td=0.9n targ v(ky) val={vdd/2} rise=1 td=1.0n
.meas tran t_kit_3 trig v(ka) val={vdd/2} fall=1 td=1.4n targ v(ky) val={vdd/2} fall=1 td=1.5n
.meas tran t_kit_4 trig v(kb) val={vdd/2} fall=1 td=1.9n targ v(ky) val={vdd/2} rise=1 td=2.0n
.meas tran t_kit_5 trig v(kb) val={vdd/2} rise=1 td=2.4n targ v(ky) val={vdd/2} fall=1 td=2.5n
.meas tran t_kit_6 trig v(ka) val={vdd/2} rise=1 td=2.9n targ v(ky) val={vdd/2} rise=1 td=3.0n
.meas tran t_kit_7 trig v(kb) val={vdd/2} fall=1 td=3.4n targ v(ky) val={vdd/2} fall=1 td=3.5n
.meas tran t_kit_8 trig v(ka) val={vdd/2} fall=1 td=3.9n targ v(ky) val={vdd/2} rise=1 td=4.0n

.meas tran delay_x1_ps   param='max(max(max(t_x1_000, t_x1_001), max(t_x1_010, t_x1_011)), max(max(t_x1_100, t_x1_101), max(t_x1_110, t_x1_111))) * 1e12'
.meas tran delay_x2_ps   param='max(max(max(t_x2_000, t_x2_001), max(t_x2_010, t_x2_011)), max(max(t_x2_100, t_x2_101), max(t_x2_110, t_x2_111))) * 1e12'
.meas tran delay_x4_ps   param='max(max(max(t_x4_000, t_x4_001), max(t_x4_010, t_x4_011)), max(max(t_x4_100, t_x4_101), max(t_x4_110, t_x4_111))) * 1e12'
.meas tran least_step_ps param='min(delay_x1_ps - delay_x2_ps, delay_x2_ps - delay_x4_ps)'

.meas tran delay_x2_20f_ps   param='max(max(max(t_x2_20f_000, t_x2_20f_001), max(t_x2_20f_010, t_x2_20f_011)), max(max(t_x2_20f_100, t_x2_20f_101), max(t_x2_20f_110, t_x2_20f_111))) * 1e12'
.meas tran delay_x4_40f_ps   param='max(max(max(t_x4_40f_000, t_x4_40f_001), max(t_x4_40f_010, t_x4_40f_011)), max(max(t_x4_40f_100, t_x4_40f_101), max(t_x4_40f_110, t_x4_40f_111))) * 1e12'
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

.meas tran rail_x1_000 find v(y_n_1) at=3n
.meas tran rail_x1_001 find v(y_n_1) at=6n
.meas tran rail_x1_010 find v(y_n_1) at=9n
.meas tran rail_x1_011 find v(y_1)   at=12n
.meas tran rail_x1_100 find v(y_1)   at=15n
.meas tran rail_x1_101 find v(y_n_1) at=18n
.meas tran rail_x1_110 find v(y_1)   at=21n
.meas tran rail_x1_111 find v(y_1)   at=24n
.meas tran rail_x2_000 find v(y_n_2) at=3n
.meas tran rail_x2_001 find v(y_n_2) at=6n
.meas tran rail_x2_010 find v(y_n_2) at=9n
.meas tran rail_x2_011 find v(y_2)   at=12n
.meas tran rail_x2_100 find v(y_2)   at=15n
.meas tran rail_x2_101 find v(y_n_2) at=18n
.meas tran rail_x2_110 find v(y_2)   at=21n
.meas tran rail_x2_111 find v(y_2)   at=24n
.meas tran rail_x4_000 find v(y_n_4) at=3n
.meas tran rail_x4_001 find v(y_n_4) at=6n
.meas tran rail_x4_010 find v(y_n_4) at=9n
.meas tran rail_x4_011 find v(y_4)   at=12n
.meas tran rail_x4_100 find v(y_4)   at=15n
.meas tran rail_x4_101 find v(y_n_4) at=18n
.meas tran rail_x4_110 find v(y_4)   at=21n
.meas tran rail_x4_111 find v(y_4)   at=24n

.meas tran rail_x2_20f_000 find v(y_n_2_20f) at=3n
.meas tran rail_x2_20f_001 find v(y_n_2_20f) at=6n
.meas tran rail_x2_20f_010 find v(y_n_2_20f) at=9n
.meas tran rail_x2_20f_011 find v(y_2_20f)   at=12n
.meas tran rail_x2_20f_100 find v(y_2_20f)   at=15n
.meas tran rail_x2_20f_101 find v(y_n_2_20f) at=18n
.meas tran rail_x2_20f_110 find v(y_2_20f)   at=21n
.meas tran rail_x2_20f_111 find v(y_2_20f)   at=24n
.meas tran rail_x4_40f_000 find v(y_n_4_40f) at=3n
.meas tran rail_x4_40f_001 find v(y_n_4_40f) at=6n
.meas tran rail_x4_40f_010 find v(y_n_4_40f) at=9n
.meas tran rail_x4_40f_011 find v(y_4_40f)   at=12n
.meas tran rail_x4_40f_100 find v(y_4_40f)   at=15n
.meas tran rail_x4_40f_101 find v(y_n_4_40f) at=18n
.meas tran rail_x4_40f_110 find v(y_4_40f)   at=21n
.meas tran rail_x4_40f_111 find v(y_4_40f)   at=24n

.meas tran late_x1     param='late(rail_x1_000) + late(rail_x1_001) + late(rail_x1_010) + late(rail_x1_011) + late(rail_x1_100) + late(rail_x1_101) + late(rail_x1_110) + late(rail_x1_111)'
.meas tran late_x2     param='late(rail_x2_000) + late(rail_x2_001) + late(rail_x2_010) + late(rail_x2_011) + late(rail_x2_100) + late(rail_x2_101) + late(rail_x2_110) + late(rail_x2_111)'
.meas tran late_x4     param='late(rail_x4_000) + late(rail_x4_001) + late(rail_x4_010) + late(rail_x4_011) + late(rail_x4_100) + late(rail_x4_101) + late(rail_x4_110) + late(rail_x4_111)'
.meas tran late_x2_20f param='late(rail_x2_20f_000) + late(rail_x2_20f_001) + late(rail_x2_20f_010) + late(rail_x2_20f_011) + late(rail_x2_20f_100) + late(rail_x2_20f_101) + late(rail_x2_20f_110) + late(rail_x2_20f_111)'
.meas tran late_x4_40f param='late(rail_x4_40f_000) + late(rail_x4_40f_001) + late(rail_x4_40f_010) + late(rail_x4_40f_011) + late(rail_x4_40f_100) + late(rail_x4_40f_101) + late(rail_x4_40f_110) + late(rail_x4_40f_111)'
.meas tran late_rails  param='late_x1 + late_x2 + late_x4 + late_x2_20f + late_x4_40f'

.end
