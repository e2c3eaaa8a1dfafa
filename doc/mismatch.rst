Mismatch constants
==================

The Pelgrom law gives the spread of a parameter difference between two
devices of one pair as sigma(dP) = A_P / sqrt(WL) ("Variability and
matching", section "MOS transistor matching"). ``mismatch/`` measures A_VT and
A_beta of ``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5``
from the PDK's own Monte Carlo models (``tt_mm``), and predicts a held-out
pair that the fit never saw.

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

The ``gain`` column of ``residuals.tsv`` is the slope of the extracted dVT
against the drawn ``delvto`` difference. It lies between 0.987 and 1.014 for
every geometry of both types (``make mismatch``), so the extraction reads the
model's threshold draw one for one.

Geometries
----------

Six geometries of each type enter the fit, with WL from 0.21 to 32 um² (152
times). One more geometry of each type is held out. It is listed in
``mismatch/geometries.tcl`` with the role ``held_out``, its decks are written
to ``build/mismatch/*/held_out/``, and its samples are read only after the
constants are fixed.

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
mismatch-check`` on this tree, which found the same values.

Fit
---

``mismatch/fit.py`` fits sigma² against 1/(WL) through the origin by weighted
least squares for dVT and for dbeta/beta. The standard error of each sigma is
sigma / sqrt(2 (N - 1)), and the weights are taken from the fitted line and
not from each sample's own sigma, which would favour the low samples. A second
fit with a free intercept is printed beside the first, and chi² a degree of
freedom shows how well the law holds. The worst residual, in standard errors,
is printed for each fit.

The checks of the run are:

* The pair A_VT agrees with sqrt(2) times the single-device ``sw_mm_vth0`` of
  ``models_global.spice``, read at run time, within three standard errors.
* The held-out sigma(dVT) lies within 15 % of A_VT / sqrt(WL).
* The subcircuit of each device in ``models_fet.spice`` draws its random term
  on ``delvto`` alone, as the study assumes.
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

Every geometry's sigma, prediction, residual and gain are in
``mismatch/residuals.tsv``.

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
     - 0.228 samples/s
     - 16.6 samples/s
   * - ``make mismatch-check``, 8 at a time on 8 cores
     - 0.233 samples/s
     - 18.6 samples/s

A one-pair process takes 3.7 to 4.9 s, most of it in loading the model
library, and a deck of 250 pairs 11 to 18 s (``seconds.txt`` of ``make
mismatch-check``).

Commands
--------

.. code-block:: sh

   make mismatch          # N = 1000, writes mismatch/constants.tsv and residuals.tsv
   make mismatch-check    # N = 500, the form make test runs
   make pytest            # tests/mismatch

``JOBS`` sets the decks that run at a time (``nproc`` by default). The fit
runs in ``build/venv``, made with ``python3 -m venv build/venv`` and
``build/venv/bin/pip install -r mismatch/requirements.txt``, which ``.ci/run``
does.
