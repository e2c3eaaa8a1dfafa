Design notes
============

Drawing library
---------------

Every cell is drawn by the procs in ``gen/`` through Magic's ``box`` and
``paint`` commands, in um on the 5 nm grid. ``draw.tcl`` alone converts and
snaps coordinates, and every rule value comes from ``rules.tcl`` under the name
of the PDK rule it implements. Magic turns each drawn contact area into cuts
and grows the implants, the thick-oxide marker (HVI) and NPC when it writes
GDS.

A device row (``device.tcl``) places the fingers of one type side by side on
one diffusion. An inner strip is a contact between two gates
(licon.1 + 2 licon.11 = 0.28 um), and an end strip adds the outer enclosure
instead (0.285 um). Each strip has a column of licon and mcon under a 0.26 um
metal1 strap. Each gate leaves the diffusion at the top to a poly contact
placed licon.9 (0.235 um) above the diffusion, with li and mcon over it.

Guard rings (``guard.tcl``) are 0.41 um of tap (licon.1 + 2 licon.7) with li
and metal1 over the whole loop and contacts at 0.34 um pitch unless a pitch is
given. The contacts of the vertical sides stop short of the corners, so that
the corner cuts keep licon.2 and ct.2. The n-well ring sits in an n-well that
extends difftap.19 (0.33 um) past the tap and fills the inside.

The abba pair
-------------

The pair is one row of diffusion islands. Each device island holds one finger
of A and one of B about a shared source strip (DA A S B DB), and the next
island is its mirror (DB B S A DA). A unit is two such islands, and a pair of
``-fingers`` fingers a device has ``fingers / 2`` units between two dummy
islands, each of ``-dummies`` gates with every gate and strip on the ring. The
letter map of ``pair_abba_n_w1_l0p5_f2``, one name a strip or gate and a gap
between islands, where R is a strip on the ring and D a dummy gate::

    R D R   DA A S B DB   DB B S A DA   R D R

A and B share a centroid in x, and each device has one finger with current to
the left for every finger with current to the right. Every source strip feeds
one A and one B finger, so a resistance anywhere in the source wiring is shared
by both sides. The drain strips are end strips, one a finger, so DA and DB
have equal junctions.

Islands are 0.30 um apart (difftap.15a, the thick-oxide diffusion spacing).
Sources and drains drop on metal1 to three metal2 buses below the row (DA
nearest, then S, then DB), and gates rise to two buses above it (GA, then GB).
Every drop runs to the far edge of the outer bus of its side and carries a via
only on its own bus, so that the drops of DA and DB, and of GA and GB, have one
length and cross the same buses. Each bus runs over the ring to the outer edge
of its tap. Dummy gates and strips run on metal1 to the ring, which is the
dummy net (VSUB for an nfet pair, the well for a pfet pair).

``-body source`` ties the well of a pfet pair to S through vias where the S bus
crosses the ring. An nfet pair always has its body on the p-tap ring.

The cc2d pair
-------------

A ``cc2d`` pair is two rows of the same islands in one ring, each row holding
half of the fingers of each device, and the upper row is the lower with A and
B exchanged. The letter map of ``pair_cc2d_n_w1_l0p5_f4_d2`` (two dummies at
each row end), upper row first::

    R D R D R   DB B S A DA   DA A S B DB   R D R D R
    R D R D R   DA A S B DB   DB B S A DA   R D R D R

and of the smallest set, ``pair_cc2d_n_w0p42_l0p5_f2``::

    R D R   DB B S A DA   R D R
    R D R   DA A S B DB   R D R

A and B share a centroid in x and in y for any even finger count, also where a
row holds an odd number of islands (``pair_cc2d_n_w10_l1_f10``, five a row),
because each row's offset in x is undone by the other. Each finger keeps the
{sa, sb} of the abba islands, and each device has as many fingers with its
drain on the left as on the right.

The lower row has its gate contacts below its diffusion (the row is drawn
mirrored about the middle of its diffusion), the upper row above it. From the
bottom up run the gate buses GB and GA, the lower row, the drain and source
buses DA, S and DB of the lower row, a second set DA, S and DB for the upper
row, the upper row and the gate buses GB and GA. The strips of the two rows
stand at the same x with different nets (DA below DB and so on), so one set
of buses would join their drops. Every drop runs to the far edge of the outer
bus of its own set with a via on its own bus only. Metal3 straps in columns
outside the ring join the two buses of each net, DA, S, DB and GA on the left
and DB, S, DA and GB on the right, with via2 on both buses, so that DA and DB,
and GA and GB, have straps and buses of one length. The dummy strips join the
side of the ring along the edge of their diffusion away from the gate
contacts, and the dummy gates run to the ring below or above their row.

The ratioed mirror
------------------

``oshmatch::mirror -type n|p -w W -l L -ratio {K1 K2 ..} -rows R -dummies D
-body ring|source`` draws a mirror of two or more groups, K1 to Kn fingers of
W by L. Group 1 (A) is the reference, whose drains the cell joins to G, and
groups 2 to n (B, C, ..) are the outputs D2 to Dn. The fingers stand two to a
diffusion island about a shared source, Dx x S y Dy, as in the pair, so that
every finger of every group sits 0.285 um from one end of its island and
L + 0.565 um from the other. A dummy island of ``-dummies`` gates closes each
row end, with its gates and strips on the ring, which holds the gates off
(VSUB for an nfet mirror, the well, or S with ``-body source``, for a pfet
mirror). The dummy channels join no two signal nets (finding R4).

Every row holds K/R fingers of each group. The left half of a row places the
groups one finger at a time, each time taking the group that lies furthest
behind its share of the places so far, and the right half is its mirror
image. Each group then has its centroid at the middle of the row and as many
fingers with the drain to the left as to the right. A mirror image needs an
even count of every group in a row. Where one is odd (1:3, 1:1, 1:2:8), every
finger of every group is split into two fingers at half width, so that the
counts double (finding R5), and the cell name ends in ``_half``. ``-w`` is
then the width of one unit, and the drawn fingers are W/2 wide, which must be
at least 0.42 um and on the 5 nm grid. ``-rows`` must divide every count.

Letter maps of the sweep, one letter a finger, a gap between islands and d
for a dummy finger. Every row of a cell is the same.

======================================= ==============================================
cell                                    row
======================================= ==============================================
``mirror_n_w2_l1_r1x1_half``            d AB BA d
``mirror_n_w2_l2_r1x4_half``            d BB AB BB BA BB d
``mirror_p_w2_l1_r1x3_half``            d BA BB BB AB d
``mirror_p_w4_l1_r1x2x8_half_bs``       d CC BC CA CC BC CC CB CC AC CB CC d
``mirror_n_w1_l0p5_r4x4_rows2_d2``      dd AB BA dd (two rows)
``mirror_p_w2_l0p5_r2x4``               d BA BB AB d
``mirror_p_w1p5_l3_r4x8_rows4_d2_half`` dd BA BB AB dd (four rows)
======================================= ==============================================

Rows alternate in orientation. Row 0 has its gate contacts below it, row 1
above it, and so on, so that rows 0 and 1 face one band of source and drain
buses and rows 1 and 2 one band of gate buses. A drain band holds the metal2
buses S, D1 and D2 to Dn from the bottom up, and a gate band the bus G. Every
strip drops on metal1 across its whole band, so that the drops of two facing
rows, which stand at the same x on the same net, join in one column with a
via on their own bus only. The dummy strips and the dummy gates run on metal1
along their row to the near side of the ring.

No current flows along a gate bus. A metal3 strap at the middle of the cell
joins every G bus and every D1 bus with via2, and the reference current runs
from the G pin, on that strap, down to the D1 buses. With more than one drain
band (three rows or more), metal3 columns outside the ring join the S bus and
each output bus of every band, mirrored left and right. With ``-body source``
the S buses meet the ring through vias at both ends. An nfet mirror has its
body on the p-tap ring.

Area against the gate area of the matched fingers, from the ``area_um2``
figures of ``make signoff``:

======================================= ========== ========== =====
cell                                    cell (um²) gate (um²) ratio
======================================= ========== ========== =====
``mirror_n_w2_l1_r1x1_half``            71.61      4          17.9
``mirror_n_w2_l2_r1x4_half``            202.56     20         10.1
``mirror_p_w2_l1_r1x3_half``            116.22     8          14.5
``mirror_p_w4_l1_r1x2x8_half_bs``       325.10     44         7.4
``mirror_n_w1_l0p5_r4x4_rows2_d2``      88.39      4          22.1
``mirror_p_w2_l0p5_r2x4``               81.83      6          13.6
``mirror_p_w1p5_l3_r4x8_rows4_d2_half`` 566.10     54         10.5
======================================= ========== ========== =====

The ring, the dummies and the bands dominate these small cells. Each bus
band takes 0.7 um a bus and each row end a dummy island, so the share of the
gate area grows with W, L and the finger count.

The resistor array
------------------

``oshmatch::resarray -width W -l L -groups {K1 K2 ..} -wiring separate|chain
-half 0|1 -rows R -dummies D`` draws K1 to Kn units of ``res_high_po`` at one
of the kit's widths (0.69, 1.41, 2.85 or 5.73 um). Each element is an
``xhrpoly`` body between two ``xpc`` heads of 2.16 um (the 2.0 um licon
slot and li.5 on each side), with li over the head, an mcon band along its
outer end and metal1 over it. Magic's extraction reports the body and 0.08 um
into each head as the kit's l, so the body is drawn 0.16 um shorter than
``-l``. The shortest l is 0.51 um, because Magic's poly.1a check takes a
body under 0.35 um in either direction as too narrow. With ``-half 1`` every
unit is two elements of half that l in series, so that each group has an even
count (finding R5). Elements stand on a pitch of the width plus 0.6 um, a
dummy element closes each row end with both heads on VSUB, and a p-tap ring
sits 0.6 um outside (poly.9 asks 0.48 um from the resistor to diffusion).

The groups are placed as in the mirror, so that every row is its own mirror
image and every group has its centre at the middle of the array. One odd
count may take the middle. Groups with one element on each side stand next to
the middle, which keeps the two halves of the string's one-unit segments
close together. Letter maps of the sweep, one letter an element and d a
dummy:

================================================ ====================================
cell                                             row
================================================ ====================================
``resarray_w1p41_l7p5_a8b8``                     dABABABABBABABABAd
``resarray_w0p69_l3p5_a1b4``                     dBBABBd
``resarray_w1p41_l6p26_a8b4c2d1e1_chain_half``   dABACABAABACABADEEDABACABAABACABAd
``resarray_w5p73_l10_a1b2``                      dBABd
``resarray_w2p85_l5_a4b4_rows2``                 dABBAd (two rows)
``resarray_w5p73_l2p81_a2b1c8d1_half``           dCCACCCCACCBDDBCCACCCCACCd
``resarray_w2p85_l17p17_a8b6c3d8e8_chain_half``  dADEBCADEBADEBADECADEBADEBCADEBADEEDABEDACBEDABEDACEDABEDABEDACBEDAd
================================================ ====================================

Every head has exactly one connection: a metal1 column of the head's width
down or up to a metal2 track (0.3 um apart) in the band below or above its
row, with a via array 0.68 um deep along the track's edge that faces the row.
A group's elements are joined in series from left to right, each link a track
between the two heads it joins. The two ends of a group end on short track
stubs that hold its pins, each label half a pitch from the middle of its
head. Every unit thus has two heads, two vias and two half-links. How wide
each track is and which track it takes are chosen so that every group
carries about the same wiring a unit (see below). With ``-wiring chain`` the
groups run in series in the order given,
each from the end where the one before stopped, and each tap sits halfway
along the track between two groups, so that both share that link. Taps are
named by the units below them (T8, T4, T2 and T1 for the amplifier's string).

Two rows share the band between them. Its lower tracks serve the heads of
row 0 and its upper tracks those of row 1, so that no two columns meet, and a
link from row 0 to row 1 runs on a lower track to its row 1 head and rises
there on metal3 to a stub on an upper track. A group enters each row from the
side that leaves it on that band, which every count allows for separate
groups. A chain across two rows needs an even count of every group in a row,
and more than two rows would need links across rows, so both are refused.

The mcon band matters to the extraction. With mcon over the whole head,
Magic's resistance extraction gives a pin on the lower head of an element
11.5 ohm and one on its upper head 1.7 ohm (1.41 um element, ``extresist`` on
a test cell), because it places the contact and the device terminal unlike
in the two heads. That alone put the 1:4 array at +0.24 %. With mcon along
the outer end of both heads, each reads 5.34 ohm.

Wiring of a resistor array
--------------------------

The track plan and the hand wiring model below are in
``gen/reswiring.tcl``, and ``gen/resarray.tcl`` draws from them. When they
were moved there, every ``.mag`` of the sweep was drawn again equal to the
one before apart from its timestamp line (40 of 40 cells, ``make cells``
before and after).

A group of K units reads K units plus its wiring, so its ratio to group 1 is
off by the difference of the two groups' wiring a unit over the unit. The
heads (li from the contact to the mcon band, mcon and via1) are the same for
every element and cancel. What differs is the metal2 of the links and pins
and the metal1 columns, whose length depends on the track. By hand, with
the sheet resistance of Magic's extraction (0.125 ohm/sq for metal1 and
metal2, 0.047 for metal3, 3.41 ohm a via2 cut), a link of length L between
the middles of its heads on a track of width W is 0.125 L / W, a pin is the
same over half a pitch, and a column is 0.125 over the head width for each
um from the head's outer end to the middle of the via band. A link between
two rows adds its metal3 jump and two via2 arrays. A chain's tap link is
shared half and half by the segments on either side.

``resarray_layout`` draws the tracks in two orders, left to right or for the
groups of fewest units first (so that their columns stay short), and with
three kinds of width: 1.6 um for every track; 0.8 um for each pitch that a
link spans, so that every link has the same squares; and every link
widened until it carries the same ohms with its columns as the lowest link at
0.8 um, and every pin half of that, repeated until no width moves. Of the
six, it takes the lowest whose hand spread (the greatest less the least
wiring a unit over the groups) is below 0.05 % of the unit at the lowest
corner, or within 0.025 % of the least spread of the six. Where columns
dominate, as at 1.41 um and narrower, the equal-ohm widths spread the band
and lengthen the columns, so the plain layout often stays the lowest good
one.

The lowest unit is taken as 0.829 of the kit's value at tt and 27 C. At low
resistors and -40 C, the lowest point of the specification, every element of
the four widths at l of 1 and 21 um keeps 0.829 or more of its tt value, and
the least is within 0.005 of it (``tests/wiring.test``,
``wiring-lowest-corner``, on ngspice with the kit's ``ll`` section). At low
resistors and 125 C the least is 0.891 (``wiring-lowest-hot``). The wiring
grows at the same time, by the pair of ``extract/tc.tcl`` (see "Wiring over
temperature"), to 0.982 of its 27 C ohms at -40 C and 1.340 at 125 C. Against
the wiring the unit is therefore 0.829 / 0.982 = 0.844 at -40 C and
0.891 / 1.340 = 0.665 at 125 C, so the hot end binds (``res_ends`` and
``res_wiring_end`` in ``gen/reswiring.tcl``). The generator refuses an array
whose least spread exceeds 0.15 % of the unit at the binding end and names
the shortest ``-l`` that would hold it, so that the row keeps 0.05 % for what
the hand model leaves out, and it draws no layout whose spread exceeds that
bound. For example ``-width 1.41 -groups {32 1 2 1} -wiring chain -half 1``
differs by at least 4.81 ohm a unit at 27 C and 6.44 ohm at 125 C, which
needs ``-l 18.48`` or more (``-l 14.35`` while the bound was judged at
-40 C alone). Drawn by hand past the refusal at ``-l 1.02`` it read 0.654 %,
and at ``-l 14.35`` 0.141 % with the wiring at its 27 C value (Magic's
``extresist`` as signoff runs it at six points, a throw-away run). At
``-l 18.48`` it read 0.140 % at ff_lo, 125 C and at most 0.112 % at -40 C,
with the coefficients (``signoff sim signoff/primitives.toml resarrays`` on a
copy of this tree with the set added to the sweep). Both sweep strings and a
string of 2.85 by 7.5 um half-units (0.052 % by hand) are taken.

Each group's wiring from the extraction (``tclsh tools/res_wiring.tcl CELL
NETLIST FOLDER`` on signoff's rc netlist, at tt and 27 C: the group's ohms
less its ohms with every wiring resistor at 0.1 mohm) beside the hand value
of the generator. The extraction holds the heads as well, 2.76 ohm a head at
5.73 um, 5.69 at 1.41 um and 3.55 at 2.85 um, which is the same in every
group. What sets the ratio is the spread of the columns a unit.

.. list-table:: ``resarray_w5p73_l2p81_a2b1c8d1_half``, wiring of each group in ohm
   :header-rows: 1

   * - group
     - units
     - extracted
     - a unit
     - hand
     - a unit
   * - A
     - 2
     - 26.23
     - 13.117
     - 4.13
     - 2.065
   * - B
     - 1
     - 13.13
     - 13.126
     - 2.06
     - 2.065
   * - C
     - 8
     - 104.89
     - 13.112
     - 16.51
     - 2.064
   * - D
     - 1
     - 13.16
     - 13.158
     - 2.06
     - 2.063

.. list-table:: ``resarray_w1p41_l6p26_a8b4c2d1e1_chain_half``, wiring of each group in ohm
   :header-rows: 1

   * - group
     - units
     - extracted
     - a unit
     - hand
     - a unit
   * - A
     - 8
     - 204.66
     - 25.582
     - 22.57
     - 2.821
   * - B
     - 4
     - 102.86
     - 25.716
     - 11.82
     - 2.955
   * - C
     - 2
     - 49.82
     - 24.909
     - 4.30
     - 2.149
   * - D
     - 1
     - 23.98
     - 23.983
     - 1.22
     - 1.222
   * - E
     - 1
     - 24.79
     - 24.790
     - 2.03
     - 2.029

.. list-table:: ``resarray_w2p85_l17p17_a8b6c3d8e8_chain_half``, wiring of each group in ohm
   :header-rows: 1

   * - group
     - units
     - extracted
     - a unit
     - hand
     - a unit
   * - A
     - 8
     - 139.95
     - 17.494
     - 26.43
     - 3.303
   * - B
     - 6
     - 106.86
     - 17.809
     - 21.74
     - 3.623
   * - C
     - 3
     - 52.67
     - 17.557
     - 10.09
     - 3.362
   * - D
     - 8
     - 141.10
     - 17.637
     - 27.06
     - 3.382
   * - E
     - 8
     - 141.52
     - 17.690
     - 27.81
     - 3.477

In ``resarray_w5p73_l2p81_a2b1c8d1_half`` the extraction spreads 0.046 ohm
a unit against 0.002 by hand, 0.018 % of the lowest unit. Before the widths
were chosen so, every track was 1.6 um and group A, whose four halves lie
up to nine pitches apart, carried 3.7 ohm a unit more than D, which read
-1.35 % at ff_lo, -40 C. The cell is now 31.66 um high instead of 18.77 um
(the ``height`` of ``resarray_layout`` in tclsh on this tree and on the one
before the change) and 164 um long, 5471 um² in ``make signoff``. In the string the extraction spreads 1.73 ohm a unit and the
hand value 1.73, with B highest and D lowest in both. The plain layout of
24.29 um, which spreads 2.01 ohm by hand, was drawn until the bound was
judged at 125 C as well. It exceeds that bound, so a layout of 51.49 um is
drawn (3,700 um² against 1,791 um² in ``make signoff``). In the 2.85 um chain both spread 0.32 ohm a unit.

The reference netlist holds every element on its own line as the kit's
``sky130_fd_pr__res_high_po_W`` subcircuit at the element's l, with the inner
nodes of each group numbered, and every dummy. LVS merges series elements on
both sides alike, and signoff compares the merged length, which the planted
faults below show.

The capacitor array
-------------------

``oshmatch::caparray -w W -l L -groups {K1 K2 ..} -half 0|1 -dummies D``
draws K1 to Kn units of ``cap_mim_m3_1``. Each plate is ``mimcap`` of W by L
on a ``metal3`` island 0.14 um wider on every side (capm.3), with a ``mimcc``
contact inset from the plate edge and ``metal4`` over the contact. The inset
is 0.08 um (capm.4 less the via3 border of the contact) on a 1 um plate and
grows by a quarter of what the shorter side has over 1 um, up to 1 um, so
that most of the fringe of the top metal lands on its own plate. W and L run
from 1 um (capm.1) to 30 um, the largest unit that the kit's own device
generator draws. With ``-half 1`` every unit is two plates of W by L/2 in
parallel, so that every count is even. Every plate, dummies included, stands
on one pitch of W + 1.48 um across and the plate's length + 1.48 um up
(L/2 + 1.48 um with ``-half 1``), which is the 1.2 um that the kit's KLayout
deck asks between bottom plates (capm.2b) plus both margins, and also
Magic's 1.34 um from a plate to unrelated metal3 (capm.11).

The array is two rows. The lower one spreads each group evenly along it (at
each place the group furthest behind its share), and the upper one is the
lower one turned by 180 degrees, so that every plate has its image about the
centre in the same group and every group's centroid is the array's centre in
x and in y. A group of odd count has no such image for one plate, so an odd
count is refused and ``-half 1`` takes it. The two rows are surrounded by D
rings of dummy plates at the same pitch, whose plates are both on VSUB, and a
p-tap ring surrounds the cell. A large count gives a long array, since the
rows do not grow in number. Letter maps of the sweep, top row first, one
letter a plate and d a dummy, with D rows of dummies above and below:

======================================= ======================================
cell                                    rows
======================================= ======================================
``caparray_w1_l1_a2b2``                 dBAd / dABd
``caparray_w10_l10_a4b4``               dBABAd / dABABd
``caparray_w4_l4_a1b2c4d8_half``        dDCDBDCDADCDBDCDd / dDCDBDCDADCDBDCDd
``caparray_w6_l6_a8b8``                 dBABABABAd / dABABABABd
``caparray_w3_l7_a1b3_half``            dBBABd / dBABBd
``caparray_w5_l5_a2b3c2_half_d2``       ddBCABCABdd / ddBACBACBdd
======================================= ======================================

The bottom plate (pin BOT) is shared by every group, and each group's top
plate is its own pin, the form that the ratio row measures. A
charge-redistribution array that shares the top plate and switches the bottom
plates needs the other form, which the generator does not draw. The islands
of the two rows are joined by metal3 across the gap between the rows, so no
metal3 of BOT lies in the gaps where the top plates leave, and every plate
has BOT across its inner side and a free gap beyond its outer side. BOT
leaves on a metal2 line under that metal3, which runs past the gap beside
each end column, so that both ends of the array see the same, and ends in the
pin on the left. The dummies stand on one metal3 frame on VSUB, which reaches
the ring on the right through via stacks. Each dummy's top metal leaves its
plate away from the array's centre line and drops through a via3 onto the
frame in the gap beyond.

Each active plate's top metal leaves its plate by its own metal4 bridge: out
of the plate across the gap beyond its row (upwards from the upper row), along
the middle of that gap to the gap beside the plate (leftwards in the left half
of the row, rightwards in the right half), and out between the dummies to a
metal3 bar of its group beyond the frame. Every plate thus has one bridge of
the same shape, mirrored, and the only BOT metal that a bridge passes over is
its own plate's 0.14 um margin. A group's bars above and below the array meet
at a metal4 riser on the right, which holds the group's pin (A, B, ..). The
bars and the risers stand in the order of the groups, group 1 nearest, with a
VSUB shield between neighbours, metal3 between bars and metal4 between
risers, so that no riser crosses a bar. Magic couples wires up to its side
halo of 8 um, through the dummy frame, so the bars and risers keep 8 um from
every BOT metal. With the risers 0.3 um outside the frame, a throw-away
extraction (Magic ``c``, no resistance) of the 1 um 1:1 array gave A
403.3 aF and B 396.0 aF to BOT, -0.13 % in the ratio, from the order of the
risers alone. With the 8 um both read 395.0 aF in the same kind of
extraction, and 0.39 fF each on the netlist of ``make signoff`` below.

A group of K units reads its plates and its wiring to BOT, so its ratio to
group 1 is off by the difference of the two groups' wiring a unit over the
unit. The wiring of each group of ``caparray_w4_l4_a1b2c4d8_half`` on the
netlist that ``make signoff`` signs off
(``build/signoff/primitives/netlists/``), summed over every capacitor between
a piece of the group's net and a piece of BOT by ``tools/cap_wiring.tcl``,
beside the plates of the group by hand at tt:

.. list-table::
   :header-rows: 1

   * - group
     - units
     - plates (fF)
     - wiring (fF)
     - wiring a unit (fF)
     - wiring over plates (%)
   * - A
     - 1
     - 35.7
     - 1.83
     - 1.828
     - 5.12
   * - B
     - 2
     - 71.4
     - 3.66
     - 1.828
     - 5.12
   * - C
     - 4
     - 142.8
     - 7.31
     - 1.828
     - 5.12
   * - D
     - 8
     - 285.5
     - 14.59
     - 1.824
     - 5.11

Most of the wiring is Magic's coupling of the top metal to the metal3 under
the plate, which it counts as if the ``mimcap`` layer were not between them.
It is the same on every plate, so it adds to the unit and leaves the ratio.
In the same run it is 0.197 fF a unit (7.5 %) on ``caparray_w1_l1_a2b2`` and
7.515 fF a unit (3.6 %) on ``caparray_w10_l10_a4b4``, equal to the last
digit in A and B on both.

The four corner plates are the only ones that see the VSUB frame, not a
neighbour's BOT island, beyond the gap at their side, and their bridges turn
into the gaps beside the frame. The corners go to the groups at both ends of
the lower row, so a group that holds more of them than its share of the
plates reads low. On 1 um plates a group of two units that holds two corners
reads 0.42 % off its neighbours at ff_lo, -40 C (``-w 1 -l 1 -groups
{2 4}``, ``{4 2}`` and ``{2 2 2 2}``), on 1.5 um plates 0.18 %, and with a
plate 5 um or more long 0.11 % (``-w 1 -l 5``, ``-w 1 -l 30``), from a
throw-away ``signoff run`` of these sets on this form of the generator with
the deck of ``bench/prim/caparrays.tcl``. The sweep's
arrays hold their corners in proportion or have larger plates.

A first form of the generator drew an array with one odd count as one row,
mirrored about that group's middle plate, and joined the plates of the row by
metal3 links at half height. Its two end plates had a link on one side only,
and throw-away runs of the same extraction and deck in a review of the step
read ``-w 1 -l 1 -groups {1 2}`` at -2.61 % at
ff_lo (A 0.267 fF and B 0.208 fF of wiring a plate), ``{1 4}`` at -1.30 %
and ``-w 2 -l 2 -groups {1 2}`` at -0.50 %. No metal3 of BOT can stand in
the gap beside the end plates (capm.11 keeps it 1.34 um from the dummy), so
the row form was dropped, and odd counts take ``-half 1``.

The bench holds every group's top plate at 0 V, so it sees no coupling
between groups. On the signed-off netlists it is 0.60 fF between A and B in
``caparray_w1_l1_a2b2``, 2.22 fF in ``caparray_w10_l10_a4b4`` (0.27 % of a
group) and 3.65 fF in ``caparray_w6_l6_a8b8``, mostly between neighbouring
plates and where a bridge crosses a nearer bar. Without the shields and with
the lower bars in the other order the same arrays gave 4.93, 17.6 and
20.4 fF. It matters where the groups are driven apart.

The array costs more area than its plates, mostly in the dummy ring, the
1.48 um gaps, the 8 um kept around the bars and risers and the shields. The
cell areas are ``signoff``'s figures of the same run:

======================================= ========== ============ =====
cell                                    cell (um²) plates (um²) ratio
======================================= ========== ============ =====
``caparray_w1_l1_a2b2``                 573.1      4            143
``caparray_w10_l10_a4b4``               4099.6     800          5.1
``caparray_w4_l4_a1b2c4d8_half``        3611.8     240          15.0
``caparray_w6_l6_a8b8``                 3138.2     576          5.4
``caparray_w3_l7_a1b3_half``            1144.7     84           13.6
``caparray_w5_l5_a2b3c2_half_d2``       2816.6     175          16.1
======================================= ========== ============ =====

The 6 um array of 8 and 8 units is the size of the amplifier's Miller
capacitor, 1.21 pF across both groups at tt by the kit's model.

The extraction is ``parasitics = "rc"``, as for every other cell. Magic's
resistance extraction runs on the arrays, which hold no MOS, and the
signed-off netlist of ``caparray_w1_l1_a2b2`` holds 56 wiring resistors.

Geometric checker
-----------------

``check/geometry.tcl`` judges what was drawn, so it serves a layout edited
by hand as well as a generated one. It reads no generator parameter. Its
inputs are the role file of the cell, Magic's flat copy of the cell's GDS and,
for a MOS cell, the annotated netlist of ``make stress``. ``check/inputs.tcl``
makes the flat copy: Magic reads the GDS, flattens the cell, saves it and
extracts it, which gives the rectangles by layer (``CELL_flat.mag``) and the
device records with model, position and terminal nets (``CELL_flat.ext``).

::

    tclsh check/geometry.tcl -role build/roles/CELL.tcl -gds build/gds/CELL.gds \
        -work DIR -stress build/stress/CELL.spice CELL

``-mag`` and ``-ext`` take the two files directly instead of ``-gds``, and
``-checks`` names a subset of the four checks. The role file is written by the
generator and holds three ``set`` lines:

=========== =================================================================
name        value
=========== =================================================================
matched     each group with its net: ``{A GA B GB}``
terminal    how a device finds its group: ``gate`` (pair), ``drain``
            (mirror), ``top`` (capacitor plate) or ``pins`` (resistor array,
            each group a pair of pins)
dummy       the net that holds a dummy off (VSUB, the well, or S of a pfet
            mirror with ``-body source``)
=========== =================================================================

The body of a device is its gate (``mvnmos``, ``mvpmos``), its resistor body
(``ppolyres``) or its top plate (``mimcap`` with ``mimcapcontact``). Every
device record must lie on exactly one body and every body must carry one record.
A device of the ``gate`` rule belongs to the group of its gate net, and one of
the ``drain`` rule to the group of its source or drain net, unless its gate
is on the dummy net. Under the ``pins`` rule the resistors joined through nets
that are not pins form a chain, and the two pins at its ends name the group.
A string of series units is then split at its taps into segments.

The checker prints one line for each check, ``PASS`` or ``FAIL`` with the
cell, the reason and a coordinate in um where one applies (a stress failure
names the finger instead). It exits with 1 on a failure and with 2, after one
line, when an input is missing or cannot be read: a missing GDS, role file,
extraction or netlist, a garbled rectangle, device record, role line or
device line, a body with no record, a record on no body, a model with no
known body, a role file that names a group twice, puts a group on the dummy
net or sets a name twice, and a netlist whose finger count differs from the
layout. In the ``-work`` folder the checker deletes only its own two files,
which it then writes again.

=========== ====================================================================
check       rule
=========== ====================================================================
centroid    The area-weighted centroids of the bodies of every two groups lie
            within 0.01 um of each other in x and in y. A failure names the
            two groups that lie furthest apart and gives the offset of the one
            further from the mean of all groups.
dummies     Taken by the middle of their bodies in y, a device joins a row
            when its body overlaps the row's first device in y by at least
            half the lower of the two. The devices that reach furthest left
            and right in every row are dummies, and in a capacitor array
            also the lowest and highest of every column. A MOS dummy has
            its gate on the dummy net, and its source and drain join at most
            one net besides the dummy net, so it may share a diffusion with a
            signal device (finding R4). A resistor or capacitor dummy has
            every terminal on the dummy net.
guard_ring  The tap layers of a device's ring (p-tap for an nfet, n-tap for a
            pfet, either for a resistor or capacitor) are merged into disjoint
            rectangles. A fill from the border of the cell, over a grid made of
            their edges and the body boxes, must not reach any part of a body
            without crossing tap, and a body wholly on tap fails. The fill
            also moves diagonally, so two sides that touch only at a corner
            leave the ring open. A lone ring is filled from the middle of its
            box. A failure gives the gap on the way out: the outermost cell
            that has tap on two separate sides, at its edge toward the
            outside, or, where a whole side is gone, the middle of the open
            stretch of that side.
stress      Every matched finger of a MOS cell has the same {sa, sb} in the
            annotated netlist, in either order (finding F1). A device whose
            gate is on the dummy net is no finger, names are compared without
            case, and each group must have as many fingers in the netlist as
            in the layout. A failure names the first finger that differs from
            the value most fingers share.
=========== ====================================================================

Rows run along x, as every generator draws them, so a cell turned by 90
degrees has its row ends read as column ends, which are checked only in
capacitor arrays. A device as tall as two rows joins the lower one only. The
ring check asks for a closed loop of tap. It does not check the tap's
contacts, the metal over it or its net.

``make check-geometry`` runs the checker on every cell of the sweep, ``JOBS``
at a time, and ``make check`` runs it. On this tree it printed 139 lines, all
``PASS``, in 8 s on 8 cores (``build/geometry.txt``). The groups of every cell
share one centroid to the last digit printed, and the table gives the common
value. The rows column counts the device rows and, for the capacitor arrays,
the columns.

=============================================== ====== =============== =========== ================ ========== ============= ============
cell                                            groups centroid (um)   spread (nm) rows (+ columns) dummy ends ring, devices sa, sb (um)
=============================================== ====== =============== =========== ================ ========== ============= ============
``pair_abba_n_w1_l0p5_f2``                      2      3.370, 0.500    0, 0        1                2          closed, 6     0.285, 1.065
``pair_abba_n_w4_l2_f4``                        2      13.020, 2.000   0, 0        1                2          closed, 10    0.285, 2.565
``pair_abba_p_w1_l0p5_f2``                      2      3.370, 0.500    0, 0        1                2          closed, 6     0.285, 1.065
``pair_abba_p_w4_l2_f4_bs``                     2      13.020, 2.000   0, 0        1                2          closed, 10    0.285, 2.565
``pair_abba_n_w0p42_l0p5_f2_d2``                2      4.150, 0.210    0, 0        1                2          closed, 8     0.285, 1.065
``pair_abba_p_w5_l1_f6``                        2      11.170, 2.500   0, 0        1                2          closed, 14    0.285, 1.565
``pair_abba_p_w0p955_l3p345_f2``                2      11.905, 0.478   0, 0        1                2          closed, 6     0.285, 3.910
``pair_cc2d_n_w0p42_l0p5_f2``                   2      2.295, 2.670    0, 0        2                4          closed, 8     0.285, 1.065
``pair_cc2d_n_w1_l0p5_f4_d2``                   2      4.150, 3.250    0, 0        2                4          closed, 16    0.285, 1.065
``pair_cc2d_p_w2_l1_f4_bs``                     2      4.870, 4.250    0, 0        2                4          closed, 12    0.285, 1.565
``pair_cc2d_n_w10_l1_f10``                      2      9.595, 12.250   0, 0        2                4          closed, 24    0.285, 1.565
``pair_cc2d_p_w10_l1_f20``                      2      17.470, 12.250  0, 0        2                4          closed, 44    0.285, 1.565
``mirror_n_w2_l1_r1x1_half``                    2      4.870, 1.985    0, 0        1                2          closed, 6     0.285, 1.565
``mirror_n_w2_l2_r1x4_half``                    2      15.595, 1.985   0, 0        1                2          closed, 12    0.285, 2.565
``mirror_p_w2_l1_r1x3_half``                    2      8.020, 1.985    0, 0        1                2          closed, 10    0.285, 1.565
``mirror_p_w4_l1_r1x2x8_half_bs``               3      19.045, 2.485   0, 0        1                2          closed, 24    0.285, 1.565
``mirror_n_w1_l0p5_r4x4_rows2_d2``              2      4.150, 3.685    0, 0        2                4          closed, 16    0.285, 1.065
``mirror_p_w2_l0p5_r2x4``                       2      4.445, 2.485    0, 0        1                2          closed, 8     0.285, 1.065
``mirror_p_w1p5_l3_r4x8_rows4_d2_half``         2      17.725, 6.370   0, 0        4                8          closed, 40    0.285, 3.565
``resarray_w1p41_l7p5_a8b8``                    2      17.790, 10.530  0, 0        1                2          closed, 18    --
``resarray_w0p69_l3p5_a1b4``                    2      4.215, 7.730    0, 0        1                2          closed, 7     --
``resarray_w1p41_l6p26_a8b4c2d1e1_chain_half``  5      33.870, 35.645  0, 0        1                2          closed, 34    --
``resarray_w5p73_l10_a1b2``                     2      15.525, 10.180  0, 0        1                2          closed, 5     --
``resarray_w2p85_l5_a4b4_rows2``                2      10.050, 16.510  0, 0        2                4          closed, 12    --
``resarray_w5p73_l2p81_a2b1c8d1_half``          4      81.990, 22.383  0, 0        1                2          closed, 26    --
``resarray_w2p85_l17p17_a8b6c3d8e8_chain_half`` 5      117.000, 33.572 0, 0        1                2          closed, 68    --
``caparray_w1_l1_a2b2``                         2      4.220, 4.220    0, 0        4 + 4            16         closed, 16    --
``caparray_w10_l10_a4b4``                       2      33.700, 22.220  0, 0        4 + 6            20         closed, 24    --
``caparray_w4_l4_a1b2c4d8_half``                4      45.840, 6.220   0, 0        4 + 17           42         closed, 68    --
``caparray_w6_l6_a8b8``                         2      36.660, 14.220  0, 0        4 + 10           28         closed, 40    --
``caparray_w3_l7_a1b3_half``                    2      12.700, 9.220   0, 0        4 + 6            20         closed, 24    --
``caparray_w5_l5_a2b3c2_half_d2``               3      34.900, 11.200  0, 0        6 + 11           34         closed, 66    --
``ring_ptap_2x2``                               --     --              --          --               --         closed        --
``ring_ptap_6x3``                               --     --              --          --               --         closed        --
``ring_ptap_20x12``                             --     --              --          --               --         closed        --
``ring_ptap_12x40_c0p5``                        --     --              --          --               --         closed        --
``ring_nwell_2x2``                              --     --              --          --               --         closed        --
``ring_nwell_8x4``                              --     --              --          --               --         closed        --
``ring_nwell_20x12``                            --     --              --          --               --         closed        --
``ring_nwell_30x6_t0p6``                        --     --              --          --               --         closed        --
=============================================== ====== =============== =========== ================ ========== ============= ============

The centroids agree with those worked out from the letter maps above. With
islands 0.30 um apart, end strips of 0.285 um and inner strips of 0.28 um,
A and B of ``pair_abba_n_w1_l0p5_f2`` lie at x = (1.905 + 4.835) / 2 =
(2.685 + 4.055) / 2 = 3.370 um, and its row starts at y = 0, so y = W/2 =
0.5 um. The row of ``mirror_n_w2_l1_r1x1_half`` (d AB BA d, fingers of 1 by
1 um) gives x = (2.655 + 7.085) / 2 = (3.935 + 5.805) / 2 = 4.870 um. Its
diffusion starts above one gate band of 0.3 + 0.7 um and the gate head
(licon.9 + licon.1 + licon.8a = 0.485 um), so y = 1.485 + 0.5 = 1.985 um.
``tests/geometry.test`` (``drawn-hand-pair``, ``drawn-hand-mirror``) repeats
both calculations from the letter maps and compares them with the printed
centroids within 0.005 um.

Hand-made inputs in ``tests/cases/geometry/`` (device records in
``.records`` files, since ``.ext`` is ignored by git) hold a two-row nfet pair with
its annotated netlist, a row of three pfet groups whose left dummy shares
the drain of A, a chain of two resistor segments, 4 by 4 plates in a ring
of dummies, a lone n-well ring, a pair whose upper row is drawn 0.02 um into
the lower, and a pair with one dummy as tall as both rows. ``tests/geometry.test`` moves single gates
so that two centroids lie 0.009 and 0.011 um apart in x and in y, and moves
each of three groups in turn. It puts a dummy's gate on GA, joins a dummy's
channel from DA to S, removes a row-end dummy, and cuts each side of the ring
and one corner by one tile, erases a whole side, steps a side around an
outward notch, lays the plates on a sheet of tap and puts tap under the
middle of every plate of an open ring. It also changes one finger's {sa, sb}
in B and then in A, writes a model and nodes in upper case, and garbles or
removes each input. Six drawn cells pass (an abba
and a cc2d pair, the three-group mirror, the string, the binary capacitor
array and an n-well ring).

Diffusion-edge stress
---------------------

The kit's g5v0d10v5 models carry the stress of the diffusion edges (BSIM4 LOD:
``kvth0`` 1.1e-8 for the nfet and 3.5e-8 for the pfet, with ``ku0`` and
``saref`` = ``sbref`` of 2.4 to 3 um in the bins). The shift of VT and
mobility depends on 1/(sa + L/2) + 1/(sb + L/2), where sa and sb are the
distances from the gate to the two ends of its diffusion, so it is symmetric
in sa and sb. With sa and sb left at 0 the terms are off, and Magic's
extraction writes neither.

On the old single diffusion D A B B A D the fingers of A sit nearer the ends
than those of B. For ``pair_abba_n_w1_l0p5_f2`` the drawing gives A 1.065 and
3.405 um, B 1.845 and 2.625 um (end strip 0.285 um, finger and inner strip
0.78 um, row 4.97 um), and a deck with these distances typed by hand
(``tests/cases/stress/abba_row_n_w1_l0p5_f2.sp``, tt, 27 C, gates at VDD/2)
reads -1.416 mV, fourteen times the limit of the offset row. In an island
every finger sits 0.285 um from one end and L + 0.565 um from the other, for A
and B alike, so the stress shifts both sides by the same amount.

The pair cells are signed off on a netlist of the project's own that carries
these distances (the ``extracted`` key of each pair in
``signoff/primitives.toml``). ``make stress`` runs ``extract/rc.tcl`` in
Magic on each MOS cell: it reads the cell's GDS, saves the flat layout as
Magic read it, extracts it with resistance (``extresist``) and capacitance,
and writes the netlist with ``ext2spice``. ``extract/stress.tcl`` then reads
the saved layout, forms the gates (``mvnmos``, ``mvpmos``) and the diffusion
islands (the device's diffusion, contact and gate layers, and any tap that
abuts them), and finds the gate of each device line through the terminal
names of Magic's device record and the record's position. It adds ``sa`` and
``sb`` from the gate edges to the island ends along the channel, and checks the
gate's W and L against the line. It refuses, with one line, a device with no
record or no gate, a diffusion that is not a rectangle, a gate that does not
cross its diffusion, a garbled line or rectangle, a layout with subcells, and
ports in another order than the reference netlist. The capacitance of this
netlist equals that of ``signoff extract``: 19.12 fF in 29 capacitors for
``pair_abba_n_w1_l0p5_f2`` in both, summed from ``build/stress/`` after
``make stress`` and from ``build/extracted/`` after ``signoff extract
signoff/primitives.toml pair_abba_n_w1_l0p5_f2`` on this tree.

``tests/stress.test`` holds the checks of this step. Hand-made inputs in
``tests/cases/stress/`` give two n fingers on one island, at 0.25 and 1 um and
at 1 and 0.2 um from its ends, and a p finger with its channel along y, and
each refusal above. On the drawn ``pair_abba_n_w1_l0p5_f2`` the dummies read
0.285 um on both sides and every finger 0.285 and 1.065 um, the values that
follow from licon.5c + licon.1 + licon.11 and licon.1 + 2 licon.11. Every pair
and mirror of the sweep has one {sa, sb} for all its matched fingers, by the
stress rule of the geometric checker (``stress-drawn-sweep``). For the second
simulation the test applies ``tests/faults/shared_diffusion.patch`` to a copy
of the tree, draws and annotates the old row, and simulates it with the bias
of the hand deck. The annotation reads 0.285 and 4.185, 1.065 and 3.405, 1.845
and 2.625 um, the distances typed by hand, and the offset agrees with the hand
deck within 10 %.

Extraction inputs
-----------------

``make stress`` extracts a MOS cell again only when an input of its netlist
changed. ``extract/changed.tcl`` compares a key with the one kept beside the
netlist. The key is the md5 of the GDS with its dates cleared, the reference
netlist, the scripts in ``extract/`` and ``gen/draw.tcl`` (the only
generator file the extraction sources), the resolved ``PDK_ROOT``, the md5 of
the kit's ``sky130A.tech``, ``sky130A.magicrc`` and ``sky130A.tcl``, and
Magic's version string. ``changed.tcl`` runs at every ``make stress``, and
``build/tools.txt`` holds the same kit and Magic part, so that ``make
cells`` draws every cell again when one of them changes. The key held none
of the kit and Magic parts before, so a copy of the kit with metal1 and
metal2 at 160 mohm a square instead of 125 left every key as it was (G9 of
``doc/design_review.rst``). ``tests/stress.test`` has such a copy, another
version string and a missing tech file (``stress-tools-*``).

Wiring over temperature
-----------------------

Magic writes every wiring resistor of an rc netlist at one value, which is
taken as its value at 27 C, and gives it no temperature coefficient and no
layer. The kit's interconnect is far from constant: metal1 to metal5 rise
by 31 to 34 % from 27 to 125 C and fall by 21 to 24 % at -40 C, the vias
and contacts less, against about 6 % for the ``res_high_po`` body. Every bench
(``bench/prim/command.tcl``) therefore passes each cell's part of the
netlist through ``extract/tc.tcl`` before it simulates, and every wiring
resistor gets the same ``tc1`` and ``tc2`` about 27 C, the ngspice nominal
temperature. A line whose value is a kit model keeps the model's own
coefficients, lines of a control block are left alone, and a value that is
not a number ends the cell's deck with one line that names it. A simulation
at 27 C is unchanged.

The pair is chosen so that the wiring reads as high as the highest layer at
each end. ``extract/tc.tcl`` reads ``tc1``, ``tc2`` and ``tref`` (30 C) of
the kit's models in ``combined/continuous/models_resistors.spice`` for every
layer and contact to which Magic's tech file gives a resistance: the two
thick-oxide diffusions, li, metal1 to metal5, licon on n and p diffusion and
on poly, mcon, and via1 to via4. At -40 C licon on p diffusion keeps the most
(0.982131 of its 27 C value), and at 125 C metal5 grows the most
(1.339808). That gives ``tc1`` = 1.56639e-3 and ``tc2`` = 1.93984e-5. The
wiring errors of every row grow with the difference of the groups' wiring,
so this bounds them at both ends where that difference lies in metal, as it
does in the arrays, whose heads (li, licon and mcon) are alike in every
group. It is not a strict bound where one group's extra ohms are metal and
the other's are li or contacts, whose coefficients are lower: a
layer-by-layer model would then let the metal side grow more than the other
(for example 10 ohm of metal2 against 5 ohm of li differ by 7.8 ohm at
125 C, where the pair gives 6.7 ohm). Magic's netlist names no layer, so
this was not checked on the drawn cells. The ``mimcc`` contact of the capacitor arrays has no model in the kit
and takes the same pair. A ``temper`` expression in each value would give
every layer its own curve, but ngspice evaluates it again at every time
point. ``tclsh tools/tc_cost.tcl`` timed one 40 us transient of the largest
pair's stress netlist (``pair_cc2d_p_w10_l1_f20``, 3,021 wiring resistors,
125 C, best of two runs, ngspice's analysis time on one thread) at 2.89 s
plain, 2.91 s with the pair and 17.35 s with ``temper`` expressions, 1.01
and 6.0 times the plain run (``tclsh tools/tc_cost.tcl build/tc-cost`` on
this tree, 8 cores otherwise idle). Seconds depend on the machine, so this
is a run for the record and not a test in CI.

``tests/tc.test`` annotates a hand-made netlist of three wiring resistors
(175 ohm, one of them on a continued line) and one ``res_high_po``, and
ngspice reads 171.873, 175 and 234.466 ohm at -40, 27 and 125 C, the hand
values of 175 times the two ratios above, with the kit resistor equal to
its plain value to 1e-9. It also checks the two layers named above, the
highest ratio taken in either order, a garbled value, a resistor that
already has a coefficient, a missing netlist and a kit without one of the
models. ``tests/bench.test`` checks that the netlist of each cell's deck
carries the pair on every wiring resistor of ``signoff extract``'s netlist,
and that a garbled resistor names its cell while the other cells are
measured.

Hot wiring moves the largest errors from -40 C to 125 C. Before, the string
``resarray_w1p41_l6p26_a8b4c2d1e1_chain_half`` read 0.1176 % at ff_lo,
-40 C, and with the pair on the same drawing its C segment read 0.1466 % at
ff_lo, 125 C (``signoff sim signoff/primitives.toml resarrays --corner
ff_lo`` on a copy of this tree with the old drawing). The wiring bound of
``gen/reswiring.tcl`` now judges the hand spread at both ends (see "Wiring of
a resistor array"), which draws that string again. The amplifier's extracted
netlist will be simulated through the same command procedure, so its rows
carry the same coefficients.

Systematic offset
-----------------

``tclsh bench/prim/pairs.tcl -run``, which signoff starts as a command at
each corner and temperature, writes and runs one deck a pair (see "Bench
time" below). Each pair runs at 10 uA a side (an ideal 20 uA tail) with both drains on one source, 0.8 VDD for nfets and 0.2 VDD
for pfets. A DC sweep of the gate difference V(GB) - V(GA) from -10 to +10 mV
in 0.1 mV steps gives the drain-current difference, and ``offset_sys_mv`` is
the sweep value where it crosses zero. Magic names the p substrate under a
pfet pair ``VSUBS`` and ties it only to capacitors, so the deck declares it
global and holds it at ground. Without the tie the operating point of the
pfet cells was singular and ngspice reached it only through its transient
fallback.
The self-test (``make selftest``) places 1 mV in series with gate A of each
pair's reference netlist, then in series with gate B, and must read +1 and
-1 mV within 2 uV.

Before the sweep, ten ``op`` passes in the control script move the common gate
voltage of each pair with ``alter`` until its tail has 0.5 V across it (V(S) at
0.5 V for an nfet pair and at VDD - 0.5 V for a pfet pair), at whatever corner
and temperature the deck is run. A thick-oxide tail of W/L 10/1 at 20 uA has a
VDSAT of sqrt(2 I / (k' W/L)), about 0.18 V for the nfet (k' = u0 Cox, with
u0 = 0.042 m²/Vs and Cox = 3.0 fF/um² for the 11.6 nm oxide, gives
125 uA/V²) and about 0.25 V for the pfet (u0 = 0.021 m²/Vs, k' near
62 uA/V²), both read from the nominal model cards and before mobility
degradation, which raises them somewhat. The target keeps either in
saturation with margin, and the allowed range of 0.4 to 0.6 V across the tail
still leaves VDSAT + 50 mV. When the tail voltage at the crossing is outside
that range, the deck prints ``bias out of range`` with the cell, V(S) and the
range in volts, and ngspice exits with status 1, which signoff reports as a
run without a value, so the row fails.

Results of ``make signoff`` on the annotated netlists of ``make stress`` (R, C,
``sa`` and ``sb``), with the wiring's temperature coefficients of "Wiring
over temperature", in uV, read from
``build/signoff/primitives/spec/pairs/*/command.log``. Every tail sat at 0.5 V
within 0.1 mV. The tables of this note that give a row at six points were
read from that run, and ``.ci/run`` on a fresh clone of commit e0885e5 gave
a ``spec/values.csv`` equal to it byte for byte.

============================ ========= ========= ========= ========= ========= =========
cell                         tt -40    tt 125    ss_hi -40 ss_hi 125 ff_lo -40 ff_lo 125
============================ ========= ========= ========= ========= ========= =========
pair_abba_n_w1_l0p5_f2       0.022     0.037     0.021     0.035     0.022     0.039
pair_abba_n_w4_l2_f4         0.004     0.008     0.004     0.008     0.004     0.008
pair_abba_p_w1_l0p5_f2       -0.030    -0.045    -0.028    -0.041    -0.033    -0.048
pair_abba_p_w4_l2_f4_bs      -0.024    -0.035    -0.033    -0.066    -0.024    -0.035
pair_abba_n_w0p42_l0p5_f2_d2 0.026     0.045     0.026     0.045     0.027     0.046
pair_abba_p_w5_l1_f6         0.001     0.001     0.001     0.001     0.001     0.001
pair_abba_p_w0p955_l3p345_f2 0.172     0.169     0.314     0.212     0.110     0.151
pair_cc2d_n_w0p42_l0p5_f2    0.009     0.015     0.008     0.015     0.009     0.015
pair_cc2d_n_w1_l0p5_f4_d2    -0.053    -0.093    -0.051    -0.089    -0.054    -0.098
pair_cc2d_p_w2_l1_f4_bs      0.021     0.035     0.021     0.036     0.020     0.035
pair_cc2d_n_w10_l1_f10       0.000     0.000     0.000     0.000     0.000     0.000
pair_cc2d_p_w10_l1_f20       0.003     0.005     0.003     0.005     0.003     0.005
============================ ========= ========= ========= ========= ========= =========

The limit is 100 uV. The island pair is mirror-symmetric about its centre, DA
and DB have one end strip a finger each, and every source strip carries the
current of one A and one B finger, so what is left is at most 0.31 uV, some
three hundred times below the limit. The long pfet set
``pair_abba_p_w0p955_l3p345_f2`` is the largest. The cc2d cells read at most
0.098 uV. These residues were not traced to an element. With hot wiring
they are larger at 125 C than at -40 C, by up to 1.8 times in the cc2d cells.

What the row cannot see
-----------------------

The models of the kit carry no spatial gradient and no mismatch in this row,
so a centroid error alone gives no offset here. The common centroid of every
pair is a property of the drawing (``tests/gen.test``, ``plan-every-finger``),
which the geometric checker reads back from the GDS. The row is a DC measurement at equal drain
voltages, so unequal capacitance of DA and DB (table below) changes nothing in
it, and an AC imbalance (CMRR, PSRR and the settling of each side) is not
measured. Stress from structures outside the cell (wells, other diffusion) is
not modelled beyond the cell's own diffusion ends.

Planted faults
--------------

``tests/faults/shared_diffusion.patch`` draws the old single diffusion
D A B B A D. LVS stays clean, and with ``sa`` and ``sb`` in the extraction the
row reads, in mV (``make signoff``, from
``build/signoff/primitives/faults/shared_diffusion/run/spec/pairs/``):

============================ ========= ========= ========= ========= ========= =========
cell                         tt -40    tt 125    ss_hi -40 ss_hi 125 ff_lo -40 ff_lo 125
============================ ========= ========= ========= ========= ========= =========
pair_abba_n_w1_l0p5_f2       -1.399    -1.409    -1.401    -1.414    -1.397    -1.398
pair_abba_n_w4_l2_f4         -0.413    -0.419    -0.414    -0.419    -0.413    -0.418
pair_abba_p_w1_l0p5_f2       -4.610    -4.645    -4.607    -4.637    -4.614    -4.655
pair_abba_p_w4_l2_f4_bs      -1.382    -1.390    -1.382    -1.389    -1.382    -1.390
pair_abba_n_w0p42_l0p5_f2_d2 -0.337    -0.312    -0.340    -0.319    -0.334    -0.296
pair_abba_p_w5_l1_f6         -1.667    -1.648    -1.665    -1.646    -1.669    -1.649
pair_abba_p_w0p955_l3p345_f2 -1.278    -1.310    -1.310    -1.322    -1.262    -1.304
============================ ========= ========= ========= ========= ========= =========

Every cell fails the row by three to 47 times the limit. The cc2d cells,
which the patch leaves as they are, read at most 0.098 uV in the same runs. The fingers of A
nearest the row ends have the shortest ``sa``, and the sign shows that the stress terms
make A the weaker side in both types, so B needs less gate voltage.

``tests/faults/grouped_fingers.patch`` groups the fingers A A B B B B A A two
to an island, so that from four fingers a device on the outer islands feed A
alone and reach the tail along the source bus. With two fingers a device the
patch draws A B B A, as the generator does. In the same run the row read, in
mV:

============================ ========= ========= ========= ========= ========= =========
cell                         tt -40    tt 125    ss_hi -40 ss_hi 125 ff_lo -40 ff_lo 125
============================ ========= ========= ========= ========= ========= =========
pair_abba_n_w1_l0p5_f2       0.0000    0.0000    0.0000    0.0000    0.0000    0.0000
pair_abba_n_w4_l2_f4         -0.0104   -0.0143   -0.0104   -0.0143   -0.0104   -0.0143
pair_abba_p_w1_l0p5_f2       -0.0000   -0.0000   -0.0000   -0.0000   -0.0000   -0.0000
pair_abba_p_w4_l2_f4_bs      0.0106    0.0144    0.0113    0.0153    0.0106    0.0144
pair_abba_n_w0p42_l0p5_f2_d2 0.0000    0.0000    0.0000    0.0000    0.0000    0.0000
pair_abba_p_w5_l1_f6         0.0082    0.0112    0.0082    0.0112    0.0082    0.0112
pair_abba_p_w0p955_l3p345_f2 0.0002    0.0002    0.0003    0.0002    0.0001    0.0002
============================ ========= ========= ========= ========= ========= =========

At most 15.3 uV, so the row no longer catches this fault on the island pair.
On the first drawing it was caught on one cell, 13 % over the limit
(-0.113 mV for ``pair_abba_p_w4_l2_f4_bs`` in ``make signoff`` of the
previous landing). The fault
stays listed in ``signoff/pending`` as ``primitives:faults:grouped_fingers``.

Two faults are planted for the geometric checker, each a ``[[fault]]`` whose
command is ``make check-geometry``. ``tests/faults/open_guard_ring.patch``
erases the p-tap and its contacts along the bottom side of the ring of
``pair_abba_n_w1_l0p5_f2`` and keeps its li and metal1, so VSUB stays one
net. ``tests/faults/missing_mirror_dummy.patch`` drops the left dummy island
of ``mirror_n_w2_l1_r1x1_half`` from its layout and its netlist alike. Both
patched cells stay clean in DRC and LVS (``signoff run --only drc,lvs`` on a
copy of the tree with both patches and those two cells). In ``make signoff``
on this tree both were caught, with these lines in
``build/signoff/primitives/faults/*/command.log``::

    FAIL guard_ring pair_abba_n_w1_l0p5_f2: guard ring open at (3.370, -2.600): ...
    FAIL dummies mirror_n_w2_l1_r1x1_half: end dummy missing at the left of row 1:
        the device at (0.785, 1.985) has its gate on G

The ring's bottom side ran from y = -3.010 to -2.600 um, so the open side is
named at the inner edge of the side that remains, the lower end of the
vertical sides.

Extracted nets
--------------

``make nets`` prints, from the annotated netlists, the junction area of the
devices on DA, DB, GA and GB, the wiring capacitance of each net (every
capacitor between a piece of the net and another net), the gate area of A and
B together, and the cell area (the box of the cell's paint). On this tree
(``build/nets.rst``):

============================  ========  ========  ========  ========  =======  =======  ======  ======  ======  =======  ======
cell                          DA        DB        GA        GB        DA       DB       GA      GB      gate    cell     cell /
                              junction  junction  junction  junction  wiring   wiring   wiring  wiring  area    area     gate
                              (um2)     (um2)     (um2)     (um2)     (fF)     (fF)     (fF)    (fF)    (um2)   (um2)
============================  ========  ========  ========  ========  =======  =======  ======  ======  ======  =======  ======
pair_abba_n_w1_l0p5_f2        0.570     0.570     0.000     0.000     4.969    4.228    4.266   4.034   2.00    56.48    28.2
pair_abba_n_w4_l2_f4          4.560     4.560     0.000     0.000     14.500   12.781   15.779  16.161  64.00   270.62   4.2
pair_abba_p_w1_l0p5_f2        0.570     0.570     0.000     0.000     6.276    5.034    5.297   4.994   2.00    66.89    33.4
pair_abba_p_w4_l2_f4_bs       4.560     4.560     0.000     0.000     17.963   15.122   18.926  19.559  64.00   295.74   4.6
pair_abba_n_w0p42_l0p5_f2_d2  0.239     0.239     0.000     0.000     5.074    4.363    4.677   4.323   0.84    61.38    73.1
pair_abba_p_w5_l1_f6          8.550     8.550     0.000     0.000     22.893   19.578   20.500  20.937  60.00   281.58   4.7
pair_abba_p_w0p955_l3p345_f2  0.544     0.544     0.000     0.000     10.796   9.513    12.416  12.524  12.78   193.14   15.1
pair_cc2d_n_w0p42_l0p5_f2     0.239     0.239     0.000     0.000     9.580    9.580    7.240   7.240   0.84    128.43   152.9
pair_cc2d_n_w1_l0p5_f4_d2     1.140     1.140     0.000     0.000     14.252   14.252   11.253  11.253  4.00    186.91   46.7
pair_cc2d_p_w2_l1_f4_bs       2.280     2.280     0.000     0.000     18.939   18.939   16.130  16.130  16.00   249.28   15.6
pair_cc2d_n_w10_l1_f10        28.500    28.500    0.000     0.000     48.765   48.766   44.742  44.742  200.00  792.87   4.0
pair_cc2d_p_w10_l1_f20        57.000    57.000    0.000     0.000     101.751  101.751  91.990  91.990  400.00  1294.58  3.2
============================  ========  ========  ========  ========  =======  =======  ======  ======  ======  =======  ======

The islands make the junctions of DA and DB equal in every cell. In
``pair_abba_n_w1_l0p5_f2`` the coupling of each drain to S is nearly equal,
1.34 against 1.31 fF (sums of the capacitors between the two nets in
``build/stress/pair_abba_n_w1_l0p5_f2.spice``). DA still has 0.7 to 3.3 fF
more wiring capacitance than DB, and in the same sums 0.50 of the 0.74 fF of
``pair_abba_n_w1_l0p5_f2`` goes to VSUB. Two scratch runs on
``pair_abba_n_w1_l0p5_f2`` and ``pair_abba_n_w4_l2_f4`` (not committed)
looked for its source: with DB
nearest the row and DA outermost, DA led DB by 0.42 and 0.97 fF, and with the
gap to the dummy islands widened to 1.5 um by 0.62 and 1.39 fF, against 0.74
and 1.72 fF as drawn. Neither removes it, and its source was not isolated. In the cc2d cells the
two rows are mirrors with A and B exchanged, and DA and DB (and GA and GB)
have the same wiring capacitance to 0.001 fF. The cell area is 3.2 to 153
times the gate area, so the small pairs are set by the ring, the buses and,
in a cc2d pair, the strap columns, not by their devices.

Mirror ratio
------------

``tclsh bench/prim/mirrors.tcl -run`` writes and runs one deck a mirror of
the sweep, as the pairs do. Each mirror's reference takes K1 times 10 uA at G (from VDD into G for
an nfet mirror, out of G to ground for a pfet mirror), S sits on the rail, and
every output drain is held at V(G) by a VCVS through a 0 V ammeter, so that
output and reference see one drain voltage. ``ratio_err_pct`` of output k is
100 ((I_k / I_1) / (K_k / K_1) - 1) with I_1 = K1 times 10 uA, one value an
output. The deck also prints ``diode_vgs_v``, the magnitude of the diode's VGS.

Every output drain sits at V(G), so each finger has VDS = VGS and stays in
saturation at any current. The unit current therefore cannot be set only where
the diode needs the supply or more between its gate and the other rail. There
the deck prints ``bias not set`` with the cell and both voltages, after every
other value, and ngspice exits with status 1, which voids the run. A diode
that leaves less than 1.5 V of the supply (room for the VGS of an input pair
near 1 V and two VDSAT of about 0.25 V) prints ``headroom short`` and is
measured all the same. The 1.5 V is this project's own figure for a mirror
that feeds such a stack, not a row of the specification. ``tests/bench.test``
runs the deck on the reference netlists with the supply 1 mV above and 1 mV
below the largest diode voltage at tt. Above, every bias is set. Below, that
mirror alone is named, every cell's values are still printed, and ngspice exits
with status 1.

The diode voltage in V of every sweep mirror in ``make signoff``, from
``build/signoff/primitives/spec/mirrors/*/command.log``. A star marks a diode that
leaves less than 1.5 V of the 3.3 V supply.

======================================= ======= ======= ========= ========= ========= =========
cell                                    tt -40  tt 125  ss_hi -40 ss_hi 125 ff_lo -40 ff_lo 125
======================================= ======= ======= ========= ========= ========= =========
``mirror_n_w2_l1_r1x1_half``            1.145   1.055   1.195     1.109     1.096     1.001
``mirror_n_w2_l2_r1x4_half``            1.269   1.257   1.313     1.307     1.225     1.208
``mirror_p_w2_l1_r1x3_half``            1.452   1.302   1.512     1.367     1.393     1.239
``mirror_p_w4_l1_r1x2x8_half_bs``       1.343   1.143   1.394     1.196     1.291     1.090
``mirror_n_w1_l0p5_r4x4_rows2_d2``      1.090   0.997   1.160     1.071     1.021     0.924
``mirror_p_w2_l0p5_r2x4``               1.247   1.040   1.312     1.107     1.183     0.973
``mirror_p_w1p5_l3_r4x8_rows4_d2_half`` 2.039\* 2.112\* 2.120\*   2.208\*   1.948\*   2.018\*
======================================= ======= ======= ========= ========= ========= =========

The four-row pfet mirror of 1.5 by 3 um units (review G1) runs its 0.75 um
fingers at 5 uA, deep in strong inversion, and leaves 1.09 to 1.35 V. It is
measured like every other cell.

The generator sets no upper bound on L, so it accepts mirrors whose unit
cannot carry 10 uA below the supply. One pfet finger of 0.42 by 5 um at 5 uA
needs 2.92 V at ss, -40 C, and one of 0.42 by 8 um 3.49 V (``tests/bench.test``,
``mirror-long-unit``). A sweep cell of such a unit would void the mirrors
run at that corner, and with it the row for every mirror.
``tests/bench.test`` compares the diode voltage of the deck on the reference
netlists with one finger at its 5 uA on its own, for one nfet and one pfet
cell (1.1004 and 1.4169 V at tt, 27 C), within 1 mV.

The self-test (``make selftest``) runs the deck on copies of the reference
netlists in which the first output, then the reference, has one more finger.
The fingers of a reference netlist are equal and carry no wiring, so with n1
reference fingers and n2 in the first output the first reads exactly
100 / n2 % and the second 100 (n1 / (n1 + 1) - 1) % on every output, from
+6.25 to +50 % and from -11.1 to -33.3 % over the sweep. The self-test allows
0.01 about these values, and the deck reads them to the six digits that
ngspice prints (``build/selftest/expect.txt``).

The self-test of the previous landing widened the fingers by 1 %, which the
models turned into +0.76 to +1.10 % on the first six mirrors. On this tree,
before the self-test was changed, ``make selftest`` read +7.26 % on the
four-row pfet mirror, whose fingers are 0.75 um wide. In one pfet finger of
L 3 um at a VGS of -2.08 V at tt, 27 C, the current a um of width is
6.665 uA at 0.75 um, 7.115 uA at 0.76 um and 6.780 uA at 0.8 um
(``tests/bench.test``, ``mirror-width-bend``). Equal fingers cancel this in a mirror, but a
drawn width near 0.75 um is best avoided where fingers of two widths must
track.

Results of ``make signoff`` on the annotated netlists of ``make stress``, in
%, from ``build/signoff/primitives/spec/values.csv``. The limit is 0.5 %.

======================================== ========= ========= ========= ========= ========= =========
cell and output                          tt -40    tt 125    ss_hi -40 ss_hi 125 ff_lo -40 ff_lo 125
======================================== ========= ========= ========= ========= ========= =========
mirror_n_w2_l1_r1x1_half D2              0.0003    0.0004    0.0002    0.0004    0.0003    0.0004
mirror_n_w2_l2_r1x4_half D2              -0.0001   -0.0000   -0.0001   -0.0000   -0.0001   -0.0000
mirror_p_w2_l1_r1x3_half D2              0.0038    0.0038    0.0036    0.0037    0.0039    0.0040
mirror_p_w4_l1_r1x2x8_half_bs D2         0.0204    0.0207    0.0199    0.0202    0.0209    0.0212
mirror_p_w4_l1_r1x2x8_half_bs D3         0.0168    0.0169    0.0164    0.0165    0.0172    0.0172
mirror_n_w1_l0p5_r4x4_rows2_d2 D2        0.0045    0.0057    0.0041    0.0052    0.0050    0.0063
mirror_p_w2_l0p5_r2x4 D2                 0.0065    0.0071    0.0062    0.0068    0.0068    0.0075
mirror_p_w1p5_l3_r4x8_rows4_d2_half D2   0.0051    0.0048    0.0049    0.0046    0.0033    0.0042
======================================== ========= ========= ========= ========= ========= =========

Every finger has one W, L, sa and sb, so what remains is wiring, and a hand
estimate of the two wiring terms agrees with these figures within a factor of
about 1.5 wherever they exceed 0.001 %. The S bus (metal2, 0.125 ohm/sq, 0.4 um wide) is fed at its
middle, and each source strip draws the current of its two fingers, so a
strip further out sits higher above the rail. A group whose fingers lie
further out on average than the reference's loses gm/I times the difference
of the mean drops. The reference's drains reach G through one via2 of
3.41 ohm more than an output's drains reach their pin, so the diode's drain
sits lower by 3.41 ohm times K1 times 10 uA, and the outputs gain gds/I times
that. gm/I and gds/I come from one finger biased at the diode's VGS in
ngspice at tt, 27 C.

=================================== ===== ====== ======== ======== ======== ===============
cell and output                     gm/I  gds/I  S bus    drain    sum (%)  tt -40 / 125
                                    (/V)  (/V)   term (%) term (%)          (%)
=================================== ===== ====== ======== ======== ======== ===============
mirror_n_w2_l1_r1x1_half D2         6.15  0.072  0        0.0002   0.0002   0.0003 / 0.0004
mirror_n_w2_l2_r1x4_half D2         4.04  0.035  0        0.0001   0.0001   -0.0001 / -0.0000
mirror_p_w2_l1_r1x3_half D2         2.76  0.598  0.0018   0.0020   0.0039   0.0038 / 0.0038
mirror_p_w4_l1_r1x2x8_half_bs D2    5.45  0.076  0.0134   0.0003   0.0137   0.0204 / 0.0207
mirror_p_w4_l1_r1x2x8_half_bs D3    5.45  0.076  0.0114   0.0003   0.0117   0.0168 / 0.0169
mirror_n_w1_l0p5_r4x4_rows2_d2 D2   6.95  0.279  0        0.0038   0.0038   0.0045 / 0.0057
mirror_p_w2_l0p5_r2x4 D2            5.49  0.207  0.0037   0.0014   0.0051   0.0065 / 0.0071
=================================== ===== ====== ======== ======== ======== ===============

Where every island holds one A and one B finger (1:1), both groups see the
same mean source drop. The estimate leaves out the metal1 and via1 of each
drop, which are alike for every strip, and the ring's parallel path in the
``_bs`` cell. The estimate holds the wiring at its 27 C value, so the measured
column grows at 125 C where the table above has hot wiring. The largest
error, 0.021 % in the 1:2:8 mirror at 110 uA on one S bus, is 24 times below
the limit.

The row sees only what changes the DC current of a group at equal drain
voltages. Gradients are not in the models, and the output resistance, the
capacitance of each drain and the matching of the groups' random mismatch
are not measured here.

``tests/faults/half_width_output.patch`` draws and writes the first island
that holds two fingers of D2 at half width, or at the least width of
0.42 um where half would be narrower, so LVS stays clean. The stress
step reads only rectangular islands, so the patch narrows both fingers of the
island, not one. In the same run the row read, in %, from
``build/signoff/primitives/faults/half_width_output/run/spec/mirrors/``:

======================================== ========= ========= ========= ========= ========= =========
cell and output                          tt -40    tt 125    ss_hi -40 ss_hi 125 ff_lo -40 ff_lo 125
======================================== ========= ========= ========= ========= ========= =========
mirror_n_w2_l1_r1x1_half D2              0.00      0.00      0.00      0.00      0.00      0.00
mirror_n_w2_l2_r1x4_half D2              -11.21    -11.16    -11.96    -11.92    -10.44    -10.40
mirror_p_w2_l1_r1x3_half D2              -15.82    -15.76    -16.58    -16.51    -15.01    -15.00
mirror_p_w4_l1_r1x2x8_half_bs D2         0.02      0.02      0.02      0.02      0.02      0.02
mirror_p_w4_l1_r1x2x8_half_bs D3         0.02      0.02      0.02      0.02      0.02      0.02
mirror_n_w1_l0p5_r4x4_rows2_d2 D2        0.00      0.01      0.00      0.01      0.00      0.01
mirror_p_w2_l0p5_r2x4 D2                 -19.99    -21.16    -21.50    -22.35    -18.38    -19.91
mirror_p_w1p5_l3_r4x8_rows4_d2_half D2   -4.95     -5.01     -5.14     -5.24     -4.99     -4.86
======================================== ========= ========= ========= ========= ========= =========

The 1:1, 1:2:8 and two-row cells hold no island of two D2 fingers and are
drawn as before. In the 1:4, 1:3 and 2:4 cells one of 8, 6 and 4 output
fingers' worth of width is lost, -12.5, -16.7 and -25 % by hand. In the
four-row cell two of 16 output fingers go from 0.75 to 0.42 um, -5.5 % by
hand. The narrower fingers carry more than their share of width in the
models, so the row reads somewhat less, and the fault is caught 9.7 to 45
times over the limit.

Bench time
----------

Every bench of the primitives is a signoff command. At each corner and
temperature ``bench/prim/command.tcl`` cuts each cell's subcircuit out of the
netlist that signoff writes, gives its wiring the coefficients of "Wiring
over temperature", writes one deck a cell from signoff's header and that
part, and runs the decks one after another on one ngspice thread each,
because signoff already runs the corners and temperatures side by side. It
prints every cell's figures in the order of the sweep. A cell whose deck
fails (a non-zero exit, an ngspice error, a value that is not a number, a
count of values other than the deck prints, or no subcircuit) is named on
one line after all the figures, the deck's own ``bias out of range:`` or
``bias not set:`` line where it printed one, and the command exits with 1.

One deck of every pair took about the 1.7th to 2nd power of its element
count. ``signoff sim signoff/primitives.toml pairs --corner tt`` (both
temperatures side by side, 8 cores) took 45.8 s for the 12 sweep pairs in one
deck and 21.2 s with one deck a pair. A throw-away sweep of 64 random pairs
(316,284 R and C; Tcl ``srand(8)`` over n and p, abba and cc2d, w 0.42 to
10 um, l 0.5 to 4 um, 2 to 20 fingers) ended in signoff's 30-minute
time-out in one deck, after 7 to 8 of the 10 bias passes, and took 372 s
with one deck a pair, the largest pair (12,369 R and C) 14.6 s. The values
of both forms agree to 1e-8 mV. One deck holding the mirror sweep k times
took 1.6, 3.8, 11.6, 43.6 and 323 s for k = 1, 2, 4, 8 and 16 (ngspice
alone, tt, -40 C), so the mirrors run one deck a cell as well. The resistor
arrays grew from 0.31 to 19.9 s for k = 1 to 64 in one deck, which stays the
faster until about a thousand arrays at about 0.3 s to start an ngspice. The
arrays run one deck a cell all the same, because a command, unlike a deck,
can give signoff's netlist the temperature coefficients before it simulates.
The spec stage of ``make signoff`` took 24 s with every bench a command
against 22 s before (8 cores).

Resistor ratio
--------------

``tclsh bench/prim/resarrays.tcl -run`` is a signoff command like the pair
bench, one deck an array (see "Bench time"). A separate array has 1 V across each group, from its pin 1 to its
pin 2 at ground, and a group's resistance is 1 V over its current. A chain
has 1 V from TOP to BOT with its taps open, and a segment's resistance is its
share of the voltage times the chain's resistance. ``ratio_err_pct`` of group
k is 100 ((R_k / R_1) / (K_k / K_1) - 1), one value for each group after the
first, and ``unit_ohm`` is R_1 / K1.

The self-test (``make selftest``) runs the deck on copies of the reference
netlists in which the first unit of the last group (both halves of it in a
half-unit array), then of group 1, is twice as long. By hand, with the kit's
model at tt (a body of 325 ohm/sq over l + 0.247 um and w - 0.001 um, and a
head of 345.83 ohm um over w + 0.155 um), the lengthened unit adds its body
share s of the unit resistance, so the last group reads 100 s / K and every
other group 100 (1 / (1 + s / K1) - 1). For the 1:1 array of 8 units
s = 0.861, so +10.77 % (the 9/8 - 1 = 12.5 % of a unit without heads), and
-9.72 % the other way. The self-test reads these within 0.03 % and allows
0.1 %.

Results of ``make signoff`` on Magic's rc extraction, in %, from
``build/signoff/primitives/spec/resarrays/*/run.log``. The limit is 0.2 %.

================================================ ========= ========= ========= ========= ========= =========
cell and group                                   tt -40    tt 125    ss_hi -40 ss_hi 125 ff_lo -40 ff_lo 125
================================================ ========= ========= ========= ========= ========= =========
resarray_w1p41_l7p5_a8b8 B                       0.0001    0.0002    0.0001    0.0002    0.0002    0.0002
resarray_w0p69_l3p5_a1b4 B                       0.0091    0.0115    0.0081    0.0103    0.0104    0.0132
resarray_w1p41_l6p26_a8b4c2d1e1_chain_half B     0.0067    0.0085    0.0059    0.0075    0.0077    0.0098
resarray_w1p41_l6p26_a8b4c2d1e1_chain_half C     -0.0334   -0.0423   -0.0297   -0.0376   -0.0386   -0.0489
resarray_w1p41_l6p26_a8b4c2d1e1_chain_half D     -0.0794   -0.1007   -0.0705   -0.0895   -0.0917   -0.1163
resarray_w1p41_l6p26_a8b4c2d1e1_chain_half E     -0.0393   -0.0499   -0.0349   -0.0443   -0.0454   -0.0576
resarray_w5p73_l10_a1b2 B                        0.0009    0.0012    0.0008    0.0010    0.0011    0.0014
resarray_w2p85_l5_a4b4_rows2 B                   0.0232    0.0292    0.0205    0.0259    0.0269    0.0340
resarray_w5p73_l2p81_a2b1c8d1_half B             0.0029    0.0037    0.0026    0.0033    0.0034    0.0043
resarray_w5p73_l2p81_a2b1c8d1_half C             -0.0015   -0.0020   -0.0014   -0.0018   -0.0018   -0.0023
resarray_w5p73_l2p81_a2b1c8d1_half D             0.0130    0.0166    0.0115    0.0148    0.0150    0.0191
resarray_w2p85_l17p17_a8b6c3d8e8_chain_half B    0.0140    0.0176    0.0123    0.0155    0.0163    0.0204
resarray_w2p85_l17p17_a8b6c3d8e8_chain_half C    0.0027    0.0034    0.0024    0.0030    0.0031    0.0039
resarray_w2p85_l17p17_a8b6c3d8e8_chain_half D    0.0062    0.0078    0.0055    0.0069    0.0072    0.0091
resarray_w2p85_l17p17_a8b6c3d8e8_chain_half E    0.0085    0.0107    0.0075    0.0095    0.0099    0.0125
================================================ ========= ========= ========= ========= ========= =========

The string's D segment, one unit whose two halves lie near the row's ends,
is the largest at -0.116 %, at ff_lo, 125 C. The errors scale with the
wiring over the unit resistance, so they are largest at ff_lo, where the
units are lowest, and at 125 C, where the wiring has grown by a third and
the units by 3 to 6 %. The low-ohm array of 305 ohm a unit stays within
0.020 %. Before the coefficients, the string was the plain layout and read
at most 0.1176 % (C, ff_lo, -40 C), and 0.1466 % at ff_lo, 125 C with them
(see "Wiring over temperature").

A throw-away draw of 40 sets that the generator takes (seed 20261225 over
the four widths, l of 0.51 to 21 um, two to four groups of 1 to 8 units,
either wiring, half-units or not, one or two rows) was drawn clean by Magic
on every set and read at most 0.077 % (``-width 0.69 -l 1.52 -groups {8 4 4}
-wiring chain -half 1``) on the same extraction and deck at all six points.
No set of that draw met the wiring bound.

The unit resistance of the first five arrays from the same runs against the
hand value of the kit's model, which adds the corner's sheet resistance (370 ohm/sq at ss_hi, 277 at
ff_lo), head resistance (1.125 and 0.875 times) and poly width (``sw_polycd``
of +5.5 nm at ss and -5.5 nm at ff, which widens the body by 0.011 um or
narrows it by that) and the body's temperature terms (0.514e-3/K and
1.22e-6/K² about 30 C). The head has no temperature term in the model.

================================================ ========= ========= ========= ========= ========= =========
cell, ohm a unit, extracted / hand               tt -40    tt 125    ss_hi -40 ss_hi 125 ff_lo -40 ff_lo 125
================================================ ========= ========= ========= ========= ========= =========
resarray_w1p41_l7p5_a8b8                         1966/1954 2131/2115 2217/2205 2402/2386 1695/1684 1838/1822
resarray_w0p69_l3p5_a1b4                         2147/2124 2315/2283 2399/2376 2586/2554 1871/1848 2018/1985
resarray_w1p41_l6p26_a8b4c2d1e1_chain_half       1978/1953 2127/2093 2226/2201 2393/2359 1713/1688 1842/1808
resarray_w5p73_l10_a1b2                          629/623   684/675   713/707   775/766   539/533   586/578
resarray_w2p85_l5_a4b4_rows2                     703/696   760/749   795/787   859/848   605/598   654/644
================================================ ========= ========= ========= ========= ========= =========

The extraction reads 6 to 34 ohm a unit above the model, which is the
wiring that the reference netlist does not hold (heads, vias, columns and
links, see the wiring tables above), most at 125 C, where it carries the
coefficients of "Wiring over temperature".

``tests/faults/long_string_unit.patch`` draws the first unit of the first
group of every chain (both halves of one unit of the string's 8-unit segment)
with its body twice as long, and writes those elements at twice their l, so
that LVS, which compares the merged length of each segment within 1 %, stays
clean. Group 1 is the lengthened segment, so every other segment reads low.
By hand the unit adds 2 x 325 x 2.97 / 1.409 = 1370 ohm to about 16.2 kohm,
so the others read 100 (1 / 1.085 - 1) = -7.8 %. The row read, in the same run
(``build/signoff/primitives/faults/long_string_unit/run/spec/resarrays/``),
-7.68 to -7.97 % on every other segment at every corner and temperature, and
left the arrays without a chain as they were. The patch lengthens the 2.85 um
chain's first unit as well, 2 x 325 x 8.425 / 2.849 = 1922 ohm on about
17.6 kohm by hand, -9.8 %, and its other segments read -9.51 to -9.66 %. The issue's +12.5 % is the
reading of that segment against the others with no heads, the opposite sense
of the row's reference to group 1.

``tests/faults/long_string_unit_layout.patch`` draws the same unit long in
the layout alone. ``make signoff`` then fails LVS on the string
(``XA1 is res_high_po W=1.41 L=50.08 in the schematic and W=1.41 L=56.02 in
the layout``), so a unit drawn long by itself cannot reach the ratio row.

Capacitor ratio
---------------

``tclsh bench/prim/caparrays.tcl -run`` is a signoff command like the pair
bench, one deck an array. Every array has its shared plate BOT driven by 1 V ac at 1 MHz and
each group's own plate held at 0 V by a source, so each group sees only the
capacitance between its net and BOT. A group's capacitance is the imaginary
part of its source's current over 2 pi f, ``ratio_err_pct`` of group k is
100 ((C_k / C_1) / (K_k / K_1) - 1), one value for each group after the first,
and ``unit_ff`` is C_1 / K1, one unit (two plates with ``-half 1``).

The self-test (``make selftest``) runs the deck on copies of the reference
netlists in which the first unit of the last group (both plates of it in a
half-unit array), then of group 1, is 1.02 times as wide. The kit's model at
tt is 2 fF/um² over W + 0.15 um by L + 0.15 um, with no perimeter term, so
the wider unit adds s = 0.02 W / (W + 0.15) of a unit. The last group then
reads 100 s / K and every other group 100 (1 / (1 + s / K1) - 1). For the
10 um array of 4 and 4 units s = 0.0197, so +0.493 % and -0.490 %, and the
self-test reads 0.4926 % and -0.4902 % and allows 0.002 %.

In ``tests/bench.test`` the deck on the reference netlists at tt reads every
group at 0 and ``unit_ff`` equal to the model by hand within 0.5 % on every
set. On ``signoff extract``'s netlists of the 1 um and the 10 um array it
reads 2.842 fF and 213.56 fF, the model (2.645 fF and 206.05 fF) plus the
wiring a unit of group 1 summed from the same netlists, within 2 %.

Results of ``make signoff`` on Magic's rc extraction, in %, from
``build/signoff/primitives/spec/caparrays/*/run.log``. The limit is 0.5 %.

================================ ========= ========= ========= ========= ========= =========
cell and group                   tt -40    tt 125    ss_hi -40 ss_hi 125 ff_lo -40 ff_lo 125
================================ ========= ========= ========= ========= ========= =========
caparray_w1_l1_a2b2 B            -0.0000   -0.0000   -0.0000   -0.0000   -0.0000   -0.0000
caparray_w10_l10_a4b4 B          -0.0000   -0.0000   -0.0000   -0.0000   -0.0000   -0.0000
caparray_w4_l4_a1b2c4d8_half B   0.0000    0.0000    0.0000    0.0000    0.0000    0.0000
caparray_w4_l4_a1b2c4d8_half C   -0.0000   -0.0000   -0.0000   -0.0000   -0.0000   -0.0000
caparray_w4_l4_a1b2c4d8_half D   -0.0111   -0.0111   -0.0094   -0.0094   -0.0132   -0.0132
caparray_w6_l6_a8b8 B            -0.0000   -0.0000   -0.0000   -0.0000   -0.0000   -0.0000
caparray_w3_l7_a1b3_half B       -0.0327   -0.0327   -0.0279   -0.0279   -0.0386   -0.0386
caparray_w5_l5_a2b3c2_half_d2 B  -0.0208   -0.0208   -0.0178   -0.0178   -0.0245   -0.0245
caparray_w5_l5_a2b3c2_half_d2 C  -0.0000   -0.0000   -0.0000   -0.0000   -0.0000   -0.0000
================================ ========= ========= ========= ========= ========= =========

The capacitor model has no temperature term, and the wiring resistance,
which now has one, changes nothing at 1 MHz, so both temperatures read alike
to the fourth decimal. The errors follow the wiring over the plates, which
is largest at ff_lo, where the area capacitance is lowest. In the binary
array D holds the four corner plates and reads 0.013 % low. In
``caparray_w5_l5_a2b3c2_half_d2`` the four corners are B's, 4 of its 12
plates, and B reads 0.025 % low against A.

A throw-away draw of 40 sets (seed 20261225: W and L from 1 to 30 um, two to
five groups of 1 to 8 units, half-units or not, one or two dummy rings), with
11 chosen edge sets beside it, was taken through ``signoff run`` with the
same deck at all six points, on the first form of the generator. It refused
23 of the 51 sets (more than one odd count, and half-units whose L is off the
10 nm grid). Of the 28 others, 8 failed Magic's DRC on vias whose centres
fell between grid points, and 5 of those failed LVS, because a dummy's via3
was not cut and its top plate floated. The via procedures now snap their
centres, and those 8 sets draw clean and pass LVS (``tests/draw.test`` keeps
two of them, with their odd count made even). Every set met the row, the
worst at -0.28 % (``-w 1 -l 2 -groups {1 3} -half 1``, group B, ff_lo). The
draw held no one-row array of small plates, which the review above found.
The same set read -0.28 % again on the present form, in the throw-away run
of the corner sets.

``tests/faults/wide_cap_unit.patch`` draws and writes the first unit of the
last group of every array (both of its plates in a half-unit array) 10 %
wider, and widens the column pitch by as much so that every gap holds. By
hand the last group gains 0.1 W / (W + 0.15) of a unit. The row read, in the
same run (``build/signoff/primitives/faults/wide_cap_unit/run/spec/caparrays/``):

================================ ======= ======== ===============
cell and group                   hand    tt       all six points
================================ ======= ======== ===============
caparray_w1_l1_a2b2 B            +4.35   +4.32    +4.01 to +4.67
caparray_w10_l10_a4b4 B          +2.46   +2.47    +2.45 to +2.49
caparray_w4_l4_a1b2c4d8_half D   +1.20   +1.19    +1.17 to +1.22
caparray_w6_l6_a8b8 B            +1.22   +1.22    +1.21 to +1.24
caparray_w3_l7_a1b3_half B       +3.17   +3.08    +3.00 to +3.15
caparray_w5_l5_a2b3c2_half_d2 C  +4.85   +4.86    +4.78 to +4.95
================================ ======= ======== ===============

The hand value leaves out the wiring of the plates, which dilutes it, and the
wider plate's own wiring, which adds to it. Four arrays read three times the
0.5 % limit or more at tt, so the row catches the fault. The fault run
simulates the row alone. The patched arrays drawn in a copy of the project
passed ``signoff run --only drc,lvs`` on all six cells (a throw-away run), so
LVS does not see the fault.

Pin capacitance of the capacitor arrays
---------------------------------------

Each pin's capacitance to VSUB and the wiring capacitance between it and the
other pins, in fF, summed over the pieces of its net in signoff's rc
extraction (``tclsh tools/pin_caps.tcl`` on
``build/signoff/primitives/netlists/CELL.spice`` of the ``make signoff`` run
behind the six-point tables). The plates themselves are not in the last
column.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - to VSUB
     - wiring to the other pins
   * - ``caparray_w1_l1_a2b2``
     - A
     - 10.83
     - 1.00
   * -
     - B
     - 12.57
     - 1.00
   * -
     - BOT
     - 2.40
     - 0.79
   * - ``caparray_w10_l10_a4b4``
     - A
     - 50.49
     - 32.28
   * -
     - B
     - 46.81
     - 32.28
   * -
     - BOT
     - 25.84
     - 60.12
   * - ``caparray_w4_l4_a1b2c4d8_half``
     - A
     - 22.91
     - 3.88
   * -
     - B
     - 47.75
     - 7.22
   * -
     - C
     - 61.64
     - 13.27
   * -
     - D
     - 70.45
     - 23.55
   * -
     - BOT
     - 23.15
     - 27.39
   * - ``caparray_w6_l6_a8b8``
     - A
     - 55.21
     - 23.92
   * -
     - B
     - 51.40
     - 23.92
   * -
     - BOT
     - 24.43
     - 40.54
   * - ``caparray_w3_l7_a1b3_half``
     - A
     - 15.74
     - 2.88
   * -
     - B
     - 28.19
     - 6.52
   * -
     - BOT
     - 7.38
     - 7.33
   * - ``caparray_w5_l5_a2b3c2_half_d2``
     - A
     - 37.71
     - 7.30
   * -
     - B
     - 52.55
     - 9.31
   * -
     - C
     - 36.58
     - 7.36
   * -
     - BOT
     - 15.99
     - 17.53

Each group's pin carries its bridges, which cross the VSUB frame, and its bar
and riser beside the VSUB shields, so it has up to 4.5 times the
capacitance of BOT to the substrate (about twice in the 6 um and 10 um
arrays), the reverse of the usual MiM rule that the bottom plate carries the
larger parasitic. BOT is therefore the pin to
put on the high-impedance node. In the Miller-size array
``caparray_w6_l6_a8b8``, with A and B joined to one plate, BOT puts 24.4 fF on
its node and the joined groups 106.6 fF on theirs. The one exception is the
binary array, where the group of one unit, A, has 22.9 fF against 23.2 fF of
BOT. ``tests/bench.test`` (``caparray-pin-caps``) checks that BOT is the
least of the 1 um and 10 um arrays' pins, and ``tests/wiring.test`` checks
the tool on a hand-written netlist and refuses a garbled capacitor, a
missing netlist, a netlist of two cells, one without VSUB and one without
capacitors.

Topology study
--------------

The amplifier is a two-stage Miller op-amp in a non-inverting loop around a
16-unit string of ``res_high_po``, drawn only from kit devices. The study
compares two candidates on the schematic before any layout is drawn:

- a: a pfet input pair with its well on the common source, an nfet mirror
  load, an nfet common-source second stage with a pfet current-source load
  (``pga/pga.spice``, subcircuits ``pga``, ``opamp``, ``bias``);
- b: an nfet input pair on the substrate, a pfet mirror load and a pfet
  second stage with an nfet current-source load (``pga/study/pga_b.spice``,
  subcircuits ``pga_b``, ``opamp_b``, ``bias_b``).

Both share the string, the tap switches (``string16``, ``half``, ``tgate``),
a Miller capacitor of four 14 by 14 um ``cap_mim_m3_1`` plates with an 18 by
1.41 um ``res_high_po`` nulling resistor (4.43 kOhm at tt), and a constant-gm core whose
density-setting pair (1 and 4 units, the resistor of five 25 by 1.41 um
units in the source of the larger) is of the input pair's type and runs at
the input pair's current density. In a the pair is 362 um at 19 uA a side
and the core's unit 48 um at 2.6 uA, both 18.6 to 19 um/uA at tt. The core
feeds a strong-inversion diode line (``PB`` in a, ``BN`` in b), which sets
the tail (16 units) and the second stage (44 units). Each tap switch is a
transmission gate (nfet 4/0.5, pfet 8/0.5) with its own inverter, so the
codes are set by the one-hot pins S0 to S4 until the decoder is built.

The start-up circuit is a 0.42 by 20 um device that pulls a node up (a) or
down (b) against a sense device on the core's other gate line, and a third
device that draws current out of the core's diode while that node says the
core is off. In operation the sense device holds the node within 37 mV of its
rail, and the pull-up draws 0.69 uA (ss_hot) to 2.76 uA (ff_36v_cold) in a,
from the ``op`` bench of ``make study`` on this tree.

Sizes from the sizing procs
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The random offset budget is split into 0.9 mV for the pair and 0.55 mV for
the load, 1.05 mV in all against the limit of 1.2 mV. ``pga/size.tcl`` calls
``oshmatch::size_offset`` for the pair and ``oshmatch::size_ratio`` for the
load, whose current-ratio budget is the load's offset share times the pair's
gm/Id, with both gm/Id values from the ``op`` bench at tt. It then compares
the drawn sizes and prints each contribution. From ``make study`` on this
tree (``build/study/summary.txt``):

========= ============ ============= ============= ========= ================= =========
candidate pair, procs  pair, drawn   load, procs   load,     gm ratio load to  total
          (W at L)     (sigma)       (W at L)      drawn     pair, load sigma  sigma
========= ============ ============= ============= ========= ================= =========
a         361.58 at 1  362, 0.899 mV 41.64 at 3.2  42        0.553, 0.548 mV   1.053 mV
b         163.01 at 1  164, 0.897 mV 59.93 at 3.2  60        0.445, 0.550 mV   1.052 mV
========= ============ ============= ============= ========= ================= =========

The pair's sigma by hand is A_VT / sqrt(W L): 17.11 / sqrt(362) = 0.899 mV
for the pfet pair and 11.49 / sqrt(164) = 0.897 mV for the nfet pair. The
load's is the gm ratio times A_VT / sqrt(W L), 0.553 x 11.49 / sqrt(134.4)
= 0.548 mV in a. The gm ratio of a ranges from 0.47 (ff_36v_hot) to 0.64
(ss_cold) over the points, where the load's share is 0.47 to 0.64 mV, so the
total lies between 1.01 and 1.10 mV. The 40-sample and 300-sample runs of R2
come with the Monte Carlo step.

The string's half-unit is the narrowest width whose 1 kOhm length is at least
the length that ``size_ratio -res`` gives for a random 18-to-24 dB step sigma
of 0.03 dB. A step's ratio between two segments of m units each has a
log-ratio sigma of half a half-unit's over sqrt(m), so the budget is a pair
sigma of 0.977 % at 18 to 24 dB. With the body-and-head model:

========== ================= ===================== ====================
width (um) length for 1 kOhm shortest length from  step sigma at 1 kOhm
           (um)              the procs (um)        (dB)
========== ================= ===================== ====================
0.69       1.01              16.78                 0.148
1.41       3.13              9.75                  0.061
2.85       7.51              5.76                  0.025
5.73       16.34             3.34                  0.011
========== ================= ===================== ====================

The string is drawn with 2.85 by 7.5 um half-units (999 ohm at tt), 32 in
all, 32 kOhm between VFB and VREF.

Points and benches
~~~~~~~~~~~~~~~~~~

``make study`` writes, with ``bench/pga/study.tcl``, one deck for each
candidate, point and bench, and runs them ``JOBS`` at a time, one ngspice
thread and one folder each. The points are the five corners of
``signoff/pga.limits.toml``, the thirteen of ``signoff/pga_crossings.limits.toml``
and ``ff_36v_cold`` (ff, low R and C, 3.6 V, -40 C), which completes the
fastest point at both temperatures. Each header holds the kit's files for the
point with mismatch off. The decks run without the kit's ``set
ngbehavior=hsa``, which the sign-off command sets, so its figures for the same
benches differ from these. The benches are the decks of ``bench/pga/``, which
instantiate ``pga`` by name, take the supply from ``{vdd}``, drive VREF from
``.param vref`` through ``rref`` = 15 ohm and load VOUT with 2 pF. For
candidate b the writer changes the cell name, VREF (1.6 V) and the polarity
of the device names that the benches read inside the op-amp and the core.

=========== ==================================== ================================================
bench       figures                              method
=========== ==================================== ================================================
``dc``      ``offset_mv``, ``idd_ua``            operating point at 0 dB, VIN = VREF
``gain``    ``step_*_err_db``, ``gain_24db_db``  AC at 1 kHz at every code, the codes changed by
                                                 ``alter`` of the S sources
``ac``      ``bw_24db_mhz``, ``gbw_mhz``,        closed loop at 24 dB against its 1 kHz gain;
            ``ugf_mhz``, ``a0_db``               an open-loop copy at 0 dB whose VFB follows
                                                 VOUT through 1e9 H at DC and takes the AC drive
                                                 through 1 F; ``gbw_mhz`` is its gain at 1 MHz
                                                 times 1 MHz
``loop``    ``pm_code*_deg``, ``fc_code*_mhz``,  Tian's probe between VOUT and VFB at VIN = VREF,
            ``pm_0db_deg``,                      one voltage and one current injection at every
            ``pm_worst_code_deg``                code
``range``   ``tail_margin_mv``,                  the tail's VDS less VDSAT less 50 mV over the
            ``range_code*_low_v``, ``_high_v``   input peak of 1 Vpp out at 12 dB (VREF ± 0.125
                                                 V); the VIN interval at every code where the
                                                 output, divided by the gain, stays within 1 mV
                                                 of VIN less VREF
``startup`` ``startup_degenerate_us``,           transients from the core's zero-current state
            ``startup_ramp_1us_us``,             (``.ic`` with ``uic``, VDD at its value) and
            ``startup_ramp_1ms_us``              with VDD ramped from 0 V in 1 us and 1 ms; the
                                                 time after which the supply current and VOUT
                                                 stay within 1 % of the operating point, or
                                                 ``off``
``noise``   ``vn_10k_nv``                        ``.noise`` at 24 dB, input-referred, 10 kHz
``psrr``    ``psrr_10k_db``                      AC on VDD at 0 dB against the signal gain, 10 kHz
``op``      gm, gm/Id, currents, input           the operating point that the sizing and the
            capacitance, switch resistance       hand values read (study only)
=========== ==================================== ================================================

Each method is first run on an ideal ``pga`` cell of the same pins
(``bench/selftest/pga_ideal.spice``) in ``make selftest``, against hand values
from ``bench/selftest/pga.tcl -expected``. Its run in CI on this tree
(``build/selftest/expect.txt``) gave the following: a 3 mV source in series with VIN reads
+2.9991 mV and -3 mV reads -3.0009 mV (hand +2.999097 and -3.000897 with the
finite gain); a bottom unit shortened by rref, so that every tap ratio is
exact, reads step errors within 0.0001 dB of zero (hand -0.00001 to
-0.00008 dB, the finite gain), equal units read the rref-only step errors
(-0.0325 dB at 18 to 24 dB against -0.0325 by hand) and one bottom unit 2 %
long reads -0.1171 dB (hand -0.1171); a one-pole loop reads a 24 dB bandwidth of 0.627938 MHz
(hand 0.627938); and a two-pole loop reads 59.44 degrees at 0 dB and 72.07 at
the worst code (hand 59.443 and 72.075). ``tests/pgabench.test`` checks that
the same loop with p2 lowered for 5 degrees less fails, and that the 24 dB
bandwidth read against an ideal gain of 16 instead of the 1 kHz gain
(``tests/faults/bw_wrong_reference.patch``) fails. An ideal ``sw`` switch reads
off in ngspice's AC analysis whatever its operating point, so the ideal cell's
taps are conductances set by S0 to S4.

Results
~~~~~~~

From ``make study`` on this tree (``build/study/table.rst``; GBW and the 24 dB
bandwidth in MHz, phase margins in degrees, offset in mV, supply current in
uA, tail margin in mV, noise in nV/rtHz at 10 kHz and 24 dB, PSRR in dB at 10
kHz, start-up in us from the zero-current state and for the 1 us ramp):

Candidate a

============== ====== ===== ====== ===== ======= ===== ===== ===== ===== =========
point          GBW    PM 0  PM 1-4 BW 24 offset  IDD   tail  noise PSRR  start    
============== ====== ===== ====== ===== ======= ===== ===== ===== ===== =========
tt             34.9   70.1  69.1   2.17  -0.037  156   1003  26.1  99    0.51/1.18
ss_cold        24.7   80.3  77.1   1.52  0.041   99    312   26.0  98    0.77/1.46
ss_hot         24.7   73.1  72.4   1.53  0.073   159   493   30.6  93    0.59/1.36
ff_cold        46.6   67.8  65.5   2.92  -0.072  160   962   23.3  95    0.45/1.16
ff_hot         45.1   62.0  60.2   2.87  -0.119  248   1118  27.3  89    0.44/1.28
tt_27v_cold    32.0   74.1  71.4   1.99  -0.023  115   344   25.1  97    0.59/1.40
tt_27v_hot     31.7   67.1  66.2   1.99  -0.042  184   515   29.4  91    0.54/1.32
tt_33v_cold    34.9   72.8  71.6   2.16  -0.029  126   935   24.3  102   0.54/1.22
tt_33v_hot     33.9   67.4  66.7   2.12  -0.054  196   1104  28.7  95    0.49/1.18
ss_33v_cold    26.9   78.6  77.6   1.65  0.036   108   905   25.2  103   0.64/1.28
ss_33v_hot     26.3   72.9  73.0   1.62  0.063   170   1083  29.9  97    0.55/1.20
ff_27v_cold    42.2   68.1  65.1   2.66  -0.084  140   372   24.1  96    0.54/1.35
ff_27v_hot     41.8   61.1  59.6   2.67  -0.144  223   531   28.1  88    0.47/1.55
ss_lowrc_cold  42.3   66.6  64.4   2.66  0.032   135   276   24.1  97    0.54/1.35
ff_highrc_hot  26.9   72.3  73.8   1.66  -0.093  185   1178  29.6  91    0.55/1.33
ff_36v_hot     47.1   61.6  60.2   2.99  -0.110  262   1411  26.9  92    0.46/1.19
ss_36v_cold    27.9   77.2  77.6   1.71  0.034   113   1201  24.9  104   0.60/1.20
ff_36v_cold    49.0   66.6  65.4   3.07  -0.067  171   1257  22.8  97    0.46/1.08
============== ====== ===== ====== ===== ======= ===== ===== ===== ===== =========

Candidate b

============== ====== ===== ====== ===== ======= ===== ===== ===== ===== =========
point          GBW    PM 0  PM 1-4 BW 24 offset  IDD   tail  noise PSRR  start    
============== ====== ===== ====== ===== ======= ===== ===== ===== ===== =========
tt             30.9   68.3  65.2   1.95  0.015   131   314   43.6  70    0.38/1.11
ss_cold        26.3   64.2  65.3   1.66  -0.055  98    272   39.4  69    0.49/1.11
ss_hot         22.3   70.0  69.2   1.40  0.037   138   331   50.1  67    0.41/1.12
ff_cold        41.3   61.0  58.2   2.65  -0.002  124   310   38.7  72    0.37/1.09
ff_hot         36.5   60.6  59.1   2.34  0.104   179   355   49.4  71    0.32/1.10
tt_27v_cold    31.8   59.4  60.2   2.04  -0.039  105   294   39.2  70    0.43/1.11
tt_27v_hot     27.6   63.9  63.6   1.75  0.063   152   347   49.8  69    0.36/1.11
tt_33v_cold    32.9   68.6  64.9   2.07  -0.019  112   292   38.9  70    0.42/1.11
tt_33v_hot     28.4   68.5  66.0   1.79  0.078   157   344   49.7  69    0.35/1.11
ss_33v_cold    27.2   74.7  70.7   1.69  -0.034  103   271   39.0  69    0.48/1.11
ss_33v_hot     23.0   75.2  71.8   1.43  0.053   143   329   50.0  67    0.39/1.12
ff_27v_cold    39.9   52.8  54.1   2.59  -0.020  117   312   38.9  72    0.38/1.09
ff_27v_hot     35.3   56.5  57.1   2.28  0.091   172   358   49.3  71    0.32/1.09
ss_lowrc_cold  43.6   46.1  49.9   2.89  -0.053  126   251   38.4  73    0.40/1.09
ff_highrc_hot  21.8   76.7  72.7   1.36  0.109   137   395   50.9  67    0.38/1.12
ff_36v_hot     37.0   61.5  59.5   2.36  0.109   182   353   49.4  72    0.32/1.10
ss_36v_cold    28.4   75.8  71.3   1.76  -0.028  109   267   38.9  69    0.47/1.08
ff_36v_cold    44.1   62.1  58.3   2.82  0.005   134   305   38.6  73    0.35/1.06
============== ====== ===== ====== ===== ======= ===== ===== ===== ===== =========

With the 1 ms ramp the supply current and VOUT settle between 968 and 987 us
in a (941 and 996 us in b), before the ramp ends, once the supply is within
1.3 to 3.2 % of its value. The 24 dB bandwidth of a is 1.53 MHz at the
slowest point. With the real bias core, ss_hot (24.67 MHz) and ss_cold (24.70 MHz) are equally slow. The
weak-inversion core makes gm1 follow 1/R, and the high R and C corner at
125 C is slowest by 0.1 %. ``ss_lowrc_cold`` has 1.71 times the GBW of
``ss_cold`` in a, as P4 expects. Its phase margin in a is 64.4 degrees, and
the least lies at ``ff_27v_hot``.

=============================================== ======== ============= ===========================
target (from the plan)                          limit    a (worst)     b (worst)
=============================================== ======== ============= ===========================
GBW, slowest point                              20 MHz   24.7 ss_hot   21.8 ff_highrc_hot
GBW, tt                                         28 MHz   34.9          30.9
phase margin, every code and point, VIN at VREF 55 deg   59.6          46.1 ss_lowrc_cold (fails)
                                                         ff_27v_hot
24 dB bandwidth, slowest point                  1 MHz    1.53          1.36
systematic offset                               0.3 mV   -0.144        0.109
                                                         ff_27v_hot
random offset sigma (procs)                     1.2 mV   1.053         1.052
supply current, tt                              190 uA   156           131
supply current, every point                     400 uA   262           182
                                                         ff_36v_hot
start-up, every point, both ramps               settles  settles       settles
tail margin at 2.7 V                            0 mV     276           251
                                                         ss_lowrc_cold
noise at 10 kHz, 24 dB (stretch 30)             nV/rtHz  22.8 to 30.6  38.4 to 50.9
PSRR at 10 kHz (stretch 60)                     dB       88 to 104     67 to 73
=============================================== ======== ============= ===========================

Hand values beside the figures, all at tt unless named:

- GBW = gm1 / (2 pi Cc). The op bench gives gm1 = 364.1 uS, and Cc is four
  plates of 2.0 fF/um² over (14 + 0.15)², 1.602 pF, so 36.2 MHz against
  34.9 MHz simulated (``gbw_mhz``). At ss_hot, 290.8 uS and 1.810 pF give
  25.6 MHz against 24.7.
- The second pole is gm6 / (2 pi C_L) with gm6 = 1.245 mS and 2 pF, 99 MHz,
  before the nulling resistor. Rz is 325 (18 + 0.247) / 1.409 + 345.8 /
  1.565 = 4.43 kOhm against 1/gm6 = 0.80 kOhm, so the zero lies in the left
  half plane at 1 / (2 pi Cc (Rz - 1/gm6)) = 27 MHz and lifts the crossover above the GBW
  (``fc_code0_mhz`` 45.1 MHz at tt).
- The feedback pole at the 6 dB tap: the tap sees 16 || 16 kOhm from VOUT and
  VREF plus the switch's 0.73 kOhm, and the inverting gate about
  (Cgs + Cgb) / 2 = (312 + 132) / 2 = 222 fF (half, because the common
  source follows the input by half in differential mode). That puts it at
  1 / (2 pi 8.73 kOhm 222 fF) = 82 MHz, 12 degrees of phase at the 6 dB
  crossover of 17.1 MHz. The loop bench gives 69.1 degrees at 6 dB against
  70.1 at 0 dB, whose crossover is higher.
- Offset sigma from A_VT: above. The systematic offset is the mismatch of the
  load's diode voltage and the second stage's gate voltage over the first
  stage's gain, and it is set by the width of the second-stage device. With
  72 um it spans -0.144 to +0.073 mV over the points, and with 60 um it
  reached +0.256 mV at ss_hot (``make study`` before the change).
- Step error at 18 to 24 dB: the 15 ohm of rref add to the bottom unit, 20
  log10((4000 + 15) / (2000 + 15) / 2) = -0.0324 dB at tt. The same bench with
  rref = 1 mOhm reads -0.0156 dB, the finite loop gain, since the string on
  the output lowers the DC loop gain to 73 dB (24 dB gain 24.0516 dB against
  24.0824). The sum, -0.0480 dB, equals the simulated -0.0479 dB. ``a0_db``
  (86.3 dB) is the op-amp without the string, because the open-loop copy
  drives the string from its test source.
- Noise: the string and switch seen from the inverting input at 24 dB are
  2.015 || 30 kOhm plus 0.73 kOhm, 2.62 kOhm, or sqrt(4 k T 2.62 kOhm) =
  6.6 nV/rtHz at 27 C. The ``.noise`` figure of 26.1 nV/rtHz is mostly the
  op-amp's flicker noise at 10 kHz. The kit gives a fully-on nfet negative
  thermal noise, so the switch's share of the ``.noise`` figure is not to be
  trusted; the hand value stands beside it.
- PSRR: a second simulation, the ``dc`` bench at 3.3 and 3.31 V (VIN = VREF),
  moves the offset by 0.11 uV, 99 dB at DC, against 99 dB at 10 kHz.
- Step errors with mismatch at ss_hot, nominal plus 3 sigma by the procs:
  18 to 24 dB -0.048 - 0.076 = -0.124 dB, 12 to 18 dB -0.024 - 0.054 =
  -0.078 dB, 6 to 12 dB -0.012 - 0.038 = -0.050 dB, 0 to 6 dB -0.006 -
  0.027 = -0.033 dB, all within 0.2 dB (the row's limit is 0.25 dB).

An area estimate from the cell-to-gate ratios of the generators' tables
(cc2d pairs 3.2, mirrors 5 to 7.4, capacitor arrays 5.1, resistor arrays 6.8
from ``resarray_w2p85_l5_a4b4_rows2``) is about 20,000 um² for a and
18,000 um² for b before routing, well under the stretch row's 50,000 um².
The input pair of a is 724 um² of gate against 328 um² in b.

Choice
~~~~~~

Candidate a is chosen and is ``pga/pga.spice``. It meets every target of the
plan at every point of the study, with 4.6 degrees of phase margin left at
the worst point with VIN at VREF (ff_27v_hot, 6 dB code) and 4.7 MHz of GBW
at the slowest.
Candidate b fails the phase margin at the crossing ``ss_lowrc_cold``
(46.1 degrees), the point that P4 names, and at ``ff_27v_cold`` (52.8
degrees). At the same points it has 1.5 to 1.8 times the noise of a and 17 to
35 dB less PSRR. Where its noise comes from was not analysed. Its advantages,
less than half the input gate area and 25 uA less supply current at tt, do
not make up for these. The pfet pair of a needs
VREF near 0.9 V: its tail keeps 276 mV above VDSAT + 50 mV over the 12 dB
swing at the worst 2.7 V point.
