zisabl drives bench: clock-to-output delay of zisabl_ao21 at x1, x2 and x4
* ============================================================================
* benches/drives_ao21.sp   clock-to-output delay of ao21 by drive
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
vclk   clk   0  pulse(0 {vdd} 1n 50p 50p 950p 2n)

* cycles 0 to 7: A1 A2 B1 = 000, 001, 010, 011, 100, 101, 110, 111
va1    a1    0  pwl(0 0  8.5n 0  8.55n {vdd}  10.1n {vdd}  10.15n 0
+                 10.5n 0  10.55n {vdd}  12.1n {vdd}  12.15n 0
+                 12.5n 0  12.55n {vdd}  14.1n {vdd}  14.15n 0
+                 14.5n 0  14.55n {vdd}  16.1n {vdd}  16.15n 0)
va1_n  a1_n  0  pwl(0 0  0.5n 0  0.55n {vdd}  2.1n {vdd}  2.15n 0
+                 2.5n 0  2.55n {vdd}  4.1n {vdd}  4.15n 0
+                 4.5n 0  4.55n {vdd}  6.1n {vdd}  6.15n 0
+                 6.5n 0  6.55n {vdd}  8.1n {vdd}  8.15n 0)
va2    a2    0  pwl(0 0  4.5n 0  4.55n {vdd}  6.1n {vdd}  6.15n 0
+                 6.5n 0  6.55n {vdd}  8.1n {vdd}  8.15n 0
+                 12.5n 0  12.55n {vdd}  14.1n {vdd}  14.15n 0
+                 14.5n 0  14.55n {vdd}  16.1n {vdd}  16.15n 0)
va2_n  a2_n  0  pwl(0 0  0.5n 0  0.55n {vdd}  2.1n {vdd}  2.15n 0
+                 2.5n 0  2.55n {vdd}  4.1n {vdd}  4.15n 0
+                 8.5n 0  8.55n {vdd}  10.1n {vdd}  10.15n 0
+                 10.5n 0  10.55n {vdd}  12.1n {vdd}  12.15n 0)
vb1    b1    0  pwl(0 0  2.5n 0  2.55n {vdd}  4.1n {vdd}  4.15n 0
+                 6.5n 0  6.55n {vdd}  8.1n {vdd}  8.15n 0
+                 10.5n 0  10.55n {vdd}  12.1n {vdd}  12.15n 0
+                 14.5n 0  14.55n {vdd}  16.1n {vdd}  16.15n 0)
vb1_n  b1_n  0  pwl(0 0  0.5n 0  0.55n {vdd}  2.1n {vdd}  2.15n 0
+                 4.5n 0  4.55n {vdd}  6.1n {vdd}  6.15n 0
+                 8.5n 0  8.55n {vdd}  10.1n {vdd}  10.15n 0
+                 12.5n 0  12.55n {vdd}  14.1n {vdd}  14.15n 0)

* kit inputs, one move every 0.5 ns: AB = 10 11 01 00 01 11 10 00
vka    ka    0  pwl(0 0  0.5n 0  0.55n {vdd}  1.5n {vdd}  1.55n 0
+                 3.0n 0  3.05n {vdd}  4.0n {vdd}  4.05n 0)
vkb    kb    0  pwl(0 0  1.0n 0  1.05n {vdd}  2.0n {vdd}  2.05n 0
+                 2.5n 0  2.55n {vdd}  3.5n {vdd}  3.55n 0)

* ----------------------------------------------------------------------------
* Cells under test
* ----------------------------------------------------------------------------
x1     a1 a1_n a2 a2_n b1 b1_n clk 0 0 vpwr vpwr y_1 y_n_1  zisabl_ao21_1
x2     a1 a1_n a2 a2_n b1 b1_n clk 0 0 vpwr vpwr y_2 y_n_2  zisabl_ao21_2
x4     a1 a1_n a2 a2_n b1 b1_n clk 0 0 vpwr vpwr y_4 y_n_4  zisabl_ao21_4
x2_20f a1 a1_n a2 a2_n b1 b1_n clk 0 0 vpwr vpwr y_2_20f y_n_2_20f  zisabl_ao21_2
x4_40f a1 a1_n a2 a2_n b1 b1_n clk 0 0 vpwr vpwr y_4_40f y_n_4_40f  zisabl_ao21_4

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

.tran 1p 16n

* ----------------------------------------------------------------------------
* Delays
* ----------------------------------------------------------------------------
.meas tran t_x1_000 trig v(clk) val={vdd/2} rise=1 targ v(y_n_1) val={vdd/2} rise=1 td=1n
.meas tran t_x1_001 trig v(clk) val={vdd/2} rise=2 targ v(y_1)   val={vdd/2} rise=1 td=3n
.meas tran t_x1_010 trig v(clk) val={vdd/2} rise=3 targ v(y_n_1) val={vdd/2} rise=1 td=5n
.meas tran t_x1_011 trig v(clk) val={vdd/2} rise=4 targ v(y_1)   val={vdd/2} rise=1 td=7n
.meas tran t_x1_100 trig v(clk) val={vdd/2} rise=5 targ v(y_n_1) val={vdd/2} rise=1 td=9n
.meas tran t_x1_101 trig v(clk) val={vdd/2} rise=6 targ v(y_1)   val={vdd/2} rise=1 td=11n
.meas tran t_x1_110 trig v(clk) val={vdd/2} rise=7 targ v(y_1)   val={vdd/2} rise=1 td=13n
.meas tran t_x1_111 trig v(clk) val={vdd/2} rise=8 targ v(y_1)   val={vdd/2} rise=1 td=15n
.meas tran t_x2_000 trig v(clk) val={vdd/2} rise=1 targ v(y_n_2) val={vdd/2} rise=1 td=1n
.meas tran t_x2_001 trig v(clk) val={vdd/2} rise=2 targ v(y_2)   val={vdd/2} rise=1 td=3n
.meas tran t_x2_010 trig v(clk) val={vdd/2} rise=3 targ v(y_n_2) val={vdd/2} rise=1 td=5n
.meas tran t_x2_011 trig v(clk) val={vdd/2} rise=4 targ v(y_2)   val={vdd/2} rise=1 td=7n
.meas tran t_x2_100 trig v(clk) val={vdd/2} rise=5 targ v(y_n_2) val={vdd/2} rise=1 td=9n
.meas tran t_x2_101 trig v(clk) val={vdd/2} rise=6 targ v(y_2)   val={vdd/2} rise=1 td=11n
.meas tran t_x2_110 trig v(clk) val={vdd/2} rise=7 targ v(y_2)   val={vdd/2} rise=1 td=13n
.meas tran t_x2_111 trig v(clk) val={vdd/2} rise=8 targ v(y_2)   val={vdd/2} rise=1 td=15n
.meas tran t_x4_000 trig v(clk) val={vdd/2} rise=1 targ v(y_n_4) val={vdd/2} rise=1 td=1n
.meas tran t_x4_001 trig v(clk) val={vdd/2} rise=2 targ v(y_4)   val={vdd/2} rise=1 td=3n
.meas tran t_x4_010 trig v(clk) val={vdd/2} rise=3 targ v(y_n_4) val={vdd/2} rise=1 td=5n
.meas tran t_x4_011 trig v(clk) val={vdd/2} rise=4 targ v(y_4)   val={vdd/2} rise=1 td=7n
.meas tran t_x4_100 trig v(clk) val={vdd/2} rise=5 targ v(y_n_4) val={vdd/2} rise=1 td=9n
.meas tran t_x4_101 trig v(clk) val={vdd/2} rise=6 targ v(y_4)   val={vdd/2} rise=1 td=11n
.meas tran t_x4_110 trig v(clk) val={vdd/2} rise=7 targ v(y_4)   val={vdd/2} rise=1 td=13n
.meas tran t_x4_111 trig v(clk) val={vdd/2} rise=8 targ v(y_4)   val={vdd/2} rise=1 td=15n

.meas tran t_x2_20f_000 trig v(clk) val={vdd/2} rise=1 targ v(y_n_2_20f) val={vdd/2} rise=1 td=1n
.meas tran t_x2_20f_001 trig v(clk) val={vdd/2} rise=2 targ v(y_2_20f)   val={vdd/2} rise=1 td=3n
.meas tran t_x2_20f_010 trig v(clk) val={vdd/2} rise=3 targ v(y_n_2_20f) val={vdd/2} rise=1 td=5n
.meas tran t_x2_20f_011 trig v(clk) val={vdd/2} rise=4 targ v(y_2_20f)   val={vdd/2} rise=1 td=7n
.meas tran t_x2_20f_100 trig v(clk) val={vdd/2} rise=5 targ v(y_n_2_20f) val={vdd/2} rise=1 td=9n
.meas tran t_x2_20f_101 trig v(clk) val={vdd/2} rise=6 targ v(y_2_20f)   val={vdd/2} rise=1 td=11n
.meas tran t_x2_20f_110 trig v(clk) val={vdd/2} rise=7 targ v(y_2_20f)   val={vdd/2} rise=1 td=13n
.meas tran t_x2_20f_111 trig v(clk) val={vdd/2} rise=8 targ v(y_2_20f)   val={vdd/2} rise=1 td=15n
.meas tran t_x4_40f_000 trig v(clk) val={vdd/2} rise=1 targ v(y_n_4_40f) val={vdd/2} rise=1 td=1n
.meas tran t_x4_40f_001 trig v(clk) val={vdd/2} rise=2 targ v(y_4_40f)   val={vdd/2} rise=1 td=3n
.meas tran t_x4_40f_010 trig v(clk) val={vdd/2} rise=3 targ v(y_n_4_40f) val={vdd/2} rise=1 td=5n
.meas tran t_x4_40f_011 trig v(clk) val={vdd/2} rise=4 targ v(y_4_40f)   val={vdd/2} rise=1 td=7n
.meas tran t_x4_40f_100 trig v(clk) val={vdd/2} rise=5 targ v(y_n_4_40f) val={vdd/2} rise=1 td=9n
.meas tran t_x4_40f_101 trig v(clk) val={vdd/2} rise=6 targ v(y_4_40f)   val={vdd/2} rise=1 td=11n
.meas tran t_x4_40f_110 trig v(clk) val={vdd/2} rise=7 targ v(y_4_40f)   val={vdd/2} rise=1 td=13n
.meas tran t_x4_40f_111 trig v(clk) val={vdd/2} rise=8 targ v(y_4_40f)   val={vdd/2} rise=1 td=15n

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

.end
