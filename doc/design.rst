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

The pair is one row: end dummies, then ``fingers / 2`` units of A B B A, then
end dummies. Every source strip lies between an A finger and a B finger, so a
resistance anywhere in the source wiring is shared by both sides and gives no
offset. The drain strips hold one device each. Dummy gates and the dummies'
outer strips run on metal1 to the ring, which is the dummy net (VSUB for an
nfet pair, the well for a pfet pair).

Sources and drains drop on metal1 to three metal2 buses below the row (S
nearest, then DA and DB), and gates rise to two buses above it (GA, then GB).
Each bus carries a via only where its own net crosses it, and runs over the
ring to both cell edges, so that a block above can connect from either side.

``-body source`` ties the well of a pfet pair to S through vias where the S bus
crosses the ring. An nfet pair always has its body on the p-tap ring.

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
VDSAT of 0.12 to 0.20 V (nfet) and 0.21 to 0.32 V (pfet) at the signed-off
corners and temperatures, so the target keeps it in saturation with at least
0.18 V to spare, and the allowed range of 0.4 to 0.6 V across the tail still
leaves VDSAT + 50 mV. When the tail voltage at the crossing is outside that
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
