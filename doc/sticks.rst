===========================
zisabl stick diagram format
===========================

1. Cell model
=============

A stick file (``zisabl/cells/FUNCTION.stick``) describes the layout of one
SABL cell at drive x1 without coordinates, and the generator folds its
devices for x2 and x4 (section 5). The cell is a row of columns on one
slice. Every column holds one item in the n row (below the n-well) and one
in the p row (inside it). The heights of the rows, of the implants, of the
two rows of gate contacts and of the six met1 tracks come from the cell's
device set in ``spec/zisabl.toml``, which the cell names in its
``zisabl/cells/FUNCTION.py`` together with its sizing. The sets are given in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Set
     - Devices
     - Implants
   * - ``specified``
     - nfet_01v8_lvt and pfet_01v8, 0.42 um fingers in both rows
     - one lvtn island over the n row, 0.26 um in from the side edges; hvtp
       as a band from y 2.34 um to the top edge
   * - ``hd``
     - nfet_01v8 (0.42 um) and pfet_01v8_hvt (0.73 um), as in the PDK's hd
       cells
     - hvtp across the whole p row, no lvtn

buf, and2, xnor2, mux2 and clkdrv use the specified set. ao21 is still
drawn on the hd set. The compactor (``zisabl/compact.py``) places each
column at the least x that the rule table ``rules/sky130.toml`` allows, so
the file holds only the order of the columns and the connections. A column
that carries a pin is moved on to the next met2 column of the spec's grid.
In the tail, a contact that starts a diffusion strip is then moved right up
to the column after it, so the slack before a gate on the pin grid is not
left as diffusion of the contact's net.

Every layer keeps half its spacing rule from the cell's side edges. Every p
gate keeps 0.18 um from the side edges, which is hvtp.3 inside the hd set's
hvtp and hvtp.4 from a neighbour's hvtp on the specified set. On the
specified set every n gate keeps 0.44 um, the island's inset and lvtn.4b.

The two rows of gate contacts of the specified set lie 0.355 um apart, at
y 1.065 um (licon.14 from the n row) and 1.42 um (licon.9 and psd.5a from the
p row). That is too close for poly.2 and li.3 between two pads, so a column
holds one gate net only: the n and p gates of a column are one poly line, or
one row has no gate. The generator reports a column with a different gate
in each row.

The true half of the cell is written once. The generator mirrors it about
the cell's centre line and renames every net to its partner (``pair``), so
the complement half is the mirror image of the true half. The DPDN and
anything else that is not symmetric is written in the centre section and is
placed between the halves after mirroring, or in the tail section, which is
placed after the complement half.

2. Statements
=============

Every statement takes one line. Text after ``#`` is a comment. The
statements are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Statement
     - Meaning
   * - ``cell NAME``
     - function name, as in zisabl_NAME_1
   * - ``ports NET ...``
     - ports in schematic order
   * - ``outputs NET ...``
     - ports that are outputs
   * - ``nets NET ...``
     - internal nets
   * - ``pair NET NET``
     - true net and complement, swapped by mirroring
   * - ``half``, ``centre``, ``tail``
     - start of the mirrored half, of the one-sided centre, or of the
       one-sided tail placed after the complement half
   * - ``col N P``
     - a column, mirrored when in the half
   * - ``left N P``
     - a column drawn in the true half only
   * - ``right N P``
     - a column drawn in the complement half only, with the nets it has there
   * - ``fold N P``
     - half or tail, three lines in a row: the drain, the gate and the
       supply of a device that the drive folds into fingers (section 5)
   * - ``twist NET NET TA TB [HOP]``
     - centre or tail: the first net moves from track TA to TB and the
       second from TB to TA, passing the first on HOP (``li1``, the default,
       or ``met2``)
   * - ``span NET TRACK``
     - tail only: the net's wire on TRACK starts at the cell's left edge, so
       a wire that runs over the complement half to the tail runs over the
       true half as well

A ``right`` line that follows a ``left`` line at once shares its column, so
the two halves can differ at one position (for example a net joining another
track on each side). A ``left`` or ``right`` line on its own takes a column
position of its own, which is kept empty on the other side. Either way
one-sided columns never break the symmetry of the placement.

A cell whose DPDN is not its own mirror image places it in the ``tail``,
after the complement half (section 7). The and2 cell is built this way.

3. Items
========

An item is one token. The forms are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Meaning
   * - ``-``
     - nothing; ends a diffusion strip in that row
   * - ``c:NET``
     - diffusion contact of NET
   * - ``g:NET``
     - transistor gate of NET on the row's diffusion
   * - ``…@T`` or ``…@T,U``
     - the item joins met1 track T (1 to 6, from the bottom) through li1

Consecutive non-empty items of a row form one diffusion strip, which must
start and end on contacts. Two gates side by side share an uncontacted
diffusion node (a series pair). A gate item of the same net in both rows is
one poly line with one contact. Different gates in one column are split,
the n gate being contacted in gate row A and the p gate in row B. A gate
tied to VPWR or VGND is contacted in the row nearer its rail and joined to
it by li1. Contacts of VGND (n row) and VPWR (p row) are joined to their
rail. Contacts of the same net in both rows of one column are joined by
li1, which needs no track.

A met1 wire is drawn on a track for every net with two or more items on
that track, from its leftmost item to its rightmost, or from the cell's left
edge (less half the met1 spacing) where the net has a ``span`` on that
track. A lone item on a track gets no wire and no mcon unless it has a span.
A span of a net that has no item on its track is reported. Items of two nets on one track must not overlap
in x, and one column must not use neighbouring tracks. The generator
reports such clashes, and every spacing that the final placement breaks,
as warnings, and still writes the cell so that sign-off judges it.

4. Twist
========

Cross-coupled nets cross the centre line in pairs. A ``twist`` exchanges
their tracks there, so each net's wiring in one half is the mirror image of
its partner's in the other. The centre may hold several twists, each its own
column: and2 twists the sense nodes and the top nodes. The first net steps
between the tracks on met1 at the twist. The second passes it on li1,
between two mcons placed 0.36 um
either side, or on met2 between two vias 0.37 um either side. This short
hop is the only part of the pair that is not mirrored. A met2 hop is written
to the LEF as an obstruction.

A twist in the tail is a column of its own. A net's wire on a track then
breaks wherever an item of another net lies between two of its own, so the
net that left a track at the centre can take it back after a tail twist.

A twist written after a centre column is drawn over that column and placed
with it. The centre columns are placed as one group and moved so that their
axis, the twist or else the middle of the group, lies exactly on the
centre line.

5. Drives
=========

A cell is drawn at drive x1, x2 and x4 (``zisabl_FUNCTION_DRIVE``) from one
stick file. Every device that grows with the drive is written in a fold.

A scaled fold is a run of ``fold SCALE N P`` lines of one scale, an odd
number of at least three. Where a row has an item, the odd lines hold
contacts and the even lines gates, so each row is a chain of devices in
series. The cell's sizing (``SIZINGS`` in ``zisabl/sabl.py``) gives each
scale a number of copies in each row at each drive, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Scale
     - n row
     - p row
   * - ``out``
     - output nfet (out_n)
     - output pfet (out_p)
   * - ``sense``
     - cross-coupled nfet, with the DPDN and footer of a split DPDN (sense)
     - precharge and load pfets (precharge)

The fold is anchored at the end whose items are all rail contacts, or at
its first line where neither end is. The first copy is drawn as written from
the anchor and each further copy is the mirror image of the one before,
sharing its end contact, so every device of the chain gets one finger a
copy. A row with fewer copies than the other is left empty beyond them. Two
folds that touch share one column where their touching ends hold the same
contacts (or a contact and nothing). The buffer's output inverter at x2
(one nfet copy per drive, two pfet copies) is drawn as follows:

.. code-block:: text

   written        x2, n row            x2, p row
   Y              -                    VPWR
   g              -                    g
   VGND           VGND                 Y
                  g                    g
                  Y                    VPWR
                  g                    g
                  VGND                 Y
                                       g
                                       VPWR

Every copy keeps the tracks of its items, so a gate of the second copy
reaches the gate's track, and a net that a fold draws in several columns
needs a track to join them. The tracks of the far end of a one-device fold
(its drain) are dropped where the drain is drawn in one column only, where
the single drain joins its n and p contacts by li1 alone. Only the first
copy of a fold goes onto the met2 column grid, because its track joins the
others and a pin needs one access on the grid.

The plain ``fold N P`` of the hd cells is three lines, the drain, the gate
and the supply of one device. It takes the copies of scale ``out``, which
the hd sizing sets to the drive in both rows, and is anchored at its supply
end:

.. code-block:: text

   x1   Y     g  VGND                                  as written
   x2   VGND  g  Y  g  VGND
   x4   VGND  g  Y  g  VGND  g  Y  g  VGND

The fingers of a device are parallel devices, which LVS merges into the one
device of the schematic. The complement half is the mirror image of the true
half, so it folds the same way. Folding widens a cell by the columns it
adds, and a cell must stay within about 29.4 um, so that a tap at each side
keeps every diffusion within 15 um (LU.2 and LU.3).

A fold may also be written in the tail. It is then drawn once, in place,
and is neither mirrored nor renamed. A single-rail cell has no halves, so
it is written in the tail alone. The clock driver
(``zisabl/cells/clkdrv.stick``) is an example. Each inverter is a scaled
fold of its own (``first`` and ``out``), and the two folds share their
supply contacts:

.. code-block:: text

   tail
   fold first   c:mid@3        c:mid@3        # first stage: drain, gate, supply
   fold first   g:A@2          g:A@2
   fold first   c:VGND         c:VPWR
   fold out     c:VGND         c:VPWR         # output stage: supply, gate, drain
   fold out     g:mid@3        g:mid@3
   fold out     c:Y@6          c:Y@6

A single-rail cell that is not built on the SABL frame gives its own fold
scales (``scales`` in its ``zisabl/cells/FUNCTION.py``) in place of a
sizing. clkdrv has three p copies per n copy in both folds, so the p row
runs on past the n row. Every p gate and p drain carries its track,
because a p finger beyond the n row has no n item to join it by li1.

6. Example
==========

The buffer (``zisabl/cells/buf.stick``) is listed below. The true half
holds the output inverter (a fold of scale ``out``) and a fold of scale
``sense`` that holds the footer finger under the precharge pfet, the DPDN
device of A, and the cross-coupled nfet under its load. The centre holds the
always-on device, with the twist of the sense nodes drawn over its gate.

.. code-block:: text

   cell    buf
   ports   A A_N CLK VGND VNB VPB VPWR Y Y_N
   outputs Y Y_N
   nets    sy sy_n dy dy_n f

   pair A  A_N
   pair Y  Y_N
   pair sy sy_n
   pair dy dy_n

   half
   #          n row          p row
   fold out   c:Y            c:Y@6          # output inverter: drain, gate, supply
   fold out   g:sy@4         g:sy@4
   fold out   c:VGND         c:VPWR
   fold sense c:VGND         c:VPWR         # footer finger, precharge
   fold sense g:CLK          g:CLK@3
   fold sense c:f@1          c:sy@4
   fold sense g:A@6          -              # DPDN
   fold sense c:dy@2         c:VPWR
   fold sense g:sy_n@5       g:sy_n         # cross-coupled nfet and load
   fold sense c:sy@4         c:sy
   col        -              -

   centre
   col  c:dy@2         -              # always-on device
   col  g:VPWR         -
   twist sy sy_n 4 5 met2
   col  c:dy_n@2       -

7. Floorplan
============

Every cell is drawn on one slice of the unithd height with the floorplan
below. It was chosen from the extracted pairs of buf and and2 at every drive
(``signoff run signoff/zisabl.toml``, datasheet section 2.3), and xnor2,
ao21, mux2 and the later cells follow it.

* The frame is mirrored. The true half holds the output inverter (a fold
  of scale ``out``) and a fold of scale ``sense`` with the precharge device,
  the cross-coupled pair and, where the DPDN is split, the footer finger and
  the DPDN device under them. The complement half is its mirror image.
* Every pair of nets runs on mirrored tracks, so each net of a pair has the
  same neighbours as its partner. In buf the tracks are 1 ``f``, 2 ``dy`` and
  ``dy_n``, 3 CLK, 4 and 5 the sense nodes, and 6 the drains of Y over the
  output inverter and A over the sense fold.
* A DPDN that is its own mirror image under the renaming of ``pair`` (buf)
  is split between the halves, each device beside its sense nfet, and grows
  with the drive in the sense fold. The always-on device sits on the centre
  line, and the sense nodes cross above its gate with a ``twist ... met2``.
  Its gate is tied to VPWR on li1 at the centre line, which leaves no room
  for an li1 hop there.
* Any other DPDN is drawn in the tail, after the complement half, with the
  rules below. and2 is drawn this way. The tail is not folded: at two copies
  the B and B_N wires, which share track 4, and the internal nodes on
  tracks 3 and 6 would overlap, and no track is free. Its DPDN stays one
  finger a device with a two-finger footer at every drive (sizing ``tail``),
  while the half grows.

The rules of a tail DPDN are listed below, each with the imbalance that it
removes in the extracted and2.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Rule
     - Imbalance removed
   * - The top nodes cross the centre line with a twist whose second net
       passes on met2, so each runs on track 2 in its own half and on
       track 1 in the other.
     - a top node on one track through both halves
   * - Every net that runs over the complement half to the tail (``dy``,
       ``dy_n`` and CLK) has a ``span``, so its wire runs over the true half
       as well.
     - ``sy_n`` under the tail's wires in the complement half, 0.17 to
       0.37 fF
   * - The gates of an input pair share track 4 between tracks 3 and 5, and
       the stretch between the two gates of each pin holds the same items:
       a contact, a break and a contact.
     - a B stretch over the always-on gate's VPWR tie, 0.16 fF
   * - ``dy`` and ``dy_n`` have the same number of contacts and gate edges,
       with dummies from ``dy`` to VGND whose gates are at VGND. No dummy has
       both ends on one net, because Magic then writes the whole node's
       diffusion on one terminal, and the extracted netlist counts it twice.
     - about 1.2 fF of false junction on each top node
   * - ``dy``'s wire on track 1 ends at a dummy placed after the DPDN, which
       matches it to ``dy_n``'s wire on track 2.
     - 0.9 fF either way when the last dummy sits before the DPDN or at the
       far end of the tail
   * - A contact that starts a strip stands next to its gate (section 1).
     - diffusion left on ``dy_n`` before gates on the pin grid, 0.3 fF

On the resized frame, with this floorplan, every pair of buf and and2 is
within 0.080 fF at every drive and both corners, and the per-code sums are
within 0.077 fF (``signoff run`` of this release, datasheet section 2.3).
The widths are given in datasheet section 6.3. The and2 tail is not folded,
as the list at the start of this section says, and a DPDN that grows with
the drive would need the double-height site, an architecture change that
needs its own design review first.

A split DPDN for and2 was counted and not drawn. It needs ``f``, CLK, both
sense nodes, ``dy_n`` and both internal nodes (or both B rails) across the
centre line, seven nets for six met1 tracks, because AND is not its own mirror
image and one contact of the complement subtree moves from ``dy`` to ``dy_n``.

The mux2 tail of the last release added the three rules below to those of
and2. Each was found on the extracted mux2_1 at tt, and the figure beside it
is the imbalance that it removed. This paragraph, the two tables after it and
their figures are from that release, whose DPDN nodes were not precharged.
The tail drawn now is given at the end of this section.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Rule
     - Imbalance removed
   * - A contact of ``dy`` or ``dy_n`` next to a pin gate stands between two
       pin gates, whose spacing the met2 column grid fixes. At a strip end a
       ``dy_n`` contact, whose li1 reaches track 2, stands 0.34 um from the
       gate and a ``dy`` contact 0.24 um.
     - 0.15 fF of junction on ``dy_n``, and 0.148 fF of input charge on
       A0_N (chain bench)
   * - VGND runs on track 3 from a dummy's gate at the start of the tail to
       the footer, so ``dy_n`` on track 2 has ground above it as ``dy`` on
       track 1 has the rail below it. The internal nodes run on tracks 4
       and 6.
     - ``dy_n`` coupled up to 0.25 fF more than ``dy`` to ``n1``, ``f`` and
       CLK. Moving that coupling to ground in the extracted netlist lowered
       the deviation from 2.96% to 2.26%.
   * - The footer is placed after the last contact of a top node, so no CLK
       gate pad lies under the wire of ``dy_n``.
     - 0.21 fF more from CLK to ``dy_n`` than to ``dy``

The drawn mux2 network is LB with a second dummy from ``dy`` to ``dy_n``.
The second dummy and the always-on device each have a strip of their own, so
each top node has three strip-end contacts and one shared contact, and the
junctions of ``dy`` and ``dy_n`` are equal. The top nodes twist a second time
between the data pairs and the select pair (``met2`` hop, section 4), so
``dy`` reaches track 2 from the two strips at the end of the tail as ``dy_n``
does from the first dummy and the data pairs. The always-on device starts at
``dy_n``. On the specified set mux2 had the half of and2 and this tail,
and mux2_4 was 26.68 um wide.

With equal junctions the top-node pair is wiring alone, so it is the same at
both corners: ``dy`` less ``dy_n`` is -0.053 fF at x1 and -0.062 fF at x2 and
x4. The figures of every drive are given in the table below, the former tail
first and the drawn tail second in each entry. The worst pair is that of the
pairs bench, deviation and memory are those of the energy bench, and chain
deviation and input charge are those of the chain bench. These runs used
the energy bench's former 2 ns clock, which gave no value for mux2_4 at ss
with either tail. On the 3 ns clock of this release the drawn tail reads
1.00% memory at tt and 1.19% at ss at x1, and mux2_4 at ss reads 2.08%
deviation (``signoff run``, datasheet section 2.3).

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 15 15 15 15

   * - Cell
     - Corner
     - Worst pair (fF)
     - Deviation (%)
     - Memory (%)
     - Chain deviation (%)
     - Input charge (fF)
   * - mux2_1
     - tt
     - 0.084 / 0.056
     - 2.518 / 2.266
     - 1.295 / 1.273
     - 1.607 / 1.199
     - 0.037 / 0.039
   * - mux2_1
     - ss
     - 0.113 / 0.056
     - 2.486 / 2.464
     - 1.611 / 1.739
     - 1.917 / 2.024
     - 0.038 / 0.041
   * - mux2_2
     - tt
     - 0.078 / 0.078
     - 2.554 / 2.607
     - 1.290 / 1.298
     - 1.377 / 1.410
     - 0.044 / 0.047
   * - mux2_2
     - ss
     - 0.104 / 0.078
     - 2.381 / 2.342
     - 1.386 / 1.359
     - 1.386 / 1.252
     - 0.049 / 0.051
   * - mux2_4
     - tt
     - 0.078 / 0.078
     - 2.405 / 2.326
     - 1.179 / 1.158
     - 1.264 / 1.265
     - 0.037 / 0.039
   * - mux2_4
     - ss
     - 0.105 / 0.078
     - no value
     - no value
     - 1.263 / 1.278
     - 0.048 / 0.051

With the drawn tail every pair of mux2 is within 0.079 fF at every drive
and both corners, the worst being the sense nodes, and the per-code sums are
within 0.079 fF. The memory of mux2_1 at ss misses the 1.5% bound with
either tail, and it is the only figure in the table that does.

The former tail placed the second dummy and the always-on device on one
strip, where ``dy`` took both ends. The ``dy`` junction was then 0.147 fF
heavier than the ``dy_n`` junction at tt and 0.176 fF at ss, against
0.063 fF less wiring, so the top-node pair read 0.084 fF at tt and 0.113 fF
at ss at x1, and 0.075 and 0.104 fF at x2 and x4. The junction grows at ss
and the wiring that it balanced does not.

A tail with the dummy and the always-on device on two strips of their own
and no second twist gives each top node three strip-end contacts and one
shared contact. The junctions then differ by only 0.046 fF at tt and
0.055 fF at ss, but the wiring of ``dy_n``, whose li1 reaches track 2 from
four contacts, is 0.093 fF heavier, and the pair reads 0.139 and 0.149 fF
at x1.

Tails with a second twist of the top nodes (``met2`` hop), so that part of
the tail carries ``dy`` on track 2 and ``dy_n`` on track 1, were also drawn.
Their figures at x1 are given in the table below, with the former tail
first. The pair is ``dy`` less ``dy_n`` (fF), and deviation and memory are
those of the energy bench (%).

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 11 11 12 12

   * - Tail
     - Junction tt / ss
     - Wiring
     - Pair tt / ss
     - Deviation tt / ss
     - Memory tt / ss
     - Width x1 (um)
   * - former: shared strip, ``dy`` at both ends
     - 0.147 / 0.176
     - -0.063
     - 0.084 / 0.113
     - 2.518 / 2.486
     - 1.295 / 1.611
     - 21.16
   * - two strips of their own
     - -0.046 / -0.055
     - -0.093
     - -0.139 / -0.149
     - 2.395 / 2.540
     - 1.273 / 1.856
     - 21.62
   * - drawn: two strips, twist between the data and select pairs
     - 0 / 0
     - -0.053
     - -0.053 / -0.053
     - 2.266 / 2.464
     - 1.273 / 1.739
     - 21.62
   * - as above, dummy reversed
     - 0 / 0
     - -0.102
     - -0.102 / -0.102
     - 2.252 / 2.498
     - 1.258 / 1.746
     - 21.62
   * - as above, always-on device reversed
     - 0 / 0
     - -0.240
     - -0.240 / -0.240
     - 2.245 / 2.523
     - 1.267 / 1.848
     - 21.62
   * - two strips, twist between the select pair and the dummy
     - 0 / 0
     - -0.088
     - -0.088 / -0.088
     - 2.226 / 2.495
     - 1.268 / 1.844
     - 22.08
   * - two strips, twist before the data pairs
     - 0 / 0
     - 0.056
     - 0.056 / 0.056
     - 2.555 / 2.386
     - 1.579 / 1.729
     - 21.62
   * - one strip of three devices, twist before it, ``dy_n`` at the end
     - 0.046 / 0.055
     - -0.205
     - -0.159 / -0.149
     - 2.810 / 2.886
     - 1.106 / 1.561
     - 21.16
   * - as above, ``dy`` at the end
     - 0.046 / 0.055
     - 0.059
     - 0.104 / 0.114
     - 2.873 / 2.811
     - 1.098 / 1.552
     - 21.16

The drawn tail matches the junctions exactly, holds the top-node pair
within 0.053 fF at both corners and lowers the deviation of mux2_1 at both
corners. It raises the memory of mux2_1 at ss from 1.611% to 1.739%, which
misses the bound in either tail, and adds no other miss at any drive. Every
tail that parts the dummy from the always-on device raises that memory, and
none of the tails in the table brings it under 1.5%. The three-device strip
comes nearest (1.552%), but it raises the deviation by about 0.3 points and
misses the pair.

The xnor2 tail keeps the and2 rules but for its dummies. Its DPDN gives each
top node two gate edges without them, so the drawn network is the trial
network X. The three rules below were found on the extracted xnor2_1 of the
resized frame, and the figure beside each is the imbalance that it removed.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Rule
     - Imbalance removed
   * - The one DPDN contact of ``dy_n`` stands between a B gate and a B_N
       gate, whose spacing the column grid fixes, and ``dy`` takes the two
       ends of the strip. A strip-end contact of ``dy_n`` stands 0.1 um
       further from its pin gate than one of ``dy``, because its li1 reaches
       track 2.
     - 0.114 fF of junction on ``dy_n`` at tt, now 0.058 fF (0.072 fF at ss)
   * - The always-on device follows the DPDN, ``dy_n`` first, so it ends the
       wires of both top nodes.
     - wiring 0.286 fF heavier on ``dy`` when its wire ran one stretch
       further, now 0.032 fF at x1 and 0.025 fF at x2 and x4
   * - B and B_N run on track 3 and ``n1`` on track 4.
     - ``n1`` on track 3 coupled 0.50 fF to ``dy_n`` against 0.09 fF to
       ``dy``, now 0.14 and 0.08 fF

With this tail every pair of xnor2 is within 0.075 fF at every drive and
both corners. B and B_N on track 3 still couple 0.19 fF each to ``dy_n``
and 0.01 fF to ``dy``, and this coupling to switching inputs is the largest
part of the energy deviation that the layout adds. A VGND wire on track 3
over the DPDN, with the footer first and B and B_N on track 5, balanced it,
but it raised the memory figure of xnor2_1 at ss to 1.84%, over its 1.5%
bound, and was not taken.

In every cell whose DPDN has an internal node (and2, xnor2, mux2 and ao21)
a pfet gated by CLK precharges each top node and each internal node to VPWR.
The generator adds these pfets to the schematic (design review rows 56 and
57), and the tail's p row, which is otherwise empty, holds them by the rules
below.

* A pfet's drain contact stands in the p row of a column whose n contact is
  the same node, and li1 joins the two without a track. The one exception is
  the ``n2`` pfet of and2, whose drain stands above ``f`` and joins track 6
  from the p row, because it shares the second footer gate and saves the
  width that the split ``n2`` contact takes.
* Its CLK gate takes a column whose n row holds a contact or nothing,
  because a column holds one gate net, and joins the CLK wire on track 5.
  That column is on the met2 column grid, as every pin column is.
* Its VPWR contact stands above a contact of a net on tracks 1 to 4, or
  above an empty column, because the li1 of a contact on track 6 would
  cross it.
* No precharged drain stands beside a pin gate. The precharged nodes swing
  the full supply in every cycle, and the grid puts a drain 0.34 um from one
  pin gate and 0.58 um from its complement, so the first drawing of and2
  and mux2 read 0.17 and 0.146 fF of input charge (design review row 63).
  A node's pfet stands over the last contact of its strip, so the first
  contact, with nothing above it, keeps the same spacing from its pin gate
  as the last.
* The pfets of ``dy`` and ``dy_n`` stand over the two ends of the always-on
  device, so each drain meets its own node where the two nodes already have
  the same neighbours.

The tails of and2 and mux2 were redrawn around these rules. and2 now leads
with its dummy, then the always-on device, and splits the strip of B and B_N
at ``n2``, so that each of those gates has ``n2`` 0.34 um away. mux2 twists
its top nodes a second time between the data pairs and the second dummy,
starts both dummies at ``dy_n``, and draws the select pair on one strip with
the footer after the always-on device, where ``f`` runs on track 1 and no
top-node wire passes over S or S_N. The placements are given in the table
below, with the widths of the LEF and the worst pair and input charge of the
sign-off run of this release (commit 15f15c8), over both corners and every
drive.

.. list-table::
   :header-rows: 1
   :widths: 10 48 18 12 12

   * - Cell
     - Placement
     - Width x1/x2/x4 (um)
     - Worst pair (fF)
     - Input charge (fF)
   * - and2
     - ``dy_n`` on the always-on device, ``dy`` over the first end of the
       last dummy, ``n1`` over the first footer contact, ``n2`` on the
       second footer gate
     - 23.46 / 25.76 / 28.52
     - 0.066
     - 0.043
   * - xnor2
     - ``n2`` after the footer strip, ``dy_n`` and ``dy`` over the
       always-on device, ``dy`` sharing its VPWR contact with ``n1``
     - 22.08 / 24.38 / 27.14
     - 0.075
     - 0.076
   * - mux2
     - ``n1`` over the last contact of the data strip, ``n2`` after the
       select strip, ``dy_n`` and ``dy`` over the always-on device
     - 23.92 / 26.22 / 28.98
     - 0.070
     - 0.060
   * - ao21
     - ``n1`` before the A2 strip, ``m`` after it, ``dy_n`` and ``dy`` over
       the always-on device, which now follows the dummy
     - 22.08 / 23.46
     - 0.065
     - 0.236

mux2_4 reaches 28.98 um, the last whole number of sites under the 29.4 um
that a tap at each side allows. ao21_4 is drawn (26.22 um) but not built,
and ao21's input charge waits for its redraw in issue 16. Pfets of ``dy``
and ``dy_n`` in the half were tried on ao21 and mux2: their drains on
track 2 must keep clear of the centre twist, which costs 0.92 um at every
drive, and they load the sense nodes by about 0.43 fF each.

A single-rail cell has no pairs to balance, so the rules above do not apply
to it. The clock driver is written in the tail alone, as one diffusion strip
in each row: the folded first inverter, the shared supply contact and the
folded output inverter (section 5). Its input is on track 2, the node
between the stages on track 3 and the output drains on track 6.

8. Errors
=========

A parse error stops the build with the file, the line and the offending
token, for example::

   zisabl/cells/and2.stick:23: unknown net 'n3'
   zisabl/cells/buf.stick:19: a fold takes three lines, drain, gate and supply, it ends after 2 at 'fold g:sy@3 g:sy'

The errors are a missing file, an unknown keyword, a malformed item, a net
that is not declared, a track outside 1 to 6, a rail contact in the wrong
row, a twist outside the centre, a span outside the tail and a one-sided
column in the centre or the tail. A fold is malformed when it ends before its three ``fold`` lines
(a fourth line starts the next fold), lies in the centre, is not a
contact, a gate and a contact in each row it uses, uses a row in only some
of its lines, has no device, or has not one supply end and one drain end
(an end that mixes a rail and another net is neither). A drive of 2 or 4
of a stick without a fold, and a drive of 4 whose fold drain has no track
to join its drains, fail the build with the same form of message.
