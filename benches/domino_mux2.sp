zisabl domino bench: zisabl_mux2_1 with a late A0 behind a four-gate chain
* ============================================================================
* benches/domino_mux2.sp   mux2 with a late A0 in a domino chain
* ============================================================================
* Every gate is clocked by one clkdrv_4. A0 reaches mux2 through buf_1,
* and2_1, xnor2_1 and and2_1, while S and A1 come through buf_4 each, so A0
* is the last pin to decide. B of both and2 and of xnor2 is a constant 1,
* so each stage passes A0 unchanged and A0 of mux2 carries the code's A0.
* The code (0, 1, 0) that follows a code with S = 1 is the case in which
* floating DPDN nodes raised Y instead of Y_N, and it appears five times.

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
vpwr   vpwr    0  {vdd}

* 80 ps edges, 7 ns period, 4 ns high between the 50% points. At ss A0
* reaches mux2 about 2.5 ns after CLK and mux2 needs 0.7 ns more, which a
* 3 ns phase no longer holds since the DPDN nodes are precharged.
vclk   clk_in  0      pulse(0 {vdd} 1n 80p 80p 3.92n 7n)
rclk   clk_in  clk_a  1k
xclk   clk_a 0 0 vpwr vpwr clk  zisabl_clkdrv_4
cclk   clk     0      24f

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
* cycle     0   1   2   3   4   5   6   7   8   9   10  11  12
* A0 A1 S   000 111 010 101 010 011 010 001 010 100 110 111 010
* Y         0   1   0   0   0   1   0   0   0   1   1   1   0

* Rails rise 0.3 ns after the clock source and return to 00 0.4 ns after it
* falls, as a register's outputs would. The bits change during precharge.
vone   one     0  pulse(0 {vdd} 1.3n 50p 50p 4.05n 7n)

vbit_a0  bit_a0  0  pwl(0 0  7n 0  7.1n 1  14n 1  14.1n 0  21n 0  21.1n 1
+                       28n 1  28.1n 0  63n 0  63.1n 1  84n 1  84.1n 0)
vbit_a1  bit_a1  0  pwl(0 0  7n 0  7.1n 1  21n 1  21.1n 0  28n 0  28.1n 1
+                       49n 1  49.1n 0  56n 0  56.1n 1  63n 1  63.1n 0
+                       70n 0  70.1n 1)
vbit_s   bit_s   0  pwl(0 0  7n 0  7.1n 1  14n 1  14.1n 0  21n 0  21.1n 1
+                       28n 1  28.1n 0  35n 0  35.1n 1  42n 1  42.1n 0
+                       49n 0  49.1n 1  56n 1  56.1n 0  77n 0  77.1n 1
+                       84n 1  84.1n 0)

ba0    a0      0  v = v(one) * v(bit_a0)
ba0_n  a0_n    0  v = v(one) * (1 - v(bit_a0))
ba1    a1      0  v = v(one) * v(bit_a1)
ba1_n  a1_n    0  v = v(one) * (1 - v(bit_a1))
bs     s       0  v = v(one) * v(bit_s)
bs_n   s_n     0  v = v(one) * (1 - v(bit_s))

* ----------------------------------------------------------------------------
* A0 chain
* ----------------------------------------------------------------------------
xbuf   a0 a0_n                  clk 0 0 vpwr vpwr chain1 chain1_n  zisabl_buf_1
xand1  chain1 chain1_n one 0    clk 0 0 vpwr vpwr chain2 chain2_n  zisabl_and2_1
xxnor  chain2 chain2_n one 0    clk 0 0 vpwr vpwr chain3 chain3_n  zisabl_xnor2_1
xand2  chain3 chain3_n one 0    clk 0 0 vpwr vpwr mux_a0 mux_a0_n  zisabl_and2_1

cmux_a0    mux_a0    0  40f
cmux_a0_n  mux_a0_n  0  40f

* ----------------------------------------------------------------------------
* S and A1
* ----------------------------------------------------------------------------
xbuf_s   s s_n    clk 0 0 vpwr vpwr mux_s mux_s_n    zisabl_buf_4
xbuf_a1  a1 a1_n  clk 0 0 vpwr vpwr mux_a1 mux_a1_n  zisabl_buf_4

* ----------------------------------------------------------------------------
* Cell under test
* ----------------------------------------------------------------------------
xmux   mux_a0 mux_a0_n mux_a1 mux_a1_n mux_s mux_s_n clk 0 0 vpwr vpwr y y_n  zisabl_mux2_1

cy     y       0  5f
cy_n   y_n     0  5f

* whichever A0 rail of mux2 rises, for the arrival
bmux_a0_any  mux_a0_any  0  v = max(v(mux_a0), v(mux_a0_n))

.tran 5p 91n

* ----------------------------------------------------------------------------
* Rail peaks in each cycle
* ----------------------------------------------------------------------------
* Each rail is read as its peak from the clock edge to the next cycle, so a
* rail that rises wrongly and falls back still counts.
.meas tran peak_y_00          max v(y)          from=1n to=7n
.meas tran peak_y_n_00        max v(y_n)        from=1n to=7n
.meas tran peak_a0_00         max v(mux_a0)     from=1n to=7n
.meas tran peak_a0_n_00       max v(mux_a0_n)   from=1n to=7n
.meas tran peak_y_01          max v(y)          from=8n to=14n
.meas tran peak_y_n_01        max v(y_n)        from=8n to=14n
.meas tran peak_a0_01         max v(mux_a0)     from=8n to=14n
.meas tran peak_a0_n_01       max v(mux_a0_n)   from=8n to=14n
.meas tran peak_y_02          max v(y)          from=15n to=21n
.meas tran peak_y_n_02        max v(y_n)        from=15n to=21n
.meas tran peak_a0_02         max v(mux_a0)     from=15n to=21n
.meas tran peak_a0_n_02       max v(mux_a0_n)   from=15n to=21n
.meas tran peak_y_03          max v(y)          from=22n to=28n
.meas tran peak_y_n_03        max v(y_n)        from=22n to=28n
.meas tran peak_a0_03         max v(mux_a0)     from=22n to=28n
.meas tran peak_a0_n_03       max v(mux_a0_n)   from=22n to=28n
.meas tran peak_y_04          max v(y)          from=29n to=35n
.meas tran peak_y_n_04        max v(y_n)        from=29n to=35n
.meas tran peak_a0_04         max v(mux_a0)     from=29n to=35n
.meas tran peak_a0_n_04       max v(mux_a0_n)   from=29n to=35n
.meas tran peak_y_05          max v(y)          from=36n to=42n
.meas tran peak_y_n_05        max v(y_n)        from=36n to=42n
.meas tran peak_a0_05         max v(mux_a0)     from=36n to=42n
.meas tran peak_a0_n_05       max v(mux_a0_n)   from=36n to=42n
.meas tran peak_y_06          max v(y)          from=43n to=49n
.meas tran peak_y_n_06        max v(y_n)        from=43n to=49n
.meas tran peak_a0_06         max v(mux_a0)     from=43n to=49n
.meas tran peak_a0_n_06       max v(mux_a0_n)   from=43n to=49n
.meas tran peak_y_07          max v(y)          from=50n to=56n
.meas tran peak_y_n_07        max v(y_n)        from=50n to=56n
.meas tran peak_a0_07         max v(mux_a0)     from=50n to=56n
.meas tran peak_a0_n_07       max v(mux_a0_n)   from=50n to=56n
.meas tran peak_y_08          max v(y)          from=57n to=63n
.meas tran peak_y_n_08        max v(y_n)        from=57n to=63n
.meas tran peak_a0_08         max v(mux_a0)     from=57n to=63n
.meas tran peak_a0_n_08       max v(mux_a0_n)   from=57n to=63n
.meas tran peak_y_09          max v(y)          from=64n to=70n
.meas tran peak_y_n_09        max v(y_n)        from=64n to=70n
.meas tran peak_a0_09         max v(mux_a0)     from=64n to=70n
.meas tran peak_a0_n_09       max v(mux_a0_n)   from=64n to=70n
.meas tran peak_y_10          max v(y)          from=71n to=77n
.meas tran peak_y_n_10        max v(y_n)        from=71n to=77n
.meas tran peak_a0_10         max v(mux_a0)     from=71n to=77n
.meas tran peak_a0_n_10       max v(mux_a0_n)   from=71n to=77n
.meas tran peak_y_11          max v(y)          from=78n to=84n
.meas tran peak_y_n_11        max v(y_n)        from=78n to=84n
.meas tran peak_a0_11         max v(mux_a0)     from=78n to=84n
.meas tran peak_a0_n_11       max v(mux_a0_n)   from=78n to=84n
.meas tran peak_y_12          max v(y)          from=85n to=91n
.meas tran peak_y_n_12        max v(y_n)        from=85n to=91n
.meas tran peak_a0_12         max v(mux_a0)     from=85n to=91n
.meas tran peak_a0_n_12       max v(mux_a0_n)   from=85n to=91n

* ----------------------------------------------------------------------------
* Codes read
* ----------------------------------------------------------------------------
* A pair reads 1 for the true rail above 90% of VDD with the other below 10%,
* 0 for the reverse and -1 for anything else.
.func code(high, low) '(high > 0.9*vdd && low < 0.1*vdd) ? 1 : (low > 0.9*vdd && high < 0.1*vdd) ? 0 : -1'

.meas tran y_00      param='code(peak_y_00, peak_y_n_00)'
.meas tran y_01      param='code(peak_y_01, peak_y_n_01)'
.meas tran y_02      param='code(peak_y_02, peak_y_n_02)'
.meas tran y_03      param='code(peak_y_03, peak_y_n_03)'
.meas tran y_04      param='code(peak_y_04, peak_y_n_04)'
.meas tran y_05      param='code(peak_y_05, peak_y_n_05)'
.meas tran y_06      param='code(peak_y_06, peak_y_n_06)'
.meas tran y_07      param='code(peak_y_07, peak_y_n_07)'
.meas tran y_08      param='code(peak_y_08, peak_y_n_08)'
.meas tran y_09      param='code(peak_y_09, peak_y_n_09)'
.meas tran y_10      param='code(peak_y_10, peak_y_n_10)'
.meas tran y_11      param='code(peak_y_11, peak_y_n_11)'
.meas tran y_12      param='code(peak_y_12, peak_y_n_12)'

.meas tran a0_00     param='code(peak_a0_00, peak_a0_n_00)'
.meas tran a0_01     param='code(peak_a0_01, peak_a0_n_01)'
.meas tran a0_02     param='code(peak_a0_02, peak_a0_n_02)'
.meas tran a0_03     param='code(peak_a0_03, peak_a0_n_03)'
.meas tran a0_04     param='code(peak_a0_04, peak_a0_n_04)'
.meas tran a0_05     param='code(peak_a0_05, peak_a0_n_05)'
.meas tran a0_06     param='code(peak_a0_06, peak_a0_n_06)'
.meas tran a0_07     param='code(peak_a0_07, peak_a0_n_07)'
.meas tran a0_08     param='code(peak_a0_08, peak_a0_n_08)'
.meas tran a0_09     param='code(peak_a0_09, peak_a0_n_09)'
.meas tran a0_10     param='code(peak_a0_10, peak_a0_n_10)'
.meas tran a0_11     param='code(peak_a0_11, peak_a0_n_11)'
.meas tran a0_12     param='code(peak_a0_12, peak_a0_n_12)'

* ----------------------------------------------------------------------------
* Mismatches
* ----------------------------------------------------------------------------
* A cycle counts once when Y or the A0 pin of mux2 holds anything but the
* expected code, so a fault in the chain is counted even where S = 1.
.meas tran miss_00   param='y_00 != 0 || a0_00 != 0'
.meas tran miss_01   param='y_01 != 1 || a0_01 != 1'
.meas tran miss_02   param='y_02 != 0 || a0_02 != 0'
.meas tran miss_03   param='y_03 != 0 || a0_03 != 1'
.meas tran miss_04   param='y_04 != 0 || a0_04 != 0'
.meas tran miss_05   param='y_05 != 1 || a0_05 != 0'
.meas tran miss_06   param='y_06 != 0 || a0_06 != 0'
.meas tran miss_07   param='y_07 != 0 || a0_07 != 0'
.meas tran miss_08   param='y_08 != 0 || a0_08 != 0'
.meas tran miss_09   param='y_09 != 1 || a0_09 != 1'
.meas tran miss_10   param='y_10 != 1 || a0_10 != 1'
.meas tran miss_11   param='y_11 != 1 || a0_11 != 1'
.meas tran miss_12   param='y_12 != 0 || a0_12 != 0'

.meas tran mismatches param='miss_00 + miss_01 + miss_02 + miss_03 + miss_04 + miss_05 + miss_06 + miss_07 + miss_08 + miss_09 + miss_10 + miss_11 + miss_12'

* ----------------------------------------------------------------------------
* A0 arrival at mux2
* ----------------------------------------------------------------------------
* From CLK of mux2 at 50% to its A0 or A0_N at 50%. A cycle in which neither
* rail rises leaves its measure without a value and voids the run.
.meas tran clk_rise_00  when v(clk)={vdd/2}         rise=1 from=0n to=3n
.meas tran clk_rise_01  when v(clk)={vdd/2}         rise=1 from=7n to=10n
.meas tran clk_rise_02  when v(clk)={vdd/2}         rise=1 from=14n to=17n
.meas tran clk_rise_03  when v(clk)={vdd/2}         rise=1 from=21n to=24n
.meas tran clk_rise_04  when v(clk)={vdd/2}         rise=1 from=28n to=31n
.meas tran clk_rise_05  when v(clk)={vdd/2}         rise=1 from=35n to=38n
.meas tran clk_rise_06  when v(clk)={vdd/2}         rise=1 from=42n to=45n
.meas tran clk_rise_07  when v(clk)={vdd/2}         rise=1 from=49n to=52n
.meas tran clk_rise_08  when v(clk)={vdd/2}         rise=1 from=56n to=59n
.meas tran clk_rise_09  when v(clk)={vdd/2}         rise=1 from=63n to=66n
.meas tran clk_rise_10  when v(clk)={vdd/2}         rise=1 from=70n to=73n
.meas tran clk_rise_11  when v(clk)={vdd/2}         rise=1 from=77n to=80n
.meas tran clk_rise_12  when v(clk)={vdd/2}         rise=1 from=84n to=87n

.meas tran a0_rise_00   when v(mux_a0_any)={vdd/2}  rise=1 from=0n to=7n
.meas tran a0_rise_01   when v(mux_a0_any)={vdd/2}  rise=1 from=7n to=14n
.meas tran a0_rise_02   when v(mux_a0_any)={vdd/2}  rise=1 from=14n to=21n
.meas tran a0_rise_03   when v(mux_a0_any)={vdd/2}  rise=1 from=21n to=28n
.meas tran a0_rise_04   when v(mux_a0_any)={vdd/2}  rise=1 from=28n to=35n
.meas tran a0_rise_05   when v(mux_a0_any)={vdd/2}  rise=1 from=35n to=42n
.meas tran a0_rise_06   when v(mux_a0_any)={vdd/2}  rise=1 from=42n to=49n
.meas tran a0_rise_07   when v(mux_a0_any)={vdd/2}  rise=1 from=49n to=56n
.meas tran a0_rise_08   when v(mux_a0_any)={vdd/2}  rise=1 from=56n to=63n
.meas tran a0_rise_09   when v(mux_a0_any)={vdd/2}  rise=1 from=63n to=70n
.meas tran a0_rise_10   when v(mux_a0_any)={vdd/2}  rise=1 from=70n to=77n
.meas tran a0_rise_11   when v(mux_a0_any)={vdd/2}  rise=1 from=77n to=84n
.meas tran a0_rise_12   when v(mux_a0_any)={vdd/2}  rise=1 from=84n to=91n

.meas tran a0_delay_00  param='a0_rise_00 - clk_rise_00'
.meas tran a0_delay_01  param='a0_rise_01 - clk_rise_01'
.meas tran a0_delay_02  param='a0_rise_02 - clk_rise_02'
.meas tran a0_delay_03  param='a0_rise_03 - clk_rise_03'
.meas tran a0_delay_04  param='a0_rise_04 - clk_rise_04'
.meas tran a0_delay_05  param='a0_rise_05 - clk_rise_05'
.meas tran a0_delay_06  param='a0_rise_06 - clk_rise_06'
.meas tran a0_delay_07  param='a0_rise_07 - clk_rise_07'
.meas tran a0_delay_08  param='a0_rise_08 - clk_rise_08'
.meas tran a0_delay_09  param='a0_rise_09 - clk_rise_09'
.meas tran a0_delay_10  param='a0_rise_10 - clk_rise_10'
.meas tran a0_delay_11  param='a0_rise_11 - clk_rise_11'
.meas tran a0_delay_12  param='a0_rise_12 - clk_rise_12'

.meas tran a0_arrival_ps param='max(max(max(max(a0_delay_00, a0_delay_01), max(a0_delay_02, a0_delay_03)), max(max(a0_delay_04, a0_delay_05), max(a0_delay_06, a0_delay_07))), max(max(max(a0_delay_08, a0_delay_09), max(a0_delay_10, a0_delay_11)), a0_delay_12)) * 1e12'

.end
