.. ============================================================================
.. doc/design_review.rst   design review findings and their tests
.. ============================================================================

Design review
=============

The design of the library was examined before any cell was drawn. The review
followed ordinary operation through each part, looked at its limits, errors
and mode changes, and recomputed the energy, timing and run-time budgets. Each
finding was shown with short ngspice runs on schematic netlists (sky130
combined models, tt at 1.80 V and 25 C, ss at 1.60 V and 100 C) or by reading
the tools' sources and manuals. Those runs were made for the review and are
not part of the library's build. No layout existed then, so every figure
below is a schematic-level figure. The library's own figures come from
extracted layouts and are given in the datasheet.

Work that is not built yet is named by its issue, or as not scheduled where no
issue is filed. Every such item stands on ``signoff/pending`` until it is
built.


1. Findings
-----------

Table 1 lists the findings with the fix taken into the design and the test or
run that must show each one fixed.

.. list-table:: Table 1. Findings of the review
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A stick written for one half and mirrored cannot hold a stub on one
       rail or lose one precharge pfet. A mirrored 0.5 fF stub left the xnor2
       deviation at 0.91% (0.94% clean), so the fault went unseen.
     - high
     - Stick elements can be marked one-sided (DPDN, dummy devices, wire
       stubs) and are placed after mirroring.
     - The and2_1 precharge fault fails logic while LVS still matches
       (faults of ``signoff run``). The xnor2_1 stub faults (issue 4).
   * - 2
     - The precharge window opened at CLK = 0.16 V, 80 ps into precharge, and
       missed 14% of a 40 fJ cycle (xnor2 at ss read 5.05% against 0.94% over
       the whole period). The 1% stop on a 10 ps step also cut the end of
       evaluation by 0.5 to 1.1 points, and the running total stays negative
       for about 250 ps after the rising edge.
     - high
     - The precharge window opens at 0.9 VDD on the falling clock. The stop
       is armed once the total is positive and every rail and internal node
       has crossed 90% of its swing. Windowed and whole-period deviations are
       both reported.
     - Integrator unit tests with a negative lobe, a lull and a swapped edge
       (``tests/test_energy.py``). On the schematic and2 the energy bench
       gave 1.76% windowed and 1.70% whole period at ss, and 1.57% and 1.77%
       at tt. xnor2 at ss (issue 4).
   * - 3
     - Every triple of the 32 cswap codes is 32,768 cycles, at least 87
       minutes for each of six runs, and a separate discharge bench doubles
       it. A process per Liberty table loads the models 480 times (8 to 9 s
       each), and the tile costs about 15 s a cycle. The budget came to 178
       minutes on 2 cores against the 60-minute CI limit.
     - high
     - Every ordered pair of codes (triples only for cells of at most four
       codes), with energy and memory from one run. One ngspice process per
       cell and corner, one thread each, KLU and four results for the tile.
       CI holds the whole run to 100 CPU minutes and prints each step's CPU
       time.
     - The CPU print of each CI step, with the characterisation of each cell
       and corner (4.4 CPU minutes for the six cells at both corners). A CI
       run on 2 cores once the tile (not scheduled) is in.
   * - 4
     - A 2% energy bound lay below the and2 trial (2.5% to 4.6%). Dummy drain
       area cannot close the gap between codes 01 and 10, which raise the same
       rail through branches of different depth, and the 0.1 fF pair
       tolerance alone costs 0.6 points. The rail sensitivity had been quoted
       4 times low (about 6 points per fF, as C VDD² predicts).
     - high
     - A 3% bound, split into 2.4 points for the circuit and 0.6 for layout.
       Each DPDN's schematic trial must sit 0.6 points under the bound at tt
       and ss before it is drawn.
     - The schematic trial table in the datasheet (``make trials``, buf and
       and2 now, the other DPDNs in issue 4). The energy rows on the extracted
       buf and and2 at every drive (1.98% at most), and on the cells of
       issue 4. The circuit share is 2.2 points since row 20.
   * - 5
     - During precharge every input is 00 and the DPDN's internal nodes
       float. Falling inputs couple them to -0.22 to -0.32 V depending on the
       previous code, and all of the 0.94% xnor2 deviation is this history
       (21.16 fJ when A repeats, 21.54 fJ when it toggles). Sampling only at
       the end of evaluation sees 0 V every cycle.
     - medium
     - Node levels are sampled at the end of precharge as well. The DPDN
       analysis lists the nodes that float at 00, energy is grouped by
       previous code, and a memory row bounds the spread.
     - The DPDN analysis (``python -m zisabl.dpdn``) and the dpdn benches on
       the extracted cells, which list ``n1`` and ``n2`` of and2 as floating
       at 00. The energy bench's memory figure on xnor2 at ss (issue 4).
   * - 6
     - saff samples at the falling edge, when the gate feeding it starts to
       precharge. At ss the master's nodes ended at 17% of VDD with no skew,
       and a gate clock 40 ps early (tt) or 60 ps early (ss) stored no code.
       OpenROAD's clock tree balances only register clock pins, so the gates
       would run early.
     - high
     - Separate clocks. CKR drives the saff CLK pins and CKL drives every
       gate, lagging CKR by one clkdrv stage. Each slice has its own pair of
       clkdrv leaves. A capture row.
     - The capture bench at tt and ss (not scheduled).
   * - 7
     - The saff output Q rises after the rising edge, so a falling-edge
       flip-flop model puts its clock-to-output arc off by the low phase. Q's
       delay does not push out before capture fails, so a 5% setup search on
       Q lands on the failure edge.
     - high
     - Clock-to-output counts from the rising edge and precharge from the
       falling edge. Setup and hold are taken against the falling edge on the
       push-out of the master's internal node. The Liberty form is proven on
       saff_1 first.
     - ``signoff run signoff/zisabl.toml --only liberty,arcs`` on saff_1 at
       tt and ss (not scheduled).
   * - 8
     - A stub of a few tenths of a fF (0.3 fF adds about 1.8 points) can
       leave the deviation under the bound when it lands on the rail of the
       cheaper codes.
     - medium
     - The stub must add at least 2 x bound x E / VDD² (about 0.5 fF at 3%
       and 54 fJ). A 1 fF stub is used, with one fault entry for each rail.
     - The two xnor2_1 stub faults (issue 4).
   * - 9
     - A dr2sr latched every cycle follows the ones as they sort. Product
       vectors 10101010 and 11110000 (both of count 4) give 8 and 2 output
       toggles in the first sorting cycle, about 49 fJ apart, which shows
       which template bits match.
     - medium
     - dr2sr updates only on the result cycle, through a dual-rail enable. A
       tile energy row over product vectors of equal count.
     - The tile bench's per-cycle energy spread (not scheduled), widened by
       row 17.
   * - 10
     - A precharged saff stage holding with its inputs at 00 keeps its low
       node by leakage alone. At ss it reached 0.36 V (22.5% of VDD) after
       1 us and flipped after 5 us.
     - high
     - Cross-coupled nfet keepers in both stages. With them the
       trial held within 14 uV for 5 us.
     - The hold bench on the extracted saff at ss for 1 us, with a 5 us case
       for margin (not scheduled).
   * - 11
     - The least clock-high width of one gate (277 ps at ss) is far shorter
       than a chain needs. Three xnor2 stages reached 90% at 277, 471 and
       631 ps, so the tile would fail at the one-gate width.
     - medium
     - Widths are reported for domino depths of one to three, and the tile
       runs at the width of its depth with margin. The tile study shows
       mismatches at 0.9 times the width.
     - The clock-width bench and the tile study (not scheduled), amended by
       row 19.
   * - 12
     - The 64 CLK pins of the tile (about 0.39 pF) on one clkdrv x4 would see
       a 1.4 to 2 ns slew at ss (the kit's clkbuf_4 at that load), far
       outside the characterised slews.
     - medium
     - A pair of clkdrv leaves for each slice, each driving only that
       slice's pins. A tile clock row against the Liberty slew range.
     - The tile bench's worst CLK slew (not scheduled).
   * - 13
     - If the generator refused a DPDN that its analysis finds not fully
       connected, the branch-cut fault copy would fail to build, and a build
       that stops is not a catch.
     - medium
     - The generator builds whatever its sources describe, and the analyses
       are checks.
     - The and2_1 branch-cut fault fails logic after a completed build
       (faults of ``signoff run``).
   * - 14
     - ngspice took 1.7 cores a run by default, so six parallel runs took
       68 s each against 26 s alone.
     - low
     - One thread a run.
     - The CPU print of each CI step.


2. Liberty form trial
---------------------

The Liberty forms of an and2 and a two-stage saff were tried on schematic
netlists with the logic, liberty and arcs checks of signoff. Both forms
passed, and the two gaps in table 2 were found in what those checks leave
out.

.. list-table:: Table 2. Findings of the Liberty form trial
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - signoff notes the data arcs of a precharged gate (A to Y) as not
       simulated, because no legal sequence shows a data pin rising on its
       own. A data arc with a wrong table would pass sign-off.
     - medium
     - A data-arc bench re-simulates each data arc at one grid point at each
       corner and holds it to 5% or 2 ps.
     - The data-arc benches on every cell at both corners (at most 0.19 of
       the allowance). A 10% error planted in one data table fails
       (``tests/test_data_arcs.py``).
   * - 16
     - signoff does not simulate the setup and hold of saff, because Q is 00
       after the falling edge whichever came first. A setup raised to 0.5 ns
       still passed.
     - medium
     - A constraint bench checks that saff captures every code at its setup
       and hold, and that capture fails 30% short of them.
     - The constraint bench on saff_1 at tt and ss (not scheduled).


3. Cases from the specification
-------------------------------

The cases in table 3 were found by reading the design and its specification,
and no simulation was run for them. Each holds for the design as written. The
rows, benches and parts they concern are not built yet, so each rule stands
with its item on ``signoff/pending``. Bit vectors are written with Q[0] first.

.. list-table:: Table 3. Cases from the specification
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The tile energy row compares only product vectors of equal count, so
       energy that follows the match count (5 fJ for each matching slice, for
       example) gives no spread and passes. Four random results at a corner
       need not even share a count.
     - high
     - The 3% bound applies across product vectors of every count, comparing
       cycles at the same position in the result sequence. The bench vectors
       have counts 0, 4 and 8 and several arrangements of 4.
     - The tile bench's energy figure (not scheduled).
   * - 18
     - The router wires the tile's dual-rail nets without regard to their
       partners. At about 0.1 fF per um of met1, 10 um of difference is
       1 fF, about 6 points of deviation in the driving gate.
     - high
     - The tile generator routes each dual-rail pair as matched parallel
       wires before OpenROAD routes the single-rail nets. The 0.1 fF pair
       row covers every dual-rail net of the tile.
     - The pairs bench on the extracted tile (not scheduled).
   * - 19
     - The reported least clock-high width leaves out the registers and the
       CKR to CKL lag. Mismatches at 0.9 times the width cannot show that the
       figure is far too low.
     - medium
     - The width is measured from saff through one to three gates into saff
       with the real clkdrv lag, judged by correct capture of every code. The
       tile study must show no mismatch at the reported width and mismatches
       at 0.9 times it.
     - The clock-width bench and the tile study (not scheduled).
   * - 20
     - No row covers unequal gate capacitance between a true input pin and
       its complement. An and2 with 0.84 um series devices and 0.42 um
       parallel ones gives pin A about 0.6 fF more than A_N, about 3.6 points
       of deviation in the driving gate. The pair row reads only extracted
       wiring, and the energy bench does not count its input drivers.
     - medium
     - A row for the simulated input charge of each pin pair, gates included,
       over every legal code, within 0.1 fF. The and2 DPDN gives each pin of
       a pair the same number of gates.
     - The schematic trials measure it (datasheet section 5.4, under
       0.001 fF for buf and and2). The input-charge row is judged on the
       chain benches since row 28: 0.0002 fF at most for buf and 0.011 fF
       for and2, at tt and ss.
   * - 21
     - The 1% stop on a 10 ps step can end a window while the cell still
       draws 15 uA. A 10 uA tail of 100 ps on one code (1.8 fJ, 3.3% of
       54 fJ) goes almost uncounted, and the whole-period figure is reported
       but judged by no row.
     - medium
     - The energy deviation and memory rows are judged on the larger of the
       windowed and whole-period figures, with the same bounds.
     - The energy benches on buf and and2 at every drive, which print both
       figures and the larger as the judged one.
   * - 22
     - The tile function row compares with an XNOR-popcount model, which
       checks only the number of ones, and sorting never changes that. An
       early result enable or LOAD stuck at 1 still gives the right count
       and puts raw products on the single-rail outputs.
     - high
     - Every output bit is compared with the thermometer code of the
       expected count. The bench vectors include 11110000, one of the arrays
       that need all seven sorting cycles.
     - The tile bench's function figure (not scheduled).


4. Found during layout
----------------------

The first layouts showed the case in Table 4.

.. list-table:: Table 4. Found during layout
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - With the DPDN across the centre line, every and2 arrangement tried
       needed seven horizontal nets at one x (both sense nodes, CLK, the
       footer node, both internal DPDN nodes and a top node), and the slice
       has six met1 tracks.
     - medium
     - The and2 DPDN is placed in the tail, after the mirrored sense
       amplifier. Every true net but ``dy`` stays the mirror image of its
       complement. ``dy`` and ``dy_n`` differ in length, and both discharge
       in every evaluation through the always-on device.
     - drc, lvs and pex of ``signoff run`` on zisabl_and2_1. Amended by
       row 27: ``dy`` and ``dy_n`` now twist at the centre line and run on
       over the true half, and differ by 0.022 fF at most, device terminals
       included.


5. Found while characterising
-----------------------------

The drives, the characterisation and the benches of issue 3 showed the cases
in Table 5.

.. list-table:: Table 5. Found while characterising
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - With six cells, signoff's abutment rows put kit cells beside ours in
       flipped rows. Every hd cell draws hvtp over its top half, so two kit
       cells' hvtp met at a single corner beside a zisabl cell (hvtp.1,
       hvtp.2). The lvtn of the first frame came within 0.055 um of VGND to
       enclose its n gates, so across the shared rail it met a flipped row's
       lvtn at a corner, and any inset left a 0.08 um neck at a one-site
       offset (lvtn.1a, lvtn.2).
     - high
     - The first seventeen cells use the kit's hd device set, nfet_01v8 and
       pfet_01v8_hvt, with hvtp over the full width at y 1.25 to 2.72 and no
       lvtn. The and2 trial moved from 2.03% to 1.77% at tt, and the cells
       are slower. The specified devices return with the implant rows of the
       architecture's section 3. Every lvtn island starts at y 0.19 or
       higher and at least 0.19 um from the side edges, and hvtp covers the
       full width at y 2.34 to 2.72. The redrawn buf and and2 with these
       rows are judged by signoff's drc, abutment and lvs (row 40).
     - drc, abutment and lvs of ``signoff run`` on the redrawn buf and and2
       at every drive (signoff run of this release). Pending row
       zisabl-plan:plan:device_set for the cells still on the hd set
       (row 43).
   * - 25
     - The frame grows only the output inverters with the drive. The x1
       sense amplifier then drives four times the gate at x4, so at 10 fF
       x4 is slower than x2 (buf 507 against 451 ps, and2 712 against 647 ps
       at ss), and at ss and2_4's sense node is still at 0.20 V when its 1 ns
       evaluation ends (node level 13.4% of VDD against 10%).
     - high
     - None yet. The cross-coupled nfets, the DPDN and the footer must grow
       with the drive, which the stick format does not fold yet.
     - The drive rows and the and2_4 energy rows, pending with their values
       (zisabl-plan:plan:drive_scaling). Amended by row 44, which adds the
       drive-scaling rows at 20 and 40 fF.
   * - 26
     - In the equal-depth and2 DPDN every path to the footer passes through
       both input pairs, so Y_N waits for a rail of A and of B. Liberty's
       functions (Y_N = CLK & (A_N | B_N)) give no arc from A or B to Y_N, so
       with code A = 1, B = 0 a timer misses an A that rises after B_N.
     - medium
     - Each output rail has an arc from every input rail that it waits for
       in the drawn DPDN, and its Liberty function lists the network's
       conducting sets where the single-rail function misses one (and2
       Y_N = CLK & (A & B_N | A_N & B | A_N & B_N)). Both forms agree on
       every legal code. This departs from the Y_N = CLK & (A_N | B_N) of
       the plan's timing model, because an arc from A needs A in the
       function.
     - Unit tests of the derivation in ``tests/test_characterise.py``;
       ``tests/test_sta_chain.py``, in which OpenSTA puts Y_N of an and2_1
       behind the later of A and A_N, and of B and B_N, at tt and ss; the
       data-arc benches of ``signoff run``.


6. Pair balance
---------------

The plan's review of the first extracted cells and of the change that
followed found the cases in Table 6. The plan numbers them 17 to 22, and each
such failing case below starts with that number. Rows 33 and 34 were found
while redrawing and2 for them.

.. list-table:: Table 6. Pair balance after extraction
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - Plan 17. The and2 DPDN in the tail left its wiring 0.54 fF apart on
       B/B_N and 0.58 fF on dy/dy_n, and the centre crossing of buf left
       dy/dy_n 0.19 fF apart, which raised its deviation from 0.00%
       (schematic) to 1.47%. A bench with ideal inputs cannot see the pins.
     - high
     - buf: the always-on device on the centre line, the sense-node twist
       over its gate on a met2 hop, the centre columns placed about the
       line. and2: a top-node twist on met2, spans of the tail's wires over
       the true half, alike B and B_N stretches, dummies to VGND only, and
       strip-start contacts next to their gates. The floorplan rule is in
       ``doc/sticks.rst`` section 7.
     - The pairs benches of ``signoff run``: buf 0.071 fF at most, and2
       0.047 fF at most, at both corners (pass). The chain benches with
       buf drivers.
   * - 28
     - Plan 18. A chain bench judged on the total of the cell and its two
       drivers dilutes the bound, so 0.5 fF on B could pass at 1.9%.
     - high
     - The drivers are schematic bufs. The spread of the total is divided by
       the cell's own mean energy, and each pin's charge is judged against
       its complement's.
     - The chain benches of the redrawn cells (buf 0.21% at most, and2
       1.18% at most, input charge 0.018 fF at most, at tt and ss). The
       and2_1 input-B fault (0.40 fF on B) moves the input charge to
       1.23 fF, and ``signoff run`` counts it as caught.
   * - 29
     - Plan 19. A DPDN split between the halves needs seven or eight nets
       across the centre line against six met1 tracks.
     - high
     - Counted for and2 and not drawn: AND is not its own mirror image, so
       ``dy_n``, both internal nodes and the footer node cross with CLK and
       the sense nodes. The buf DPDN is split, and and2's stays in the
       tail. The double-height site was not needed.
     - The drawn and signed-off buf and and2 (drc, abutment, lvs, pairs).
   * - 30
     - Plan 20. 0.1 fF costs 0.32 fJ at tt, and pairs that charge in the
       same code add: sy and Y both 0.1 fF heavy pass each pair yet put
       and2's dearest code 3.07% above its cheapest.
     - high
     - A row on the signed sum of the differences of sy and Y for each
       output code, within 0.1 fF. The circuit share of the bound is 2.2
       points.
     - The pairs benches' sum: buf 0.070 fF, and2 0.062 fF (pass).
   * - 31
     - Plan 21. The pairs bench read capacitors only, so dropping the dy
       dummy left its figure unchanged.
     - medium
     - Device terminals are added from AD, PD, W and L with the PDK's unit
       values at the corner.
     - ``tests/test_bench_pairs.py``: a 50 mV step in ngspice agrees within
       3%. Without its dummy the and2_1 ``dy`` pair moves from -0.155 to
       -1.93 fF, and the redraw sized both dummies from it.
   * - 32
     - Plan 22. A ground stub balances the extracted value but not coupling
       to a switching net, which costs its driver twice as much.
     - medium
     - The pairs bench lists each pair by neighbour net. The floorplan keeps
       each pair on mirrored tracks with the same neighbours, and adds no
       ground stub.
     - The pairs listing of each cell in its run folder; the chain benches.
   * - 33
     - A dummy with both ends on one net made Magic write the whole node's
       diffusion on one terminal of that dummy as well as on the others,
       so the extracted and2 carried about 1.2 fF of junction twice on
       ``dy`` and on ``dy_n``, which slowed it at ss.
     - medium
     - No dummy has both ends on one net. The dummies run from ``dy`` to
       VGND, with gates at VGND.
     - The extracted netlists of ``signoff run`` (each terminal's AD is its
       own contact's), the pairs benches.
   * - 34
     - A depth-two chain of these cells at ss, a buf_1 into an and2, has not
       finished when a 1 ns high phase ends (Y at 0.76 V), so the chain
       bench at the single-gate benches' 2 ns clock gave no value at ss.
     - high
     - The chain bench clocks at 4 ns (2 ns high) at both corners. The
       speed itself is pending with the device set and the drive scaling
       (rows 24 and 25), and the least clock-high width for each depth with
       the clock-width bench.
     - The chain benches of ``signoff run`` at tt and ss;
       ``tests/test_bench_chain.py`` reads the clock of the deck.


7. Central cells
----------------

Building xnor2, ao21, mux2 and clkdrv at every drive found the cases in
Table 7. The figures are from the developers' runs on each cell's branch
(``make trials TRIAL_CELLS=NAME`` and the benches of ``signoff run``) and
from the sign-off run of this release.

.. list-table:: Table 7. Central cells
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - No fully connected ao21 DPDN meets the 2.2% trial bound. The
       equal-depth trees evaluate a code wrongly: the falling inputs leave
       the floating internal nodes 0.2 to 0.4 V below ground, the top node
       of the losing side dips first when evaluation starts, and the sense
       amplifier latches the wrong way. The best network that evaluates
       every code (T with a dummy from ``dy_n`` to VGND) reads 6.09% at tt
       and 6.73% at ss.
     - high
     - None yet. ao21 is drawn from that network so that its layout,
       pairs and views exist, and its energy, memory, input-charge and
       chain rows are pending. A later sense enable or internal nodes that
       are precharged are the candidates.
     - ``make trials TRIAL_CELLS=ao21``; the energy and chain benches of
       ao21 (pending rows).
   * - 36
     - ao21_4 at ss does not reach 80% of VDD at its largest Liberty load
       (160 fF) within the 2 ns high phase of the characteriser, so
       ``make liberty`` stops and no view can be written.
     - high
     - ao21_4 is drawn but left out of the build until the drive scaling of
       row 25 is done.
     - Pending row zisabl-plan:cell:zisabl_ao21_4.
   * - 37
     - In xnor2 at ss, Y_N reaches 90% of VDD about 45 ps later than Y, so the
       1.70 fF stub fault on Y_N pushes the energy bench's window past the end
       of the 1 ns evaluation and the bench gives no value, which sign-off
       does not count as a catch.
     - medium
     - The energy bench clocks at 3 ns (row 50), and xnor2 is redrawn on the
       resized frame. The stubs are sized from the bound at the new cycle
       energy (1.19 fF planted against 1.14 fF) and both are caught at tt
       and ss (Y 7.66% and 7.72%, Y_N 10.22% and 10.17% on the developer's
       run). With the DPDN nodes precharged (row 62) the energy rose to
       101.7 fJ, and the stubs run on across the centre line to 2.0 fF,
       against 1.88 fF at tt and 1.93 fF at ss.
     - The two xnor2_1 stub faults of ``signoff run``.
   * - 38
     - The mux2 top nodes are matched by junction against wiring, and the
       junction grows at ss while the wiring does not, so dy and dy_n of
       mux2_2 and mux2_4 read 0.107 fF apart at ss (0.074 fF at tt).
     - medium
     - The second dummy and the always-on device lie on strips of their own,
       so ``dy`` and ``dy_n`` have equal junctions, and a second top-node
       twist between the data and select pairs matches their wiring. The pair
       is then wiring alone and the same at both corners (-0.053 fF at x1,
       -0.062 fF at x2 and x4). The tails tried are listed in
       ``doc/sticks.rst`` section 7, and row 53 gives the memory of mux2_1
       at ss.
     - The pairs benches of mux2 in ``signoff run``.
   * - 39
     - The clkdrv output stage has one 0.73 um pfet_01v8_hvt finger per
       0.42 um nfet finger, so its rise is about twice as slow as its fall
       (rise slew 232 ps against 113 ps at x1, 15 fF, tt).
     - low
     - clkdrv is drawn on the specified set with three 0.42 um pfet_01v8
       fingers per nfet_01v8_lvt finger in both stages, as two scaled folds
       that share their supply contacts. At the rated load (20 fF per unit
       of drive) its slews are 141 ps rising and 127 ps falling at x1, tt,
       and 196 and 209 ps at ss. The first stage doubles at x4, because at
       one size x4 was no faster than x2 at 30 fF at ss in the schematic
       sweep.
     - The drives bench of clkdrv (drive and slew rows) in ``signoff run``.


8. Frame change
---------------

The plan's review of the resized frame and the specified device set found
the cases in Table 8. The plan numbers them 23 to 27, and each failing case
below starts with that number. Rows 45 to 47 were found while buf and and2
were redrawn.

.. list-table:: Table 8. Frame change
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - Plan 23. The p row ends at y 2.16 for plain pfets and the p band of
       the spec starts at y 1.75, so every pfet_01v8 finger would be
       0.41 um wide. Magic's difftap.2 and the smallest model bin refuse
       it, and the probe of the implant rows ran only the kit's KLayout
       decks.
     - high
     - The p row is laid out for a 0.42 um finger (diffusion from y 1.74 or
       lower) and the n row for a 0.42 um lvt finger from y 0.37. Both
       gate-contact rows move to keep licon.14 and npc.4. buf_1 is drawn
       first and goes through ``signoff run`` before the other cells follow.
     - drc, abutment and lvs of ``signoff run`` on buf_1 alone, then on buf
       and and2 at every drive: all pass with nfet_01v8_lvt and pfet_01v8,
       beside kit cells in 500 of 799 junctions (``signoff run`` of this
       release).
   * - 41
     - Plan 24. The sizing trials judged the whole-period deviation, while
       the energy row judges the larger of the windowed and whole-period
       figures. At ss the windowed figure of the drawn x1 cells is 0.5 to
       1.1 points higher (and2_1 2.68% against 1.96%), so a DPDN at 2.2% in
       its trial can land at 3.2% to 4.1%.
     - high
     - Trials run through the energy bench's own integrator and are judged
       on the larger figure at tt and ss. Each drawn cell reports its
       extracted figure less its trial figure against the 0.8-point layout
       share, and a cell over it is listed.
     - The sizing table of the datasheet (section 5.6, ``make sizing`` on
       buf and and2 at x1, x2 and x4) and its extracted less trial column.
       buf is within the share. and2 is over it at every drive where the
       bench gives a value (and2_1 0.90 points at tt and 1.14 at ss) and is
       listed in ``signoff/pending``.
   * - 42
     - Plan 25. A cell costs about 3.1 CPU minutes of extraction,
       characterisation, sign-off checks and benches at both corners. The
       rest of the library, the tile and the block would take CI to about
       133 CPU minutes (75 minutes on 2 cores) before any resizing, and a
       sense stack at a third of the output gate doubles or quadruples the
       fingers of x2 and x4.
     - high
     - Each cell is allowed about 2 CPU minutes for both corners. The sizing
       trials weigh simulation cost beside width, and every change that
       redraws cells reports their CPU time against the allowance and lists
       a cell over it.
     - The CPU print of each CI step, where the characteriser's line for
       each cell and corner now appears as that job ends, and the per-cell
       figures of buf and and2 before and after the redraw (issue 14).
   * - 43
     - Plan 26. Removing the device-set pending row once buf and and2 are
       redrawn would leave eight SABL cells and three clkdrv cells on the hd
       set, unmet and unlisted. The abutment check of CI lays 500 of 799
       junctions, so a junction of a redrawn cell with an old-frame or kit
       cell can go unchecked.
     - high
     - The pending row is narrowed to the cells still on the hd set, and
       removed only when none is, after an abutment run that lays every
       junction.
     - ``signoff/pending`` row zisabl-plan:plan:device_set, which now names
       ao21 alone, and an abutment run at release size that lays every
       junction before the row is removed (issue 16).
   * - 44
     - Plan 27. Targets of x2 at most 0.75 and x4 at most 0.6 of the x1
       delay at 10 fF reject the planned sizing once the extraction factor,
       which grows with the drive (and2 1.21, 1.25 and 1.26), is applied. A
       two-stage ao21 can never meet them, because its first stage does not
       speed up at a fixed load. The kit's own drives hardly differ at 10 fF
       (buf_1 159 ps and buf_4 137 ps rising).
     - high
     - The scaling row is set at a load proportional to the drive: x2 at
       20 fF and x4 at 40 fF must be no slower than x1 at 10 fF, worst code,
       at tt and ss. Sizings are judged on trial delay times the per-drive
       factor, the ao21 trials report x1, x2 and x4 delays, and a two-stage
       ao21 counts as depth two for clock width.
     - The drives benches at 10, 20 and 40 fF at tt and ss, judged by the
       drive_scaling rows of ``signoff run``. buf meets them (margin 14.7 ps
       at tt and 21.5 ps at ss), and2, xnor2 and mux2 miss them (rows 46
       and 52), and ao21 waits for issue 16.
   * - 45
     - The two gate-contact rows of the specified set lie 0.355 um apart
       (y 1.065 for licon.14 from the n row, y 1.42 for licon.9 and psd.5a
       from the p row). Two pads need 0.48 um for poly.2 and 0.5 um for
       li.3, so a column cannot hold a different gate in each row, and the
       plan's pfet loads at one finger beside a growing cross-coupled pair
       cannot share its columns.
     - medium
     - A column holds one gate net, and the generator reports any other.
       The precharge and load pfets share poly with the footer and the
       cross-coupled nfets and grow with them (sizing scaled). In the
       trials the plan's loads at one finger (skewed) give the same x1
       delay (buf 182 ps at tt) and an x4 at 40 fF 9 ps faster (140 against
       149 ps), and both meet the drive and scaling rows.
     - Unit tests of the split-gate check; ``make sizing`` (datasheet
       section 5.6).
   * - 46
     - The and2 DPDN lies in the tail. Folded to two copies, B and B_N on
       track 4 and ``f`` and ``n1`` on track 3 short (met1 shorts reported
       by the generator), and the drawing is 31.28 um wide at x2 and
       34.04 um at x4, past the 29.4 um that keeps every diffusion within
       15 um of a tap at each side (LU.2, LU.3).
     - high
     - and2 keeps a one-finger DPDN with a two-finger footer at every drive
       and grows its half (sizing tail, 27.14 um at x4). It misses the drive
       and scaling rows, and its x4 does not settle in 1 ns at ss. A DPDN
       that grows with the drive needs the double-height site, an
       architecture change that needs its own design review first (not
       scheduled).
     - drive_and2, drive_scaling_and2 and the and2_4 energy rows of
       ``signoff run``, listed in ``signoff/pending``.
   * - 47
     - The first drawing of buf_4 on the scaled sizing was 33.58 um wide and
       failed LU.2 and LU.3 in ``signoff run`` (6 and 4 errors), because
       every copy of a pin column was moved onto the met2 column grid.
     - medium
     - Only the first copy of a scaled fold goes onto the grid, and its track
       joins the others. buf_4 is 28.98 um wide.
     - drc of ``signoff run`` on buf_4; unit test of the pin grid.


9. Central cells on the resized frame
-------------------------------------

Redrawing xnor2, mux2 and clkdrv on the resized frame, and the dual-rail
arcs, found the cases in Table 9. The figures are from the developers' runs
(``signoff sim`` of each bench on the cells of one branch, ``make trials``)
unless the sign-off run of this release is named.

.. list-table:: Table 9. Central cells on the resized frame
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - The precharge tables of mux2 were fast at ss and large loads (CLK to Y
       fall of mux2_2 -7.9% at 80 fF, mux2_4 -9.2% at 160 fF). The clock run
       held CLK high for 2 ns, and Y had reached only 84% of VDD when CLK
       fell, so the fall began from part of the swing. Sign-off holds CLK
       high for about 10 ns.
     - high
     - Clock runs hold CLK high for 5 ns and the inputs for 2 ns after the
       fall, and a run fails when the output is more than 0.5% short of VDD
       as CLK falls or above 20% of VDD as the inputs return to 00.
     - Characteriser tests of both failures; the arcs check of ``signoff
       run`` on mux2_2 and mux2_4 at ss.
   * - 49
     - ``make trials`` chose a DPDN on the whole-period deviation of its own
       deck, so it chose mux2 L (2.07%), which the energy bench's windowed
       figure puts at 2.34% at ss, over the 2.2% trial share.
     - high
     - Each candidate is also run through the energy bench's deck and
       integrator on its cell's own frame, and the choice takes the larger
       of the windowed and whole-period deviations at tt and ss.
     - Trial tests of the choice in both orders and of a candidate whose
       bench gives no figure; ``make trials`` (datasheet section 5).
   * - 50
     - The x4 tail cells at ss do not finish evaluating within the 1 ns high
       phase of the 2 ns energy bench (and2_4, xnor2_4, mux2_4), so the bench
       gave no value for their energy, memory and node rows.
     - medium
     - The energy bench clocks at 3 ns (1.5 ns evaluation). The least clock
       width itself is the clock-width bench's, not built yet.
     - Energy bench tests of the clock; the energy benches of ``signoff
       run`` at ss.
   * - 51
     - The extracted xnor2 deviation is 1.7 to 2.2 points above its trial
       at every drive, over the 0.8-point layout share, with every pair under
       0.1 fF. B and B_N on track 3 couple about 0.19 fF each to ``dy_n`` and
       0.01 fF to ``dy``. Moving that coupling to ground in the extracted x1
       netlist lowered the ss deviation from 2.58% to 1.86%.
     - high
     - None yet. A VGND shield on track 3 (footer first, B and B_N on
       track 5) read 1.98% and 2.11% but raised the memory at ss to 1.84%.
       A shield beside B and B_N on one track needs a seventh track.
     - The energy benches of xnor2; pending row zisabl-plan:share:xnor2.
   * - 52
     - xnor2 and mux2 miss the drive and drive-scaling rows, as and2 does
       (row 46): on the tail sizing their DPDN stays one finger. On the
       scaled sizing xnor2 meets both rows in the trial, but its drawing is
       32.66 um wide at x4 before the DPDN is folded.
     - high
     - None without the double-height site (row 46).
     - The drives benches of ``signoff run``; pending rows.
   * - 53
     - With the 2 ns energy bench, mux2_1's memory at ss was over 1.5% with
       every tail drawn: 1.611% with the dummy and always-on device on one
       strip, 1.739% on two strips with the second twist, 1.55% with a
       three-device strip that misses the pair.
     - medium
     - The 3 ns bench of row 50 lets the precharge settle. The drawn tail
       (row 38) reads 1.00% at tt and 1.19% at ss in the sign-off run of
       this release.
     - The energy bench of mux2_1 in ``signoff run``.
   * - 54
     - The redrawn cells cost more than the allowance of about 2 CPU minutes
       a cell (row 42): on the developers' runs xnor2 took 4.3 to 5.7 and
       mux2 6.0 to 8.1 CPU minutes a cell for both corners, mostly the chain
       bench and characterisation.
     - medium
     - None yet. The whole CI run is held to its 100-minute budget.
     - The CPU print of each CI step; pending rows.
   * - 55
     - The clkdrv rating (20 fF per unit of drive) rests on estimated CLK
       pins for cswap and dr2sr, which are not drawn, and on an estimated
       200 um of leaf wire (24 fF).
     - low
     - The rating is recomputed with ``clkdrv.leaf_load`` once those cells
       and the tile are drawn.
     - The rating test of the x4 slice leaf; the tile clock row.


10. Late rails
--------------

Issue 22 reported cells that raised the wrong output rail when the deciding
input rail rose late in the evaluation, as it does deep in a domino chain.
The cases in Table 10 were found while fixing it. The probe figures are from
runs on the extracted cells of the last release and of the steps of this one
(5 fF on each rail, a 6 ns clock with 3 ns high, the early rails 150 ps after
CLK with a 30 ps slew, every previous code, every rail of each code as the
last one), from the data-arc, energy and chain benches run outside sign-off,
and from the sign-off run of this release. The probe script is not part of
the repository.

.. list-table:: Table 10. Late rails
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 56
     - The internal DPDN nodes float through precharge and end 0.2 to 0.4 V
       below ground. An early rail joins one to a top node, the sense node on
       that side dips through its cross-coupled nfet, and the latch keeps the
       lead against the late deciding rail. With the last rail 1 ns after CLK
       (0.1 and 0.6 ns slews) or 0.3 ns after it (0.6 ns), mux2_1 evaluated
       74 of 576 cycles wrongly at tt and 63 at ss, ao21_1 35 and 40,
       xnor2_1 12 and 12 of 96 and and2_1 5 and 4 of 96. buf_1 evaluated all
       12 correctly. The characteriser and the data-arc bench ran one cycle
       from an operating point, in which the floating nodes sit near the top
       nodes, so neither saw it.
     - high
     - A pfet gated by CLK precharges every internal DPDN node to VPWR, and
       the generator adds one for each node that a DPDN names besides the top
       nodes and ``f``. With it the probe found no wrong cycle in any cell at
       x1 or in ao21_2, nor at x2 and x4 with the 1 ns, 0.6 ns case. On the
       cells of this release (row 57 adds the top nodes) no cycle at x1 or of
       ao21_2 raised the wrong rail. In 48 of the 1,152 ss cycles of ao21_1
       and ao21_2 the right rail had not reached 90% of VDD when the 3 ns
       phase ended, with A2 or A1_N rising 1 ns after CLK at a 0.6 ns slew.
     - The late cycle of the data-arc benches (rows late_wrong), the unreset
       count of the DPDN benches (rows dpdn_reset), the domino deck of mux2
       (row domino_mux2), and the faults mux2_1_unprecharged (late_wrong) and
       mux2_1_precharge_n1 (dpdn_reset).
   * - 57
     - With only the internal nodes precharged, the top nodes still charge
       through the cross-coupled pair alone and are rising when CLK rises.
       A late rail's delay then depends on the precharge time. and2_1 B to Y
       at ss, 0.6 ns slew, pin 1 ns after CLK, took 706 ps after a 2 ns
       precharge and 760 ps after 1 ns, against 637 ps in the table.
     - high
     - In every cell whose DPDN has an internal node the top nodes are
       precharged to VPWR as well. At the same slew the late delay of
       and2_1 is then within 2 ps of the first cycle's for lags of 0.3 to
       2 ns and precharges of 0.6 to 2 ns, that of xnor2_1 within 2 ps and
       that of ao21_1 within 5 ps for lags of 0.3 to 2 ns and precharges of
       1 and 2 ns. buf keeps its frame, because its late delays are 3% to 5%
       below its table at lags of 1 and 2 ns and precharges of 0.6 to 2 ns.
     - The late cycle of the data-arc benches, judged against the table's
       largest-slew point (rows data_arcs).
   * - 58
     - The data-arc bench judged the slew of the code with the slowest delay,
       while the characteriser takes the worst of each table over the side
       states. Once the internal nodes were precharged the two codes of
       mux2_1 A0 to Y gave 165 and 185 ps at ss, and the bench read the
       correct 185 ps table as 2.2 allowances off.
     - medium
     - The bench compares the delay table with the slowest delay and the slew
       table with the slowest edge over the codes.
     - Unit tests of both orders in ``tests/test_data_arcs.py``.
   * - 59
     - With its internal nodes precharged, ao21_1 at ss raised Y to 80% of
       VDD 2.1 ns after A2 at 40 fF, past the 2 ns that the characteriser
       gave a data run.
     - medium
     - Data runs settle for 3 ns.
     - ``make liberty`` at ss.
   * - 60
     - Internal nodes precharged from the top nodes by pfets, in place of
       VPWR, drew 66.6 fJ against 86.4 fJ on mux2_1 at tt, but read 1.51%
       deviation and 0.86% memory against 0.76% and 0.32%, because each
       internal node then hangs on one top node through every precharge.
     - low
     - Not taken.
     - The energy bench of mux2_1, run outside sign-off on the patched
       netlist.
   * - 61
     - Precharging the top nodes alone, with the internal nodes floating,
       drew 80.8 fJ against 101.1 fJ on mux2_1 at tt, was 11% faster, and no
       probe cycle of mux2_1 evaluated wrongly. But a floating node still
       shares charge with a top node when an early rail joins them, so the
       margin depends on the ratio of their capacitances, the memory read
       0.31% and 0.39% against 0.03% and 0.14%, and the input charge of
       and2_1 0.20 fF.
     - low
     - Not taken.
     - The energy, chain and data-arc benches, run outside sign-off on the
       patched netlists.
   * - 62
     - The precharged nodes swing the full supply in every cycle. At x1 and
       tt the energy per cycle rose from 61.1 to 97.6 fJ for and2, 59.5 to
       98.6 fJ for xnor2, 63.8 to 106.7 fJ for mux2 and 57.7 to 102.8 fJ for
       ao21, and the clock-to-Y delay at the middle of the tables from 301
       to 353 ps, 301 to 361 ps, 333 to 416 ps and 483 to 639 ps. The data
       arcs grew more (mux2_1 at ss from 484 to 764 ps), partly because the
       former tables were too fast in cycled use. The cells are 1.38 to
       2.76 um wider.
     - medium
     - Accepted, because the cells then evaluate correctly and their delay
       and energy no longer depend on the previous code. The deviation fell
       (xnor2_1 at tt from 2.77% to 0.44% over the whole period) and every
       memory figure is 0.01% or less.
     - The energy, drives and data-arc benches of ``signoff run``
       (datasheet sections 2.2 and 2.3).
   * - 63
     - The first drawing of the top-node pfets read an input charge of
       0.17 fF on and2 and 0.146 fF on mux2 against 0.1 fF, while the
       schematic reads 0.0002 fF. The nodes beside the pin gates now swing
       fully, and a drain 0.34 um from one pin gate and 0.58 um from its
       complement (the column grid fixes both) carried the difference.
     - high
     - The and2 and mux2 tails are redrawn with no precharged drain beside a
       pin gate (``doc/sticks.rst`` section 7). They read 0.032 to 0.043 fF
       and 0.058 to 0.060 fF. ao21 reads 0.22 to 0.24 fF (0.12 fF before)
       and waits for its redraw in issue 16.
     - The chain benches of ``signoff run``; pending rows of ao21.
   * - 64
     - The slower cells broke three time windows. mux2_4 at 40 fF at ss took
       1.02 ns against the 1 ns high phase of the drives decks. At ss the
       domino deck's A0 reached mux2 2.44 ns after CLK, too late to finish
       in a 3 ns high phase. ao21 at ss did not finish within the energy
       bench's 1.5 ns evaluation (Y_N of ao21_1 at 1.435 V against 1.44 V in
       one cycle, ``sy_n`` of ao21_2 at 0.234 V).
     - medium
     - The drives decks of and2, xnor2 and mux2 clock at 3 ns and count the
       rails not settled when CLK falls (rows drive_settled). The domino
       deck holds CLK high for 4 ns, and the cells of the last release still
       give 2 mismatches at tt and 3 at ss in it. ao21's energy rows at ss
       stay listed for issue 16.
     - The drives and domino benches of ``signoff run``; pending rows of
       ao21.
   * - 65
     - Four CLK pfets more raise the CLK pin of every x4 tail cell by about
       4 fF, so the clock leaf of one slice of x4 gates comes to 101.9 fF
       against the 80 fF rating of clkdrv_4 (row 55).
     - medium
     - None yet. The slice's leaf is sized with the tile, which may take two
       leaves or a larger clkdrv.
     - The rating test of the x4 slice leaf, an expected failure;
       pending row zisabl-plan:clock:x4_slice_leaf.
   * - 66
     - At ss, inputs from extracted buf_1 in the same 3 ns clock: and2_4,
       xnor2_4, mux2_2, mux2_4 fail the node row; mux2_2, mux2_4 the
       deviation.
     - medium
     - None; the clock is the user's (datasheet section 2.3).
     - Run of issue 26 only.
   * - 67
     - At ss, extracted mux2_4 at 3 ns: clkdrv_4 on CLK leaves a DPDN node
       above 10%; inputs via clkdrv_4 or inv_1 leave unstopped windows.
     - medium
     - None; the clock is the user's (datasheet section 2.3).
     - Run of issue 29 only.


11. Outside the review
----------------------

The review did not examine the routed block's clock tree, rows turned 180
degrees in a routed block, junction leakage, the cswap deviations, or
power-up.
