..
   ============================================================================
   doc/datasheet.rst   zisabl library datasheet
   ============================================================================

================
zisabl datasheet
================

1. Cells
========

zisabl cells are dual-rail sense-amplifier-based logic (SABL) gates for
SKY130. Every input and output is a rail pair that is 00 while CLK is low
(precharge) and takes a valid code, exactly one rail high, while CLK is high
(evaluation). Exactly one output rail rises in every evaluation, so the energy
of a cycle hardly depends on the data. The cells are row cells on the PDK's
site unithd and abut sky130_fd_sc_hd cells in either flip.

The cells of this release are listed below. Width and height are those of the
LEF abstract, and area is the figure of ``signoff run signoff/zisabl.toml``.

================  ==================  ========  ========  ========
Cell              Function            Width um  Height    Area um2
                  (evaluation)                  um
================  ==================  ========  ========  ========
zisabl_buf_1      Y = A               10.58     2.72      28.78
zisabl_buf_2      Y = A               16.10     2.72      43.79
zisabl_buf_4      Y = A               28.98     2.72      78.83
zisabl_and2_1     Y = A & B           23.46     2.72      63.81
zisabl_and2_2     Y = A & B           25.76     2.72      70.07
zisabl_and2_4     Y = A & B           28.52     2.72      77.57
zisabl_xnor2_1    Y = !(A ^ B)        22.08     2.72      60.06
zisabl_xnor2_2    Y = !(A ^ B)        24.38     2.72      66.31
zisabl_xnor2_4    Y = !(A ^ B)        27.14     2.72      73.82
zisabl_ao21_1     Y = (A1 & A2) | B1  22.08     2.72      60.06
zisabl_ao21_2     Y = (A1 & A2) | B1  23.46     2.72      63.81
zisabl_mux2_1     Y = S ? A1 : A0     23.92     2.72      65.06
zisabl_mux2_2     Y = S ? A1 : A0     26.22     2.72      71.32
zisabl_mux2_4     Y = S ? A1 : A0     28.98     2.72      78.83
zisabl_clkdrv_1   Y = A (static)      4.60      2.72      12.51
zisabl_clkdrv_2   Y = A (static)      5.98      2.72      16.27
zisabl_clkdrv_4   Y = A (static)      11.96     2.72      32.53
================  ==================  ========  ========  ========

Y_N is always the complement of Y during evaluation. An or2 is an and2 with
both input pairs and the output pair swapped, and an xor2 is an xnor2 with
one input pair swapped. buf, and2, xnor2 and mux2 are drawn on a frame that
grows with the drive, with nfet_01v8_lvt and pfet_01v8 devices (section 3),
and clkdrv uses the same devices. ao21 keeps the first frame, in which
only the output inverters grow, and the PDK's hd device set. In and2, xnor2,
mux2 and ao21 a pfet gated by CLK precharges every DPDN node but the footer
node, so each evaluation starts from the same state whatever came before
and whenever an input rail arrives. zisabl_ao21_4 is drawn but not in this
release (design review row 36), and ao21 is redrawn in issue 16. clkdrv is a single-rail static buffer
for the logic clock (section 3.1), and the rest of this section and sections
2.3 and 4 concern the SABL cells.

The pins are listed below in netlist order.

=========  =========  ==========================================================
Pin        Direction  Function
=========  =========  ==========================================================
A, A_N     input      first input pair (true, complement); A alone in clkdrv
B, B_N     input      second input pair (and2, xnor2)
A1, A1_N   input      first AND input of ao21, data input 1 of mux2
A2, A2_N   input      second AND input of ao21
B1, B1_N   input      OR input of ao21
A0, A0_N   input      data input 0 of mux2
S, S_N     input      select pair of mux2
CLK        input      precharge while low, evaluate while high
VGND       supply     ground
VNB        supply     p-well bias, tied to VGND in a row
VPB        supply     n-well bias, tied to VPWR in a row
VPWR       supply     1.8 V
Y, Y_N     output     result pair, 00 during precharge; Y alone in clkdrv
=========  =========  ==========================================================

2. Characteristics
==================

2.1 Conditions
--------------

Figures are given at the two sign-off corners below. The cells are specified
at these two corners only, and no other supply or temperature has been
simulated.

============  =======  ======  ===========  ============================
Corner        Process  VDD     Temperature  Liberty file
============  =======  ======  ===========  ============================
tt_025C_1v80  tt       1.80 V  25 C         lib/zisabl_tt_025C_1v80.lib
ss_100C_1v60  ss       1.60 V  100 C        lib/zisabl_ss_100C_1v60.lib
============  =======  ======  ===========  ============================

Every figure comes from the netlist that ``signoff extract`` writes from the
layout, with the PDK's combined models. Delays run from 50% to 50% and slews
from 20% to 80% of VDD.

2.2 Timing
----------

The delays below are the middle grid point of the Liberty tables (input slew
0.1 ns, 5 fF times the drive on each output rail) as written by
``make liberty`` for this release, on the views of commit 15f15c8. The clock
arcs take the slowest legal code. A data arc (A to Y and so on) is the
domino case, in which the input rises after CLK, and is given for the
slowest of the cell's data pins. The data arcs hold alike for an input that
rises 1 ns after CLK in an evaluation that follows another, which the late
cycle of the data-arc benches checks (section 8.2).

============== ======  ==========  ==========  ==========  ==========  ======
Cell           Corner  CLK to Y    CLK to Y    CLK to      Data to     Load
                       rise ps     fall ps     Y_N rise    Y or Y_N    fF
                       (slew)      (slew)      ps          rise ps
============== ======  ==========  ==========  ==========  ==========  ======
zisabl_buf_1   tt      191 (75)    277 (67)    191         193         5
zisabl_buf_2   tt      175 (73)    255 (63)    175         180         10
zisabl_buf_4   tt      172 (73)    248 (62)    172         176         20
zisabl_and2_1  tt      353 (119)   181 (54)    381         397         5
zisabl_and2_2  tt      397 (132)   177 (52)    429         448         10
zisabl_and2_4  tt      468 (160)   190 (56)    495         515         20
zisabl_xnor2_1 tt      361 (120)   182 (54)    360         373         5
zisabl_xnor2_2 tt      406 (132)   178 (52)    407         421         10
zisabl_xnor2_4 tt      475 (161)   192 (56)    477         493         20
zisabl_ao21_1  tt      639 (171)   180 (55)    639         654         5
zisabl_ao21_2  tt      686 (172)   196 (59)    686         703         10
zisabl_mux2_1  tt      416 (126)   190 (54)    416         431         5
zisabl_mux2_2  tt      463 (137)   185 (52)    464         480         10
zisabl_mux2_4  tt      529 (167)   198 (57)    531         549         20
zisabl_buf_1   ss      322 (113)   402 (99)    322         315         5
zisabl_buf_2   ss      298 (109)   367 (94)    298         291         10
zisabl_buf_4   ss      293 (110)   358 (93)    293         283         20
zisabl_and2_1  ss      626 (188)   263 (84)    698         703         5
zisabl_and2_2  ss      702 (206)   254 (81)    783         789         10
zisabl_and2_4  ss      824 (257)   277 (87)    898         909         20
zisabl_xnor2_1 ss      642 (188)   265 (84)    640         640         5
zisabl_xnor2_2 ss      719 (205)   256 (81)    721         724         10
zisabl_xnor2_4 ss      840 (257)   278 (87)    842         847         20
zisabl_ao21_1  ss      1221 (272)  264 (89)    1222        1229        5
zisabl_ao21_2  ss      1313 (279)  291 (95)    1312        1324        10
zisabl_mux2_1  ss      764 (194)   275 (84)    762         764         5
zisabl_mux2_2  ss      842 (211)   264 (81)    845         845         10
zisabl_mux2_4  ss      960 (265)   286 (88)    962         968         20
============== ======  ==========  ==========  ==========  ==========  ======

At tt the input pins of buf carry 0.63 fF at x1, 1.83 fF at x2 and 4.06 fF
at x4, because its DPDN devices grow with the drive. The and2 pins carry
0.47 fF on A and A_N and 1.40 fF on B and B_N at every drive, because its
DPDN stays one finger a device. xnor2 has 0.47 fF on A and 1.35 fF on B,
mux2 0.46 to 0.49 fF on every pin and ao21 0.53 to 0.55 fF, with each
complement within 0.01 fF of its true pin. CLK carries 5.1, 9.1 and 17.4 fF
on buf_1, buf_2 and buf_4, whose footer and precharge devices grow with the
drive. On the tail sizing it carries 11.7, 13.8 and 14.3 fF on and2,
12.7, 14.8 and 15.2 fF on xnor2 and 13.1, 15.2 and 15.7 fF on mux2 at x1, x2
and x4, of which 3.7 to 4.7 fF is the four DPDN precharge pfets and their
wiring. ao21 carries 13.7 and 14.0 fF.

The drives benches (``benches/drives_*.sp``) load each rail of the x1, x2
and x4 cells of a function with 10 fF, and a second x2 and x4 with 20 fF and
40 fF. Each code is set during precharge by ideal sources with 50 ps ramps,
and the delay runs from CLK at 50% to the rising rail at 50%, worst code.
The decks of and2, xnor2 and mux2 clock at 3 ns (1.5 ns high) and count
every rail that is below 90% of VDD when CLK falls (rows drive_settled,
none at either corner), and buf's clocks at 2 ns.
The same deck runs sky130_fd_sc_hd__xnor2_1, extracted from the PDK's
layout, with 10 fF and the same ramps, and takes its worst delay over eight
input moves that toggle Y. The drive step is the lesser of x1 less x2 and x2
less x4 at 10 fF, and the scaling margin is x1 at 10 fF less the slower of
x2 at 20 fF and x4 at 40 fF. The drive and scaling rows require each to be
at least 0 ps. The figures of the sign-off run of this release, on the views
of commit 15f15c8, are listed below.

========  ======  ======  ======  ======  ======  ======  ======  =======  =======  =====
Function  Corner  x1      x2      x4      Drive   x2      x4      Scaling  Kit      x1
                  10 fF   10 fF   10 fF   step    20 fF   40 fF   margin   xnor2_1  over
                  ps      ps      ps      ps      ps      ps      ps       ps       kit
========  ======  ======  ======  ======  ======  ======  ======  =======  =======  =====
buf       tt      209.3   157.7   134.4   23.3    194.7   192.6   14.7     246.8    0.85
buf       ss      339.1   263.1   227.2   35.8    317.6   314.3   21.5     349.0    0.97
and2      tt      419.9   420.5   445.3   -24.9   475.7   556.0   -136.1   246.8    1.70
and2      ss      751.1   757.6   806.8   -49.2   848.5   986.9   -235.8   349.0    2.15
xnor2     tt      404.1   395.6   419.4   -23.8   457.5   540.7   -136.6   246.8    1.64
xnor2     ss      705.0   695.5   741.3   -45.8   796.2   941.8   -236.8   349.0    2.02
mux2      tt      458.0   455.8   480.6   -24.8   512.8   594.1   -136.1   246.8    1.86
mux2      ss      821.5   819.5   868.5   -49.0   914.8   1055.5  -234.0   349.0    2.35
========  ======  ======  ======  ======  ======  ======  ======  =======  =======  =====

buf meets the drive and scaling rows at both corners, and and2, xnor2 and
mux2 miss both rows at both corners. Their x2 and x4 are no faster than their
x1 at 10 fF, because the DPDN in the tail stays one finger a device with a
two-finger footer at every drive (sizing tail, section 5.6), while the
output gate and the precharge and load devices on each sense node grow
(design review rows 46 and 52). The rows that are missed are listed in
``signoff/pending``. With their DPDN nodes precharged, and2, xnor2 and mux2
at x1 are 113, 101 and 137 ps slower at tt than in the last release (design
review row 62).

The ao21 drives bench needs ao21_4 and gives no value in this release. On the
developer's branch it measured 480, 453 and 494 ps at tt and 827, 797 and
885 ps at ss.

The clock driver clkdrv is rated at 20 fF per unit of drive (20, 40 and
80 fF). One slice's logic-clock leaf drives the CLK pins of two mux2, an
xnor2, a cswap and a dr2sr. At x4, with cswap and dr2sr taken at the largest
x4 pin drawn (mux2_4, 15.7 fF) until they exist, and 24 fF for 200 um of
leaf wire, that is 101.9 fF at tt (``clkdrv.leaf_load``), past the 80 fF of
clkdrv_4 since the DPDN precharge pfets load CLK (design review row 65).
Its delays and 20% to 80% output slews at the rated load, from the same
drives run, are listed below. The delay of clkdrv_1 is the lag of the
logic clock CKL behind the register clock CKR.

========  ======  ======  ======  ========  ========
Cell      Corner  Rise    Fall    Rise      Fall
                  ps      ps      slew ps   slew ps
========  ======  ======  ======  ========  ========
clkdrv_1  tt      172     186     141       127
clkdrv_2  tt      190     204     140       127
clkdrv_4  tt      187     201     141       127
clkdrv_1  ss      249     273     196       209
clkdrv_2  ss      275     297     196       208
clkdrv_4  ss      271     294     196       208
========  ======  ======  ======  ========  ========

At a common 30 fF each larger clkdrv is faster (230, 181 and 145 ps at tt,
the least step 36.8 ps, and 344, 261 and 203 ps at ss, 58.5 ps). Rise and
fall slews are within 11% of each other at tt and 7% at ss, because each
stage has three pfet fingers per nfet finger (design review row 39). The
slews lie between the 0.1 ns and 0.25 ns points of the gates' CLK slew
index.

2.3 Energy and balance
----------------------

The energy benches (``zisabl.benches.energy``, run by ``signoff run
signoff/zisabl.toml``) drive each input pair from ideal sources through two
inverters on their own supply, and each input rail rises 50 ps after CLK
through the two inverters. They load each output rail with 5 fF and clock
the cell from an ideal source with 50 ps edges at 3 ns with a 1.5 ns
evaluation phase, which the x4 tail cells need at ss (design review row 50).
The codes follow a de Bruijn order that holds every ordered pair of legal
codes (every ordered triple for and2).
The energy of a cycle is the VPWR and VPB supply energy in the evaluation and
precharge windows of section 8.1, and the whole-period figure integrates from
one rising clock edge to the next. The deviation is (max - min) / max over
every cycle, and the specification bounds the larger of the windowed and
whole-period figures at 3%. The memory figure is the largest spread of one
code's energy over its previous codes, in percent of the cycle energy. The
results of the sign-off run of this release, on the views of commit 15f15c8,
are listed below.

============== ======  ========  ========  =========  =========  ======
Cell           Corner  Energy    Energy    Deviation  Deviation  Memory
                       fJ        fJ        windowed   whole      %
                       windowed  period    %          %
============== ======  ========  ========  =========  =========  ======
zisabl_buf_1   tt      51.30     52.61     0.19       0.23       0.01
zisabl_buf_2   tt      80.11     81.84     0.17       0.18       0.00
zisabl_buf_4   tt      141.57    144.61    0.10       0.10       0.01
zisabl_and2_1  tt      97.55     100.53    0.53       0.38       0.00
zisabl_and2_2  tt      118.36    123.52    0.44       0.73       0.00
zisabl_and2_4  tt      138.08    143.37    0.47       0.73       0.00
zisabl_xnor2_1 tt      98.58     101.72    0.36       0.44       0.00
zisabl_xnor2_2 tt      119.90    124.50    0.92       0.45       0.00
zisabl_xnor2_4 tt      139.46    144.37    0.29       0.41       0.00
zisabl_ao21_1  tt      102.83    104.95    0.83       0.56       0.00
zisabl_ao21_2  tt      111.97    115.03    0.57       0.40       0.00
zisabl_mux2_1  tt      106.73    110.60    0.53       0.39       0.00
zisabl_mux2_2  tt      128.21    133.68    0.61       0.83       0.00
zisabl_mux2_4  tt      147.99    153.75    0.57       0.85       0.00
zisabl_buf_1   ss      40.48     41.87     0.23       0.24       0.01
zisabl_buf_2   ss      63.40     65.23     0.17       0.17       0.01
zisabl_buf_4   ss      111.85    115.25    0.10       0.10       0.01
zisabl_and2_1  ss      79.16     81.57     0.51       0.53       0.00
zisabl_and2_2  ss      94.74     98.27     0.45       1.10       0.00
zisabl_and2_4  ss      109.07    111.77    1.03       1.38       0.00
zisabl_xnor2_1 ss      80.23     82.30     0.35       0.33       0.00
zisabl_xnor2_2 ss      95.62     98.76     0.36       0.59       0.00
zisabl_xnor2_4 ss      109.93    112.06    0.58       0.68       0.00
zisabl_ao21_1  ss      no value  .         .          .          .
zisabl_ao21_2  ss      no value  .         .          .          .
zisabl_mux2_1  ss      86.41     89.06     0.24       0.91       0.00
zisabl_mux2_2  ss      101.64    104.91    0.75       1.48       0.00
zisabl_mux2_4  ss      115.20    117.80    1.09       1.79       0.00
============== ======  ========  ========  =========  =========  ======

Every cell meets the 3% deviation and the 1.5% memory bound at both
corners but ao21 at ss. There one evaluation of ao21_1 ends with Y_N at
1.435 V against the 1.44 V that the bench asks, and ``sy_n`` of ao21_2 at
0.234 V, so the bench gives no value, and those rows stand in
``signoff/pending`` until the redraw of issue 16 (design review row 64).
Every cell meets the node-level row. mux2_4 at ss meets the node, deviation
and memory rows at this clock only with that ideal clock and the benches' own
inverters. With CLK from clkdrv_4 its highest DPDN node is still above 10% of
VDD when CLK falls, and with clkdrv_4 or with the kit's inv_1 as input
drivers the stop rule of section 8.1 finds no stop in half of its evaluation
windows, so at ss mux2_4 needs a longer high phase (design review row 67).
With inputs from SABL gates in the same evaluation phase (a domino chain),
and2_4, xnor2_4, mux2_2 and mux2_4 at ss fail the node row at this clock,
and mux2_2 and mux2_4 the 3% deviation, so such a chain needs a longer high
phase. The node row at a longer high phase has not been measured, and the
chain benches below give the deviation at a 2 ns high phase from schematic
drivers only (design review row 66). The precharged nodes now start each
evaluation at VPWR, so the highest DPDN node at the end of evaluation is
higher than before, most of all on the losing side of the x4 cells at ss,
whose one-finger always-on device discharges larger top nodes (mux2_4 at
9.53% of VDD against the 10% bound, xnor2_4 7.03%, and2_4 6.77%).

buf reads at most 0.25% (buf_1, ss), because its two codes are mirror
images. With every DPDN node reset in each precharge, and2 reads 0.38% to
1.38%, xnor2 0.29% to 0.92% and mux2 0.24% to 1.79% over both corners, and
ao21 0.40% to 0.83% at tt, against 1.82% to 2.77% for and2, xnor2 and mux2
in the last release. Every memory figure is 0.01% or less, where it was
0.67% to 1.19%. mux2_4 at ss, at 1.79% whole-period, has the least margin
of any cell. The deviation of each drawn cell less its trial figure is given
in section 5.6.

The chain benches (``zisabl.benches.chain``) drive each input pair of the
extracted cell from a schematic zisabl_buf_1, on the sizing and devices of
the drawn buf, whose own supply is counted with the cell's. The chain
deviation is the spread of the total energy over the cell's own mean energy,
and the input charge is the charge each buf drives into a pin while it
rises, over every legal code, less that of the complement pin, divided by
VDD. Both are bounded (3% and 0.1 fF). The chain bench clocks at 4 ns with a
2 ns evaluation phase, because at ss a buf_1 and an and2 of the first frame
behind it did not finish within 1 ns (design review row 34). The results of
the sign-off run of this release (views of commit 15f15c8) are listed below.

============== ======  ========  ========  =========  ========
Cell           Corner  Cell      Total     Chain      Input
                       energy    energy    deviation  charge
                       fJ        fJ        %          fF
============== ======  ========  ========  =========  ========
zisabl_buf_1   tt      53.12     76.31     0.20       0.0000
zisabl_buf_2   tt      83.52     112.21    0.16       0.0005
zisabl_buf_4   tt      147.98    186.55    0.09       0.0008
zisabl_and2_1  tt      99.22     149.78    0.62       0.0315
zisabl_and2_2  tt      120.81    172.28    0.75       0.0317
zisabl_and2_4  tt      140.13    191.32    0.75       0.0324
zisabl_xnor2_1 tt      100.75    151.25    0.43       0.0762
zisabl_xnor2_2 tt      122.35    173.31    0.51       0.0688
zisabl_xnor2_4 tt      141.71    192.38    0.51       0.0703
zisabl_ao21_1  tt      105.31    172.54    1.37       0.2202
zisabl_ao21_2  tt      114.42    182.69    0.49       0.2268
zisabl_mux2_1  tt      108.80    177.88    0.97       0.0596
zisabl_mux2_2  tt      130.18    200.36    0.72       0.0586
zisabl_mux2_4  tt      149.59    219.44    0.76       0.0584
zisabl_buf_1   ss      41.98     60.44     0.21       0.0000
zisabl_buf_2   ss      66.16     88.66     0.15       0.0005
zisabl_buf_4   ss      117.19    147.28    0.09       0.0008
zisabl_and2_1  ss      81.13     121.70    0.62       0.0410
zisabl_and2_2  ss      96.93     139.06    0.75       0.0420
zisabl_and2_4  ss      112.09    153.51    1.03       0.0430
zisabl_xnor2_1 ss      82.24     122.61    0.40       0.0723
zisabl_xnor2_2 ss      98.32     139.72    0.41       0.0647
zisabl_xnor2_4 ss      112.91    154.07    0.44       0.0655
zisabl_ao21_1  ss      85.17     139.46    2.08       0.2329
zisabl_ao21_2  ss      92.25     147.50    2.87       0.2360
zisabl_mux2_1  ss      88.63     144.40    0.69       0.0601
zisabl_mux2_2  ss      104.59    161.41    0.85       0.0590
zisabl_mux2_4  ss      118.92    175.74    1.16       0.0587
============== ======  ========  ========  =========  ========

Every chain meets the 3% deviation at both corners (ao21_2 at ss at
2.87%), and every chain but ao21's meets the input-charge bound. The largest
input charge outside ao21 is 0.0762 fF (xnor2_1 at tt). The precharged
nodes swing the full supply, so the wiring that couples a pin to them draws
on its driver. The tails of and2 and mux2 are drawn so that each pin and its
complement couple alike to those nodes (design review row 63), and ao21
reads 0.22 to 0.24 fF until its redraw.

The capacitance of each true net against its complement is read by the pairs
benches (``zisabl.benches.pairs``) from the extracted netlist: the wiring
capacitors, and the device terminals (junctions from AD and PD, gate channel
and overlap from W and L) with the PDK's unit values at the corner. Table
values are true minus complement in fF at tt, from the sign-off run of this
release (views of commit 15f15c8). The bound is 0.1 fF for each pair and
for the signed sum of sy and Y, the nets that charge when Y rises.

============== ========  ========  ========  ========  ========  ========
Cell           A         B         Y         sy        dy        sy + Y
============== ========  ========  ========  ========  ========  ========
zisabl_buf_1   0.000     .         0.001     -0.070    -0.000    -0.069
zisabl_buf_2   0.000     .         0.001     -0.069    -0.002    -0.068
zisabl_buf_4   0.000     .         -0.000    -0.066    -0.002    -0.066
zisabl_and2_1  0.004     -0.002    -0.001    -0.043    0.066     -0.044
zisabl_and2_2  0.004     -0.002    0.000     -0.065    0.058     -0.064
zisabl_and2_4  0.004     -0.002    0.000     -0.065    0.059     -0.065
zisabl_xnor2_1 0.002     -0.007    -0.000    -0.052    0.048     -0.053
zisabl_xnor2_2 0.002     -0.007    -0.000    -0.074    0.041     -0.075
zisabl_xnor2_4 0.002     -0.007    -0.001    -0.075    0.041     -0.075
============== ========  ========  ========  ========  ========  ========

The three-input cells are listed below in the same way, with their input
pairs in the order of their pins.

=============  ========  ========  ========  ========  ========  ========  ========
Cell           First     Second    Third     Y         sy        dy        sy + Y
               pair      pair      pair
=============  ========  ========  ========  ========  ========  ========  ========
zisabl_ao21_1  -0.009    0.000     0.004     -0.012    -0.041    0.036     -0.052
zisabl_ao21_2  -0.009    0.000     0.004     0.001     -0.043    0.065     -0.043
zisabl_mux2_1  0.005     -0.003    0.010     -0.001    -0.048    -0.061    -0.049
zisabl_mux2_2  0.005     -0.003    0.010     -0.000    -0.070    -0.067    -0.070
zisabl_mux2_4  0.005     -0.003    0.010     -0.000    -0.070    -0.067    -0.070
=============  ========  ========  ========  ========  ========  ========  ========

At ss only ``dy`` changes, because junctions and wiring scale differently,
to 0.024 fF for and2_1, 0.017 fF for and2_2 and and2_4, 0.036 fF for
xnor2_1, 0.029 fF for xnor2_2 and xnor2_4, 0.012 and 0.040 fF for ao21_1
and ao21_2, and -0.059 and -0.066 fF for mux2_1 and for mux2_2 and mux2_4.
Every cell meets both rows at both corners. The largest pair is ``sy`` of
xnor2_4 at tt (-0.075 fF), and the largest sum is -0.075 fF (xnor2_2 and
xnor2_4). The floorplan rules that balance the tails are given in
``doc/sticks.rst`` section 7.

2.4 Energy per transition
-------------------------

The chart below shows the whole-period energy of every transition between
legal codes, as a percentage above or below the mean of the cell at that
corner. It was drawn by ``make figures`` (``python -m zisabl.plot``) from the
energy benches of ``signoff run signoff/zisabl.toml`` on the x1 cells.

.. image:: figures/energy_transitions.svg
   :alt: energy of each transition of zisabl_buf_1 and zisabl_and2_1 at tt and ss

The chart was drawn from the sign-off run of this release, on the views of
commit 15f15c8, whose energy bench clocks at 3 ns. The transitions of buf_1
span 0.23% at tt and 0.25% at ss, and its code 0 costs 0.12 fJ more than
code 1 at tt (0.10 fJ at ss). The transitions of and2_1 span 0.38% at tt and
0.53% at ss, against 2.13% and 2.21% in the last release, and every
transition into one code costs the same whatever the code before it, because
each precharge resets every DPDN node. Code 10 has the highest mean at both
corners, 0.39 fJ above the lowest at tt (01) and 0.43 fJ at ss (11).

3. SABL gate
============

Every combinational zisabl cell is a dual-rail sense-amplifier-based logic
(SABL) gate for SKY130. Two cross-coupled inverters form a sense amplifier on
the sense nodes ``sy`` and ``sy_n``, which two pfets precharge while CLK is
low. While CLK is high the footer conducts and a differential pull-down
network (DPDN) of nfets discharges one sense node. An always-on nfet joins
the DPDN top nodes ``dy`` and ``dy_n``, so both are discharged in every
evaluation. Static inverters buffer ``sy`` to Y and ``sy_n`` to Y_N. Both
outputs are low during precharge and exactly one of them rises in each
evaluation.

Where the DPDN has internal nodes (and2, xnor2, mux2 and ao21), a pfet gated
by CLK precharges each of them and both top nodes to VPWR. Every node that
an early input rail can join to a top node then starts the evaluation at
the top node's level, so no sense node dips before the deciding rail
arrives, and the state at the clock's rise no longer depends on the
previous code or on how long the precharge lasted (design review rows 56
and 57). buf's DPDN has no internal node, and its top nodes still precharge
through the cross-coupled nfets.

The frame is common to every cell and comes from one Hdl21 generator
(``zisabl/sabl.py``). Only the DPDN differs between functions. Each cell
names a sizing, which gives the fingers of every frame device at x1, x2 and
x4, and a device set (``SIZING`` and ``DEVICES`` in
``zisabl/cells/NAME.py``). Cells are named zisabl_FUNCTION_DRIVE. The device
sets are listed below.

=========  =======================  =======================  ==========================
Set        n finger                 p finger                 Cells
=========  =======================  =======================  ==========================
specified  nfet_01v8_lvt, 0.42 um   pfet_01v8, 0.42 um       buf, and2, xnor2, mux2,
                                                             clkdrv
hd         nfet_01v8, 0.42 um       pfet_01v8_hvt, 0.73 um   ao21
=========  =======================  =======================  ==========================

The specified set is that of the first design. The last release drew every
cell on the PDK's hd set, because no drawing of the specified set was then
shown to abut hd cells in flipped rows (design review row 24). buf, and2,
xnor2, mux2 and clkdrv are now drawn on the specified set with the implant
rows of section 6.1, and pass drc, abutment (with PDK cells) and lvs in the
sign-off run of this release (design review row 40).

The frame contains the devices below. The fingers are given at x1/x2/x4 for
each sizing: hd is the first frame, kept by ao21, scaled is the sizing of
buf and tail that of and2, xnor2 and mux2 (section 5.6). Every device has
L = 0.15 um and its body on VNB or VPB, and a device of k fingers is
netlisted as one instance of width k times the finger width.

===================  =====  ==================  ========  ======  ======  ======
Device               Type   Drain, source       Gate      hd      scaled  tail
===================  =====  ==================  ========  ======  ======  ======
precharge            pfet   sy, VPWR            CLK       1/1/1   1/2/4   1/2/2
precharge            pfet   sy_n, VPWR          CLK       1/1/1   1/2/4   1/2/2
cross-coupled load   pfet   sy, VPWR            sy_n      1/1/1   1/2/4   1/2/2
cross-coupled load   pfet   sy_n, VPWR          sy        1/1/1   1/2/4   1/2/2
cross-coupled        nfet   sy, dy              sy_n      1/1/1   1/2/4   1/2/2
cross-coupled        nfet   sy_n, dy_n          sy        1/1/1   1/2/4   1/2/2
always-on            nfet   dy, dy_n            VPWR      1/1/1   1/1/1   1/1/1
footer               nfet   f, VGND             CLK       2/2/2   2/4/8   2/2/2
DPDN, each device    nfet   section 4           inputs    1/1/1   1/2/4   1/1/1
output inverter Y    pfet   Y, VPWR             sy        1/2/4   2/4/8   2/4/6
output inverter Y    nfet   Y, VGND             sy        1/2/4   1/2/4   1/2/4
output inverter Y_N  pfet   Y_N, VPWR           sy_n      1/2/4   2/4/8   2/4/6
output inverter Y_N  nfet   Y_N, VGND           sy_n      1/2/4   1/2/4   1/2/4
DPDN precharge       pfet   each DPDN node      CLK       1/1/1   .       1/1/1
                            but f, VPWR
===================  =====  ==================  ========  ======  ======  ======

In the scaled sizing the sense stack (cross-coupled nfets, DPDN and footer),
the precharge and load pfets and the output inverter all grow with the
drive, and the output pfet has twice the fingers of the output nfet. The
tail sizing grows the half in the same way up to x2. At x4 it holds the
cross-coupled, precharge and load devices at two fingers and the output pfet
at six, so that the x4 cells stay within the 29.4 um that a tap at each
side allows (LU.2 and LU.3). Their DPDN stays one finger a device with a
two-finger footer at every drive, because the DPDN of and2, xnor2 and mux2
lies in the tail, which cannot be folded (section 6.2). The DPDN precharge
pfets are one finger at every drive in the cells whose DPDN has an internal
node, and buf, the one cell of the scaled sizing, has none.

3.1 Clock driver
----------------

clkdrv is a single-rail static buffer for the logic clock, on the
specified devices (nfet_01v8_lvt and pfet_01v8, 0.42 um fingers). Both
inverters have three pfet fingers per nfet finger, which balances its rise
and fall at tt and ss. The first inverter is one nfet finger at x1 and x2
and two at x4, and the output inverter has d nfet fingers at drive d. Both
are scaled folds whose p rows share the supply contacts (``doc/sticks.rst``
section 5). It has no precharge, no pairs and no DPDN, so its figures are
its delays and slews (section 2.2). A single size of first inverter left x4
no faster than x2 at 30 fF at ss in the schematic sweep, so it doubles at x4
and the A pin grows from 3.5 fF to 6.9 fF (tt).

4. DPDN of each cell
====================

A DPDN device is an nfet of the cell's device set (nfet_01v8_lvt in buf and
and2, nfet_01v8 in the others) between the footer node ``f``, the top nodes
and internal nodes ``n1``, ``n2`` and so on. It has one finger at x1, and its
fingers at x2 and x4 follow the cell's sizing (section 3). A path from
``dy`` to ``f`` conducts exactly when Y is 1 and a path from ``dy_n`` to
``f`` exactly when Y is 0. A dummy device runs from a top node to VGND with
its gate on VGND. The two dummies of and2 give ``dy`` as many contacts and
gate edges as ``dy_n`` after extraction, and they stand for the dummy on
``dy`` of the chosen schematic network ED (section 5.3): each adds one gate
edge on ``dy``. No dummy has both ends on one node, because Magic then
writes the node's whole diffusion on that dummy as well (design review row
33). The DPDNs are given in ``zisabl/cells/NAME.py``.

The drawn networks are listed below.

======  =====================================================  =======
Cell    Devices (gate: node to node)                           Count
======  =====================================================  =======
buf     A: dy to f, A_N: dy_n to f                             2
and2    A: f to n1, A_N: f to n2, B: n1 to dy, B_N: n1 to      8
        dy_n, B: n2 to dy_n, B_N: n2 to dy_n, two dummies
        from dy to VGND
xnor2   A: f to n1, A_N: f to n2, B: n1 to dy, B_N: n1 to      9
        dy_n, B_N: n2 to dy, B: n2 to dy_n, two dummies
        from dy_n to dy, one dummy from dy to VGND
ao21    A2: f to n1, A1: n1 to dy, A2_N: f to m, A1_N: n1 to   7
        m, B1: m to dy, B1_N: m to dy_n, one dummy from dy_n
        to VGND
mux2    S: f to n1, S_N: f to n2, A1: n1 to dy, A1_N: n1 to    8
        dy_n, A0: n2 to dy, A0_N: n2 to dy_n, two dummies
        from dy to dy_n
======  =====================================================  =======

The and2, xnor2 and mux2 networks have a series depth of two for every code.
Every one of their nodes but ``f`` is precharged to VPWR while CLK is low
(section 3), and so are those of ao21. ao21 uses the network with
one series branch, because every equal-depth ao21 network tried evaluated a
code wrongly (section 5.5). The reason for each choice is given in sections
5.3 and 5.5.

Schematic netlists are written by the command below, which ``make
schematics`` runs::

    .venv/bin/python -m zisabl.netlist --out build/schematic zisabl_buf_1 zisabl_and2_4

The candidates of each cell are listed in its module (``CANDIDATES``), with
the label of the one it is drawn from (``CHOSEN``).

5. Schematic trials
===================

5.1 Testbench
-------------

Each DPDN is simulated at schematic level before it is drawn, on the
testbench below, on the frame that its cell names (sizing and device set,
section 3) at x1. The decks are in ``trials/`` and are written and run by
``make trials`` (``.venv/bin/python -m zisabl.trials``), with ngspice 45 on
one thread a run and the SKY130 combined models. The decks name the model
library as ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, which
ngspice expands from the environment, so PDK_ROOT must be set to run them.
Each deck names its frame in its third line.

=====================  =========================================================
Item                   Setting
=====================  =========================================================
Corners                tt at 1.80 V and 25 C, ss at 1.60 V and 100 C
Load                   5 fF from each of Y and Y_N to ground
Clock                  ideal source, 2 ns period, high for half of it, 50 ps edges
Inputs                 each rail from an ideal source through two inverters
                       (pfet_01v8_hvt 1.46 um, nfet_01v8 0.84 um) on their own
                       supply
Input timing           rails rise from 50 ps after the start of the clock's
                       rising edge (50 ps ramp) and fall with the clock
Code order             de Bruijn order containing every ordered triple of codes,
                       64 counted cycles after 2 warm-up cycles (buf uses order
                       6 over its two codes for the same 64 cycles)
Energy per cycle       VDD times the VPWR current (VPB tied to VPWR), integrated
                       from one rising clock edge to the next
=====================  =========================================================

Every candidate is also run through the deck and the integrator of the
energy bench (section 8.1) on the same schematic, and a candidate is judged
on the larger of the bench's windowed and whole-period deviations at tt and
ss, as the energy row is. The deck's own figures are whole-period integrals.
Energy deviation is (max - min) / max over the counted cycles, and NSD is the
standard deviation over the mean. Every cycle was checked to evaluate to its
code (the high rail above 90% of VDD at the end of evaluation) and to return
to 00 (both rails below 10% of VDD at the end of precharge). The figures of
sections 5.2 to 5.5 are from ``make trials`` on commit 15f15c8, where every
DPDN node but ``f`` of a network with internal nodes is precharged (section
3), buf uses the scaled sizing, and2, xnor2 and mux2 the tail sizing on the
specified device set, and ao21 the first frame on the hd set. The trials of
the last release, before the precharge, are in its datasheet.

5.2 Results
-----------

The and2 candidates are listed below.

=========  =======  ==============================================================
Candidate  Devices  Devices (gate: node to node)
=========  =======  ==============================================================
T          4        A: dy to n1, B: n1 to f, A_N: dy_n to n1, B_N: dy_n to f
E          6        A: f to n1, A_N: f to n2, B: n1 to dy, B_N: n1 to dy_n,
                    B: n2 to dy_n, B_N: n2 to dy_n
TD         5        T with a dummy on dy
ED         7        E with a dummy on dy
ED2        8        E with two dummies on dy
V          5        A: f to n1, A_N: f to n2, B: n1 to dy, B_N: n1 to dy_n,
                    VPWR: n2 to dy_n
VD         6        V with a dummy on dy
=========  =======  ==============================================================

T is the classic network with one series branch (A, B) and one parallel
branch. E has the same series depth for every code. In ED the dummy gives
``dy`` and ``dy_n`` three DPDN diffusions each. T has one diffusion on
``dy`` and two on ``dy_n``, and a tied dummy adds two, so TD overshoots by
one. V replaces the two B devices on ``n2`` by one always-on device, so that
``n2`` never floats.

The energy per cycle of every trial is listed below. "Deck" is the whole-period
deviation of the trial deck, and "bench" the larger of the energy bench's
windowed and whole-period deviations, which decides.

====  =========  ====  ======  =====  =====  ======  =====  =====
Cell  Candidate  Dev.  tt fJ   tt %   tt %   ss fJ   ss %   ss %
                               deck   bench          deck   bench
====  =========  ====  ======  =====  =====  ======  =====  =====
buf              2     37.19   0.00   0.00   29.67   0.00   0.00
and2  T          4     48.36   0.16   0.40   39.59   0.18   0.27
and2  E          6     54.66   0.04   0.06   44.88   0.08   0.33
and2  TD         5     50.13   0.14   0.48   41.14   0.17   0.54
and2  ED         7     56.44   0.00   0.31   46.42   0.09   0.29
and2  ED2        8     58.21   0.05   0.38   47.94   0.16   0.39
and2  V          5     52.26   0.12   0.12   42.85   0.12   0.12
and2  VD         6     54.04   0.16   0.17   44.41   0.19   0.33
====  =========  ====  ======  =====  =====  ======  =====  =====

The buf deviation is below 0.01% at both corners because its two codes are
mirror images. The mean energy of each and2 code at tt in the trial deck is
listed below (same run).

=========  ======  ======  ======  ======
Candidate  00 fJ   01 fJ   10 fJ   11 fJ
=========  ======  ======  ======  ======
T          48.41   48.33   48.38   48.34
E          54.65   54.65   54.65   54.67
TD         50.16   50.10   50.15   50.10
ED         56.44   56.44   56.44   56.44
ED2        58.22   58.22   58.22   58.19
V          52.29   52.29   52.24   52.23
VD         54.08   54.08   54.02   54.00
=========  ======  ======  ======  ======

5.3 Choice of the and2 DPDN
---------------------------

A DPDN is drawn only when its trial deviation is at most 2.2% at both
corners, which leaves 0.8 points of the 3% energy bound for layout, the cost
of the 0.1 fF pair tolerance. ED was chosen on the frame of the last release,
as the candidate with the fewest devices that met this at both corners
(1.68% at tt and ss on the bench). The drawn and2 gives its dummy on ``dy``
as two devices from ``dy`` to VGND, the same two gate edges on ``dy``
(section 4).

With every DPDN node reset in each precharge, the codes of every candidate
cost within 0.1 fJ of each other, and every candidate reads 0.54% or less.
The floating nodes of the last frame gave T's codes 01 and 10, which raise
Y_N through branches of depth two and one, 1.4 fJ apart, and E's codes with
B = 1 0.5 to 0.7 fJ more than those with B = 0. The trials now choose T, the
fewest devices, and and2 stays drawn from ED (0.31% at tt, 0.29% at ss)
until it is redrawn, which ``signoff/pending`` lists.

5.4 Input pin charge
--------------------

An input pin that draws more charge when it rises than its complement makes
the gate driving the pair leak, because the driver then draws more energy
for one code than the other. The charge drawn through each input pin during
evaluation was integrated in the tt trials (gate charge included), averaged
for each code, and divided by VDD. The values for the drawn networks are
listed below (same run). "Per rise" is the mean over the codes in which the
pin rises, and "all codes" is the sum over one pass of every legal code,
which includes the small negative charge of a pin that stays low.

=====  ====  ========  =========  ==============  ================
Cell   Pin   Per rise  All codes  Pin minus       Pin minus
             fF        fF         complement,     complement,
                                  per rise fF     all codes fF
=====  ====  ========  =========  ==============  ================
buf    A     0.535     0.591      0.0000          0.0000
and2   A     0.589     1.401      0.0000          0.0000
and2   B     1.327     3.392      0.0000          0.0000
xnor2  A     0.590     1.404      0.0000          0.0000
xnor2  B     1.327     3.393      0.0000          0.0000
mux2   A0    0.663     3.392      0.0000          0.0000
mux2   A1    0.663     3.392      0.0000          0.0000
mux2   S     0.588     2.787      0.0000          0.0000
=====  ====  ========  =========  ==============  ================

Every pair of the drawn networks is balanced to within 0.001 fF at schematic
level, because each true pin and its complement gate the same number of
devices at the same series depth. With its nodes precharged even T balances
(0.590 fF per rise on B and on B_N), where the last frame gave its B_N,
whose device joins ``dy_n`` to ``f``, 0.078 fF more per rise than B. The
drawn cells read more, because their wiring couples each pin to nodes that
now swing the full supply (section 2.3).

5.5 xnor2, ao21 and mux2
------------------------

The three later cells are tried on the same testbench. The cells with eight
codes run every ordered pair of codes in the same 64 cycles. The deck's
whole-period deviation and the bench figure that decides are listed below.
A dash marks a run in which some cycle did not finish its evaluation.

=====  =========  =====  =====  =====  =====  =====  ====================================
Cell   Candidate  Dev.   tt %   tt %   ss %   ss %   Network
                         deck   bench  deck   bench
=====  =========  =====  =====  =====  =====  =====  ====================================
xnor2  X          6      0.00   0.00   0.00   0.00   A at the footer, B at the top nodes
                                                     (drawn)
xnor2  XL         9      0.02   0.04   0.01   0.26   X with the dummies of the first frame
ao21   T          6      0.22   0.47   -      -      one series branch (A2, A1) and B1 on m
ao21   TD         7      0.24   0.58   -      -      T, dummy with both ends on dy_n
ao21   TG         7      0.23   0.51   -      -      T, dummy from dy_n to VGND (drawn)
ao21   TC         8      2.41   2.74   3.73   2.91   T with a second A1_N from m to f
ao21   E          10     0.65   0.60   -      -      equal depth, A1 at the foot
ao21   ED         11     0.82   0.80   -      -      E, dummy on dy_n
ao21   EB         12     0.99   0.44   -      -      E, two off devices from dy_n to n1
ao21   F          12     0.76   0.34   -      -      equal depth, B1 at the foot
ao21   S          14     1.10   0.32   -      -      equal depth, no shared node
mux2   L          6      0.00   0.00   0.07   0.30   select below data
mux2   LB         7      0.00   0.31   0.09   0.30   L, a dummy from dy to dy_n (chosen
                                                     in the last release)
mux2   LB2        8      0.00   0.01   0.11   0.29   L, two such dummies (drawn)
mux2   LD         8      0.00   0.01   0.11   0.29   L, a dummy on each top node
mux2   LW         8      0.03   0.33   0.06   0.05   L, select devices of two fingers
=====  =========  =====  =====  =====  =====  =====  ====================================

xnor2 maps onto itself when A, ``dy`` and ``n1`` are swapped with their
partners and B is not, so its codes cost alike, and X reads 0.00% at both
corners. Every mux2 candidate reads 0.33% or less. The trials now choose L,
the fewest devices, and mux2 stays drawn from LB with its dummy as two (LB2)
until it is redrawn, as ``signoff/pending`` lists.

With the nodes precharged, every ao21 network evaluates every code at tt,
the equal-depth trees included, which on the last frame let the falling
inputs leave their floating nodes 0.2 to 0.4 V below ground so that the
losing side dipped first and the sense amplifier latched the wrong way
(design review row 35). They read 0.32% to 0.80% at tt, and TC 2.74%. At ss
no ao21 network but TC finishes within the trial's 1 ns evaluation on the
first frame (the rising rail of T at 1.38 V at its end, that of S at
0.05 V in the first cycle), so ``make trials`` exits with an error for ao21.
The redraw of issue 16 takes these figures up.

5.6 Sizing of the frame
-----------------------

The frame generator takes a sizing, which gives the fingers of each role at
x1, x2 and x4, and a device set. The sense role sizes the cross-coupled
nfets, and the DPDN role each DPDN device and each half of the footer, so
the footer has twice its fingers. The DPDN role follows the sense role
except in the tail sizing, and the always-on device is one finger at every
drive. Six sizings of buf and and2 (its drawn DPDN, section 4) were
simulated at schematic level. The first frame (hd) uses the hd device set
(nfet_01v8 0.42 um and pfet_01v8_hvt 0.73 um fingers) and the other five use
the specified set (nfet_01v8_lvt and pfet_01v8, both 0.42 um fingers). The
fingers of each role at x1/x2/x4 are listed below.

=======  =========  ========  ========  ========  ========  =========  ========
Sizing   Devices    Output n  Output p  Sense     DPDN      Precharge  Load
=======  =========  ========  ========  ========  ========  =========  ========
hd       hd         1/2/4     1/2/4     1/1/1     1/1/1     1/1/1      1/1/1
scaled   specified  1/2/4     2/4/8     1/2/4     1/2/4     1/2/4      1/2/4
scaled3  specified  1/2/4     3/6/12    1/2/4     1/2/4     1/2/4      1/2/4
skewed   specified  1/2/4     2/4/8     1/2/4     1/2/4     1/1/2      1/1/1
third    specified  1/2/4     3/6/12    2/4/8     2/4/8     1/2/3      1/1/1
tail     specified  1/2/4     2/4/6     1/2/2     1/1/1     1/2/2      1/2/2
=======  =========  ========  ========  ========  ========  =========  ========

The scaled sizing is the one that the layout can draw for a split DPDN,
because the precharge and load pfets share poly columns with the footer and
the cross-coupled nfets (design review row 45). The skewed sizing keeps the
loads at one finger, and the third sizing sets the sense stack at a third of
the output gate. The tail sizing is the one drawn for a DPDN in the tail,
which stays one finger a device with a two-finger footer while the half
grows.

The study is run by ``make sizing`` (``.venv/bin/python -m zisabl.trials
--sizing``), which writes its netlists and decks under ``build/trials/sizing``
and runs at most three ngspice processes at once, each on one thread. The
conditions are listed below.

=================  ============================================================
Item               Setting
=================  ============================================================
Corners            tt at 1.80 V and 25 C, ss at 1.60 V and 100 C
Delay              CLK at 50% to the rising rail at 50%, slowest code, one
                   cycle of every code after a warm-up cycle
Delay inputs       ideal sources with 100 ps ramps, each rail of the code set
                   500 ps before the clock rises and returned to 0 after the
                   clock falls
Delay loads        10 fF on each rail at every drive, 20 fF at x2 and 40 fF
                   at x4
Wiring             1 fF from each sense node and 0.5 fF from each other DPDN
                   net (``dy``, ``dy_n``, ``f`` and the internal nodes) to
                   ground, in the delay runs only
Sense node level   the falling sense node at the end of a 1 ns evaluation
                   (start of the clock's rise to start of its fall), slowest
                   code, at ss with 10 fF times the drive on each rail
Energy             the energy bench's own deck and windowed integrator
                   (section 8.1) on the schematic, 5 fF on each rail
Characterisation   ``zisabl.characterise`` on the schematic netlist at tt,
                   its full grid, CPU time of the process and its ngspice
                   child as ``make liberty`` prints it
=================  ============================================================

The study was first run on commit af3dedf with the first five sizings. It
was run again on commit ce26dc3 with the tail sizing added, and that run
gave the same delays, energies, deviations and sense node levels for the
other five, to the last digit of the tables. The tail rows below come from
the run on ce26dc3 and the others from the run on af3dedf. Both runs predate
the DPDN precharge pfets (section 3), which the and2 rows therefore lack,
and the study has not been run again since.

The clock-to-output delays in ps are listed below. The drive row holds when
the delay at 10 fF falls from x1 to x2 to x4, and the scaling row when x2 at
20 fF and x4 at 40 fF are no slower than x1 at 10 fF. The "x factor"
columns first multiply each delay by the ratio of drawn to schematic delay
of the first-frame cells at tt (buf 1.11, 1.17 and 1.21, and2 1.21, 1.25 and
1.26 at x1, x2 and x4).

====  =======  ======  =====  =====  =====  =====  =====  =====  ========  =======  ========
Cell  Sizing   Corner  x1     x2     x4     x2     x4     Drive  Drive     Scaling  Scaling
                       10 fF  10 fF  10 fF  20 fF  40 fF  trial  x factor  trial    x factor
====  =======  ======  =====  =====  =====  =====  =====  =====  ========  =======  ========
buf   hd       tt      267    233    248    293    347    no     no        no       no
buf   hd       ss      425    379    411    463    552    no     no        no       no
buf   scaled   tt      182    122    92     160    149    yes    yes       yes      yes
buf   scaled   ss      273    180    135    229    210    yes    yes       yes      yes
buf   scaled3  tt      162    113    87     140    128    yes    yes       yes      yes
buf   scaled3  ss      247    168    130    204    185    yes    yes       yes      yes
buf   skewed   tt      182    116    84     154    140    yes    yes       yes      yes
buf   skewed   ss      273    170    124    218    196    yes    yes       yes      yes
buf   third    tt      121    83     64     108    101    yes    yes       yes      yes
buf   third    ss      174    121    94     153    143    yes    yes       yes      yes
buf   tail     tt      182    165    172    207    258    no     no        no       no
buf   tail     ss      273    255    270    312    387    no     no        no       no
and2  hd       tt      355    318    336    387    453    no     no        no       no
and2  hd       ss      580    530    570    630    741    no     no        no       no
and2  scaled   tt      242    168    128    211    194    yes    yes       yes      yes
and2  scaled   ss      372    251    191    310    281    yes    yes       yes      yes
and2  scaled3  tt      219    156    123    189    172    yes    yes       yes      yes
and2  scaled3  ss      341    237    186    281    254    yes    yes       yes      yes
and2  skewed   tt      242    159    119    202    183    yes    yes       yes      yes
and2  skewed   ss      372    234    176    291    262    yes    yes       yes      yes
and2  third    tt      164    117    92     147    136    yes    yes       yes      yes
and2  third    ss      239    172    137    212    196    yes    yes       yes      yes
and2  tail     tt      242    234    246    284    349    no     no        no       no
and2  tail     ss      372    370    395    442    542    no     no        no       no
====  =======  ======  =====  =====  =====  =====  =====  =====  ========  =======  ========

The hd frame fails both rows at both corners. Its x4 is slower than its x2
at 10 fF, and its x2 at 20 fF and x4 at 40 fF are slower than its x1 at
10 fF. The four sizings on the specified set whose DPDN grows with the drive
meet both rows at both corners, with and without the factors. The tail
sizing fails both rows at both corners, for buf as for and2: its x1 equals
that of scaled, its x2 gains only 8 ps at tt on and2 and its x4 is slower
than its x2. The hd delays at tt equal those given for this frame in zisabl
architecture, section 5.2 (buf 267, 233 and 248 ps).

The energy per cycle and the energy deviation in percent (windowed, then
whole-period) are listed below (same runs). A sizing is held to the larger
of the two figures, worst over the drives, against the 2.2% circuit share of
the 3% bound (section 5.3).

====  =======  ======  =====  =====  ======  ============  ============  ============  =======  =======
Cell  Sizing   Corner  x1     x2     x4      x1 %          x2 %          x4 %          Larger,  At most
                       fJ     fJ     fJ      window,       window,       window,       worst %  2.2%
                                             period        period        period
====  =======  ======  =====  =====  ======  ============  ============  ============  =======  =======
buf   hd       tt      38.93  46.31  59.88   0.001, 0.002  0.002, 0.002  0.002, 0.004  0.004    yes
buf   hd       ss      30.58  36.51  47.16   0.001, 0.003  0.002, 0.004  0.002, 0.009  0.009    yes
buf   scaled   tt      36.30  54.92  92.12   0.001, 0.002  0.005, 0.006  0.010, 0.011  0.011    yes
buf   scaled   ss      28.79  44.18  74.50   0.002, 0.003  0.009, 0.012  0.018, 0.023  0.023    yes
buf   scaled3  tt      38.80  59.42  101.19  0.001, 0.002  0.005, 0.006  0.009, 0.011  0.011    yes
buf   scaled3  ss      30.66  47.64  81.40   0.002, 0.004  0.009, 0.013  0.017, 0.023  0.023    yes
buf   skewed   tt      36.30  50.68  80.89   0.001, 0.002  0.011, 0.014  0.014, 0.023  0.023    yes
buf   skewed   ss      28.79  40.39  65.11   0.002, 0.003  0.025, 0.041  0.031, 0.060  0.060    yes
buf   third    tt      45.00  69.73  116.15  0.011, 0.014  0.017, 0.025  0.025, 0.053  0.053    yes
buf   third    ss      35.98  56.35  94.03   0.025, 0.039  0.032, 0.057  0.048, 0.111  0.111    yes
buf   tail     tt      36.30  51.14  62.31   0.001, 0.002  0.002, 0.002  0.001, 0.001  0.002    yes
buf   tail     ss      28.79  40.94  49.40   0.002, 0.003  0.006, 0.009  0.006, 0.010  0.010    yes
and2  hd       tt      42.64  49.44  62.94   1.565, 1.774  1.552, 1.856  1.742, 1.742  1.856    yes
and2  hd       ss      33.25  38.63  49.53   1.762, 1.704  1.598, 1.662  1.590, 1.240  1.762    yes
and2  scaled   tt      39.95  62.95  109.64  1.700, 1.700  1.133, 1.401  0.919, 0.681  1.700    yes
and2  scaled   ss      31.37  49.96  87.90   1.730, 1.625  1.226, 1.215  0.970, 0.623  1.730    yes
and2  scaled3  tt      42.14  67.22  118.63  2.136, 1.756  1.538, 1.465  0.587, 0.760  2.136    yes
and2  scaled3  ss      33.10  53.23  94.80   1.657, 1.661  1.611, 1.266  1.143, 0.609  1.661    yes
and2  skewed   tt      39.95  58.40  98.12   1.700, 1.700  1.835, 1.870  1.149, 1.472  1.870    yes
and2  skewed   ss      31.37  45.94  77.61   1.730, 1.625  1.874, 1.833  1.533, 1.285  1.874    yes
and2  third    tt      52.76  86.24  151.99  1.800, 1.819  0.902, 1.449  1.182, 1.391  1.819    yes
and2  third    ss      41.71  68.83  121.83  1.871, 1.767  0.970, 1.217  1.915, 0.938  1.915    yes
and2  tail     tt      39.95  54.87  66.93   1.700, 1.700  0.741, 0.963  1.130, 1.019  1.700    yes
and2  tail     ss      31.37  43.82  53.07   1.730, 1.625  1.103, 0.783  1.068, 0.825  1.730    yes
====  =======  ======  =====  =====  ======  ============  ============  ============  =======  =======

Every sizing stays within the circuit share at both corners. The closest is
and2 scaled3 at tt, whose x1 reads 2.136% windowed. The hd and2 at x1
repeats the schematic figures of the energy bench (section 8.1). The buf
figures stay below 0.12% in every sizing, because its two codes are mirror
images. At x1 the tail sizing has the same devices as scaled and gives the
same figures.

The fingers of each cell, DPDN included, the falling sense node level at ss
and the CPU time of one characterisation at tt are listed below (same runs).

====  =======  =========  =========  =========  ==================  =====================
Cell  Sizing   Devices    n fingers  p fingers  Sense node at ss,   Characterisation
                          x1/x2/x4   x1/x2/x4   % of VDD, x1/x2/x4  CPU s at tt, x1/x2/x4
====  =======  =========  =========  =========  ==================  =====================
buf   hd       hd         9/11/15    6/8/12     0.07/0.20/1.04      9.0/8.9/11.5
buf   scaled   specified  9/17/33    8/16/32    0.00/0.00/0.00      12.5/11.0/10.2
buf   scaled3  specified  9/17/33    10/20/40   0.00/0.00/0.00      12.0/9.6/11.6
buf   skewed   specified  9/17/33    8/12/22    0.00/0.00/0.00      12.0/14.3/13.9
buf   third    specified  15/29/57   10/18/32   0.00/0.00/0.01      13.1/12.4/11.9
buf   tail     specified  9/13/17    8/16/20    0.00/0.02/0.12      9.4/9.3/9.7
and2  hd       hd         15/17/21   6/8/12     1.09/2.23/5.47      27.4/29.3/28.3
and2  scaled   specified  15/29/57   8/16/32    0.22/0.04/0.03      24.1/28.1/29.3
and2  scaled3  specified  15/29/57   10/20/40   0.27/0.05/0.03      24.0/27.0/27.7
and2  skewed   specified  15/29/57   8/12/22    0.22/0.03/0.03      22.8/28.1/29.1
and2  third    specified  27/53/105  10/18/32   0.01/0.02/0.07      26.7/32.4/30.8
and2  tail     specified  15/19/23   8/16/20    0.22/1.04/2.38      18.4/20.5/25.3
====  =======  =========  =========  =========  ==================  =====================

Every sense node is below 10% of VDD at the end of the evaluation, and a
level shown as 0.00 is below 0.005% of VDD. The highest is the hd and2 at x4
(5.47%), and the tail and2 at x4 reaches 2.38%. The third sizing has 1.7 to
1.8 times the n fingers of the other specified sizings at every drive. The
characterisation CPU time moves by a few seconds between runs on the same
machine and shows no consistent trend with the sizing. In the run on
ce26dc3 the other five sizings took 8.6 to 12.2 s for buf and 19.3 to
28.2 s for and2, against 8.9 to 14.3 s and 22.8 to 32.4 s in the run on
af3dedf, and an earlier run on commit ae1c3e5 gave 9.0 to 13.1 s and 17.4
to 26.9 s.

The drawn cells use the sizings below.

=====  =======  ================================================================
Cell   Sizing   Reason
=====  =======  ================================================================
buf    scaled   the sizing that the sticks can draw for its split DPDN, which
                meets the drive and scaling rows in the trials, with and
                without the factors, and on the extracted cells (section 2.2)
and2   tail     the widest half that keeps and2_4 within 29.4 um with a
                one-finger DPDN in the tail
=====  =======  ================================================================

The and2 DPDN lies in the tail (section 6.2). Folded to two copies, the B
and B_N wires on track 4 and the ``f`` and ``n1`` wires on track 3 short,
and the drawn x2 reached 31.28 um, past the 29.4 um that a tap at each side
allows for LU.2 and LU.3. With the folded tail and the tail half, x4 reached
34.04 um (design review row 46). and2 therefore keeps a one-finger DPDN with
a two-finger footer at every drive, and and2_4 is 27.14 um wide. The tail
sizing misses the drive and scaling rows in the trials and on the extracted
cells (section 2.2). A DPDN that grows with the drive needs the
double-height site, an architecture change that is not scheduled.

The ratio of extracted to trial delay at 10 fF and tt is 1.15, 1.29 and 1.46
for buf (scaled) and 1.27, 1.32 and 1.33 for and2 (tail) at x1, x2 and x4,
from the drives benches of the sign-off run of this release against the
table above. Both are higher at every drive than the factors of the first
frame.

Each drawn cell's extracted energy deviation, the larger of its windowed and
whole-period figures from the energy benches of the sign-off run of this
release on the views of commit 15f15c8 (section 2.3), less the trial figure
of its own sizing at the same drive and corner, is listed below against the
0.8-point layout share of section 5.3. The trial figures of buf are those
of the energy table above, whose frame did not change. Those of and2, xnor2
and mux2 come from the energy bench's deck and integrator on their
schematics at the tail sizing with the DPDN precharge pfets, run outside
sign-off on commit 15f15c8 through ``zisabl.trials.energy_job``.

=============== ======== ======= ========== ======= =========== ======
Cell            Sizing   Corner  Extracted  Trial   Extracted   Within
                                 %          %       less trial  0.8
                                                    points
=============== ======== ======= ========== ======= =========== ======
zisabl_buf_1    scaled   tt      0.231      0.002   0.229       yes
zisabl_buf_1    scaled   ss      0.245      0.003   0.242       yes
zisabl_buf_2    scaled   tt      0.177      0.006   0.171       yes
zisabl_buf_2    scaled   ss      0.172      0.012   0.160       yes
zisabl_buf_4    scaled   tt      0.099      0.011   0.088       yes
zisabl_buf_4    scaled   ss      0.099      0.023   0.076       yes
zisabl_and2_1   tail     tt      0.532      0.305   0.227       yes
zisabl_and2_1   tail     ss      0.525      0.293   0.232       yes
zisabl_and2_2   tail     tt      0.732      0.149   0.583       yes
zisabl_and2_2   tail     ss      1.100      0.146   0.954       no
zisabl_and2_4   tail     tt      0.733      0.938   -0.205      yes
zisabl_and2_4   tail     ss      1.384      0.359   1.025       no
zisabl_xnor2_1  tail     tt      0.442      0.000   0.442       yes
zisabl_xnor2_1  tail     ss      0.351      0.000   0.351       yes
zisabl_xnor2_2  tail     tt      0.920      0.000   0.920       no
zisabl_xnor2_2  tail     ss      0.587      0.000   0.587       yes
zisabl_xnor2_4  tail     tt      0.409      0.000   0.409       yes
zisabl_xnor2_4  tail     ss      0.676      0.000   0.676       yes
zisabl_mux2_1   tail     tt      0.531      0.008   0.523       yes
zisabl_mux2_1   tail     ss      0.911      0.294   0.617       yes
zisabl_mux2_2   tail     tt      0.826      0.366   0.460       yes
zisabl_mux2_2   tail     ss      1.479      0.186   1.293       no
zisabl_mux2_4   tail     tt      0.846      0.890   -0.044      yes
zisabl_mux2_4   tail     ss      1.789      0.270   1.519       no
=============== ======== ======= ========== ======= =========== ======

Every buf is within the layout share at both corners, and so are and2_1,
xnor2_1, xnor2_4 and mux2_1, and every cell at tt but xnor2_2. and2_2,
and2_4, mux2_2 and mux2_4 at ss and xnor2_2 at tt are over it, and the excess
is listed in ``signoff/pending``. It has not been traced. The x2 and x4 tail
cells at ss also leave the highest DPDN nodes at the end of evaluation (up to
9.53% of VDD, section 2.3), where the one-finger always-on device discharges
the losing side's larger top node. Every extracted deviation still meets the
3% bound, the highest being mux2_4 at ss (1.789%). xnor2_1 and xnor2_4 are
no longer over the share that the coupling of B and B_N to ``dy_n`` took in
the last release (design review row 51), and xnor2_2 is over it only in its
windowed figure at tt (0.920% against 0.454% whole period).

The study did not run the following:

- extracted netlists, whose figures above come from the sign-off run
- characterisation at ss
- the pairs, chain, memory, input charge, clock width and data-arc benches
  on the trial netlists
- energy runs with the wiring capacitance of the delay runs
- loads other than the five delay points
- the kit's sky130_fd_sc_hd__xnor2_1 beside the cells, which the drives
  benches of the sign-off run measure instead (section 2.2)
- the cells other than buf and and2

6. Layout
=========

6.1 Slice
---------

Every cell is a row cell on the PDK's site unithd, 2.72 um high, with VGND
and VPWR on met1 rails 0.48 um wide at the bottom and top edges, as in the
PDK's own rows. The n-well and rails run to the cell edges, and the implants
follow the rows below, so the cells abut each other and sky130_fd_sc_hd
cells in either flip. The vertical plan of each device set is set in
``spec/zisabl.toml`` and is checked against ``rules/sky130.toml`` when a
cell is built. It is listed below.

==================  =====================  =====================  ==========================
Item                hd set, y (um)         specified set, y (um)  Contents
==================  =====================  =====================  ==========================
n diffusion         0.235 to 0.655         0.37 to 0.79           n fingers, 0.42 um
lvtn                none                   0.19 to 0.97           island over the n row
gate contact row A  0.93                   1.065                  contacts of n gates
gate contact row B  1.43                   1.42                   contacts of p gates
n-well              from 1.305             from 1.305             VPB
p diffusion         1.75 to 2.48           1.74 to 2.16           p fingers, 0.73 um (hd) or
                                                                  0.42 um (specified)
hvtp                1.25 to 2.72           2.34 to 2.72           full width
met1 tracks 1 to 6  0.51 to 2.21, 0.34     0.51 to 2.21, 0.34     horizontal wiring
                    apart                  apart
==================  =====================  =====================  ==========================

On the hd set the p finger is 0.73 um because a poly contact in row B must
stay 0.235 um from p diffusion (licon.9 with psd.5a), which the first drawn
buf showed. hvtp covers the whole top half of the cell, as it does in every
hd cell, so that the hvtp of two hd cells never meets at a single corner
beside a zisabl cell in the next row. No lvtn is drawn, because lvtn must
come within 0.055 um of VGND to enclose an n gate at y 0.235, and across the
shared rail of a flipped row it then leaves a corner, a neck or a gap under
0.38 um for some site offset (design review row 24).

On the specified set hvtp is a band along the top edge, which meets the hvtp
of PDK cells beside and above without a corner. Every plain p gate keeps
0.18 um from that band and from the side edges (hvtp.4 against a neighbour's
hvtp). The lvtn island keeps 0.19 um from VGND and 0.26 um from the side
edges, because lvtn.9 holds it 0.38 um from the PDK's hvtp corner at y 1.25,
and every n gate keeps 0.44 um from the side edges (the island's inset and
lvtn.4b). The two gate-contact rows lie 0.355 um apart (licon.14 from the n
row, licon.9 and psd.5a from the p row), which is too close for two pads, so
a column holds one gate net only (design review row 45). buf and and2 drawn
on this set pass drc, abutment and lvs in the sign-off run of this release.

6.2 Cells
---------

Each layout is generated from its stick diagram (``doc/sticks.rst``) by
``make`` (``.venv/bin/python -m zisabl.build``), which compacts the columns
against the rule table and writes GDS and LEF. The floorplans are listed
below. Widths and areas are in section 1.

================  ============================================================
Cells             Floorplan
================  ============================================================
zisabl_buf_*      mirrored halves, each with its output inverter and a sense
                  fold of footer finger, precharge, DPDN device and
                  cross-coupled pair, both folded by drive; always-on device
                  on the centre line with the sense-node twist over its gate
zisabl_and2_*     mirrored halves, each with its output inverter and a sense
                  fold of precharge and cross-coupled pair; twists of the
                  sense nodes and of the top nodes (met2 hop) at the centre
                  line; DPDN, two-finger footer, always-on device and two
                  dummies on dy in the tail, which is not folded, and whose
                  wires run on over the true half; the tail's p row holds a
                  CLK pfet for each DPDN node but f, no drain beside a pin
                  gate
zisabl_xnor2_*    as and2; the ``dy_n`` contact of the DPDN between two pin
                  gates and ``dy`` at both strip ends, the always-on device
                  after the DPDN, n1 on track 4 away from ``dy_n``
zisabl_ao21_*     as and2; B1 and B1_N either side of m, A1 and A1_N either
                  side of n1, A2 and A2_N with the two footer fingers, no
                  input on a track
zisabl_mux2_*     as and2; each top-node contact between two pin gates, a
                  VGND wire on track 3 above dy_n as the rail is below dy,
                  the dummies and the always-on device on strips of their
                  own, a second top-node twist between the data pairs and
                  the second dummy, the select pair on one strip with the
                  footer after the top-node wires end
zisabl_clkdrv_*   single-rail, in the tail alone: the folded first inverter,
                  the shared supply contact and the folded output inverter,
                  each with three p fingers per n finger
================  ============================================================

In every cell the true half lies left of the centre line and the complement
half is its mirror image. The sense nodes cross the line in a twist, where
one of them steps between two tracks on met1 and the other passes on li1
(and2) or on met2 (buf). In buf the twist sits over the gate of the always-on
device, whose tie to VPWR takes li1 there, so ``dy`` and ``dy_n`` are mirror
images and the met2 hop is the only unmirrored wiring of any pair. The and2
DPDN is not its own mirror image, so it is placed after the complement half.
Its top nodes twist at the centre line, and the wires that run over the
complement half to the tail (``dy``, ``dy_n`` and CLK) run on over the true
half, so each sense node sees the same wires above its output inverter. The
rule that the later cells follow is given in ``doc/sticks.rst`` section 7.
A column that carries a pin is placed on the met2 column grid (x = 0.23 um
plus a whole number of 0.46 um sites), and every li1 pin crosses a met1
track, so the router reaches each pin on its grids.

The balance redraw of the last release made and2 seven sites wider than it
was before. Its centre holds a second twist, and its tail has more diffusion
breaks, between the contacts of each B and B_N stretch and around the
dummies. One tail tried in that redraw was 0.92 um narrower (the always-on
device last and the B and B_N stretches in the other order). Its pairs were
within 0.045 fF at tt, but its input charge in the chain bench was about
twenty times that of the tail drawn, so the wider tail was kept for the
margin.

6.3 Area, speed and energy against the last release
---------------------------------------------------

The cells whose DPDN nodes are now precharged are compared below with the
last release. Width and area are those of the LEF, the delay is the
worst-code clock-to-output delay at 10 fF on each rail from the drives
benches (section 2.2), and the energy is the windowed energy per cycle of
the energy benches at 5 fF and tt (section 2.3). "Before" is taken from the
datasheet of the last release (views of commit e471a2e), and "after" from
the sign-off run of this release on the views of commit 15f15c8. ao21 has no
drives figure, because ao21_4 is not built.

=============== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
Cell            Width   Width   Area    Area    Delay   Delay   Delay   Delay   Energy  Energy
                before  after   before  after   tt      tt      ss      ss      before  after
                um      um      um2     um2     before  after   before  after   fJ      fJ
                                                ps      ps      ps      ps
=============== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
zisabl_and2_1   22.08   23.46   60.06   63.81   307     420     507     751     61.07   97.55
zisabl_and2_2   24.38   25.76   66.31   70.07   309     420     527     758     82.50   118.36
zisabl_and2_4   27.14   28.52   73.82   77.57   328     445     567     807     100.69  138.08
zisabl_xnor2_1  19.32   22.08   52.55   60.06   303     404     503     705     59.47   98.58
zisabl_xnor2_2  21.62   24.38   58.81   66.31   303     396     516     695     81.00   119.90
zisabl_xnor2_4  24.38   27.14   66.31   73.82   323     419     553     741     99.17   139.46
zisabl_ao21_1   19.32   22.08   52.55   60.06   .       .       .       .       57.71   102.83
zisabl_ao21_2   20.70   23.46   56.30   63.81   .       .       .       .       66.33   111.97
zisabl_mux2_1   21.62   23.92   58.81   65.06   321     458     529     821     63.77   106.73
zisabl_mux2_2   23.92   26.22   65.06   71.32   320     456     544     819     85.43   128.21
zisabl_mux2_4   26.68   28.98   72.57   78.83   340     481     583     868     103.70  147.99
=============== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======

The PDK's single-rail cells beside them are listed below. Their areas are
those of their 2.72 um high layouts, and the delay of
sky130_fd_sc_hd__xnor2_1 comes from the same drives decks at 10 fF.

========================  ======  ======  ======  ======
Cell                      Width   Area    Delay   Delay
                          um      um2     tt ps   ss ps
========================  ======  ======  ======  ======
sky130_fd_sc_hd__buf_1    1.38    3.75    .       .
sky130_fd_sc_hd__and2_1   2.30    6.26    .       .
sky130_fd_sc_hd__xnor2_1  3.22    8.76    246.8   349.0
========================  ======  ======  ======  ======

With every DPDN node precharged, the worst-code delay of the drives decks,
whose code is held through precharge, is 30% to 43% longer at tt and 34% to
55% longer at ss, mux2 most and xnor2 least. The energy per cycle is 37% to
67% higher (ao21 69% to 78%), most at x1, where the precharge pfets weigh
most against the rest of the cell. and2 is 1.38 um wider, mux2 2.30 um and
xnor2 and ao21 2.76 um. These are the costs of design review row 62, against
a deviation that fell below 1.8% in every cell but ao21 at ss and a memory
figure of 0.01% or less.

buf_1 has 7.7 times the area of sky130_fd_sc_hd__buf_1, and2_1 10.2 times
that of sky130_fd_sc_hd__and2_1 and xnor2_1 6.9 times that of
sky130_fd_sc_hd__xnor2_1. A dual-rail cell gives both rails, which takes two
single-rail PDK cells, so per rail the ratios are 3.8, 5.1 and 3.4. buf_1
takes 0.85 of the delay of sky130_fd_sc_hd__xnor2_1 at tt and 0.97 at ss,
and2_1 1.70 and 2.15, xnor2_1 1.64 and 2.02, and mux2_1 1.86 and 2.35.

6.4 Drives
----------

The stick files describe x1, and every frame device that grows with the
drive is written in a fold (``doc/sticks.rst`` section 5). In the cells of
the first frame the output inverter of each half is a plain fold, which the
generator draws with d gate fingers at drive d between alternating drain
and supply contacts, the supply contact still shared with the precharge
device. At x4 the two drain contacts of each output are joined on met1
track 6. ao21_2 is 1.38 um wider than ao21_1.

buf, and2, xnor2 and mux2 write the output inverter as a fold of scale
``out`` and the precharge and cross-coupled devices, with buf's footer finger
and DPDN device, as a fold of scale ``sense``. The sizing gives each scale its copies
in each row, and only the first copy of a fold goes onto the met2 column
grid (design review row 47). buf_2 and buf_4 are 5.52 and 18.40 um wider
than buf_1, and the x2 and x4 cells of and2, xnor2 and mux2 2.30 and 5.06 um
wider than their x1. buf_4 (28.98 um), and2_4 (28.52 um), xnor2_4
(27.14 um) and mux2_4 (28.98 um) stay within the 29.4 um that keeps every
diffusion within 15 um of a tap at each side (LU.2 and LU.3). clkdrv folds
both of its stages with three p copies per n copy (section 3.1).

The build of the seventeen cells from sticks to GDS and LEF took 21.88 CPU
seconds in the ``make all`` of this release (``python -m zisabl.build``,
printed by every build and in CI's cells step).

7. Views
========

7.1 Liberty
-----------

``make liberty`` (``python -m zisabl.characterise``) characterises the
netlists of ``signoff extract`` in ngspice, one process per cell and corner
with one thread, and writes ``build/lib/zisabl_CORNER.lib`` through the
liberty-parser library. ``make views`` copies the files to ``lib/``, and
sign-off holds the committed files equal to rebuilt ones. The library
settings are listed below.

======================  ==========================================================
Item                    Setting
======================  ==========================================================
Units                   1 ns, 1 pF, 1 V, 1 mA, 1 nW, 1 kohm
Thresholds              delay 50%, slew 20% to 80%, slew derate 1.0
Input slew index        0.01, 0.04, 0.1, 0.25 and 0.6 ns (20% to 80% of a
                        straight ramp)
Load index              0.5, 2, 5, 15 and 40 fF times the drive, the same load
                        on both output rails
Functions               the rails that each output waits for in the drawn DPDN,
                        for example buf: Y = CLK & A, Y_N = CLK & A_N; and2:
                        Y = CLK & A & B, Y_N = CLK & (A & B_N | A_N & B |
                        A_N & B_N)
Clock arcs              CLK to Y and Y_N, rise from the rising clock
                        (evaluation), fall from the falling clock (precharge)
                        once the output has settled, slowest legal code, with
                        the code held from a settled operating point, which
                        is the slowest state; after an earlier evaluation,
                        with the code set during a precharge, the delay is
                        shorter than the table (at 0.1 ns and 5 fF, 0.4% to
                        0.6% for and2_1 and mux2_1, 2.5% at tt and 3.7% at
                        ss for buf_1)
Data arcs               each input rail to every output that waits for it,
                        rise only, the input rising 300 ps after CLK with the
                        other rails of the code already high, slowest legal
                        code, 3 ns allowed after the input's ramp
Also carried            input pin capacitance, leakage of every legal code with
                        CLK low and high, internal power of Y and Y_N from CLK
======================  ==========================================================

sign-off knows each cell's legal codes and that it precharges while CLK is
low (``legal`` and ``precharge`` in ``signoff/zisabl.toml``). It re-simulates
the clock arcs, the pin capacitance, the leakage and the energy, and notes
that it does not simulate the data arcs, which the project's data-arc benches
re-simulate instead (section 8.2). The characterisation of the seventeen
cells at both corners took 27.36 CPU minutes in the ``make all`` of this
release on the views of commit 15f15c8, from 0.12 minutes for clkdrv_1 to
2.13 minutes for mux2_4 at tt (printed by ``make liberty`` for each cell and
corner). A cell took 0.74 minutes for both corners on average for buf, 1.76
for and2, 1.49 for xnor2, 2.40 for ao21 and 3.25 for mux2, whose eight codes
each have their clock runs. The same build on the cells of commit c02007d
took 21.85 minutes, and buf and clkdrv, which did not change, took 1.3 to
1.7 times as long in the later build, so the machine's own spread is about
as large as the change.

An output rail waits for an input rail when that rail, rising last in some
legal code, joins the output's top node to the footer node. The rails are
found from the drawn DPDN by the switch-level analysis of the data-arc bench.
Where they are the inputs of the single-rail function, the function is kept.
Otherwise the output's function lists the conducting sets of the network, so
every such rail has an arc of its own, and the function still equals the
cell's on every legal code. In the equal-depth and2 DPDN every path passes
through both input pairs, so Y_N has arcs from A and B as well as from A_N
and B_N, and a timer takes the later rail of each pair (design review
row 26). ao21 gains A1_N and A2_N to Y and A2 to Y_N in the same way. buf,
xnor2 and mux2 keep their functions.

Each clock run holds CLK high for 5 ns and holds the inputs for 2 ns after
the clock falls, and a run fails when the output is more than 0.5% short of
VDD as CLK falls, or above 20% of VDD as the inputs return to 00. With a
2 ns high phase the output of mux2_2 at ss, 80 fF, had reached only 84% of
VDD when CLK fell, so its precharge table was 7.9% fast against sign-off's
own run of 10 ns (design review row 48).

7.2 Verilog
-----------

``make verilog`` (``python -m zisabl.verilog``) writes one behavioural module
per cell into ``build/verilog/``, with the functions of the Liberty file and
a specify block that holds one delay for every Liberty arc. Each delay is the
middle grid point of its tt table (0.1 ns and 5 fF times the drive), rise and
fall for the clock arcs and rise for the data arcs.

8. Measurement
==============

8.1 Energy integrator
---------------------

Energy per cycle follows the method of the sensor-calibration thesis (Low
energy hardware for sensor signal calibration and compensation, section
2.2.2). The supply power is integrated on ngspice's own time points, and the
running total is read on a uniform 10 ps grid. The evaluation window opens
when the rising clock crosses 0.1 VDD and the precharge window when the
falling clock crosses 0.9 VDD. In each window the stop test is armed only
once the running total is positive and every output rail and internal node
has crossed 90% of its swing, and integration stops at the first 10 ps step
whose increment is below 1% of the total so far. A transition that never
completes, a stop that is never reached or a waveform that cannot be read is
an error and never a zero. The integrator (``zisabl/energy.py``) is checked in
the unit tests against C VDD squared on a switched 10 fF and 20 fF capacitor
in ngspice (within 0.04% for each window).

On the schematic and2 of the first frame (sizing hd) the energy bench
(``signoff sim signoff/zisabl.toml energy_and2_1 --schematic``) gave a
windowed deviation of 1.76% against 1.70% for the whole period at ss, and
1.57% against 1.77% at tt, so the two lie within 0.5 points. The
whole-period figures equal those of ``make trials`` (section 5.2).

8.2 Benches
-----------

The project's benches run inside ``signoff run signoff/zisabl.toml`` on the
extracted netlists, and their figures are judged by the specification rows
of ``signoff/zisabl.limits.toml``. They are listed below.

==========  ===================================  =========================================
Bench       Figures                              Second method
==========  ===================================  =========================================
energy      energy, deviation, NSD, memory,      integrator against C VDD squared; the
            node levels                          schematic figures equal ``make trials``
chain       deviation of the cell with its buf   0.5 fF on B moves the input charge by
            drivers over its own energy, input   1.00 fF over the two codes where B rises,
            charge of each pin pair              and 1 fF on Y adds C VDD squared to its
                                                 code (``tests/test_bench_chain.py``)
pairs       pair differences by neighbour net,   a 50 mV step of each net in ngspice with
            device terminals included, and the   the PDK models; the terminal part agrees
            signed sum of each output code       within 3% and each difference within
                                                 0.01 fF (``tests/test_bench_pairs.py``)
dpdn        floating nodes in evaluation and     the networks of section 4, in which
            precharge, nodes that no CLK pfet    ``n1`` and ``n2`` of and2 float at 00;
            resets, function errors              pfets gated by an input, tied to VGND
                                                 or of the wrong type are not counted
                                                 as resets
data arcs   each data arc's delay and slew       a delay line of exactly 100 ps; a 10%
            against Liberty, settled and in a    error planted in a table must fail;
            second cycle with the pin 1 ns       stand-ins that raise the wrong rail,
            after CLK at the largest slew; the   rise early or stall in the second
            count of second cycles that raise    cycle are counted; a 1 ps step gives
            the wrong rail, rise early or stall  the figures of a 5 ps step within
                                                 0.05 ps (mux2_4, ss)
drives      clock-to-output delay at 10 fF of    a waveform read of one buf evaluation,
            x1, x2 and x4, of x2 at 20 fF and    within 1 ps; clkdrv against its Liberty
            x4 at 40 fF, and of the kit's        at the same point, within 0.6 ps; a
            xnor2_1 at 10 fF; clkdrv delay and   clock phase cut short makes the count
            slew at its rated load; rails not    of unsettled rails 8 for and2 and 16
            settled when CLK falls               for mux2 at tt
domino      cycles of mux2_1 whose Y pair or     the cells of the last release give 2
            A0 pair is not the code, with A0     mismatches at tt and 3 at ss; an
            four gates deep on one clkdrv_4,     inverted expected code counts 1, and a
            and A0's latest arrival              rail missing from its cycle voids the
                                                 run (``tests/test_bench_domino.py``)
kit         energy, deviation, delay and slew    a 5 fF step of the load adds C VDD
            of a kit cell from the kit's CDL     squared to the output-rising cycles
            and from the extracted kit layout    (16.27 against 16.20 fJ); delays within
                                                 0.5 ps of ngspice's own measure
==========  ===================================  =========================================

Eight faults are planted in copies of the project by sign-off
(``tests/faults/``). Leaving out every DPDN precharge pfet of mux2_1 brings
back the floating nodes of the last release, and the late cycle of its
data-arc bench then sees the wrong rail rise. Leaving out the pfet of
``n1`` alone does not change any evaluation, because the top nodes start
at VPWR, and the DPDN bench counts ``n1`` as unreset. Cutting the B device from ``n1`` to ``dy`` of and2,
leaving out the precharge pfet of ``sy`` of and2, and swapping the select and
A1 pairs of mux2_1, each in the schematic and the sticks together so that LVS
still matches, fail the logic check. A lone diffusion contact of B on B's
wire in the tail of and2_1 is no device, so LVS matches without a schematic
change, and the input-charge row of the fault run fails.

A met1 stub is drawn on Y of xnor2_1 and, in a second fault, on Y_N. It
runs on track 6 from the output inverter across the centre line to a lone
contact pair in the other half. The pairs bench reads 2.008 fF on Y and
2.011 fF on Y_N at tt and ss. The energy bound asks for at least
2 x 0.03 x E / VDD squared on one rail, 1.88 fF at tt (E = 101.72 fJ over the
whole period) and 1.93 fF at ss (82.30 fJ). Run outside sign-off on the
patched cell, the energy bench read 8.13% at tt and 7.72% at ss with the stub on Y, and
8.83% and 8.46% with the stub on Y_N, against 0.44% and 0.35% for the clean
cell, and the fault runs of ``signoff run`` fail the energy row of
xnor2_1.

8.3 Kit cells
-------------

The kit benches (``zisabl.benches.kit``) drive sky130_fd_sc_hd__xnor2_1 and
sky130_fd_sc_hd__a21o_1 through the same input drivers, with the same 5 fF
load and 2 ns grid, over every ordered pair of input codes. Each cycle runs
from one grid rise to the next, because a static cell has no precharge. The
figures of the sign-off run of this release (views of commit 15f15c8) are
listed below beside the
SABL cells of the same function at x1 (energy bench and Liberty, sections
2.2 and 2.3). The kit figures are from the kit's extracted layout, with the
CDL netlist's in parentheses.

=========================  ======  ========  =============  ============  =========
Cell                       Corner  Area um2  Energy fJ      Deviation %   Delay ps
=========================  ======  ========  =============  ============  =========
sky130_fd_sc_hd__xnor2_1   tt      8.76      11.32 (8.77)   102 (107)     169 (124)
zisabl_xnor2_1             tt      60.06     98.58          0.44          361
sky130_fd_sc_hd__a21o_1    tt      7.51      10.05 (8.02)   125 (126)     182 (129)
zisabl_ao21_1              tt      60.06     102.83         0.83          639
sky130_fd_sc_hd__xnor2_1   ss      8.76      9.08 (6.95)    101 (108)     251 (178)
zisabl_xnor2_1             ss      60.06     80.23          0.35          642
sky130_fd_sc_hd__a21o_1    ss      7.51      8.05 (6.35)    124 (126)     279 (194)
zisabl_ao21_1              ss      60.06     no value       no value      1221
=========================  ======  ========  =============  ============  =========

The kit delay is the worst input-to-output delay over every transition that
toggles the output, and the SABL delay is CLK to Y at the middle of its
Liberty table. A kit cell's deviation passes 100% because a cycle in which
its inputs rise and its output stays returns charge to VPWR through the
gate capacitance (the least cycle is below zero). The SABL cells spend nine
to ten times the energy and seven to eight times the area of the single-rail
kit cells, and their deviation is 150 to 290 times smaller. ao21 has no
energy figure at ss, because it does not finish within the bench's 1.5 ns
evaluation there (section 2.3).

9. Sign-off
===========

``signoff run signoff/zisabl.toml``, run by ``make test`` and CI, gives the
results below for the seventeen cells of this release, on the views of
commit 15f15c8. Every item that fails is listed, with its measured value, in
``signoff/pending``. The run ends SIGNOFF OPEN and took 62.5 CPU minutes
(3528.6 s user and 223.9 s system) on a machine whose speed varied by up to
1.7 times between builds (section 7.1).

==========  ================================================================
Check       Result
==========  ================================================================
lock        pass (the locked limits file is unchanged and included)
drc         pass (KLayout deck and Magic full rules, 17 cells)
abutment    pass (500 of 799 side-by-side junctions laid, with PDK cells)
lvs         pass (Magic and Netgen, 34 items)
pex         pass
lef         pass
original    pass
logic       pass (125 items)
liberty     pass (195 items)
arcs        pass (744 items)
rebuilt     pass (LEF, Liberty and Verilog equal to the rebuilt views)
faults      pass (8 of 8, both xnor2_1 stubs at tt and ss, both precharge
            faults of mux2_1)
spec        open (168 of 196): ao21's energy, memory and node rows at ss and
            its input charge; the drive and drive-scaling rows of and2,
            xnor2, mux2 and ao21; twelve rows whose benches are not built
            yet (saff, capture, hold, clock width and tile)
routed      open (no routed block yet)
==========  ================================================================

Every late-cycle, DPDN-reset, domino and drive-settled row passes at both
corners. The data-arc benches of every cell read within 0.73 allowances of
the tables in both cycles, the worst being buf_1 at tt, and the late cycle of
the precharged cells agrees with the table's largest-slew point within
0.21 allowances.

The CPU cost of each redrawn function of the last release, its three drives
taken together and divided by three, is listed below against the allowance
of about 2 CPU minutes a cell of the CI budget. It was not measured again
for this release, whose CI steps print their CPU time. The buf and and2 rows were measured on
clones of the release before the last (0a906be) and of the last one
(c0f4bad), with extraction by ``signoff extract``, characterisation by
``zisabl.characterise`` at both corners, and the checks and benches of
``signoff run --only drc,abutment,lvs,pex,logic,liberty,arcs,spec`` on a
configuration that holds only that function's cells and benches. The xnor2
and mux2 rows of this release add the characterisation of the ``make all``
of this release to the bench runs (``signoff sim`` of every bench of the
cell at both corners, the drives bench shared by three) on the developers'
branches, which were not repeated on a clone.

========  =======  ================  ===========  =========  =========
Function  Release  Characterisation  Checks and   Per cell   Allowance
                   s                 benches s    s          120 s
========  =======  ================  ===========  =========  =========
buf       before   93.6              141.3        80         met
buf       last     133.8             179.2        106        met
and2      before   210.0             444.7        220        missed
and2      last     241.8             514.5        254        missed
xnor2     this     224.4             about 680    about 300  missed
mux2      this     453.6             about 840    about 430  missed
========  =======  ================  ===========  =========  =========

Every tail cell is over the allowance, mostly in its chain bench and its
characterisation, and the excess is listed in ``signoff/pending``. clkdrv
took 15 CPU s a cell to characterise. The whole CI run stays within its
budget of 100 CPU minutes (the CPU print of each CI step).
