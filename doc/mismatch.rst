Mismatch constants
==================

The Pelgrom law gives the spread of a parameter difference between two
devices of one pair as sigma(dP) = A_P / sqrt(WL) ("Variability and
matching", sections "MOS transistor matching" and "Resistance matching").
``mismatch/`` measures A_VT and A_beta of ``sky130_fd_pr__nfet_g5v0d10v5`` and
``sky130_fd_pr__pfet_g5v0d10v5`` and A_R of ``sky130_fd_pr__res_high_po`` from
the PDK's own Monte Carlo models (``tt_mm``), predicts a held-out pair of each
that the fit never saw, and turns the constants into sizes with the procs of
``mismatch/size.tcl``.

Method
------

Each deck holds up to 250 independent pairs of one geometry. Each pair has
two devices on a common gate and drain, source and body at 0 V, and each
device has its own zero-volt drain source that reads its current. Every
subcircuit instance draws its own threshold, and each deck has its own fixed
seed (``.option seed``), 1000 times the geometry's place in the list plus the
deck number. A run of N pairs therefore repeats the first decks of a run of
2N. The pfet decks are mirrored, with the gate and drain at the negatives of
the nfet voltages.

The measurement is the deck's ngspice control script. Each device is taken at
two gate voltages with the drain at 1.65 V, and VT and beta follow from the
square law through the two points::

    s1 = sqrt(Id1)    s2 = sqrt(Id2)
    VT   = (Vg1 s2 - Vg2 s1) / (s2 - s1)
    beta = 2 ((s2 - s1) / (Vg2 - Vg1))^2

The deck prints, for each pair, dVT = VT_A - VT_B in mV,
dbeta/beta = (beta_A - beta_B) / mean in %, and the difference of the two
``delvto`` values that the models drew, in mV of |VT|.

The drain at 1.65 V is half the 3.3 V supply. It lies far above the
saturation voltage at either gate point (the overdrive over the extracted VT
is 0.23 to 0.34 V in ``make mismatch-check``), so each device is in
saturation. The two gate points lie 20 mV on either side of
the steepest point of sqrt(Id) against Vgs of a typical device (``tt``) of that
geometry, which ``mismatch/decks.tcl steep`` finds from a 5 mV sweep from 0.5
to 2.0 V at the same drain voltage. At the steepest point the slope of sqrt(Id)
does not change with Vgs to first order, so a shift of the threshold moves the
extracted VT by the same amount. At a larger overdrive, the threshold enters
the model's mobility term and the short-channel curvature of sqrt(Id), and the
extracted shift grows larger than the drawn one, most in the short devices.
Trial sweeps made while the decks were written, which are not part of the
tree, read 1.07 times the drawn shift for the 1 by 1 um nfet at fixed points of
1.0 and 1.4 V, and 1.2 to 1.4 times for the 0.42 by 0.5 um devices with two
points 0.2 V apart at or above their steepest point.
The steepest point moves from 0.95 to 1.11 V (nfet) and from 1.055 to 1.275 V
(pfet) across the geometries, so it is found for each geometry and not set
once.

A resistor deck holds up to 250 pairs of one geometry with 1 V across each
resistor and the body terminal at 0 V. Its operating point gives each
resistance as 1 V over its current, and the deck prints
dR/R = (R_A - R_B) / mean in %.

The ``gain`` column of ``residuals.tsv`` is the slope of the extracted dVT
against the drawn ``delvto`` difference. It lies between 0.987 and 1.014 for
every geometry of both types (``make mismatch``), so the extraction reads the
model's threshold draw one for one.

Geometries
----------

Six geometries of each MOS type enter the fit, with WL from 0.21 to 32 um²
(152 times), and nine resistors at the four standard widths of the PDK, with
WL from 1.38 to 114.6 um² (83 times). One more geometry of each type is held
out. It is listed in ``mismatch/geometries.tcl`` with the role ``held_out``,
its decks are written to ``build/mismatch/*/held_out/``, and its samples are
read only after the constants are fixed.

.. list-table::
   :header-rows: 1

   * - W (um)
     - L (um)
     - WL (um²)
     - role
     - nfet steepest point (V)
     - pfet steepest point (V)
   * - 0.42
     - 0.5
     - 0.21
     - fit
     - 0.950
     - 1.055
   * - 1
     - 0.5
     - 0.5
     - fit
     - 0.990
     - 1.060
   * - 1
     - 1
     - 1
     - fit
     - 1.050
     - 1.135
   * - 2
     - 2
     - 4
     - fit
     - 1.080
     - 1.240
   * - 4
     - 2
     - 8
     - fit
     - 1.075
     - 1.275
   * - 8
     - 4
     - 32
     - fit
     - 1.110
     - 1.260
   * - 6
     - 0.6
     - 3.6
     - held out
     - 0.990
     - 1.155

The steepest points are those of ``make mismatch`` and ``make
mismatch-check`` on this tree, which found the same values. The pairs that
the sizing procs size for the end-to-end check (see Sizing) are measured the
same way, the 47.535 by 1 um nfet about 1.03 V and the 105.435 by 1 um pfet
about 1.23 V.

.. list-table::
   :header-rows: 1

   * - res_high_po W (um)
     - L (um)
     - role
   * - 0.69
     - 2, 16
     - fit
   * - 1.41
     - 2, 8, 32
     - fit
   * - 2.85
     - 4, 16
     - fit
   * - 5.73
     - 8, 20
     - fit
   * - 2.85
     - 8
     - held out

Fit
---

``mismatch/fit.py`` fits sigma² against 1/(WL) through the origin by weighted
least squares for dVT and for dbeta/beta. The standard error of each sigma is
sigma / sqrt(2 (N - 1)), and the weights are taken from the fitted line and
not from each sample's own sigma, which would favour the low samples. A second
fit with a free intercept is printed beside the first, and chi² a degree of
freedom shows how well the law holds. The worst residual, in standard errors,
is printed for each fit.

For the resistor a third fit splits the variance into the two terms of the
model, sigma² = A_body² b² / (WL) + A_head² h² / W, where b and h are the body
and head shares of the resistance (see below).

The checks of the run are:

* The pair A_VT agrees with sqrt(2) times the single-device ``sw_mm_vth0`` of
  ``models_global.spice``, read at run time, within three standard errors.
* The held-out sigma(dVT) lies within 15 % of A_VT / sqrt(WL).
* The subcircuit of each device in ``models_fet.spice`` draws its random term
  on ``delvto`` alone, as the study assumes.
* The resistor sigmas agree with the hand value of the model's body and head
  terms (their mean ratio within three standard errors of 1), and A_body and
  A_head each agree with sqrt(2) times the model's coefficient within three
  standard errors.
* The held-out resistor lies within 15 % of A_R / sqrt(WL).
* The pairs that the sizing procs size for 5 mV (MOS, 3 sigma) and for 1 %
  (resistor, 3 sigma) give a 3-sigma spread within 15 % of that budget.
* In ``make mismatch-check``, each constant agrees with the committed table
  within three combined standard errors.

Results
-------

``mismatch/constants.tsv`` and ``mismatch/residuals.tsv`` are written by
``make mismatch`` (N = 1000 pairs a geometry) and are committed. ``make
test`` runs ``make mismatch-check`` (N = 500) into ``build/mismatch/n500/``.

.. list-table::
   :header-rows: 1

   * - constant
     - N = 1000 (``make mismatch``)
     - with an intercept
     - N = 500 (``make mismatch-check``)
     - sqrt(2) ``sw_mm_vth0``
   * - A_VT nfet (mV·um)
     - 11.49 ± 0.10 (-1.0 standard errors)
     - 11.61 ± 0.13, intercept -0.37 ± 0.22 mV²
     - 11.78 ± 0.15 (+1.2 standard errors)
     - 11.60
   * - A_VT pfet (mV·um)
     - 17.11 ± 0.16 (+0.9 standard errors)
     - 16.98 ± 0.19, intercept +0.61 ± 0.48 mV²
     - 17.30 ± 0.22 (+1.5 standard errors)
     - 16.97
   * - A_beta nfet (%·um)
     - 0.218 ± 0.002
     - 0.251 ± 0.002
     - 0.220 ± 0.003
     -
   * - A_beta pfet (%·um)
     - 0.664 ± 0.006
     - 0.706 ± 0.007
     - 0.640 ± 0.008
     -

For dVT, chi² a degree of freedom is 1.37 (nfet) and 1.27 (pfet) at
N = 1000, and the worst residuals are +3.4 % (nfet, 1 by 1 um, +1.5 standard
errors) and -4.5 % (pfet, 1 by 1 um, -2.1 standard errors). The intercepts are
within two standard errors of zero, so the threshold follows the area law with
no term beside it.

The held-out geometry, 6 by 0.6 um:

.. list-table::
   :header-rows: 1

   * - type
     - run
     - sigma(dVT) (mV)
     - A_VT / sqrt(WL) (mV)
     - difference
   * - nfet
     - ``make mismatch``
     - 6.223
     - 6.056
     - +2.8 %
   * - pfet
     - ``make mismatch``
     - 8.893
     - 9.020
     - -1.4 %
   * - nfet
     - ``make mismatch-check``
     - 6.116
     - 6.208
     - -1.5 %
   * - pfet
     - ``make mismatch-check``
     - 8.534
     - 9.116
     - -6.4 %

Every geometry's sigma, prediction, residual, hand value and gain are in
``mismatch/residuals.tsv``.

Resistor
--------

The body of ``res_high_po`` varies as ``sw_mm_sky130_fd_pr__res_high_po``
(2.06 %·um) over sqrt(WL), and its contact heads, one element of
``rhead_ps`` / (W - 0.001 + 0.1558) ohm (``models_resistors.spice``), vary as
``sw_mm_sky130_fd_pr__res_generic_po_head`` (6.3 %·um^0.5) over sqrt(W). A
pair then has, by hand,

.. code-block:: text

   sigma(dR/R)^2 = 2 (h^2 0.063^2 / W + b^2 0.0206^2 / (W L))
   h = R_head / R,  b = R_body / R,  R_body = 325 ohm (L + 0.247) / (W - 0.001)

The head's share of the variance falls with length at a given width, from 77 %
at 1.41 by 2 um to 21 % at 1.41 by 32 um (column ``head_pct``). A single area
law therefore reads short resistors too low and long ones too high, and the
residuals trend with length, not with area.

.. list-table::
   :header-rows: 1

   * - W by L (um)
     - head share of the variance
     - sigma(dR/R) (%)
     - hand (%)
     - A_R / sqrt(WL) (%)
     - residual
   * - 1.41 by 2
     - 77 %
     - 2.593
     - 2.552
     - 2.224
     - +16.6 %
   * - 0.69 by 2
     - 74 %
     - 3.510
     - 3.483
     - 3.179
     - +10.4 %
   * - 2.85 by 4
     - 68 %
     - 1.194
     - 1.230
     - 1.106
     - +7.9 %
   * - 5.73 by 8
     - 54 %
     - 0.569
     - 0.565
     - 0.552
     - +3.2 %
   * - 1.41 by 8
     - 50 %
     - 1.085
     - 1.102
     - 1.112
     - -2.4 %
   * - 2.85 by 16
     - 37 %
     - 0.511
     - 0.510
     - 0.553
     - -7.6 %
   * - 5.73 by 20
     - 33 %
     - 0.309
     - 0.316
     - 0.349
     - -11.4 %
   * - 0.69 by 16
     - 30 %
     - 1.006
     - 0.994
     - 1.124
     - -10.5 %
   * - 1.41 by 32
     - 21 %
     - 0.497
     - 0.474
     - 0.556
     - -10.6 %
   * - 2.85 by 8 (held out)
     - 53 %
     - 0.771
     - 0.792
     - 0.782
     - -1.5 %

All figures are from ``make mismatch`` (N = 1000). The constants:

.. list-table::
   :header-rows: 1

   * - constant
     - N = 1000 (``make mismatch``)
     - N = 500 (``make mismatch-check``)
     - from the model files
   * - A_R, through the origin (%·um)
     - 3.735 ± 0.028 (chi² 22 a degree of freedom)
     - 3.717 ± 0.039
     - 
   * - A_R, with an intercept (%·um)
     - 3.941 ± 0.036, intercept -0.049 ± 0.006 %²
     - 3.930 ± 0.051, intercept -0.051 ± 0.009 %²
     - 
   * - A_body (%·um)
     - 2.972 ± 0.059
     - 2.890 ± 0.084
     - sqrt(2) 2.06 = 2.913
   * - A_head (%·um^0.5)
     - 8.787 ± 0.189
     - 8.931 ± 0.263
     - sqrt(2) 6.3 = 8.910

The measured sigmas are 1.003 ± 0.008 of the hand values over the nine fit
geometries (``make mismatch``). The held-out 2.85 by 8 um pair lies 1.5 %
below A_R / sqrt(WL) in ``make mismatch`` and 3.2 % below in ``make
mismatch-check``. The intercept of the second fit is negative, because the
head term grows faster than 1/(WL) toward short resistors, and it is not a
floor. A_R is the constant of the plain law in ``constants.tsv``, and A_body
with A_head is the model that sizes a resistor.

Sizing
------

``mismatch/size.tcl`` reads ``mismatch/constants.tsv`` and works in tclsh and
in Magic. Every constant can also be given as an option, so that silicon data
can stand in for the models'.

.. code-block:: tcl

   source mismatch/size.tcl
   oshmatch::size_offset -type n -budget3s 0.005 -l 1       ;# W in um, 47.53
   oshmatch::size_ratio -type n -budget3s 0.01 -l 2 -gmid 10 ;# W in um of a mirror pair
   oshmatch::size_ratio -res -width 1.41 -budget3s 0.01      ;# unit L in um, 61.71

.. list-table::
   :header-rows: 1

   * - proc
     - returns
     - law
   * - ``size_offset -type n|p -budget3s V -l L [-avt A]``
     - W (um) of a pair with a 3-sigma VT offset of V volts
     - W = (3 A_VT / V)² / L
   * - ``size_ratio -type n|p -budget3s R -l L -gmid G [-avt A] [-abeta B]``
     - W (um) of a pair of current sources with a 3-sigma current error R
     - WL = 9 (A_beta² + G² A_VT²) / R²
   * - ``size_ratio -res -width W -budget3s R``
     - unit length (um) of a resistor pair with a 3-sigma dR/R of R
     - the body and head terms, solved for L
   * - ``size_ratio -res -width W -budget3s R -ar A``
     - the same from the plain law
     - L = (3 A / R)² / W

A_VT is in mV·um, A_beta and A_R in %·um, budgets are volts or fractions, and
``-width`` must be one of the PDK's widths (0.69, 1.41, 2.85, 5.73 um). The
procs refuse a missing or garbled table, a budget, length or gm/Id that is not
above zero, a channel shorter than 0.5 um, and an unknown type, each with one
line that names the option.

The lecture's worked example ("Variability and matching", sections "An
example" and "Solution to example") asks for 10 mV at 3 sigma with
A_VT = 5.4 mV·um and L = 1 um, and ``size_offset -type n -budget3s 0.010 -l 1
-avt 5.4`` returns 2.6244 um, which the lecture rounds to 2.7 um.

The end-to-end check sizes one pair of each kind from the committed table and
simulates it with the study's decks:

.. list-table::
   :header-rows: 1

   * - pair
     - budget (3 sigma)
     - 3 sigma, ``make mismatch``
     - 3 sigma, ``make mismatch-check``
   * - nfet 47.535 by 1 um
     - 5 mV
     - 4.952 mV
     - 4.944 mV
   * - pfet 105.435 by 1 um
     - 5 mV
     - 4.988 mV
     - 5.036 mV
   * - res_high_po 1.41 by 61.71 um
     - 1 %
     - 0.989 %
     - 0.987 %

The plain law with A_R = 3.735 %·um would have asked for 89 um at 1.41 um
for the same 1 %, because at 61.71 um it predicts a sigma 21 % above the
measured one (residual -17.6 % in ``residuals.tsv``). Every budget is that of
one unit against another. A resistance of N units in series has 1/sqrt(N) of
the random spread of one unit, and a gradient cancels only where the units
are placed as a common centroid.

What the models carry
---------------------

The models of these devices carry no current-factor term. Their subcircuits
draw one random number each, on ``delvto``, and the oxide-thickness term is
commented out. The dbeta/beta that the decks measure comes from the threshold
draw alone, through the model's mobility term and the curvature of sqrt(Id)
about the gate points. It does not follow the area law (chi² a degree of
freedom of 814 nfet and 259 pfet at N = 1000, and residuals of -56 % to
+84 %), so A_beta near zero is a property of the models and of this method,
not a current-factor constant of silicon. A design that sizes for a current
ratio must not take it as the process A_beta.

The resistor models vary the body and the heads and nothing else, so their
spread is that of the two terms above and carries no current or voltage
dependence.

The models also carry no spatial gradient term S_P·D_x. A gradient across a
pair cannot be seen in these simulations, and it is handled by layout alone
(common centroid and dummies, "Variability and matching", section "MOS
transistor matching").

Speed
-----

The same run also simulates five decks of one pair each, one ngspice process a
pair, and each deck records its seconds beside it in ``seconds.txt``.

.. list-table::
   :header-rows: 1

   * - run
     - one pair a process
     - 250 pairs a deck
   * - ``make mismatch``, 8 at a time on 8 cores
     - 0.244 samples/s
     - 23.7 samples/s
   * - ``make mismatch-check``, 8 at a time on 8 cores
     - 0.273 samples/s
     - 23.5 samples/s
   * - ``make mismatch-check`` in ``.ci/run`` on a fresh clone, 2 at a time
       (``taskset -c 0,1``)
     - 0.294 samples/s
     - 26.3 samples/s

The figures count MOS decks only. A one-pair process takes about 4 s, most of
it in loading the model library, and a MOS deck of 250 pairs about 10 s
(``seconds.txt`` of ``make mismatch-check``). A resistor deck of 250 pairs
takes about 4 s.

Commands
--------

.. code-block:: sh

   make mismatch          # N = 1000, writes mismatch/constants.tsv and residuals.tsv
   make mismatch-check    # N = 500, the form make test runs
   make pytest            # tests/mismatch
   tclsh tests/size.test  # the sizing procs

``JOBS`` sets the decks that run at a time (``nproc`` by default). The fit
runs in ``build/venv``, made with ``python3 -m venv build/venv`` and
``build/venv/bin/pip install -r mismatch/requirements.txt``, which ``.ci/run``
does.
