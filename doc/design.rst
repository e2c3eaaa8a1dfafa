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
letter map of ``pair_abba_n_w1_l0p5_f2``, one character a strip or gate and a
space between islands::

    D:D  DA A S B DB  DB B S A DA  D:D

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

Diffusion-edge stress
---------------------

The kit's g5v0d10v5 models carry the stress of the diffusion edges (BSIM4 LOD:
``kvth0`` 1.1e-8 for the nfet and 3.5e-8 for the pfet, with ``ku0`` and
``saref`` = ``sbref`` near 3 um). The shift of VT and mobility depends on
1/(sa + L/2) + 1/(sb + L/2), where sa and sb are the distances from the gate
to the two ends of its diffusion, so it is symmetric in sa and sb. With sa
and sb left at 0 the terms are off, and Magic's extraction writes neither.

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
netlist equals that of ``signoff extract`` (19.12 fF in 29 capacitors for
``pair_abba_n_w1_l0p5_f2``, both read from ``build/``).

``tests/stress.test`` holds the checks of this step. Hand-made inputs in
``tests/cases/stress/`` give two n fingers on one island, at 0.25 and 1 um and
at 1 and 0.2 um from its ends, and a p finger with its channel along y, and
each refusal above. On the drawn ``pair_abba_n_w1_l0p5_f2`` the dummies read
0.285 um on both sides and every finger 0.285 and 1.065 um, the values that
follow from licon.5c + licon.1 + licon.11 and licon.1 + 2 licon.11. Every pair
of the sweep has one {sa, sb} for all fingers of A and B. For the second
simulation the test applies ``tests/faults/shared_diffusion.patch`` to a copy
of the tree, draws and annotates the old row, and simulates it with the bias
of the hand deck. The annotation reads 0.285 and 4.185, 1.065 and 3.405, 1.845
and 2.625 um, the distances typed by hand, and the offset agrees with the hand
deck within 10 %.

Systematic offset
-----------------

``bench/prim/pairs.sp`` holds every pair of the sweep at 10 uA a side (an
ideal 20 uA tail) with both drains on one source, 0.8 VDD for nfets and 0.2 VDD
for pfets. A DC sweep of the gate difference V(GB) - V(GA) from -10 to +10 mV
in 0.1 mV steps gives the drain-current difference, and ``offset_sys_mv`` is
the sweep value where it crosses zero.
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
degradation, which raises them somewhat. The target
keeps either in saturation with margin, and the allowed range of 0.4 to
0.6 V across the tail still leaves VDSAT + 50 mV. When the tail voltage at the crossing is outside that
range, the deck prints ``bias out of range`` with the cell, V(S) and the range
in volts, and ngspice exits with status 1, which signoff reports as a run
without a value, so the row fails.

Results of ``make signoff`` on the extracted netlists with R and C, in mV, read
from ``build/signoff/primitives/spec/pairs/*/run.log``:

============================ ========= ========= ========= ========= ========= =========
cell                         tt -40    tt 125    ss_hi -40 ss_hi 125 ff_lo -40 ff_lo 125
============================ ========= ========= ========= ========= ========= =========
pair_abba_n_w1_l0p5_f2       0.0091    0.0207    0.0086    0.0151    0.0097    0.0330
pair_abba_n_w4_l2_f4         0.0001    0.0010    0.0001    0.0007    0.0001    0.0014
pair_abba_p_w1_l0p5_f2       -0.0341   -0.0381   -0.0309   -0.0348   -0.0377   -0.0425
pair_abba_p_w4_l2_f4_bs      -0.0004   -0.0005   -0.0009   -0.0011   -0.0004   -0.0005
pair_abba_n_w0p42_l0p5_f2_d2 0.0290    0.0467    0.0276    0.0398    0.0306    0.0631
pair_abba_p_w5_l1_f6         -0.0001   -0.0002   -0.0001   -0.0002   -0.0001   -0.0002
============================ ========= ========= ========= ========= ========= =========

The limit is 0.1 mV. With two fingers a device, the two A fingers sit at the
row ends with a drain strip each, while both B fingers share one middle drain
strip. That strip carries 10 uA where each A strip carries 5 uA, and the
extracted strip (contacts and strap) is about 75 ohm (``Rw0`` and ``Rw9`` in
``build/signoff/primitives/netlists/pair_abba_n_w1_l0p5_f2.spice``), so the
drain of B sits about 0.38 mV nearer its source. Divided by the intrinsic gain
gm/gds of a 0.5 um device, this accounts for the 10 to 40 uV above. gm/gds was
not simulated here, so this is an estimate of the cause, not a fit. The offset
is larger for the pfet,
whose gm/gds is lower, and for the 0.42 um nfet, whose strips hold one contact
each. The sign follows, B being the weaker side in both types. With four or
six fingers a device the drain strips of A and B carry more nearly equal
currents, and the offset falls to about 1 uV or less. The rise at 125 C in the small
nfet pairs stays when the wiring resistance is left out (0.020 mV at ff_lo,
125 C with capacitance only for ``pair_abba_n_w1_l0p5_f2``, in the run below),
so it is not wiring. The only unequal element left is the end dummy, whose
drain is DA, and its leakage is the likely cause.

The planted fault ``tests/faults/grouped_fingers.patch`` draws the fingers as
A A B B B B A A. LVS stays clean, but the outer source strips then feed A
alone and reach the tail along the source bus. ``signoff run`` checks that it
fails ``pair_offset_sys`` (the ``faults`` check), and in ``make signoff`` the
row read -0.113 mV for ``pair_abba_p_w4_l2_f4_bs`` at ff_lo, -40 C
(``build/signoff/primitives/faults/grouped_fingers/run/spec/pairs/``). A run of
``signoff run signoff/primitives.toml --only spec,lvs`` on a copy of the first
four pairs with the patch applied and ``parasitics = "c"`` read at most
0.020 mV, which passes. The row therefore sees this fault only with wiring
resistance.
