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
seed (``.option seed``). The seed is 1,000,000 times the run's series plus
1000 times the geometry's place in the list plus the deck number, and a
single-pair deck of the speed figure takes 1,000,000 times the series plus
900,000 plus its number. ``make mismatch`` runs series 0 and ``make
mismatch-check`` series 1, so the two runs share no seed and their samples
are independent. The pfet decks are mirrored, with the gate and drain at the
negatives of the nfet voltages.

The measurement is the deck's ngspice control script. Each device is taken at
two gate voltages with the drain at 1.65 V, and VT and beta follow from the
square law through the two points::

    s1 = sqrt(Id1)    s2 = sqrt(Id2)
    VT   = (Vg1 s2 - Vg2 s1) / (s2 - s1)
    beta = 2 ((s2 - s1) / (Vg2 - Vg1))^2

The deck prints, for each pair, dVT = VT_A - VT_B in mV,
dbeta/beta = (beta_A - beta_B) / mean in %, and the difference of the two
``delvto`` values that the models drew, in mV of the magnitude of VT.

The drain at 1.65 V is half the 3.3 V supply. It lies far above the
saturation voltage at either gate point (the overdrive over the extracted VT
is 0.24 to 0.34 V in ``make mismatch-check``), so each device is in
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
freedom shows how well the law holds. The worst residual, in standard errors
of its own sample, is printed for each fit.

For the resistor a third fit splits the variance into the two terms of the
model, sigma² = A_body² b² / (WL) + A_head² h² / W, where b and h are the body
and head shares of the resistance (see below).

Where chi² a degree of freedom of a fit exceeds 1, the standard errors of its
constants and of its intercept are multiplied by the square root of chi² a
degree of freedom (the Birge ratio). A law that the points do not follow then
claims no more precision than their scatter about it allows. Below 1 the
errors are kept as they are. Every standard error in ``constants.tsv``, in the
report and on this page is scaled in this way, and the checks of a constant
below use the scaled errors.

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
* The held-out resistor lies within 15 % of the body and head model with the
  fitted A_body and A_head, which is the model that sizes resistors. The
  difference from A_R / sqrt(WL) is printed beside it and is not judged,
  because the plain law's own residuals over the fit geometries come close to
  the limit (see Resistor).
* The pairs that the sizing procs size for 5 mV (MOS, 3 sigma) and for 1 %
  (resistor, 3 sigma) give a 3-sigma spread within 15 % of that budget.
* In ``make mismatch-check``, each constant agrees with the committed table
  within three combined standard errors. The check run has seeds of its own,
  so the two estimates are independent.

Results
-------

``mismatch/constants.tsv`` and ``mismatch/residuals.tsv`` are written by
``make mismatch`` (N = 1000 pairs a geometry) and are committed. ``make
test`` runs ``make mismatch-check`` (N = 500) into ``build/mismatch/n500/``.
The figures on this page are from ``make mismatch JOBS=3`` and ``make
mismatch-check JOBS=3`` on this tree, except the last row of the speed table,
which is from ``.ci/run`` on a fresh clone of it.

.. list-table::
   :header-rows: 1

   * - constant
     - N = 1000 (``make mismatch``)
     - with an intercept
     - N = 500 (``make mismatch-check``)
     - sqrt(2) ``sw_mm_vth0``
   * - A_VT nfet (mV·um)
     - 11.49 ± 0.12 (-0.9 standard errors)
     - 11.61 ± 0.13, intercept -0.37 ± 0.22 mV²
     - 11.75 ± 0.16 (+0.9 standard errors)
     - 11.60
   * - A_VT pfet (mV·um)
     - 17.11 ± 0.18 (+0.8 standard errors)
     - 16.98 ± 0.21, intercept +0.61 ± 0.52 mV²
     - 16.82 ± 0.22 (-0.7 standard errors)
     - 16.97
   * - A_beta nfet (%·um)
     - 0.218 ± 0.057
     - 0.251 ± 0.061
     - 0.226 ± 0.057
     -
   * - A_beta pfet (%·um)
     - 0.664 ± 0.098
     - 0.706 ± 0.118
     - 0.688 ± 0.127
     -

For dVT, chi² a degree of freedom is 1.37 (nfet) and 1.27 (pfet) at
N = 1000, which scales the errors by 1.17 and 1.13, and 1.13 and 0.57 at
N = 500. The worst residuals at N = 1000 are +3.4 % (nfet, 1 by 1 um, +1.5
standard errors) and -4.5 % (pfet, 1 by 1 um, -2.1 standard errors). The
intercepts are within two standard errors of zero in both runs, so the
threshold follows the area law with no term beside it. The errors of A_beta
are 28.5 (nfet) and 16.1 (pfet) times the statistical ones at N = 1000,
because its points do not follow the law (see What the models carry).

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
     - 5.997
     - 6.191
     - -3.1 %
   * - pfet
     - ``make mismatch-check``
     - 8.501
     - 8.863
     - -4.1 %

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
     - body and head fit (%)
     - residual of the fit
     - A_R / sqrt(WL) (%)
     - residual of the law
   * - 1.41 by 2
     - 77 %
     - 2.593
     - 2.552
     - 2.536
     - +2.2 %
     - 2.224
     - +16.6 %
   * - 0.69 by 2
     - 74 %
     - 3.510
     - 3.483
     - 3.466
     - +1.3 %
     - 3.179
     - +10.4 %
   * - 2.85 by 4
     - 68 %
     - 1.194
     - 1.230
     - 1.226
     - -2.6 %
     - 1.106
     - +7.9 %
   * - 5.73 by 8
     - 54 %
     - 0.569
     - 0.565
     - 0.566
     - +0.7 %
     - 0.552
     - +3.2 %
   * - 1.41 by 8
     - 50 %
     - 1.085
     - 1.102
     - 1.105
     - -1.8 %
     - 1.112
     - -2.4 %
   * - 2.85 by 16
     - 37 %
     - 0.511
     - 0.510
     - 0.514
     - -0.6 %
     - 0.553
     - -7.6 %
   * - 5.73 by 20
     - 33 %
     - 0.309
     - 0.316
     - 0.319
     - -3.1 %
     - 0.349
     - -11.4 %
   * - 0.69 by 16
     - 30 %
     - 1.006
     - 0.994
     - 1.004
     - +0.2 %
     - 1.124
     - -10.5 %
   * - 1.41 by 32
     - 21 %
     - 0.497
     - 0.474
     - 0.480
     - +3.5 %
     - 0.556
     - -10.6 %
   * - 2.85 by 8 (held out)
     - 53 %
     - 0.771
     - 0.792
     - 0.793
     - -2.8 %
     - 0.782
     - -1.5 %

All figures are from ``make mismatch`` (N = 1000). The body and head fit
column uses the fitted A_body and A_head below, and its residuals stay within
±3.5 % where those of the plain law run from -11.4 to +16.6 %. The constants:

.. list-table::
   :header-rows: 1

   * - constant
     - N = 1000 (``make mismatch``)
     - N = 500 (``make mismatch-check``)
     - from the model files
   * - A_R, through the origin (%·um)
     - 3.735 ± 0.132 (chi² 22 a degree of freedom)
     - 3.699 ± 0.153 (chi² 15 a degree of freedom)
     - 
   * - A_R, with an intercept (%·um)
     - 3.941 ± 0.146, intercept -0.049 ± 0.025 %²
     - 3.907 ± 0.182, intercept -0.049 ± 0.030 %²
     - 
   * - A_body (%·um)
     - 2.972 ± 0.063
     - 2.793 ± 0.085
     - sqrt(2) 2.06 = 2.913
   * - A_head (%·um^0.5)
     - 8.787 ± 0.202
     - 9.098 ± 0.258
     - sqrt(2) 6.3 = 8.910

The body and head fit has a chi² a degree of freedom of 1.14 at N = 1000 and
0.96 at N = 500. The measured sigmas are 1.003 ± 0.008 of the hand values over
the nine fit geometries in ``make mismatch`` and 0.990 ± 0.010 in ``make
mismatch-check``. The intercept of the second fit is negative, because the
head term grows faster than 1/(WL) toward short resistors, and it is not a
floor. A_R is the constant of the plain law in ``constants.tsv``, and A_body
with A_head is the model that sizes a resistor and judges the held-out one:

.. list-table::
   :header-rows: 1

   * - run
     - sigma(dR/R) (%)
     - body and head model (%)
     - difference (limit 15 %)
     - A_R / sqrt(WL) (%)
     - difference (not judged)
   * - ``make mismatch``
     - 0.771
     - 0.793
     - -2.8 %
     - 0.782
     - -1.5 %
   * - ``make mismatch-check``
     - 0.793
     - 0.785
     - +0.9 %
     - 0.775
     - +2.3 %

The model column of each run uses that run's own A_body and A_head. The
column ``terms_fit`` of ``residuals.tsv`` holds the same model's sigma for
every resistor pair.

Sizing
------

``mismatch/size.tcl`` reads ``mismatch/constants.tsv`` and works in tclsh and
in Magic. Every constant can also be given as an option, so that silicon data
can stand in for the models'.

.. code-block:: tcl

   source mismatch/size.tcl
   oshmatch::size_offset -type n -budget3s 0.005 -l 1       ;# W in um, 47.53
   oshmatch::size_ratio -type n -budget3s 0.01 -l 2 -gmid 10 ;# W in um of a mirror pair, 594.17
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
     - WL = 9 (A_beta² + G² A_VT²) / R², A_beta = 0 unless ``-abeta`` gives it
   * - ``size_ratio -res -width W -budget3s R``
     - unit length (um) of a resistor pair with a 3-sigma dR/R of R
     - the body and head terms, solved for L
   * - ``size_ratio -res -width W -budget3s R -ar A``
     - the same from the plain law
     - L = (3 A / R)² / W

``size_ratio`` takes A_beta as 0 for the kit's models and never reads the
table's A_beta, which comes from the threshold draw alone (see What the
models carry). The threshold term then sets the whole current error. A
current-factor constant of silicon is given with ``-abeta``, and with
``-abeta 0.218`` the mirror pair above grows from 594.17 to 594.39 um.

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
simulates it with the study's decks. It sizes the MOS pairs with
``size_offset`` and the resistor with ``size_ratio -res``, so A_beta enters
none of them:

.. list-table::
   :header-rows: 1

   * - pair
     - budget (3 sigma)
     - 3 sigma, ``make mismatch``
     - 3 sigma, ``make mismatch-check``
   * - nfet 47.535 by 1 um
     - 5 mV
     - 4.952 mV
     - 5.057 mV
   * - pfet 105.435 by 1 um
     - 5 mV
     - 4.988 mV
     - 5.278 mV
   * - res_high_po 1.41 by 61.71 um
     - 1 %
     - 0.989 %
     - 1.038 %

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
not a current-factor constant of silicon. Its scaled standard error gives the
scatter of the points about a law that does not hold, not the precision of a
constant. A design that sizes for a current ratio must not take it as the
process A_beta (see Sizing).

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
   * - ``make mismatch JOBS=3``, 3 at a time on 8 cores
     - 0.220 samples/s
     - 19.7 samples/s
   * - ``make mismatch-check JOBS=3``, 3 at a time on 8 cores
     - 0.241 samples/s
     - 19.8 samples/s
   * - ``make mismatch-check`` in ``.ci/run`` on a fresh clone, 2 at a time
       (``taskset -c 0,1``)
     - 0.216 samples/s
     - 20.0 samples/s

The figures count MOS decks only. A one-pair process takes about 4 s, most of
it in loading the model library, and a MOS deck of 250 pairs about 13 s
(``seconds.txt`` of ``make mismatch-check JOBS=3``). A resistor deck of 250
pairs takes about 5 s. ``make mismatch JOBS=3`` took 6.0 minutes and ``make
mismatch-check JOBS=3`` 3.1 minutes, deck writing and the fit included, both
beside other simulations on the same machine. The stage ``mismatch`` of the
two-core ``.ci/run`` took 4.7 minutes.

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
