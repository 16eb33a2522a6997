..
   ============================================================================
   doc/datasheet.rst   zisabl library datasheet
   ============================================================================

================
zisabl datasheet
================

1. SABL gate
============

Every combinational zisabl cell is a dual-rail sense-amplifier-based logic
(SABL) gate for SKY130. Two cross-coupled inverters form a sense amplifier on
the sense nodes ``sy`` and ``sy_n``, which two pfet_01v8 devices precharge
while CLK is low. While CLK is high the footer conducts and a differential
pull-down network (DPDN) of nfet_01v8_lvt devices discharges one sense node.
An always-on nfet joins the DPDN top nodes ``dy`` and ``dy_n``, so both are
discharged in every evaluation. Static inverters buffer ``sy`` to Y and
``sy_n`` to Y_N. Both outputs are low during precharge and exactly one of
them rises in each evaluation.

The frame is common to every cell and comes from one Hdl21 generator
(``zisabl/sabl.py``). Only the DPDN differs between functions. Cells are
named zisabl_FUNCTION_DRIVE, and the drive (1, 2 or 4) sets the fingers of
the output inverters.

The pins are listed below in netlist order. An input pair is 00 while CLK is
low and takes a valid code (exactly one rail high) after CLK rises.

=========  =========  ==========================================================
Pin        Direction  Function
=========  =========  ==========================================================
A, A_N     input      first input pair (true, complement)
B, B_N     input      second input pair (and2 only)
CLK        input      precharge while low, evaluate while high
VGND       supply     ground
VNB        supply     p-well bias, tied to VGND in a row
VPB        supply     n-well bias, tied to VPWR in a row
VPWR       supply     1.8 V
Y, Y_N     output     result pair, 00 during precharge
=========  =========  ==========================================================

The frame contains the devices below at drive d. An nfet finger is
nfet_01v8_lvt 0.42 um wide and a pfet finger is pfet_01v8 0.73 um wide, both
with L = 0.15 um and the body on VNB or VPB. A device of k fingers is
netlisted as one instance of width k times the finger width.

========================  =====  ======================  ========  =======
Device                    Type   Drain, source           Gate      Fingers
========================  =====  ======================  ========  =======
precharge                 pfet   sy, VPWR                CLK       1
precharge                 pfet   sy_n, VPWR              CLK       1
cross-coupled load        pfet   sy, VPWR                sy_n      1
cross-coupled load        pfet   sy_n, VPWR              sy        1
cross-coupled             nfet   sy, dy                  sy_n      1
cross-coupled             nfet   sy_n, dy_n              sy        1
always-on                 nfet   dy, dy_n                VPWR      1
footer                    nfet   f, VGND                 CLK       2
output inverter Y         pfet   Y, VPWR                 sy        d
output inverter Y         nfet   Y, VGND                 sy        d
output inverter Y_N       pfet   Y_N, VPWR               sy_n      d
output inverter Y_N       nfet   Y_N, VGND               sy_n      d
========================  =====  ======================  ========  =======

2. DPDN of each cell
====================

A DPDN device is an nfet_01v8_lvt of one finger between the footer node
``f``, the top nodes and internal nodes ``n1``, ``n2`` and so on. A path from
``dy`` to ``f`` conducts exactly when Y is 1 and a path from ``dy_n`` to
``f`` exactly when Y is 0. A dummy device has its gate on VGND and both
diffusions on one node, so LVS drops it. The DPDNs are given in
``zisabl/cells/NAME.py``.

The buf and and2 networks are listed below.

======  =====================================================  =======
Cell    Devices (gate: node to node)                           Count
======  =====================================================  =======
buf     A: dy to f, A_N: dy_n to f                             2
and2    A: f to n1, A_N: f to n2, B: n1 to dy, B_N: n1 to      7
        dy_n, B: n2 to dy_n, B_N: n2 to dy_n, dummy on dy
======  =====================================================  =======

The and2 network has a series depth of two for every code, and its internal
nodes float during precharge. The reason for this choice is given in section
3.3.

Schematic netlists are written by::

    .venv/bin/python -m zisabl.netlist --out build/schematic zisabl_buf_1 zisabl_and2_1

which ``make schematics`` runs.

3. Schematic trials
===================

3.1 Testbench
-------------

Each DPDN was simulated at schematic level before it is drawn, on the
testbench below. The decks are in ``trials/`` and are written and run by
``make trials`` (``.venv/bin/python -m zisabl.trials``), with ngspice 45 on
one thread a run and the SKY130 combined models.

=====================  =========================================================
Item                   Setting
=====================  =========================================================
Corners                tt at 1.80 V and 25 C, ss at 1.60 V and 100 C
Load                   5 fF from each of Y and Y_N to ground
Clock                  ideal source, 2 ns period, high for half of it, 50 ps edges
Inputs                 each rail from an ideal source through two inverters
                       (pfet_01v8 1.5 um, nfet_01v8_lvt 0.84 um) on their own
                       supply
Input timing           rails rise from 50 ps after the start of the clock's
                       rising edge (50 ps ramp) and fall with the clock
Code order             de Bruijn order containing every ordered triple of codes,
                       64 counted cycles after 2 warm-up cycles (buf uses order
                       6 over its two codes for the same 64 cycles)
Energy per cycle       VDD times the VPWR current (VPB tied to VPWR), integrated
                       from one rising clock edge to the next
=====================  =========================================================

The figures are whole-period integrals. The windowed integrator that the
library's energy figures will use is not applied here. Energy deviation is
(max - min) / max over the 64 cycles, and NSD is the standard deviation over
the mean. Every cycle was checked to evaluate to its code (the high rail
above 90% of VDD at the end of evaluation) and to return to 00 (both rails
below 10% of VDD at the end of precharge).

3.2 Results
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
``dy`` and ``dy_n`` three DPDN diffusions each. T has one diffusion on ``dy``
and two on ``dy_n``, and a tied dummy adds two, so TD overshoots by one. V replaces the two B devices
on ``n2`` by one always-on device, so that ``n2`` never floats.

The energy per cycle of every trial is listed below (``make trials``).

====  =========  ====  ======  =====  =====  ======  =====  =====
Cell  Candidate  Dev.  tt fJ   tt %   tt     ss fJ   ss %   ss
                                      NSD %                 NSD %
====  =========  ====  ======  =====  =====  ======  =====  =====
buf              2     39.10   0.00   0.00   31.26   0.00   0.00
and2  T          4     40.33   4.21   1.68   32.16   4.27   1.69
and2  E          6     41.78   2.47   0.95   33.26   2.47   0.92
and2  TD         5     41.40   3.58   1.44   33.05   3.61   1.44
and2  ED         7     42.88   2.03   0.84   34.17   1.92   0.78
and2  ED2        8     44.02   1.95   0.74   35.08   1.83   0.67
and2  V          5     42.11   4.01   1.50   33.52   4.17   1.52
and2  VD         6     43.21   3.38   1.27   34.42   3.42   1.27
====  =========  ====  ======  =====  =====  ======  =====  =====

The "%" columns are the energy deviation. The buf deviation is below 0.01%
at both corners because its two codes are mirror images. The mean energy of
each and2 code at tt is listed below (same run).

=========  ======  ======  ======  ======
Candidate  00 fJ   01 fJ   10 fJ   11 fJ
=========  ======  ======  ======  ======
T          40.64   39.70   41.29   39.69
E          41.41   42.25   41.41   42.06
TD         41.68   40.84   42.23   40.84
ED         42.54   43.20   42.54   43.24
ED2        43.72   44.23   43.72   44.42
V          42.20   43.10   41.55   41.59
VD         43.34   44.04   42.72   42.74
=========  ======  ======  ======  ======

3.3 Choice of the and2 DPDN
---------------------------

A DPDN is drawn only when its schematic deviation is at most 2.4% at both
corners, which leaves 0.6 points of the 3% energy bound for layout. ED is
used for and2 because it is the candidate with the fewest devices that meets
this at both corners (2.03% at tt and 1.92% at ss).

T fails. Its codes 01 and 10 both raise Y_N, through branches of depth two
and one, and differ by 1.6 fJ at tt. A dummy on ``dy`` still leaves 1.4 fJ
between them (TD, 3.58%). E removes the depth difference, but its codes with
B = 1 draw 0.6 to 0.9 fJ more than those with B = 0, and E stays at 2.47%
at both corners. With the dummy on ``dy`` (ED) that step is about 0.7 fJ
and the network is under 2.4% with 0.37 points to spare at tt. A second dummy (ED2) gains less than
0.1 point for another device, and tying ``n2`` to ``dy_n`` (V, VD) makes
code 01 the most expensive and fails.

The code means of ED at tt span 1.62%, and the remaining 0.4 points of its
2.03% are spread between cycles of one code. The energy bench groups energy
by previous code, which these trials do not do.

3.4 Input pin charge
--------------------

An input pin that draws more charge when it rises than its complement makes
the gate driving the pair leak, because the driver then draws more energy
for one code than the other. The charge drawn through each input pin during
evaluation was integrated in the tt trials (gate charge included), averaged
for each code, and divided by VDD. The values for buf and the chosen and2 are
listed below (``make trials``). "Per rise" is the mean over the codes in
which the pin rises, and "all codes" is the sum over one pass of every legal
code, which includes the small negative charge of a pin that stays low.

====  ====  ========  =========  ==============  ================
Cell  Pin   Per rise  All codes  Pin minus       Pin minus
            fF        fF         complement,     complement,
                                 per rise fF     all codes fF
====  ====  ========  =========  ==============  ================
buf   A     0.535     0.591      0.0000          0.0000
buf   A_N   0.535     0.591
and2  A     0.445     0.824      0.0000          0.0000
and2  A_N   0.445     0.824
and2  B     1.037     2.237      0.0001          0.0004
and2  B_N   1.037     2.236
====  ====  ========  =========  ==============  ================

Every pair of the chosen cells is balanced to within 0.001 fF at schematic
level. In both cells each true pin and its complement gate the same number of
devices at the same series depth. The same run shows the imbalance that T
would have had. Its B_N, whose device joins ``dy_n`` to ``f``, draws 0.077 fF
more per rise than B, which lies below A in the series branch.

4. Layout
=========

4.1 Slice
---------

Every cell is a row cell on the PDK's site unithd, 2.72 um high, with VGND
and VPWR on met1 rails 0.48 um wide at the bottom and top edges, as in the
PDK's own rows. The n-well, implants and rails run to the cell edges, so the
cells abut each other and sky130_fd_sc_hd cells in either flip. The vertical
plan below is set in ``spec/zisabl.toml`` and is checked against
``rules/sky130.toml`` when a cell is built.

==========================  ===========================  ==============================
Item                        y (um)                       Contents
==========================  ===========================  ==============================
n diffusion                 0.235 to 0.655               nfet_01v8_lvt fingers, 0.42 um
gate contact row A          0.93                         contacts of n gates
gate contact row B          1.43                         contacts of p gates
p diffusion                 1.75 to 2.48                 pfet_01v8 fingers, 0.73 um
met1 tracks 1 to 6          0.51 to 2.21, 0.34 apart     horizontal wiring
n-well                      from 1.305                   VPB
==========================  ===========================  ==============================

The p finger is 0.73 um because a poly contact in row B must stay 0.235 um
from p diffusion (licon.9 with psd.5a), which the first drawn buf showed.

4.2 Cells
---------

Each layout is generated from its stick diagram (``doc/sticks.rst``) by
``make`` (``.venv/bin/python -m zisabl.build``), which compacts the columns
against the rule table and writes GDS and LEF. The cells are listed below.
Area is the figure of ``signoff run signoff/zisabl.toml``.

================  =========  ==========  ========  ===========================
Cell              Width um   Height um   Area um2  Floorplan
================  =========  ==========  ========  ===========================
zisabl_buf_1      9.66       2.72        26.28     mirrored halves, always-on
                                                   device and twist at the
                                                   centre
zisabl_and2_1     17.02      2.72        46.29     mirrored sense amplifier,
                                                   DPDN and footer in the tail
================  =========  ==========  ========  ===========================

In both cells the true half lies left of the centre line and the complement
half is its mirror image. The sense nodes cross the line in a twist, where
one of them steps between tracks 3 and 4 on met1 and the other passes under
it on li1. In and2 the DPDN needs more horizontal wiring than is left beside
that crossing, so it is placed after the complement half (design review row
23). A column that carries a pin is placed on the met2 column grid (x =
0.23 um plus a whole number of 0.46 um sites), and every li1 pin crosses a
met1 track, so the router reaches each pin on its grids. This costs 1.38 um
of width in buf and 2.30 um in and2. The build of both cells from sticks to GDS and LEF took 1.5 CPU seconds
(``python -m zisabl.build``, printed by every build and in CI's cells step).

4.3 Sign-off
------------

``signoff run signoff/zisabl.toml``, run by ``make test`` and CI, gives the
results below for both cells. Logic, Liberty and arcs wait for the
characterisation and are listed in ``signoff/pending``.

==========  =====================================================
Check       Result for zisabl_buf_1 and zisabl_and2_1
==========  =====================================================
drc         pass (KLayout deck and Magic full rules)
abutment    pass (every pair and flip, and with PDK cells)
lvs         pass (Magic and Netgen)
pex         pass
lef         pass
original    pass
rebuilt     pass (committed LEF equal to the rebuilt LEF)
==========  =====================================================
