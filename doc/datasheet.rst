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
zisabl_and2_1     Y = A & B           22.08     2.72      60.06
zisabl_and2_2     Y = A & B           24.38     2.72      66.31
zisabl_and2_4     Y = A & B           27.14     2.72      73.82
zisabl_xnor2_1    Y = !(A ^ B)        19.32     2.72      52.55
zisabl_xnor2_2    Y = !(A ^ B)        21.62     2.72      58.81
zisabl_xnor2_4    Y = !(A ^ B)        24.38     2.72      66.31
zisabl_ao21_1     Y = (A1 & A2) | B1  19.32     2.72      52.55
zisabl_ao21_2     Y = (A1 & A2) | B1  20.70     2.72      56.30
zisabl_mux2_1     Y = S ? A1 : A0     21.62     2.72      58.81
zisabl_mux2_2     Y = S ? A1 : A0     23.92     2.72      65.06
zisabl_mux2_4     Y = S ? A1 : A0     26.68     2.72      72.57
zisabl_clkdrv_1   Y = A (static)      4.60      2.72      12.51
zisabl_clkdrv_2   Y = A (static)      5.98      2.72      16.27
zisabl_clkdrv_4   Y = A (static)      11.96     2.72      32.53
================  ==================  ========  ========  ========

Y_N is always the complement of Y during evaluation. An or2 is an and2 with
both input pairs and the output pair swapped, and an xor2 is an xnor2 with
one input pair swapped. buf, and2, xnor2 and mux2 are drawn on a frame that
grows with the drive, with nfet_01v8_lvt and pfet_01v8 devices (section 3),
and clkdrv uses the same devices. ao21 keeps the first frame, in which
only the output inverters grow, and the PDK's hd device set. zisabl_ao21_4
is drawn but not in this release, because its characterisation does not
finish at ss (design review row 36). clkdrv is a single-rail static buffer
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

Figures are given at the two sign-off corners below.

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
``make liberty`` for this release, on the views of commit e471a2e. The clock
arcs take the slowest legal code. A data arc (A to Y and so on) is the
domino case, in which the input rises after CLK, and is given for the
slowest of the cell's data pins.

============== ======  ==========  ==========  ==========  ==========  ======
Cell           Corner  CLK to Y    CLK to Y    CLK to      Data to     Load
                       rise ps     fall ps     Y_N rise    Y or Y_N    fF
                       (slew)      (slew)      ps          rise ps
============== ======  ==========  ==========  ==========  ==========  ======
zisabl_buf_1   tt      191 (75)    277 (67)    191         193         5
zisabl_buf_2   tt      175 (73)    255 (63)    175         180         10
zisabl_buf_4   tt      172 (73)    248 (62)    172         176         20
zisabl_and2_1  tt      301 (105)   381 (83)    313         283         5
zisabl_and2_2  tt      347 (119)   281 (67)    362         321         10
zisabl_and2_4  tt      413 (144)   305 (74)    425         382         20
zisabl_xnor2_1 tt      301 (104)   379 (82)    301         278         5
zisabl_xnor2_2 tt      348 (118)   280 (67)    350         316         10
zisabl_xnor2_4 tt      413 (143)   304 (73)    414         377         20
zisabl_ao21_1  tt      483 (143)   325 (71)    484         408         5
zisabl_ao21_2  tt      528 (145)   353 (76)    528         453         10
zisabl_mux2_1  tt      333 (106)   417 (88)    333         282         5
zisabl_mux2_2  tt      381 (119)   300 (70)    382         328         10
zisabl_mux2_4  tt      444 (145)   324 (76)    445         392         20
zisabl_buf_1   ss      322 (113)   402 (99)    322         315         5
zisabl_buf_2   ss      298 (109)   367 (94)    298         291         10
zisabl_buf_4   ss      293 (110)   358 (93)    293         283         20
zisabl_and2_1  ss      530 (170)   541 (116)   563         470         5
zisabl_and2_2  ss      612 (192)   397 (98)    654         554         10
zisabl_and2_4  ss      727 (236)   433 (105)   763         661         20
zisabl_xnor2_1 ss      534 (168)   540 (115)   533         458         5
zisabl_xnor2_2 ss      618 (190)   396 (97)    621         543         10
zisabl_xnor2_4 ss      730 (234)   433 (105)   733         650         20
zisabl_ao21_1  ss      893 (231)   461 (111)   895         740         5
zisabl_ao21_2  ss      979 (235)   503 (116)   978         826         10
zisabl_mux2_1  ss      596 (171)   592 (122)   596         484         5
zisabl_mux2_2  ss      683 (193)   424 (101)   686         575         10
zisabl_mux2_4  ss      792 (237)   461 (108)   795         685         20
============== ======  ==========  ==========  ==========  ==========  ======

At tt the input pins of buf carry 0.63 fF at x1, 1.83 fF at x2 and 4.06 fF
at x4, because its DPDN devices grow with the drive. The and2 pins carry
0.48 fF on A, 0.46 fF on A_N and 1.41 fF on B and on B_N at every drive,
because its DPDN stays one finger a device. xnor2 has 0.48 fF on A and
1.37 fF on B, mux2 0.48 to 0.50 fF on every pin and ao21 0.52 to 0.55 fF,
with each complement within 0.03 fF of its true pin. CLK carries 5.1, 9.1
and 17.4 fF on buf_1, buf_2 and buf_4, whose footer and precharge devices
grow with the drive. On the tail sizing it carries 8.0, 10.1 and 10.5 fF on
and2 and xnor2 at x1, x2 and x4, and 8.7, 10.8 and 11.3 fF on mux2, whose
CLK wire runs over both halves to the footer. ao21 carries 8.0 and 8.2 fF.

The drives benches (``benches/drives_*.sp``) load each rail of the x1, x2
and x4 cells of a function with 10 fF, and a second x2 and x4 with 20 fF and
40 fF. Each code is set during precharge by ideal sources with 50 ps ramps,
and the delay runs from CLK at 50% to the rising rail at 50%, worst code.
The same deck runs sky130_fd_sc_hd__xnor2_1, extracted from the PDK's
layout, with 10 fF and the same ramps, and takes its worst delay over eight
input moves that toggle Y. The drive step is the lesser of x1 less x2 and x2
less x4 at 10 fF, and the scaling margin is x1 at 10 fF less the slower of
x2 at 20 fF and x4 at 40 fF. The drive and scaling rows require each to be
at least 0 ps. The figures of the sign-off run of this release, on the views
of commit e471a2e, are listed below.

========  ======  ======  ======  ======  ======  ======  ======  =======  =======  =====
Function  Corner  x1      x2      x4      Drive   x2      x4      Scaling  Kit      x1
                  10 fF   10 fF   10 fF   step    20 fF   40 fF   margin   xnor2_1  over
                  ps      ps      ps      ps      ps      ps      ps       ps       kit
========  ======  ======  ======  ======  ======  ======  ======  =======  =======  =====
buf       tt      209.3   157.7   134.4   23.3    194.7   192.6   14.7     246.8    0.85
buf       ss      339.1   263.1   227.2   35.8    317.6   314.3   21.5     349.0    0.97
and2      tt      307.3   309.1   328.4   -19.3   361.5   435.1   -127.8   246.8    1.25
and2      ss      506.9   527.0   566.7   -39.7   609.2   735.3   -228.4   349.0    1.45
xnor2     tt      303.3   303.3   323.4   -20.2   355.4   429.8   -126.5   246.8    1.23
xnor2     ss      503.0   516.1   553.2   -37.1   597.8   722.0   -219.0   349.0    1.44
mux2      tt      320.8   319.5   339.5   -19.9   373.0   448.4   -127.6   246.8    1.30
mux2      ss      529.0   544.0   583.2   -39.1   630.4   758.2   -229.1   349.0    1.52
========  ======  ======  ======  ======  ======  ======  ======  =======  =======  =====

buf meets the drive and scaling rows at both corners, and and2, xnor2 and
mux2 miss both rows at both corners. Their x2 and x4 are no faster than their
x1 at 10 fF, because the DPDN in the tail stays one finger a device with a
two-finger footer at every drive (sizing tail, section 5.6), while the
output gate and the precharge and load devices on each sense node grow
(design review rows 46 and 52). The rows that are missed are listed in
``signoff/pending``. On the resized frame xnor2 and mux2 at x1 are 126 and
121 ps faster at tt than on the first frame.

The ao21 drives bench needs ao21_4 and gives no value in this release. On the
developer's branch it measured 480, 453 and 494 ps at tt and 827, 797 and
885 ps at ss.

The clock driver clkdrv is rated at 20 fF per unit of drive (20, 40 and
80 fF). One slice's logic-clock leaf drives the CLK pins of two mux2, an
xnor2, a cswap and a dr2sr. At x4, with cswap and dr2sr taken at the largest
x4 pin drawn (mux2_4, 11.3 fF) until they exist, and 24 fF for 200 um of
leaf wire, that is 79.6 fF at tt (``clkdrv.leaf_load``), within the 80 fF of
clkdrv_4. Its delays and 20% to 80% output slews at the rated load, from the
same drives run, are listed below. The delay of clkdrv_1 is the lag of the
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
inverters on their own supply, load each output rail with 5 fF and clock the
cell at 3 ns with a 1.5 ns evaluation phase, which the x4 tail cells need at
ss (design review row 50). The codes follow a de Bruijn order
that holds every ordered pair of legal codes (every ordered triple for and2).
The energy of a cycle is the VPWR and VPB supply energy in the evaluation and
precharge windows of section 8.1, and the whole-period figure integrates from
one rising clock edge to the next. The deviation is (max - min) / max over
every cycle, and the specification bounds the larger of the windowed and
whole-period figures at 3%. The memory figure is the largest spread of one
code's energy over its previous codes, in percent of the cycle energy. The
results of the sign-off run of this release, on the views of commit e471a2e,
are listed below.

============== ======  ========  ========  =========  =========  ======
Cell           Corner  Energy    Energy    Deviation  Deviation  Memory
                       fJ        fJ        windowed   whole      %
                       windowed  period    %          %
============== ======  ========  ========  =========  =========  ======
zisabl_buf_1   tt      51.30     52.61     0.19       0.23       0.01
zisabl_buf_2   tt      80.11     81.84     0.17       0.18       0.00
zisabl_buf_4   tt      141.57    144.61    0.10       0.10       0.01
zisabl_and2_1  tt      61.07     63.51     1.90       2.13       0.84
zisabl_and2_2  tt      82.50     86.47     2.04       1.59       0.72
zisabl_and2_4  tt      100.69    105.42    1.82       1.47       0.70
zisabl_xnor2_1 tt      59.47     61.71     2.48       2.77       0.71
zisabl_xnor2_2 tt      81.00     84.64     2.34       2.46       0.77
zisabl_xnor2_4 tt      99.17     103.62    2.33       2.25       0.72
zisabl_ao21_1  tt      57.71     59.86     6.17       5.44       1.49
zisabl_ao21_2  tt      66.33     69.41     5.42       5.00       1.19
zisabl_mux2_1  tt      63.77     66.54     2.00       2.00       1.00
zisabl_mux2_2  tt      85.43     89.58     2.46       1.91       0.99
zisabl_mux2_4  tt      103.70    108.64    2.21       1.75       0.98
zisabl_buf_1   ss      40.48     41.87     0.23       0.24       0.01
zisabl_buf_2   ss      63.40     65.23     0.17       0.17       0.01
zisabl_buf_4   ss      111.85    115.25    0.10       0.10       0.01
zisabl_and2_1  ss      47.16     49.69     2.19       2.21       0.96
zisabl_and2_2  ss      64.66     67.65     2.03       1.87       0.87
zisabl_and2_4  ss      78.19     81.49     1.82       1.66       0.67
zisabl_xnor2_1 ss      45.94     48.33     2.32       2.61       0.87
zisabl_xnor2_2 ss      63.57     66.29     2.37       2.23       0.69
zisabl_xnor2_4 ss      77.18     80.23     2.12       1.96       0.72
zisabl_ao21_1  ss      44.74     46.94     6.54       6.08       1.38
zisabl_ao21_2  ss      51.74     54.28     5.19       5.66       1.26
zisabl_mux2_1  ss      49.16     51.99     2.34       2.09       1.19
zisabl_mux2_2  ss      66.89     69.96     2.35       1.90       1.13
zisabl_mux2_4  ss      80.36     83.75     2.08       1.68       1.01
============== ======  ========  ========  =========  =========  ======

Every cell but ao21 meets the 3% deviation and the 1.5% memory bound at
both corners. No fully connected ao21 network that evaluates every code came
under the trial bound (section 5.2, design review row 35), so ao21 misses the
deviation row, and its rows stand in ``signoff/pending``. Every cell meets
the node-level row, the highest DPDN node at the end of evaluation being
that of mux2_4 at ss (2.05% of VDD).

buf reads at most 0.25% (buf_1, ss), because its two codes are mirror
images. xnor2 reads 2.12% to 2.77%, and2 1.82% to 2.21% and mux2 2.00% to
2.46% over both corners, and xnor2_1 at tt, at 2.77% whole-period, has the
least margin of any cell. The deviation of each drawn cell less its trial
figure is given in section 5.6. The x4 tail cells, which gave no ss value
on the 2 ns clock of the last release, now complete (and2_4 1.82%, xnor2_4
2.12%, mux2_4 2.08%).

The chain benches (``zisabl.benches.chain``) drive each input pair of the
extracted cell from a schematic zisabl_buf_1, on the sizing and devices of
the drawn buf, whose own supply is counted with the cell's. The chain
deviation is the spread of the total energy over the cell's own mean energy,
and the input charge is the charge each buf drives into a pin while it
rises, over every legal code, less that of the complement pin, divided by
VDD. Both are bounded (3% and 0.1 fF). The chain bench clocks at 4 ns with a
2 ns evaluation phase, because at ss a buf_1 and an and2 of the first frame
behind it did not finish within 1 ns (design review row 34). The results of
the sign-off run of this release (views of commit e471a2e) are listed below.

============== ======  ========  ========  =========  ========
Cell           Corner  Cell      Total     Chain      Input
                       energy    energy    deviation  charge
                       fJ        fJ        %          fF
============== ======  ========  ========  =========  ========
zisabl_buf_1   tt      53.12     76.31     0.20       0.0000
zisabl_buf_2   tt      83.52     112.21    0.16       0.0005
zisabl_buf_4   tt      147.98    186.55    0.09       0.0008
zisabl_and2_1  tt      64.86     114.51    0.83       0.0174
zisabl_and2_2  tt      87.87     137.97    0.92       0.0122
zisabl_and2_4  tt      105.65    155.82    0.73       0.0114
zisabl_xnor2_1 tt      63.30     112.66    0.91       0.0307
zisabl_xnor2_2 tt      86.65     136.47    0.71       0.0276
zisabl_xnor2_4 tt      104.33    154.22    0.78       0.0295
zisabl_ao21_1  tt      62.38     130.31    5.62       0.1188
zisabl_ao21_2  tt      70.65     139.28    4.14       0.1197
zisabl_mux2_1  tt      67.66     135.51    1.20       0.0391
zisabl_mux2_2  tt      91.06     159.65    1.41       0.0466
zisabl_mux2_4  tt      109.07    177.75    1.26       0.0392
zisabl_buf_1   ss      41.98     60.44     0.21       0.0000
zisabl_buf_2   ss      66.16     88.66     0.15       0.0005
zisabl_buf_4   ss      117.19    147.28    0.09       0.0008
zisabl_and2_1  ss      50.40     90.09     1.18       0.0076
zisabl_and2_2  ss      69.22     109.11    1.06       0.0085
zisabl_and2_4  ss      82.59     122.55    0.88       0.0055
zisabl_xnor2_1 ss      49.26     88.76     1.47       0.0337
zisabl_xnor2_2 ss      68.29     107.95    0.79       0.0313
zisabl_xnor2_4 ss      81.61     121.33    0.80       0.0325
zisabl_ao21_1  ss      48.55     103.08    5.41       0.0894
zisabl_ao21_2  ss      55.38     110.55    4.32       0.0905
zisabl_mux2_1  ss      52.57     107.46    2.02       0.0406
zisabl_mux2_2  ss      71.82     126.56    1.25       0.0513
zisabl_mux2_4  ss      85.19     140.01    1.28       0.0507
============== ======  ========  ========  =========  ========

Every chain but ao21's meets both bounds at both corners. The largest input
charge outside ao21 is 0.0513 fF (mux2_2 at ss). The ao21 pin A1 draws more
than A1_N because A1 touches ``dy`` and A1_N an internal node in its
network.

The capacitance of each true net against its complement is read by the pairs
benches (``zisabl.benches.pairs``) from the extracted netlist: the wiring
capacitors, and the device terminals (junctions from AD and PD, gate channel
and overlap from W and L) with the PDK's unit values at the corner. Table
values are true minus complement in fF at tt, from the sign-off run of this
release (views of commit e471a2e). The bound is 0.1 fF for each pair and
for the signed sum of sy and Y, the nets that charge when Y rises.

============== ========  ========  ========  ========  ========  ========
Cell           A         B         Y         sy        dy        sy + Y
============== ========  ========  ========  ========  ========  ========
zisabl_buf_1   0.000     .         0.001     -0.070    0.000     -0.069
zisabl_buf_2   0.000     .         0.001     -0.069    -0.002    -0.068
zisabl_buf_4   0.000     .         0.000     -0.066    -0.002    -0.066
zisabl_and2_1  0.019     0.001     -0.001    -0.054    0.080     -0.055
zisabl_and2_2  0.019     0.001     0.000     -0.076    0.074     -0.076
zisabl_and2_4  0.019     0.001     -0.001    -0.076    0.074     -0.077
zisabl_xnor2_1 0.015     -0.007    0.000     -0.052    -0.027    -0.053
zisabl_xnor2_2 0.015     -0.007    0.000     -0.074    -0.034    -0.075
zisabl_xnor2_4 0.015     -0.007    0.000     -0.075    -0.034    -0.075
============== ========  ========  ========  ========  ========  ========

The three-input cells are listed below in the same way, with their input
pairs in the order of their pins.

=============  ========  ========  ========  ========  ========  ========  ========
Cell           First     Second    Third     Y         sy        dy        sy + Y
               pair      pair      pair
=============  ========  ========  ========  ========  ========  ========  ========
zisabl_ao21_1  -0.009    0.015     0.003     -0.020    -0.042    -0.013    -0.062
zisabl_ao21_2  -0.009    0.015     0.003     0.000     -0.047    0.015     -0.046
zisabl_mux2_1  0.005     -0.005    0.011     -0.002    -0.056    -0.053    -0.058
zisabl_mux2_2  0.005     -0.005    0.011     -0.001    -0.078    -0.062    -0.078
zisabl_mux2_4  0.005     -0.005    0.011     -0.001    -0.078    -0.061    -0.079
=============  ========  ========  ========  ========  ========  ========  ========

At ss only ``dy`` changes, because junctions and wiring scale differently,
to 0.068 fF for and2_1, 0.062 fF for and2_2 and and2_4, -0.040 fF for
xnor2_1 and -0.048 fF for xnor2_2 and xnor2_4. The ``dy`` pair of mux2 is
matched wiring against wiring and junction against junction, so it reads the
same at both corners (design review row 38). Every cell meets both rows at
both corners. The largest pair is ``dy`` of and2_1 at tt (0.080 fF), and the
largest sum is -0.079 fF (mux2_4). The floorplan rules that balance the
tails are given in ``doc/sticks.rst`` section 7.

2.4 Energy per transition
-------------------------

The chart below shows the whole-period energy of every transition between
legal codes, as a percentage above or below the mean of the cell at that
corner. It was drawn by ``make figures`` (``python -m zisabl.plot``) from the
energy benches of ``signoff run signoff/zisabl.toml`` on the x1 cells.

.. image:: figures/energy_transitions.svg
   :alt: energy of each transition of zisabl_buf_1 and zisabl_and2_1 at tt and ss

The chart was drawn from the sign-off run of this release, on the views of
commit e471a2e, whose energy bench clocks at 3 ns. The transitions of buf_1
span 0.23% at tt and 0.25% at ss, and its code 0 costs 0.12 fJ more than
code 1 at tt (0.10 fJ at ss). In and2_1 the transition from 10 to 01 costs
the most at both corners (1.54% above the mean at tt and 1.70% at ss), and
code 01 has the highest mean.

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
===================  =====  ==================  ========  ======  ======  ======

In the scaled sizing the sense stack (cross-coupled nfets, DPDN and footer),
the precharge and load pfets and the output inverter all grow with the
drive, and the output pfet has twice the fingers of the output nfet. The
tail sizing grows the half in the same way up to x2. At x4 it holds the
cross-coupled, precharge and load devices at two fingers and the output pfet
at six, so that the x4 cells stay within the 29.4 um that a tap at each
side allows (LU.2 and LU.3). Their DPDN stays one finger a device with a
two-finger footer at every drive, because the DPDN of and2, xnor2 and mux2
lies in the tail, which cannot be folded (section 6.2).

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

The and2, xnor2 and mux2 networks have a series depth of two for every code,
and their internal nodes float during precharge. ao21 uses the network with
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
sections 5.2 to 5.5 are from ``make trials TRIAL_CELLS="buf and2 xnor2
mux2"`` on commit 9ceed45, where buf uses the scaled sizing and the others
the tail sizing, all on the specified device set. The ao21 figures of
section 5.5 are from the last release, on the first frame that ao21 still
uses.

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
and2  T          4     38.44   3.90   4.33   30.61   3.77   4.25
and2  E          6     40.00   2.19   2.46   31.71   2.20   2.33
and2  TD         5     39.52   3.23   3.52   31.49   3.14   3.65
and2  ED         7     41.11   1.70   1.68   32.60   1.63   1.68
and2  ED2        8     42.25   1.71   1.74   33.51   1.63   1.65
and2  V          5     40.26   3.82   3.95   31.98   3.82   4.27
and2  VD         6     41.36   3.12   3.01   32.86   3.08   3.13
====  =========  ====  ======  =====  =====  ======  =====  =====

The buf deviation is below 0.01% at both corners because its two codes are
mirror images. The mean energy of each and2 code at tt in the trial deck is
listed below (same run).

=========  ======  ======  ======  ======
Candidate  00 fJ   01 fJ   10 fJ   11 fJ
=========  ======  ======  ======  ======
T          38.70   37.90   39.29   37.88
E          39.70   40.41   39.70   40.19
TD         39.78   39.04   40.23   39.04
ED         40.84   41.36   40.84   41.39
ED2        42.00   42.40   42.00   42.58
V          40.36   41.15   39.76   39.77
VD         41.50   42.09   40.92   40.93
=========  ======  ======  ======  ======

5.3 Choice of the and2 DPDN
---------------------------

A DPDN is drawn only when its trial deviation is at most 2.2% at both
corners, which leaves 0.8 points of the 3% energy bound for layout, the cost
of the 0.1 fF pair tolerance. ED is used for and2 because it is the candidate
with the fewest devices that meets this at both corners (1.68% at tt and ss
on the bench). The drawn and2 gives its dummy on ``dy`` as two devices from
``dy`` to VGND, the same two gate edges on ``dy`` (section 4).

T fails. Its codes 01 and 10 both raise Y_N, through branches of depth two
and one, and differ by 1.4 fJ at tt. A dummy on ``dy`` still leaves 1.2 fJ
between them (TD, 3.52%). E removes the depth difference, but its codes with
B = 1 draw 0.5 to 0.7 fJ more than those with B = 0, and E reads 2.46% at tt
on the bench. With the dummy on ``dy`` (ED) that step is about 0.5 fJ and
the network is under 2.2% with 0.5 points to spare. A second dummy (ED2)
gains nothing, and tying ``n2`` to ``dy_n`` (V, VD) makes code 01 the most
expensive and fails.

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
and2   A     0.449     0.837      0.0000          0.0000
and2   B     1.042     2.253      0.0000          0.0001
xnor2  A     0.449     0.839      0.0000          0.0000
xnor2  B     1.042     2.255      0.0000          0.0000
mux2   A0    0.517     2.222      0.0000          0.0000
mux2   A1    0.517     2.222      0.0000          0.0000
mux2   S     0.443     1.633      0.0000          0.0000
=====  ====  ========  =========  ==============  ================

Every pair of the drawn networks is balanced to within 0.001 fF at schematic
level, because each true pin and its complement gate the same number of
devices at the same series depth. The same run shows the imbalance that T
would have had. Its B_N, whose device joins ``dy_n`` to ``f``, draws 0.078 fF
more per rise than B, which lies below A in the series branch.

5.5 xnor2, ao21 and mux2
------------------------

The three later cells are tried on the same testbench. The cells with eight
codes run every ordered pair of codes in the same 64 cycles. The deck's
whole-period deviation and the bench figure that decides are listed below.
ao21 has no bench figure, because its candidates ran in the last release,
before the bench judged the trials.

=====  =========  =====  =====  =====  =====  =====  ====================================
Cell   Candidate  Dev.   tt %   tt %   ss %   ss %   Network
                         deck   bench  deck   bench
=====  =========  =====  =====  =====  =====  =====  ====================================
xnor2  X          6      0.55   0.52   0.66   0.76   A at the footer, B at the top nodes
                                                     (drawn)
xnor2  XL         9      0.56   0.56   0.61   0.71   X with the dummies of the first frame
ao21   T          6      6.71   -      7.40   -      one series branch (A2, A1) and B1 on m
ao21   TD         7      5.63   -      6.27   -      T, dummy with both ends on dy_n
ao21   TG         7      6.09   -      6.73   -      T, dummy from dy_n to VGND (drawn)
ao21   TC         8      6.60   -      8.01   -      T with a second A1_N from m to f
ao21   E, ED, EB  10-12  -      -      -      -      equal depth, A1 at the foot: code
                                                     110 wrong
ao21   F          12     -      -      -      -      equal depth, B1 at the foot: code
                                                     010 wrong
ao21   S          14     5.93   -      -      -      equal depth, no shared node: 110
                                                     fails at ss
mux2   L          6      2.07   1.98   2.05   2.26   select below data
mux2   LB         7      1.80   2.12   1.76   1.71   L, a dummy from dy to dy_n (chosen)
mux2   LB2        8      1.55   1.52   1.51   1.59   L, two such dummies (drawn)
mux2   LD         8      1.55   1.52   1.51   1.59   L, a dummy on each top node
mux2   LW         8      3.46   3.30   3.80   3.58   L, select devices of two fingers
=====  =========  =====  =====  =====  =====  =====  ====================================

xnor2 maps onto itself when A, ``dy`` and ``n1`` are swapped with their
partners and B is not, so its codes cost alike, and X is drawn as it is, with
1.4 points to spare. The candidate with A and B exchanged read the same to
0.01 points and is no longer listed. mux2 L is out at ss on the bench
(2.26%) although its deck reads 2.05%, so LB is the fewest devices under
2.2% at both corners, and the layout draws its dummy as two (LB2), which
lowers the trial deviation to 1.59%. No ao21 network that evaluates every
code comes under 2.2%. In the equal-depth networks the falling inputs leave
the floating internal nodes 0.2 to 0.4 V below ground, the top node of the
losing side dips first when evaluation starts, and the sense amplifier
latches the wrong way (design review row 35). ao21 is drawn from TG so that
its layout, pairs and views exist, and ``make trials`` exits with an error
for it. TD reads lower only through the extra junction of a dummy with both
ends on one node, which the drawn cells do not use.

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
the run on ce26dc3 and the others from the run on af3dedf.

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
release on the views of commit e471a2e (section 2.3), less the trial figure of its own sizing at the same
drive and corner (the larger of the two figures in the energy table above),
is listed below against the 0.8-point layout share of section 5.3. The
trial figures of xnor2 and mux2 come from the energy bench's deck on their
schematics at the tail sizing, run on the developers' branches.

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
zisabl_and2_1   tail     tt      2.129      1.700   0.429       yes
zisabl_and2_1   tail     ss      2.209      1.730   0.479       yes
zisabl_and2_2   tail     tt      2.041      0.963   1.078       no
zisabl_and2_2   tail     ss      2.031      1.103   0.928       no
zisabl_and2_4   tail     tt      1.821      1.130   0.691       yes
zisabl_and2_4   tail     ss      1.823      1.068   0.755       yes
zisabl_xnor2_1  tail     tt      2.773      0.561   2.212       no
zisabl_xnor2_1  tail     ss      2.614      0.697   1.917       no
zisabl_xnor2_2  tail     tt      2.464      0.375   2.089       no
zisabl_xnor2_2  tail     ss      2.371      0.385   1.986       no
zisabl_xnor2_4  tail     tt      2.333      0.363   1.970       no
zisabl_xnor2_4  tail     ss      2.121      0.385   1.736       no
zisabl_mux2_1   tail     tt      2.003      1.576   0.427       yes
zisabl_mux2_1   tail     ss      2.338      1.599   0.739       yes
zisabl_mux2_2   tail     tt      2.456      1.132   1.324       no
zisabl_mux2_2   tail     ss      2.351      1.162   1.189       no
zisabl_mux2_4   tail     tt      2.205      1.199   1.006       no
zisabl_mux2_4   tail     ss      2.081      1.102   0.979       no
=============== ======== ======= ========== ======= =========== ======

Every buf is within the layout share at both corners, and so are and2_1,
and2_4 and mux2_1. and2_2, xnor2 at every drive and mux2_2 and mux2_4 are
over it, and the excess is listed in ``signoff/pending``. In xnor2 B and B_N
on track 3 couple about 0.19 fF each to ``dy_n`` and 0.01 fF to ``dy``
(design review row 51), which the pairs bench does not see because both
rails of B carry the same coupling. Every extracted deviation still meets
the 3% bound, the highest being xnor2_1 at tt (2.773%).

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
                  wires run on over the true half
zisabl_xnor2_*    as and2; the ``dy_n`` contact of the DPDN between two pin
                  gates and ``dy`` at both strip ends, the always-on device
                  after the DPDN, n1 on track 4 away from ``dy_n``
zisabl_ao21_*     as and2; B1 and B1_N either side of m, A1 and A1_N either
                  side of n1, A2 and A2_N with the two footer fingers, no
                  input on a track
zisabl_mux2_*     as and2; each top-node contact between two pin gates, a
                  VGND wire on track 3 above dy_n as the rail is below dy,
                  the dummy and the always-on device on strips of their
                  own, a second top-node twist between the data and select
                  pairs, the footer after the top-node wires end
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

6.3 Area, speed and energy of the redrawn cells
-----------------------------------------------

The redrawn cells are compared below with the release in which they last
had the first frame on the hd set (buf and and2 two releases back, xnor2 and
mux2 the last release). Width and area are those of the LEF, the delay is
the worst-code clock-to-output delay at 10 fF on each rail from the drives
benches (section 2.2), and the energy is the windowed energy per cycle of
the energy benches at 5 fF and tt (section 2.3). "Before" is taken from the
datasheet of that release, and "after" from the sign-off run of this release
on the views of commit e471a2e, whose energy bench clocks at 3 ns instead of
2 ns (the windowed energy of buf_1 moved by 0.4%).

=============== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
Cell            Width   Width   Area    Area    Delay   Delay   Delay   Delay   Energy  Energy
                before  after   before  after   tt      tt      ss      ss      before  after
                um      um      um2     um2     before  after   before  after   fJ      fJ
                                                ps      ps      ps      ps
=============== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
zisabl_buf_1    9.66    10.58   26.28   28.78   297     209     494     339     53.36   51.30
zisabl_buf_2    10.58   16.10   28.78   43.79   272     158     464     263     62.57   80.11
zisabl_buf_4    13.34   28.98   36.28   78.83   299     134     522     227     81.49   141.57
zisabl_and2_1   21.16   22.08   57.56   60.06   430     307     733     507     62.41   61.07
zisabl_and2_2   22.54   24.38   61.31   66.31   397     309     693     527     70.79   82.50
zisabl_and2_4   25.30   27.14   68.82   73.82   426     328     756     567     91.42   100.69
zisabl_xnor2_1  19.78   19.32   53.80   52.55   429     303     724     503     62.77   59.47
zisabl_xnor2_2  20.70   21.62   56.30   58.81   396     303     684     516     71.27   81.00
zisabl_xnor2_4  23.46   24.38   63.81   66.31   424     323     750     553     92.02   99.17
zisabl_mux2_1   20.24   21.62   55.05   58.81   442     321     752     529     63.84   63.77
zisabl_mux2_2   21.62   23.92   58.81   65.06   407     320     711     544     72.35   85.43
zisabl_mux2_4   24.38   26.68   66.31   72.57   436     340     773     583     93.04   103.70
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

The resized xnor2 and mux2 are 27% to 29% faster at x1 at tt, and 21% to 31%
at every drive and both corners. They are 0.46 um narrower (xnor2_1) to
2.30 um wider (mux2_2), and their energy per cycle is 0% to 5% lower at x1
and 8% to 18% higher at x2 and x4. The resized buf is faster at every
drive, by 30% at x1 and 55% at x4 at tt,
and its delay now falls from x1 to x4. Its sense fold grows with the drive,
so buf_4 is 15.64 um wider than before, and its energy per cycle is 4% lower
at x1 and 28% and 74% higher at x2 and x4. The resized and2 is 22% to 29%
faster at tt and 24% to 31% at ss, 0.92 to 1.84 um wider, and its energy per
cycle is 2% lower at x1 and 16% and 10% higher at x2 and x4. Its delay does
not fall from x1 to x4, because its DPDN stays one finger a device (section
2.2).

buf_1 has 7.7 times the area of sky130_fd_sc_hd__buf_1, and2_1 9.6 times
that of sky130_fd_sc_hd__and2_1 and xnor2_1 6.0 times that of
sky130_fd_sc_hd__xnor2_1. A dual-rail cell gives both rails, which takes two
single-rail PDK cells, so per rail the ratios are 3.8, 4.8 and 3.0. buf_1
takes 0.85 of the delay of sky130_fd_sc_hd__xnor2_1 at tt and 0.97 at ss,
and2_1 1.25 and 1.45, xnor2_1 1.23 and 1.44, and mux2_1 1.30 and 1.52.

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
wider than their x1. buf_4 (28.98 um), and2_4 (27.14 um), xnor2_4
(24.38 um) and mux2_4 (26.68 um) stay within the 29.4 um that keeps every
diffusion within 15 um of a tap at each side (LU.2 and LU.3). clkdrv folds
both of its stages with three p copies per n copy (section 3.1).

The build of the seventeen cells from sticks to GDS and LEF took 16.69 CPU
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
                        once the output has settled, slowest legal code
Data arcs               each input rail to every output that waits for it,
                        rise only, the input rising 300 ps after CLK with the
                        other rails of the code already high, slowest legal
                        code
Also carried            input pin capacitance, leakage of every legal code with
                        CLK low and high, internal power of Y and Y_N from CLK
======================  ==========================================================

sign-off knows each cell's legal codes and that it precharges while CLK is
low (``legal`` and ``precharge`` in ``signoff/zisabl.toml``). It re-simulates
the clock arcs, the pin capacitance, the leakage and the energy, and notes
that it does not simulate the data arcs, which the project's data-arc benches
re-simulate instead (section 8.2). The characterisation of the seventeen
cells at both corners took 22.49 CPU minutes in the ``make all`` of this
release on the views of commit e471a2e, from 0.09 minutes for clkdrv to
1.54 minutes for mux2_4 at tt (printed by ``make liberty`` for each cell and
corner). A cell took 0.70 minutes for both corners on average for buf, 1.45
for and2, 1.25 for xnor2 and 2.52 for mux2, whose eight codes each have
their clock runs. In the last release it took 17.79 minutes, before the
5 ns clock runs, the data arcs of every waited rail and the redrawn xnor2,
mux2 and clkdrv.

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
            precharge, function errors           ``n1`` and ``n2`` of and2 float at 00
data arcs   each data arc's delay and slew       a delay line of exactly 100 ps; a 10%
            against Liberty                      error planted in a table must fail
drives      clock-to-output delay at 10 fF of    a waveform read of one buf evaluation,
            x1, x2 and x4, of x2 at 20 fF and    within 1 ps; clkdrv against its Liberty
            x4 at 40 fF, and of the kit's        at the same point, within 0.6 ps
            xnor2_1 at 10 fF; clkdrv delay and
            slew at its rated load
kit         energy, deviation, delay and slew    a 5 fF step of the load adds C VDD
            of a kit cell from the kit's CDL     squared to the output-rising cycles
            and from the extracted kit layout    (16.27 against 16.20 fJ); delays within
                                                 0.5 ps of ngspice's own measure
==========  ===================================  =========================================

Six faults are planted in copies of the project by sign-off
(``tests/faults/``). Cutting the B device from ``n1`` to ``dy`` of and2,
leaving out the precharge pfet of ``sy`` of and2, and swapping the select and
A1 pairs of mux2_1, each in the schematic and the sticks together so that LVS
still matches, fail the logic check. A lone diffusion contact of B on B's
wire in the tail of and2_1 is no device, so LVS matches without a schematic
change. It adds about 0.40 fF to B alone on the redrawn and2_1 (pairs
bench, tt). Its position was chosen on the and2_1 of the last release as the
nearest drawable size under the plan's 0.5 fF (the next position up gave
0.59 fF there). Under it the fault run of the sign-off run
of this release read an input charge of 1.233 fF at tt and 1.217 fF at ss,
against 0.0174 and 0.0076 fF for the clean cell and the 0.1 fF bound.

A met1 stub is drawn on Y of xnor2_1 and, in a second fault, on Y_N. The
pairs bench reads 1.187 fF on Y and 1.191 fF on Y_N at tt. The energy bound
asks for at least 2 x 0.03 x E / VDD squared on one rail, 1.14 fF at tt
(E = 61.71 fJ over the whole period) and 1.13 fF at ss for the redrawn
xnor2_1. Both stubs are caught at tt and ss by the energy row. In the fault
runs of the sign-off run of this release the stub on Y read 7.66% at tt and
7.72% at ss, and the stub on Y_N 10.22% and 10.17%, against 2.77% and 2.61%
for the clean cell (design review row 37).

8.3 Kit cells
-------------

The kit benches (``zisabl.benches.kit``) drive sky130_fd_sc_hd__xnor2_1 and
sky130_fd_sc_hd__a21o_1 through the same input drivers, with the same 5 fF
load and 2 ns grid, over every ordered pair of input codes. Each cycle runs
from one grid rise to the next, because a static cell has no precharge. The
figures of the sign-off run of this release (views of commit e471a2e) are
listed below beside the
SABL cells of the same function at x1 (energy bench and Liberty, sections
2.2 and 2.3). The kit figures are from the kit's extracted layout, with the
CDL netlist's in parentheses.

=========================  ======  ========  =============  ============  =========
Cell                       Corner  Area um2  Energy fJ      Deviation %   Delay ps
=========================  ======  ========  =============  ============  =========
sky130_fd_sc_hd__xnor2_1   tt      8.76      11.32 (8.77)   102 (107)     169 (124)
zisabl_xnor2_1             tt      52.55     59.47          2.77          301
sky130_fd_sc_hd__a21o_1    tt      7.51      10.05 (8.02)   125 (126)     182 (129)
zisabl_ao21_1              tt      52.55     57.71          6.17          483
sky130_fd_sc_hd__xnor2_1   ss      8.76      9.08 (6.95)    101 (108)     251 (178)
zisabl_xnor2_1             ss      52.55     45.94          2.61          534
sky130_fd_sc_hd__a21o_1    ss      7.51      8.05 (6.35)    124 (126)     279 (194)
zisabl_ao21_1              ss      52.55     44.74          6.54          893
=========================  ======  ========  =============  ============  =========

The kit delay is the worst input-to-output delay over every transition that
toggles the output, and the SABL delay is CLK to Y at the middle of its
Liberty table. A kit cell's deviation passes 100% because a cycle in which
its inputs rise and its output stays returns charge to VPWR through the
gate capacitance (the least cycle is below zero). The SABL cells spend about
five times the energy and six to seven times the area of the single-rail kit
cells, and their deviation is some forty times smaller (about twenty times
for ao21).

9. Sign-off
===========

``signoff run signoff/zisabl.toml``, run by ``make test`` and CI, gives the
results below for the seventeen cells of this release, on the views of
commit e471a2e. Every item that fails is listed, with its measured value, in
``signoff/pending``. The run ends SIGNOFF OPEN and took 53.6 CPU minutes
(3000.6 s user and 218.3 s system).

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
arcs        pass (708 items)
rebuilt     pass (LEF, Liberty and Verilog equal to the rebuilt views)
faults      pass (6 of 6, both xnor2_1 stubs at tt and ss)
spec        open (138 of 164): ao21's energy, input charge and chain rows;
            the drive and drive-scaling rows of and2, xnor2, mux2 and ao21;
            twelve rows whose benches are not built yet (saff, capture,
            hold, clock width and tile)
routed      open (no routed block yet)
==========  ================================================================

The CPU cost of each redrawn function, its three drives taken together and
divided by three, is listed below against the allowance of about 2 CPU
minutes a cell of the CI budget. The buf and and2 rows were measured on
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
