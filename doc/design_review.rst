Design review
=============

The findings R1 to R10 were raised against the first plan of oshmatch, and
their fixes are part of the architecture and of the locked files in
``signoff/``. Each entry gives the case that fails, the fix, and the test or
run that covers it. Steps are those of the project's order of work.

The present landing holds steps 1 to 7. It contains the drawing library in
``gen/``, the ``pair`` generator drawn as diffusion islands in one row
(``abba``) or two (``cc2d``), the ratioed ``mirror`` generator, the
``resarray`` and ``caparray`` generators, the p-tap and n-well guard rings,
and their 40 sweep cells, which ``signoff
run signoff/primitives.toml`` takes through DRC, LVS and extraction (the eight
lone rings stay open under LVS, which refuses a cell with no device, and
``make rings`` checks their ports instead). The pairs are signed off on the
netlists of ``make stress``, Magic's rc extraction with ``sa`` and ``sb`` of
every finger, and so are the mirrors. The bench ``bench/prim/pairs.tcl -run`` gives
``pair_offset_sys``, and its self-test in ``bench/selftest/`` must read +1 mV
with a 1 mV source in series with one gate and -1 mV with the source in series
with the other. ``bench/prim/mirrors.tcl -run`` gives ``mirror_ratio_err``, and its
self-test must read exactly 100 / n2 % with one more finger in the first
output and 100 (n1 / (n1 + 1) - 1) % with one more in the reference. ``bench/prim/resarrays.tcl -run``
gives ``res_ratio_err``, and its self-test must read the hand value, from the
kit's sheet and head resistance, with one unit of the last group and then of
group 1 twice as long. ``bench/prim/caparrays.tcl -run`` gives ``cap_ratio_err``,
and its self-test must read the hand value of the kit's area model with one
unit of the last group and then of group 1 at 1.02 times its width.
Every bench gives the wiring resistors of its netlist the kit's interconnect
temperature coefficients before simulating (``extract/tc.tcl``, G10 below).
``.ci/run`` prints the minutes of each stage. Steps 2 and 3,
the mismatch constants of the two MOS types and of ``res_high_po`` with the
sizing procs, are in ``mismatch/`` with ``doc/mismatch.rst``. The geometric
checker of step 8 is ``check/geometry.tcl``, run on every cell by ``make
check-geometry``. The PGA does not exist yet, so most entries name the step
that will cover it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - case
     - fix
     - covered by
   * - R1
     - high
     - The whole 0 dB loop lies inside the extracted cell, so a testbench
       cannot break it with a series probe, and a probe at the VOUT pin
       breaks no loop. ``phase_margin`` has no valid figure and the
       one-third Cc fault cannot be judged.
     - The string top and the 0 dB switch go to a sense pin VFB, which is
       joined to VOUT outside the cell. The ``loop`` testbench probes
       between VOUT and VFB.
     - Not built yet. In step 10 the ``loop`` self-test on an ideal two-pole
       loop with the same pins must give the analytic phase margin. In step
       14 the extracted cell must agree with the schematic within a few
       degrees, and the one-third Cc fault must fail ``phase_margin``.
   * - R2
     - high
     - A budget of 1.56 mV sigma (1.2 mV pair, 1.0 mV mirror) puts 3 sigma
       at 4.69 mV against the 5 mV limit. With 40 samples the fixed-seed
       offset row fails for 25 to 48 % of seed sets, and a layout edit that
       reorders devices can flip it.
     - The sizing proc sets the random sigma to at most 1.2 mV and the
       systematic offset to at most 0.3 mV. The design note prints s with
       its 95 % upper bound.
     - The sizing proc exists (``mismatch/size.tcl``, step 3), and its
       end-to-end check in ``make mismatch-check`` sizes one pair of each
       MOS type for 5 mV at 3 sigma and reads 5.06 and 5.28 mV from 500
       simulated pairs on the check run's own seeds (finding G5). On the
       chosen schematic ``pga/size.tcl`` sizes the pair for 0.9 mV and the
       load for 0.55 mV and gives 1.053 mV in all with the simulated gm
       ratio at tt, 1.01 to 1.10 mV over the study's points; the systematic
       offset spans -0.144 to +0.073 mV (``make study`` on this tree, ``doc/design.rst``,
       "Topology study"). The 40-sample row and the three 40-seed lists and
       300 samples at ``ss_hot`` (``signoff sim ... --samples 300``) are not
       run yet; they come with the Monte Carlo step and after extraction.
   * - R3
     - high
     - With a PMOS input and VREF = 1.2 V, the THD peak input of 1.326 V at
       ss, 2.7 V, -40 C drives the tail into triode (VSD of 82 to 116 mV
       against a VDSAT of 154 mV). The tail current drops 19 % over the
       swing.
     - The input type and VREF come from a common-mode study that includes
       the THD swing. A PMOS pair takes VREF near 0.95 V with its well on
       its common source, and an NMOS pair is the alternative.
     - In part. The ``range`` bench sweeps VIN over the THD peak of the
       12 dB code (VREF ± 0.125 V) at every point of the study and prints the
       tail's VDS less VDSAT + 50 mV. With the pfet pair of the chosen
       design and VREF = 0.9 V the least margin at 2.7 V is 276 mV at
       ``ss_lowrc_cold`` (312 mV at ``ss_cold``), ``make study`` on this tree. The ``thd``
       testbench at that point is not built yet (step 11).
   * - R4
     - high
     - A dummy rule that allows no terminal on a signal net rejects every
       healthy pair with shared diffusion, because in D A B B A D the inner
       diffusion of a dummy is the drain of A or the tail. Neither geometric
       fault could then be caught.
     - A dummy has its gate on the dummy net, which holds it off, and its
       channel joins no two different signal nets. Shared diffusion is
       allowed.
     - Fixed in the checker. The role file ``build/roles/CELL.tcl`` of
       every cell names the dummy net and the net of each matched group, and
       ``check/geometry.tcl`` applies the rule above to both ends of every
       row (and every column of a capacitor array). ``tests/geometry.test``:
       the hand-made pair and a row whose left dummy shares the drain of A
       pass (``healthy-pair``, ``dummy-shared-drain``), and a dummy gate on
       GA, a dummy channel from DA to S, a removed row-end dummy, a ring
       plate and an end resistor on a signal net fail
       (``dummy-signal-gate``, ``dummy-joins``, ``dummy-missing-right``,
       ``dummy-plate``, ``dummy-resistor``). Every sweep cell passes in
       ``make check-geometry``, and the ``[[fault]]``
       ``missing_mirror_dummy`` removes the left dummy island of
       ``mirror_n_w2_l1_r1x1_half`` from its layout and netlist, which stay
       clean in DRC and LVS, and is caught by the dummies line in ``make
       signoff``.
   * - R5
     - medium
     - A group with an odd unit count cannot share a centroid with another
       group in one dimension. The string's two single-unit segments sit at
       least one pitch apart, and a 1:3 mirror with a one-finger reference
       has its centroids at 1 and 1.67.
     - Each string unit is two series half-units, so the segments hold 2, 2,
       4, 8 and 16 halves about the center. A mirror with an odd group
       doubles its fingers at half width.
     - In part. The mirror splits every finger into two at half width
       where a group's count in a row is odd, and the cell name ends in
       ``_half`` (``mirror_p_w2_l1_r1x3_half`` holds 2 and 6 fingers).
       ``tests/mirror.test`` (``gates-sweep-centroids``) checks that every
       group of every sweep mirror has one centroid in x and y from the
       drawn positions, and ``mirror_ratio_err`` holds on the extraction
       (at most 0.0213 %). The resistor array draws each unit as two
       series half-units with ``-half 1``, and the string cell
       ``resarray_w1p41_l6p26_a8b4c2d1e1_chain_half`` holds 16, 8, 4, 2 and 2
       halves about its middle (``tests/resarray.test``,
       ``centres-sweep``), where ``res_ratio_err`` reads at most 0.116 %
       (0.118 % before G10).
       The checker's centroid line passes both, with every group of
       ``mirror_p_w2_l1_r1x3_half`` at (8.020, 1.985) um and every segment
       of the string at (33.870, 35.645) um (``make check-geometry``). In
       steps 13 and 14 the gain-step rows follow.
   * - R6
     - medium
     - A constant-gm core in strong inversion gives a current in proportion
       to 1/(mu R²) while the pair is in weak inversion, so gm1 ranges from
       0.63 to 1.49 times typical. A typical GBW of 25 MHz falls to
       15.7 MHz at the slowest point, a 24 dB bandwidth of 0.98 MHz.
     - The core runs at the current density of the pair (weak inversion) and
       the typical GBW is at least 28 MHz. The slowest point is ss, high R
       and C, 2.7 V, -40 C, and p2 is checked at the fastest point.
     - The core of the chosen design runs its pfet pair at the input
       pair's density (18.6 against 19.0 um/uA at tt). The ``ac`` and
       ``loop`` benches run at every point of the study, and
       ``doc/design.rst`` tabulates the GBW: 34.9 MHz at tt, 24.7 MHz at
       the slowest point (``ss_hot``, with ``ss_cold`` 0.1 % faster), 49.0
       MHz at ``ff_36v_cold``, a spread of 0.71 to 1.40 times typical
       (``make study`` on this tree).
   * - R7
     - high
     - String resistance at the tap and the input capacitance form a pole in
       the feedback path. At the 6 dB tap (20 kohm, a 0.76 kohm switch and
       0.32 pF) it lies at 24 MHz near crossover, which gives 57 degrees
       against 71 at 0 dB, or 38 to 43 with a larger pair, and the locked row
       measured the 0 dB code only.
     - The binding row ``phase_margin_codes`` requires at least 55 degrees at
       the codes 1 to 4. The unit resistance and the input capacitance are
       sized together (lower unit resistance, smaller pair or lead
       compensation).
     - The ``loop`` bench prints the phase margin of every code at every
       point of the study, first checked on an ideal two-pole loop against
       its analytic margin at every code (``make selftest``). On the chosen
       schematic the least is 59.6 degrees with VIN at VREF (6 dB code,
       ``ff_27v_hot``); the feedback pole at the 6 dB tap lies near 82 MHz
       at tt by hand (``make study`` on this tree). Candidate b reached 46.1
       degrees and was not chosen. After extraction: step 14.
   * - R8
     - high
     - The mismatch study alone takes 18 minutes at N = 1000 (one deck of
       1000 pairs took 89 s and 1.3 GB), and the locked rows asked for 96
       nominal, 160 Monte Carlo and 42 fault runs. CI came to about 62
       minutes before any slowdown on 2 cores, over the 60-minute limit.
     - Decks hold at most 250 pairs, with N = 500 in CI and N = 1000 in
       ``make mismatch``. CI runs the typical corner and four extremes
       without an ``at`` sweep and the Monte Carlo at ss, 2.7 V, 125 C. The
       rest of the grid, the crossings and 3.6 V are in
       ``pga_crossings.limits.toml``, outside CI.
     - ``.ci/run`` prints the minutes of each stage, with the mismatch study
       as the stage ``mismatch`` (``make mismatch-check``, 54 decks of up to 250
       pairs and five one-pair decks). A run held to two cores
       (``taskset -c 0,1``) must end within 60 minutes.
   * - R9
     - medium
     - A weak-inversion reference rose 1.9 times (5.61 to 10.66 uA) from tt,
       27 C, 3.3 V to ff, low R, 125 C, 3.6 V. From 200 uA typical that
       point reaches 380 uA, and 15 uA more for the second stage or the
       start-up fails ``supply_current``.
     - The typical current is at most 190 uA with the start-up, or the
       reference is cascoded. The spread at the fastest point is measured
       before the second stage is sized.
     - The ``dc`` bench runs on the schematic at every corner of both limits
       files and at ``ff_36v_cold``. The chosen design draws 156 uA at tt
       with the start-up and its core, and at most 262 uA at ``ff_36v_hot``
       (``make study`` on this tree). After extraction: steps 14 and 15.
   * - R10
     - medium
     - The first plan fitted about 17 units of three hours into 7 steps, and
       the remaining generators alone are five units.
     - The order of work has 17 steps, each one generator, one testbench
       group or one layout block, and each ends with CI green.
     - Every landing must pass CI. ``.ci/run`` prints the minutes of each
       stage.

The measured minutes of R8 and R10 are recorded in the closing note of each
issue and in the CI log, not in this document.

Second review
-------------

The cases below come from a second review of the plan (issue 6), and each of
them applies to the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - case
     - fix
     - covered by
   * - C1
     - high
     - No testbench powers the PGA up from 0 V, so a constant-gm reference
       that stays in its zero-current state passes every row.
     - A transient start-up testbench on the extracted netlist starts with
       every node at 0 V and ramps VDD fast and slow at every corner. It
       fails unless the bias current and VOUT settle to the operating point.
     - On the schematic. The ``startup`` bench runs from the core's
       zero-current state and with 1 us and 1 ms ramps from a discharged
       circuit at every point of the study, and prints ``off`` when the
       supply current or VOUT is not within 1 % of the operating point at
       the end. The chosen design settles within 0.44 to 0.77 us from the
       zero-current state and 1.08 to 1.55 us on the 1 us ramp (``make study`` on this tree).
       After extraction it stays under the ``pga:spec`` row (step 14).
   * - C2
     - medium
     - VREF drives the bottom of the gain string, so its source resistance
       adds to the last unit. A source of 0.1 R makes the 18 to 24 dB step
       0.40 dB short (16.1/2.1 against 16.1/1.1).
     - The pin table and the datasheet state the largest source resistance
       of VREF and the current it must source and sink. The ``gain``
       testbench runs with that resistance in series with VREF.
     - The README's pin table states 15 ohm in all for source, pin and
       route, sourcing and sinking up to 16 uA, and every bench drives VREF
       through ``rref`` = 15 ohm. On the schematic the 18 to 24 dB step
       reads -0.048 dB at ``ss_hot``, of which -0.032 dB is the 15 ohm by
       hand (``make study`` on this tree). The datasheet comes in step 17.
   * - C3
     - medium
     - With extraction of capacitance only, the DC rows of the primitives
       cannot see wiring resistance. An extra 20 ohm of source wiring on one
       side at 10 uA gives 0.2 mV, twice the 0.1 mV limit.
     - Fixed. Every cell is extracted with ``parasitics = "rc"`` in
       ``signoff/primitives.toml``. The pair also draws its fingers as
       repeated A B B A units, so that every source strip feeds one A and
       one B finger and source wiring is common to both sides.
     - The ``[[fault]]`` ``grouped_fingers`` (``tests/faults/grouped_fingers.patch``)
       groups the fingers A A B B B B A A, two to an island, which leaves the
       outer source strips to A alone from four fingers a device on. On the
       first drawing the row caught it on one cell only, 13 % over the
       limit. On the island pair it reads at most 0.0153 mV
       (``make signoff`` with G10's hot wiring, 0.0115 mV before), so it is no longer caught, and it stays in
       ``signoff/pending`` as ``primitives:faults:grouped_fingers``. A
       strap on one source strip, as in the case, would load an A and a B
       finger alike in this row, so no such fault is planted.

Review of the first cells
-------------------------

The findings F1 to F5 were raised against the first ``abba`` cells, and the
review reproduced F1 and F2 with simulations and F4 from the extraction. The run named in each entry is
``make signoff`` on the present tree unless the entry names another.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - case
     - fix
     - covered by
   * - F1
     - high
     - The models carry diffusion-edge stress through each finger's ``sa``
       and ``sb``, which neither the reference netlist nor Magic's
       extraction wrote. On one diffusion D A B B A D the fingers of A sit
       nearer the ends: -1.42 mV at tt for ``pair_abba_n_w1_l0p5_f2`` and
       -4.58 mV for ``pair_abba_p_w1_l0p5_f2``, against the limit of
       0.1 mV, while the bench read 0.0001 mV.
     - Fixed. The pair is drawn as diffusion islands DA A S B DB and their
       mirror, placed AB BA between dummy islands, so every finger of A and
       B has the same {sa, sb}. Every pair is signed off on the netlist of
       ``make stress`` (``extract/rc.tcl`` and ``extract/stress.tcl``),
       with ``sa`` and ``sb`` measured on the flat layout, through the
       ``extracted`` key.
     - ``pair_offset_sys`` on the annotated netlists, at most 0.31 uV in
       magnitude at every corner and temperature, and at most 0.098 uV for
       the five ``cc2d`` cells, which use the same islands in two rows. The ``[[fault]]`` ``shared_diffusion`` draws the old single diffusion
       and must fail the row (-0.30 to -4.66 mV). ``tests/stress.test``: the
       annotation of ``pair_abba_n_w1_l0p5_f2`` equals the distances that
       follow from the rule values, every sweep pair has one {sa, sb} for
       A and B, and the annotated old row agrees with a hand-written deck
       (-1.416 mV) within 10 %. The mirror uses the same islands, and
       ``tests/stress.test`` (``stress-drawn-mirrors``) finds one {sa, sb}
       for every matched finger of every sweep mirror in the annotated
       netlists. That comparison is now the stress line of
       ``check/geometry.tcl`` (``tests/stress.test``, ``stress-drawn-sweep``),
       which ``make check-geometry`` prints for every pair and mirror, and
       ``tests/geometry.test`` fails a finger of B and then of A with another
       {sa, sb} (``stress-finger-b``, ``stress-finger-a``).
   * - F2
     - high
     - ``pair_abba_p_w0p955_l3p345_f2`` read -0.78 mV at ss_hi, -40 C,
       because every gate sat at VDD/2 and the common source rose to
       3.565 V at tt, above the n-well.
     - Fixed. The control script moves the gates of each pair until its
       tail has 0.5 V across it, at every corner and temperature, and the
       run fails with ``bias out of range`` when the tail voltage at the
       crossing leaves 0.4 to 0.6 V. The set is in the sweep.
     - ``tests/bench.test``: the search lands on its target, tail voltages
       1 mV inside each limit pass and 1 mV past it fail, and the set held
       at VDD/2 fails with the line. ``pair_offset_sys`` for the set,
       at most 0.31 uV (ss_hi, -40 C).
   * - F3
     - medium
     - The row saw little as drawn. The planted ``grouped_fingers`` patch
       was caught only by ``pair_abba_p_w4_l2_f4_bs``, 5 to 13 % over the
       limit.
     - Fixed in part. With stress in the extraction the single-diffusion
       fault gives more than ten times the limit. ``doc/design.rst`` states
       what the row cannot see (gradients, AC imbalance).
     - The faults check of ``make signoff``: ``shared_diffusion`` is
       caught. ``grouped_fingers`` is no longer caught on the island pair
       (see C3) and is listed in ``signoff/pending``.
   * - F4
     - medium
     - DA was the heavier node in ``pair_abba_n_w1_l0p5_f2``: junction
       0.56 against 0.28 um², and 0.94 against 0.33 fF to S. The DB and GB
       drops were longer and crossed the DA and GA buses.
     - Fixed for the junctions, the drops and the coupling to S. The
       islands give DA and DB one end strip a finger, and every drop runs
       to the far edge of the outer bus of its side, with a via on its own
       bus only.
     - ``make nets`` (table in ``doc/design.rst``): DA and DB junctions are
       equal in every cell. The capacitors from DA and DB to S in
       ``build/stress/pair_abba_n_w1_l0p5_f2.spice`` sum to 1.34 and
       1.31 fF. The total wiring capacitance of DA is still 0.7 to 3.3 fF
       above DB (in that cell mostly to VSUB), and its source was not
       isolated. In the ``cc2d`` cells, whose rows are mirrors with A and B
       exchanged, DA and DB (and GA and GB) agree to 0.001 fF.
   * - F5
     - low
     - ``-w`` is the finger width, while the README called
       ``pair_abba_n_w4_l2_f4`` a "W 4 um" pair (it is 16 um a side). The
       metal2 buses stop inside the cell box, while the README said they
       ran to both edges.
     - Fixed. The README's cell table gives finger width, L, fingers, W and
       W·L a side, says where the buses end and why, and gives the port
       order of each pin set.
     - Read in the README.

Schematic probe of the amplifier
--------------------------------

A probe of the two-stage op-amp with ideal bias currents was run against the
budget before the topology study. The amplifier is not built yet, so these
entries name the steps that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - case
     - fix
     - covered by
   * - S1
     - high
     - With the first sizes (PMOS pair 200 um², NMOS load 20 um²) and a gm
       ratio of the load to the pair of 0.42, the random offset sigma is
       about 1.6 mV against the budget of 1.2 mV.
     - The load mirror is sized together with the pair by the sizing proc,
       and the study prints each contribution.
     - ``pga/size.tcl`` sizes the pair with ``size_offset`` and the load with
       ``size_ratio`` at the simulated gm/Id, fails when a drawn size is
       short, and prints each contribution: pair 0.899 mV, load 0.548 mV
       with the gm ratio 0.553, 1.053 mV in all at tt (``make study`` on this tree,
       ``tests/pga.test``). The 40-sample row and the 300-sample run of R2
       are not run yet.
   * - S2
     - high
     - A 40 kohm string costs 6 degrees of phase margin at the 6 dB code, and
       80 kohm costs 18 degrees, at the fastest point.
     - The string is at most about 32 kohm, with units near 2 kohm
       (``res_high_po`` is about 325 ohm/sq).
     - In part. The string cell ``resarray_w1p41_l6p26_a8b4c2d1e1_chain_half``
       has units of 2000 ohm at tt and 30 C by hand from the kit's model
       (``tests/resarray.test``, ``sweep-resarray-sets``), and 1976 and
       2116 ohm at tt, -40 and 125 C, after extraction (1711 to 2382 ohm over
       the corners, ``make signoff``), so 16 units make about 32 kohm. The
       chosen schematic has 32 half-units of 2.85 by 7.5 um (32 kohm), and
       ``pm_worst_code_deg`` is at least 59.6 degrees with VIN at VREF at
       every point of the study against 61.1 degrees at 0 dB at the same
       point (``make study`` on this tree).
       After extraction: step 14.
   * - S3
     - medium
     - With ideal bias the slowest point is 125 C (22 MHz at ss, high R and
       C, 2.7 V), not -40 C as the budget first said.
     - The study finds the slowest point with the real bias core at both
       temperatures.
     - The study's GBW table: with the real core ``ss_hot`` gives 24.67 MHz
       and ``ss_cold`` 24.70 MHz, so both ends are equally slow and 125 C is
       the slowest by 0.1 % (``make study`` on this tree).

Review of the mirror, array and mismatch steps
----------------------------------------------

The findings G1 to G8 were raised after steps 2 to 6 landed, from held-out
parameter sets taken through DRC, LVS, extraction and the electrical rows on a
copy of the project, and from a reading of the stress step, the benches and
the mismatch study. The run named in each entry is ``make signoff`` on the
present tree unless the entry names another.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - case
     - fix
     - covered by
   * - G1
     - high
     - ``mirror {-type p -w 1.5 -l 3 -ratio {4 8} -rows 4 -dummies 2}`` is
       drawn clean, but the mirror deck exited at tt, -40 C with
       ``headroom too small`` (diode 2.04 V, 1.26 V left of 3.3 V, 1.5 V
       required), so ``mirror_ratio_err`` had no value for any cell.
     - Fixed. Every output drain sits at V(G), so every finger is in
       saturation, and the deck measures every cell at 10 uA a unit. It
       exits, naming the cell in a ``bias not set`` line after every other
       value, only where the diode needs the supply or more. The 1.5 V
       headroom is printed as ``headroom short`` and tabulated with
       ``diode_vgs_v`` in ``doc/design.rst``, and never voids the row.
       Still open: the generator accepts a long narrow unit that needs the
       supply or more at 10 uA (a pfet of 0.42 um fingers from L of about
       7 um at ss, -40 C), and such a cell would void the row.
     - The set is in the sweep as ``mirror_p_w1p5_l3_r4x8_rows4_d2_half``
       and reads 0.0032 to 0.0052 % (diode 1.95 to 2.21 V).
       ``tests/bench.test``: the supply 1 mV above the largest diode sets
       every bias, 1 mV below it names that mirror alone after every value
       is printed and fails, and the headroom lines name exactly the cells
       below 1.5 V while the deck passes. The self-test's 1 % wider fingers
       read +7.26 % on this cell, where the pfet model bends at 0.75 um, so
       the self-test now adds one finger, with an exact hand value.
   * - G2
     - medium
     - Each of the five fault builds re-extracted all 18 MOS cells, 601 of
       the signoff stage's 677 s on 8 cores.
     - Fixed. ``make stress`` keeps an md5 key of each cell's extraction
       inputs (the GDS with its dates cleared, the reference netlist and
       the extraction scripts) beside its netlist, and
       ``extract/changed.tcl`` lists only the cells whose key differs, the
       largest layout first.
     - ``tests/stress.test``: another date keeps the key, one moved
       coordinate, another netlist or another script changes it, a cut or
       unterminated GDS fails, a kept equal key leaves a cell out and a
       stale key, a missing netlist or a missing layout lists it, and after
       ``half_width_output`` on a copy exactly the mirrors whose netlist the
       patch changed are listed. The stage minutes before and after are in
       the closing note of the issue.
   * - G3
     - low
     - ``size_ratio`` used the fitted A_beta by default, which
       ``doc/mismatch.rst`` calls an artefact of the threshold-only models.
     - Fixed. A_beta is 0 unless ``-abeta`` gives it, and the table's value
       is never read.
     - ``tests/size.test``: hand widths for the default, for ``-abeta`` on
       an nfet and a pfet, and the default equal to ``-abeta 0``.
   * - G4
     - low
     - The A_beta standard errors ignored chi² per degree of freedom (814
       and 259).
     - Fixed. Every fitted constant's standard error is multiplied by
       sqrt(chi² a degree of freedom) where that exceeds 1: A_beta
       0.218 ± 0.057 and 0.664 ± 0.098 %·um, A_R 3.735 ± 0.132 %·um.
     - ``tests/mismatch/test_fit.py``: synthetic sets with chi² a degree of
       freedom of 8.86 (scaled by 2.98) and 0.10 (kept), against hand
       values. The table of ``make mismatch``.
   * - G5
     - medium
     - ``make mismatch-check`` reused the first seeds of the N = 1000 run, so
       half of each larger sample was the smaller one.
     - Fixed. The check run takes seeds of a series of its own, disjoint
       from every seed of ``make mismatch`` and of the one-pair decks. The
       comparison keeps its bound of three combined standard errors.
     - ``tests/mismatch/test_decks.py``: the decks of both targets, with
       their arguments taken from ``make -n``, share no seed. ``make
       mismatch-check`` passes its comparison with the committed table.
   * - G6
     - low
     - The held-out resistor was judged against the plain A_R law, whose own
       residuals run from -11 to +17 % against the 15 % bound.
     - Fixed. It is judged against the body-and-head model that sizes
       resistors, with the plain-law figure printed beside it.
     - ``tests/mismatch/test_fit.py``: cases just inside and just past
       15 %, and missing or garbled input fails. ``make mismatch``: -2.8 %
       against the model (-1.5 % against A_R).
   * - G7
     - high
     - ``resarray {-width 5.73 -l 2.81 -groups {2 1 8 1} -half 1}`` (unit
       274 ohm) reads -0.72 to -1.35 % against ±0.2 %, because a few ohms of
       unequal wiring between groups are a percent of a low-ohm unit.
     - Fixed. The generator draws six layouts (two track orders, three
       kinds of track width, one of them every link and pin at the same
       ohms with its columns) and takes the lowest whose hand spread of
       wiring a unit between groups is below 0.05 % of the lowest unit, or
       near the least. An array whose least spread exceeds 0.15 % of the
       unit at ff, low resistors, -40 C is refused with one line that names
       the shortest ``-l`` that holds it (``doc/design.rst``, "Wiring of a
       resistor array").
     - The set and ``resarray {-width 2.85 -l 17.17 -groups {8 6 3 8 8}
       -wiring chain -half 1}`` are in the sweep. ``make signoff``: 0.015 %
       and 0.017 % at worst (was -1.35 % and 0.166 %), every array within
       0.118 % (0.116 % after G10). ``tests/resarray.test``:
       ``wiring-bound-below`` and ``wiring-bound-at`` one grid step either
       side of ``-l 14.35``, ``-l 18.48`` since G10,
       ``wiring-bound-string``, ``wiring-low-ohm-equal``,
       ``wiring-drawn-enough``, ``tracks-rank``. ``tests/wiring.test``:
       the kit's lowest corner and the hand element against ngspice, and
       ``tools/res_wiring.tcl`` on known and garbled netlists. Each group's
       extracted wiring beside the hand value in ``doc/design.rst``.
   * - G8
     - medium
     - The pair deck holds every pair in one circuit, and its time grows
       about as the 1.7th power of the element count. A deck of 90 pairs did
       not finish within 30 minutes.
     - Fixed. The pair and mirror benches are signoff commands that run one
       deck a cell, one after another on one ngspice thread, print every
       cell's figures and name each failed cell on one line after them
       (``doc/design.rst``, "Bench time"). The resistor arrays keep one deck,
       which stays faster up to about a thousand arrays.
     - ``signoff sim ... pairs --corner tt``: 45.8 s before and 21.2 s after
       for the 12 sweep pairs; a throw-away sweep of 64 pairs timed out at
       30 minutes before and took 372 s after. ``make signoff`` faults
       307 s before, 116 s after (4 jobs). ``tests/bench.test``:
       ``pair-run-bands`` (all 12 pairs, n and p, end at 0.5 V within
       0.1 mV), ``pair-run-shorted``, ``-garbled``, ``-missing`` and
       ``-unmeasured`` (one bad cell in four is named on the last line and
       the others' values are printed), ``command-*``.

Review of the plan for the capacitor array, the checker and the amplifier
--------------------------------------------------------------------------

These findings were raised against the plan of steps 7 to 10 before their
issues were filed, and the plan took them in. None of the parts exists yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - case
     - fix
     - covered by
   * - P1
     - high
     - The contact head of res_high_po, 345.8 / (w + 0.156) ohm, has a
       mismatch of its own. A 1 kohm half-unit of 1.41 by 3.13 um gave a
       sigma of 1.50 % against 0.76 % for the body alone, and an 18-to-24 dB
       step sigma of 0.063 dB against the 0.04 dB of the budget.
     - The string is sized with ``size_ratio -res`` on the body-and-head
       model, every half-unit of one shape (2.85 by 7.5 um gives about
       0.024 dB). The long-unit fault's expected value comes from the model.
     - ``pga/size.tcl`` takes the half-unit from ``size_ratio -res``: 2.85
       um is the narrowest width whose 1 kohm length (7.51 um) is at least
       the 5.76 um the procs need, and it gives a step sigma of 0.025 dB.
       At ``ss_hot`` the 18 to 24 dB step is -0.048 dB nominal and -0.124
       dB with 3 sigma added (``make study`` on this tree, ``doc/design.rst``). The
       long-unit fault comes with the layout.
   * - P2
     - high
     - Resistance in series with VREF adds to the bottom unit, about
       -0.0022 dB an ohm on the 18-to-24 dB step.
     - The allowance comes from the step budget, of the order of 15 ohm in
       all for source, pin and route, or VREF is buffered on chip. The
       ``gain`` testbench drives VREF through exactly the stated value.
     - 15 ohm in all is stated in the README, and the ``gain`` bench drives
       VREF through exactly that. By hand it moves the 18 to 24 dB step by
       -0.032 dB, and the bench reads -0.048 dB, of which -0.016 dB is the
       finite loop gain (the same bench with 1 mohm, ``make study`` on this tree).
   * - P3
     - none
     - The resistor row was thought to run on a netlist without wiring
       resistance.
     - Rejected. The primitive configuration extracts every cell with
       ``parasitics = "rc"``.
     - The signed-off netlist of the string cell holds 777 wiring resistors.
   * - P4
     - high
     - A weak-inversion constant-gm core makes ``ss_lowrc_cold`` give about
       1.34 times the tail current and 1.78 times the GBW of ``ss_cold``, so
       the worst tail VDSAT and phase margin lie at a locked crossing.
     - The study and the schematic step run the locked crossings too, and
       VREF, Cc and Rz are chosen against the worst point.
     - The study runs every corner of both limits files. ``ss_lowrc_cold``
       gives 1.71 times the GBW of ``ss_cold`` in the chosen design, with a
       phase margin of 64.4 degrees and the least tail margin, 276 mV; it
       is the point where candidate b failed (46.1 degrees). VREF, Cc and Rz
       were chosen against all points (``make study`` on this tree). ``make crossings``
       comes with step 15.
   * - P5
     - high
     - A beta multiplier of g5v0d10v5 devices with no start-up circuit comes
       up by itself on 1 us and 1 ms supply ramps at tt and at ff, 125 C.
     - The start-up bench also starts from the degenerate state (``.ic``
       with ``uic``), and a test removes the start-up circuit from a copy,
       which must fail at every point.
     - The ``startup`` bench starts from the zero-current state as well as
       from both ramps. ``tests/pga.test`` applies
       ``tests/faults/no_startup.patch`` (the three start-up devices removed)
       to a copy and runs the bench at all 18 points: every point reads
       ``off`` from the zero-current state. Both ramps still come up by
       themselves at 11 of the 18 points (every 125 C point, tt,
       ``ff_cold`` and ``ff_36v_cold``), as the finding says, the 1 ms ramp
       alone at ``ss_36v_cold``, and neither at the other six. It runs in
       ``make test``.

Findings of the capacitor array step
------------------------------------

These were found by the project's own runs while the ``caparray`` generator
was built (step 7): M1 by extraction of the sweep, M2 by a throw-away random
draw of 40 sets (seed 20261225) with 11 edge sets taken through ``signoff
run``, and M3 to M5 by a review of the step that drew and extracted sets of
its own in a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - case
     - fix
     - covered by
   * - M1
     - medium
     - Magic extracts coupling up to its side halo of 8 um, and the dummy
       frame on VSUB does not stop it. With each group's bar and riser 0.3 um
       outside the frame, the 1 um 1:1 array read A 403.3 aF and B 396.0 aF
       of wiring to BOT, -0.13 % in the ratio, from the order of the risers
       alone (a throw-away extraction), which a larger count of units would
       not average out.
     - Fixed. The bars and risers keep 8 um from every BOT metal, and the
       BOT pin line ends under the frame past the gap beside the last
       column, as its other end does. Both groups then read 395.0 aF. The
       cost is area on small units (``doc/design.rst``, "The capacitor
       array").
     - ``make signoff``: ``caparray_w1_l1_a2b2`` reads 0.0000 % at all six
       points, and every array is within 0.039 %. ``tools/cap_wiring.tcl``
       gives the wiring of each group beside its plates, in
       ``doc/design.rst``.
   * - M2
     - high
     - A plate whose width or length is an odd count of 5 nm steps puts the
       centres of its dummy's via3 and of some via1 and via2 between grid
       points, and the drawn via lost 5 nm. Magic's DRC failed on 8 of the 28
       sets that the draw took, and 5 of those failed LVS with dummy top
       plates floating, because no via3 was cut.
     - Fixed. ``via1``, ``via2`` and ``via3`` snap their centres to the
       grid before drawing. Every other cell of the sweep is drawn as
       before (the ``.mag`` files of the 34 older cells are unchanged).
     - The 8 sets drawn again: Magic DRC clean, and ``signoff run`` DRC and
       LVS pass. ``tests/draw.test``: ``caparray-drc-odd-steps`` and
       ``caparray-drc-odd-length``.
   * - M3
     - high
     - The first form drew an array with one odd count as one row, its
       plates joined by metal3 links at half height. The two end plates had
       a link on one side only and faced the VSUB frame on the other:
       ``-w 1 -l 1 -groups {1 2}`` read -2.61 % at ff_lo, ``{1 4}``
       -1.30 %, ``-w 2 -l 2 -groups {1 2}`` -0.50 %. The sweep's only
       one-row set had 5 um plates and read 0.048 %.
     - Fixed. Every array is two rows, the upper the lower one turned, and
       an odd count is refused with ``-half 1`` named. No BOT metal can
       stand beside an end plate, because capm.11 keeps unrelated metal3
       1.34 um from the dummy. What remains is the corner plates of two
       rows: a group of two 1 um units that holds two corners reads 0.42 %
       off at ff_lo, 1.5 um plates 0.18 %.
     - ``tests/caparray.test``: ``caparray-refuses-odd-one``, ``rows-*``.
       The odd sweep set is ``-groups {2 3 2} -half 1``. The corner
       figures come from a throw-away ``signoff run`` of eight small sets
       (``doc/design.rst``, "The capacitor array").
   * - M4
     - low
     - The bench holds every top plate at 0 V and cannot see coupling
       between groups. The bars and risers ran side by side 0.3 um apart,
       and with the lower bars in the other order every riser crossed the
       lower bars of the later groups: A and B coupled by 4.93, 17.6 and
       20.4 fF in the 1 um, 10 um and 6 um arrays.
     - Fixed. Bars and risers stand in the order of the groups on both
       sides, with a VSUB shield between neighbours, metal3 between bars
       and metal4 between risers.
     - ``make signoff`` netlists: 0.60, 2.22 and 3.65 fF, in
       ``doc/design.rst``. ``tests/draw.test``: ``caparray-joins-*`` count
       one via3 for every bridge, dummy, riser end and shield end.
   * - M5
     - medium
     - ``wide_cap_unit`` widened the first plate of the last group, which in
       a half-unit array is half a unit: the binary array read +0.59 % at
       tt, barely over the limit.
     - Fixed. The patch widens both plates of the unit in a half-unit array.
     - ``make signoff`` faults: +1.19 % on the binary array at tt, and four
       arrays at three times the limit or more (``doc/design.rst``,
       "Capacitor ratio").

Review of the capacitor array, the wiring repair and the command benches
--------------------------------------------------------------------------

G9 to G11 were raised by a review of the capacitor array, the resistor
wiring and the command benches, with runs of its own, after step 7 landed.
P7 was raised against the plan of their repair, before it was written.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - G9
     - medium
     - The key of a MOS cell's extraction hashed its GDS, its reference
       netlist and ``extract/*.tcl``, but not the kit's Magic files,
       ``PDK_ROOT`` or Magic's version. With metal1 and metal2 at 160 mohm
       a square in a copy of the kit, ``changed.tcl`` listed nothing while a
       new extraction gave other values, and ``build/stress.txt`` depended
       only on the cells and the scripts.
     - Fixed. The key also holds the resolved ``PDK_ROOT``, the md5 of
       ``sky130A.tech``, ``sky130A.magicrc`` and ``sky130A.tcl``, Magic's
       version and ``gen/draw.tcl``, the one generator file that the
       extraction now sources (it sourced every generator before, which
       would have extracted every MOS cell again in each fault run).
       ``changed.tcl`` runs at every ``make stress``, and ``make cells``
       draws again when ``build/tools.txt`` (the kit and Magic part)
       changes.
     - ``tests/stress.test``: ``stress-tools-tech`` (the copy with metal1
       at 160), ``stress-tools-resolved``, ``stress-tools-version``,
       ``stress-tools-installed`` and ``stress-tools-missing`` (one line
       from the key and from ``changed.tcl``).
   * - G10
     - medium
     - Magic writes every wiring resistor at one value, so every row at
       -40 C and 125 C had its wiring at 27 C, while the kit's metals grow
       by about a third at 125 C. With the kit's coefficients the string's
       C segment read 0.147 % at ff_lo, 125 C against the 0.118 % signed
       off at ff_lo, -40 C, and the wiring bound and the design note named
       -40 C as the worst point.
     - Fixed. Every bench is a signoff command that gives each wiring
       resistor of signoff's netlist one ``tc1`` and ``tc2`` about 27 C
       (``extract/tc.tcl``), the pair through the highest layer of the kit
       at each end: 0.982 of the 27 C value at -40 C (licon on p
       diffusion) and 1.340 at 125 C (metal5). No row needs an own check.
       The wiring bound of ``gen/reswiring.tcl`` judges both ends (the hot
       end binds, 0.665 of the unit against 0.829 before), which redraws
       the string. The amplifier's benches will use the same command
       procedure. One pair is not a strict bound where one group's extra
       ohms are metal and the other's li or contacts
       (``doc/design.rst``, "Wiring over temperature").
     - ``tests/tc.test``: the hand netlist at -40, 27 and 125 C, the kit
       resistor untouched, garbled and missing inputs.
       ``tests/bench.test``: ``command-tc-*``. ``tests/resarray.test``:
       ``wiring-bound-*``; ``tests/wiring.test``: ``wiring-lowest-hot``,
       ``wiring-growth-kit``. ``make signoff`` before and after, in
       ``doc/design.rst`` ("Wiring over temperature" and the row tables).
   * - G11
     - low
     - Each group's pin of a capacitor array carries two to four times the
       substrate capacitance of BOT (55.2 and 51.4 fF against 24.4 fF in
       the Miller-size array), and the design note gave no pin capacitance.
     - Fixed. A table of every pin's capacitance to VSUB and to the other
       pins for the six arrays, and the rule that BOT goes to the
       high-impedance node, in ``doc/design.rst``. In the binary array the
       one-unit group has 22.9 fF against 23.2 fF of BOT. The amplifier's Miller
       capacitor is to follow it.
     - ``tools/pin_caps.tcl`` and its tests in ``tests/wiring.test``
       (``pin-caps-*``); ``tests/bench.test``: ``caparray-pin-caps``.
   * - P7
     - high
     - A ``temper`` expression in each wiring resistor's value gives every
       layer its own curve, but ngspice evaluates it at every time point:
       a review ladder of 20,000 resistors took 250 s against 8.8 s.
     - Plain ``tc1`` and ``tc2`` numbers on every resistor line.
     - ``tests/tc.test``: ``tc-plain-values`` (no ``temper`` and no
       braces in the annotated text). ``tclsh tools/tc_cost.tcl`` on the
       largest pair's stress netlist: 2.91 s annotated against 2.89 s
       plain, 17.35 s with ``temper`` (``doc/design.rst``, "Wiring over
       temperature").

Findings of the geometric checker step
--------------------------------------

These were found while the checker was built (step 8): K1 and K2 by its
hand-made cases, K3 by its first run on the planted ring fault, and K4 by a
throw-away random draw of 40 parameter sets (seed 20261226) of the four
generators in a copy of the build folder. The generators refused 13 of them
with one line, and the other 27 were drawn clean in Magic's DRC. K5 to K10
were found by a probe of the checker with hand-written inputs kept apart
from the project, which also reopened K3.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - case
     - fix
     - covered by
   * - K1
     - high
     - A fill that moves only across edges finds no way through two sides of
       a ring that touch at a corner alone, so a ring with a corner cut away
       would pass.
     - The fill over the free cells also moves diagonally, so the tap must
       form a loop joined along edges.
     - ``tests/geometry.test``, ``ring-open-corner``.
   * - K2
     - medium
     - Magic stores a tap with a hole under every contact, and the plate of
       a capacitor with holes under its contacts. Taken layer by layer, a
       plate splits into several bodies, and the tap's grid grows with every
       cut.
     - The body of a capacitor is ``mimcap`` with ``mimcapcontact``, and the
       tap layers are merged into disjoint rectangles before the grid is
       made. A hole that does not cross a side leaves the ring closed.
     - ``healthy-caps`` (a plate with a contact is one body) and
       ``ring-contact-hole``.
   * - K3
     - low
     - The first gap coordinate was the middle of the first grid cell inside
       the ring's box. With a whole side erased, that cell spans the inside
       of the ring, and the planted ring fault read ``open at (3.370,
       0.393)``, in the middle of the pair rather than at its bottom side.
       Moved onto the box's side, it still missed a gap in a stepped side by
       0.7 um, because the way out entered the box far from the gap.
     - The gap is the outermost cell of the way out that has tap on two
       separate sides, given at its edge toward the outside. Where no cell
       does (a whole side gone, cut by the grid into several cells), it is
       the middle of the open stretch of the box's side. The fault reads
       ``open at (3.370, -2.600)``.
     - ``ring-open-*`` (each side, a corner), ``ring-notch`` and
       ``ring-side-gone``.
   * - K4
     - none
     - The checker had run only on the sweep.
     - None needed. The 27 drawn sets (12 pairs, 7 mirrors, 4 resistor
       arrays and 4 capacitor arrays) passed the centroid, dummy and ring
       checks, and the 19 MOS cells, annotated by ``extract/rc.tcl``,
       passed the stress rule.
     - The draw is a score, not a gate, and is not part of CI.
   * - K5
     - high
     - ``-work`` deleted the folder it was given, with whatever it held.
     - Only the two files that the checker writes are deleted.
     - ``input-work-kept``.
   * - K6
     - high
     - A body whose middle lay on tap was never a start of the fill, so
       plates on a sheet of tap with no ring, and plates with a tap square
       under each middle in an open ring, passed.
     - The grid holds the body boxes, the fill must reach no part of a body,
       and a body wholly on tap fails.
     - ``ring-sheet``, ``ring-patch``.
   * - K7
     - high
     - Rows were joined wherever two bodies overlapped in y, so an upper row
       drawn 0.02 um into the lower one merged with it and its missing right
       dummy passed. A row end was the furthest middle, not the furthest
       body.
     - A device joins a row when it overlaps the row's first device by half
       the lower of the two, and the ends are the bodies that reach furthest.
     - ``dummy-overlap``, ``dummy-tall`` (a dummy as tall as two rows joins
       the lower one, so the upper row fails at both ends).
   * - K8
     - medium
     - Under the drain rule the stress line counted a dummy whose strip is
       the drain of A as a finger of A and failed a healthy row.
     - A device whose gate is on the dummy net is no finger.
     - ``stress-drain-dummy``.
   * - K9
     - medium
     - The stress line skipped device lines it did not recognise (a model or
       nodes in upper case, a line short of a node) and never compared its
       count with the layout, so a finger with another {sa, sb} could be
       left out.
     - Models and nodes are compared without case, a model in another field
       is a garbled line, and each group must have as many fingers as the
       layout.
     - ``stress-upper-model``, ``stress-upper-node``, ``stress-fewer``,
       ``input-stress-short``.
   * - K10
     - medium
     - A role file could name a group twice, put a group on the dummy net,
       give two groups the same pins or set a name twice, and the centroid
       then passed a real offset of 0.011 um.
     - Each of these exits with 2.
     - ``input-role-*``. An empty ``-checks`` and ``-checks stress`` on a
       cell without MOS also exit with 2 (``input-no-checks``,
       ``input-stress-passive``).

Findings of the topology study step
-----------------------------------

These were found while the amplifier's benches and the study were built
(step 9), by the self-tests on the ideal cell and by the study's own runs,
and T7 by runs of the loop bench with other sources and input levels.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - case
     - fix
     - covered by
   * - T1
     - medium
     - In ngspice 45 an ``sw`` switch reads off in AC analysis even when its
       operating point has it on, so an ideal cell with ``sw`` taps gave
       the same gain at every code.
     - The ideal cell's taps are conductances set by the select voltages.
       The amplifier's own switches are kit devices and are not affected.
     - ``make selftest`` (every code's gain and phase margin against its
       hand value).
   * - T2
     - medium
     - ``a0_db`` was read at the first point of the sweep, 1 kHz, where the
       open-loop gain already falls: 79.9996 dB against 120 dB on the ideal
       cell, 1.1 to 1.3 dB low on candidate a.
     - A second AC run at 0.1 Hz.
     - ``make selftest``, ``one_pole`` case (120 dB against 120).
   * - T3
     - low
     - The open-loop copy of the ``ac`` bench drives VFB, and with it the
       string, from its test source, so ``a0_db`` (86.3 dB at tt) is the
       op-amp without the 32 kOhm load. The closed loop sees about 73 dB.
     - None in the bench. The design note states it, and the step errors
       are read from the ``gain`` bench, which sees the load.
     - The hand sum of the 18 to 24 dB step in ``doc/design.rst``.
   * - T4
     - low
     - The start-up time from the zero-current state read 1.0001 us at
       seven points of a and two of b, the corner of the constant supply's
       PWL at 1 us. With the corner moved to 10 ns the same run at tt read
       0.497 us, so the settling test had caught a disturbance at the
       corner, not the core.
     - The constant supply of that run has its corner at 10 ns.
     - ``make study`` (0.44 to 0.77 us from the zero-current state).
   * - T5
     - low
     - Tcl's ``string is double`` takes ``nan``, so the sizing check read a
       gm/Id of nan as a number.
     - The project's ``oshmatch::number`` (``gen/draw.tcl``), which the
       study's scripts share through ``bench/pga/files.tcl``.
     - ``size-garbled-log``.
   * - T6
     - low
     - The polarity swap for candidate b turned the tap switches' device
       names too, and the ``op`` deck of b failed on a missing device.
     - Only devices inside the op-amp and the core change polarity.
     - ``study-decks``.
   * - T7
     - medium
     - The documents gave phase margins without their conditions: VIN driven
       directly, VIN at VREF, and decks without the kit's ``ngbehavior=hsa``.
     - The pin table, the margin figures and the note on the study's decks
       state them.
     - README, ``doc/design.rst``.
