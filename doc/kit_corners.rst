Shipped kit corners
===================

The kit's sg13g2_io Liberty ships six corners, and ``corners/kit.toml`` holds
all six for the six pads, one supply corner each.
``make kit-set`` (``python -m ilpadcorner.kitset``) writes the file from the
names of the kit's Liberty files, so no corner is typed in, and
``tests/test_kitset.py`` compares the committed file with the kit. The kit's
``sg13g2_io_dummy.lib`` is the one file of that folder that is not a corner.
Each supply corner is one ngspice session in a run folder of its own, so
``make -j6 CORNERS=corners/kit.toml`` runs the six side by side, and each reads
its thresholds, units and grids from the kit's Liberty of its own corner. These
are the same at all six corners (doc/method.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - iovdd (V)
     - Temperature (C)
     - In CI's set
   * - typ_1p2V_3p3V_25C
     - tt
     - 1.2
     - 3.3
     - 25
     - yes
   * - typ_1p5V_3p3V_25C
     - tt
     - 1.5
     - 3.3
     - 25
     - no
   * - slow_1p08V_3p0V_125C
     - ss
     - 1.08
     - 3.0
     - 125
     - yes
   * - slow_1p35V_3p0V_125C
     - ss
     - 1.35
     - 3.0
     - 125
     - no
   * - fast_1p32V_3p6V_m40C
     - ff
     - 1.32
     - 3.6
     - -40
     - no
   * - fast_1p65V_3p6V_m40C
     - ff
     - 1.65
     - 3.6
     - -40
     - no

CI builds and signs off the two corners of ``corners/ci.toml`` on every
landing. ``make -j6 signoff-kit`` builds the whole kit set outside CI, runs
``make check-kit``, ``check-disable``, ``check-bidirectional``,
``check-three-state`` and ``check-tools`` on it, then ``signoff run
signoff/ilpadcorner-kit.toml`` whole, and prints the worst error of each pad
and corner against signoff's own ngspice runs
(``python -m ilpadcorner.checks.signoff_errors``). ``make signoff-config`` writes
that configuration from ``corners/kit.toml``. Only the corners with a committed
sample get a ``[[rebuilt]]`` entry, and the configuration names the others.

Sign-off of the kit set
-----------------------

The run of 2026-12-20 (``make -j6 signoff-kit`` on the tree of this change, with
the grids of the three-pass grid study) ended SIGNOFF OPEN. Every item that
failed is on the pending list:

* arcs: 528 of 528 items passed, at all six corners;
* liberty: 132 of 132;
* rebuilt: 2 of 2 (typ_1p2V_3p3V_25C and slow_1p08V_3p0V_125C);
* logic: 30 of 42. The 12 open items are the ``tool:`` rows of TriOut16mA and
  InOut30mA at each corner, whose disabled pads signoff's weakened pull leaves
  between the rails (doc/three_state.rst). At the slow corners TriOut16mA read
  2.28 and 0.55 V, at the fast ones 2.85 and 0.60 V;
* reference: N/A, because signoff finds no kit cell of the I/O library at any
  corner, so ``make check-kit`` stands in (doc/kit_comparison.rst);
* lock, spec, goals and faults: N/A (no lock file, no spec rows, no goal, no
  fault yet).

No pad and no corner missed, so none was left out of a library.

Our own checks passed at every corner. ``make check-disable`` drew one point
in every slew interval of both three-state pads, and ``make
check-bidirectional`` did the same for InOut30mA's enable and input tables.

.. list-table::
   :header-rows: 1

   * - Corner
     - check-kit median (%)
     - check-disable worst (share of allowed error)
     - check-bidirectional worst (share of allowed error)
   * - typ_1p2V_3p3V_25C
     - 7.41
     - 5 %
     - 34 %
   * - typ_1p5V_3p3V_25C
     - 7.16
     - 3 %
     - 61 %
   * - slow_1p08V_3p0V_125C
     - 7.64
     - 4 %
     - 64 %
   * - slow_1p35V_3p0V_125C
     - 6.95
     - 4 %
     - 41 %
   * - fast_1p32V_3p6V_m40C
     - 7.40
     - 4 %
     - 65 %
   * - fast_1p65V_3p6V_m40C
     - 7.51
     - 6 %
     - 62 %

The worst of check-bidirectional is the input rise delay of InOut30mA at every
corner, near the slews where it turns negative. ``make check-three-state`` and
``make check-tools`` passed at all six corners.

Errors against signoff's runs
-----------------------------

The table gives, for each pad and corner, the arcs item of largest error at a
grid point and between points, from ``report.json`` of the run above. The
error is the table's value less ngspice's, over ngspice's. signoff's bound is
5 % or 2 ps, whichever is larger, so the one large share, IOPadIn's input
delay between points at typ_1p5V_3p3V_25C, is 1.5 ps on a delay of -7.5 ps
(table -9.03 ps, ngspice -7.54 ps at 0.75 ns and 72 fF).

.. list-table::
   :header-rows: 1

   * - Pad
     - Corner
     - Delay, grid point (%)
     - Delay, between points (%)
     - Slew, grid point (%)
     - Slew, between points (%)
   * - In
     - fast_1p32V_3p6V_m40C
     - -0.25 (-0.1 ps)
     - -1.42 (-1.7 ps)
     - -0.40 (-0.3 ps)
     - -0.96 (-1.1 ps)
   * - InOut30mA
     - fast_1p32V_3p6V_m40C
     - +0.02 (+0.4 ps)
     - -0.25 (-4.2 ps)
     - -0.02 (-0.2 ps)
     - -0.05 (-0.5 ps)
   * - Out16mA
     - fast_1p32V_3p6V_m40C
     - -0.10 (-2.1 ps)
     - -0.18 (-4.0 ps)
     - -0.15 (-3.6 ps)
     - -0.08 (-1.1 ps)
   * - Out30mA
     - fast_1p32V_3p6V_m40C
     - +0.04 (+0.5 ps)
     - -0.74 (-13.8 ps)
     - -0.14 (-1.3 ps)
     - -0.22 (-2.4 ps)
   * - Out4mA
     - fast_1p32V_3p6V_m40C
     - +0.04 (+0.5 ps)
     - -0.18 (-2.1 ps)
     - -0.42 (-7.6 ps)
     - -0.32 (-4.9 ps)
   * - TriOut16mA
     - fast_1p32V_3p6V_m40C
     - +0.76 (+5.8 ps)
     - +0.67 (+7.1 ps)
     - -1.43 (-5.5 ps)
     - -1.89 (-8.2 ps)
   * - In
     - fast_1p65V_3p6V_m40C
     - +0.01 (+0.0 ps)
     - -2.13 (-0.8 ps)
     - -0.51 (-0.9 ps)
     - -0.28 (-0.5 ps)
   * - InOut30mA
     - fast_1p65V_3p6V_m40C
     - +0.02 (+0.3 ps)
     - -0.43 (-6.3 ps)
     - -0.05 (-0.3 ps)
     - -0.42 (-3.2 ps)
   * - Out16mA
     - fast_1p65V_3p6V_m40C
     - +0.06 (+0.4 ps)
     - -0.52 (-8.5 ps)
     - -0.08 (-1.2 ps)
     - +0.29 (+2.7 ps)
   * - Out30mA
     - fast_1p65V_3p6V_m40C
     - +0.07 (+0.6 ps)
     - -0.13 (-1.9 ps)
     - -0.06 (-0.8 ps)
     - +0.04 (+0.8 ps)
   * - Out4mA
     - fast_1p65V_3p6V_m40C
     - -0.01 (-0.1 ps)
     - -0.17 (-3.3 ps)
     - -0.25 (-5.9 ps)
     - -0.37 (-5.7 ps)
   * - TriOut16mA
     - fast_1p65V_3p6V_m40C
     - +1.01 (+12.1 ps)
     - +0.96 (+6.8 ps)
     - -0.98 (-6.3 ps)
     - -1.14 (-6.5 ps)
   * - In
     - slow_1p08V_3p0V_125C
     - -0.04 (-0.1 ps)
     - -0.36 (-0.6 ps)
     - -0.53 (-1.9 ps)
     - -0.77 (-1.6 ps)
   * - InOut30mA
     - slow_1p08V_3p0V_125C
     - +0.07 (+2.3 ps)
     - -0.06 (-1.8 ps)
     - +0.06 (+0.8 ps)
     - +0.13 (+1.9 ps)
   * - Out16mA
     - slow_1p08V_3p0V_125C
     - +0.10 (+3.3 ps)
     - -0.23 (-5.7 ps)
     - -0.11 (-3.6 ps)
     - +0.70 (+7.8 ps)
   * - Out30mA
     - slow_1p08V_3p0V_125C
     - +0.05 (+1.9 ps)
     - -0.72 (-29.1 ps)
     - -0.11 (-1.0 ps)
     - -1.44 (-18.8 ps)
   * - Out4mA
     - slow_1p08V_3p0V_125C
     - +0.11 (+3.2 ps)
     - +0.10 (+2.6 ps)
     - -0.20 (-5.6 ps)
     - +0.13 (+3.0 ps)
   * - TriOut16mA
     - slow_1p08V_3p0V_125C
     - +0.60 (+14.3 ps)
     - +0.65 (+17.1 ps)
     - -1.44 (-12.7 ps)
     - -1.70 (-15.2 ps)
   * - In
     - slow_1p35V_3p0V_125C
     - -0.03 (-0.0 ps)
     - -1.50 (-2.4 ps)
     - -0.45 (-0.9 ps)
     - -0.28 (-0.5 ps)
   * - InOut30mA
     - slow_1p35V_3p0V_125C
     - +0.02 (+0.6 ps)
     - -0.18 (-4.3 ps)
     - -0.04 (-0.5 ps)
     - +0.18 (+3.3 ps)
   * - Out16mA
     - slow_1p35V_3p0V_125C
     - +0.06 (+0.8 ps)
     - -0.06 (-2.0 ps)
     - -0.12 (-0.9 ps)
     - -0.06 (-1.7 ps)
   * - Out30mA
     - slow_1p35V_3p0V_125C
     - +0.08 (+1.5 ps)
     - -0.61 (-25.5 ps)
     - -0.10 (-4.6 ps)
     - +0.97 (+24.1 ps)
   * - Out4mA
     - slow_1p35V_3p0V_125C
     - -0.02 (-0.5 ps)
     - -0.23 (-10.2 ps)
     - -0.23 (-6.5 ps)
     - -0.39 (-28.8 ps)
   * - TriOut16mA
     - slow_1p35V_3p0V_125C
     - +0.68 (+8.1 ps)
     - +0.76 (+12.9 ps)
     - -1.91 (-10.8 ps)
     - -0.63 (-8.4 ps)
   * - In
     - typ_1p2V_3p3V_25C
     - +0.02 (+0.1 ps)
     - -1.24 (-0.6 ps)
     - -0.46 (-1.3 ps)
     - +0.12 (+0.3 ps)
   * - InOut30mA
     - typ_1p2V_3p3V_25C
     - +0.02 (+0.3 ps)
     - -0.18 (-2.7 ps)
     - -0.04 (-0.3 ps)
     - -0.18 (-1.5 ps)
   * - Out16mA
     - typ_1p2V_3p3V_25C
     - -0.05 (-1.5 ps)
     - -0.05 (-1.4 ps)
     - -0.18 (-6.1 ps)
     - -0.06 (-1.1 ps)
   * - Out30mA
     - typ_1p2V_3p3V_25C
     - -0.04 (-1.2 ps)
     - -1.09 (-21.6 ps)
     - -0.02 (-0.7 ps)
     - -1.78 (-15.6 ps)
   * - Out4mA
     - typ_1p2V_3p3V_25C
     - -0.26 (-9.6 ps)
     - -0.28 (-12.1 ps)
     - -0.39 (-23.2 ps)
     - -0.44 (-31.8 ps)
   * - TriOut16mA
     - typ_1p2V_3p3V_25C
     - +0.57 (+6.2 ps)
     - +0.53 (+6.9 ps)
     - -2.02 (-7.2 ps)
     - -1.15 (-7.5 ps)
   * - In
     - typ_1p5V_3p3V_25C
     - +0.02 (+0.2 ps)
     - -19.74 (-1.5 ps)
     - -0.48 (-0.5 ps)
     - -0.51 (-0.8 ps)
   * - InOut30mA
     - typ_1p5V_3p3V_25C
     - +0.03 (+0.4 ps)
     - -0.34 (-6.9 ps)
     - -0.07 (-0.3 ps)
     - -0.33 (-3.5 ps)
   * - Out16mA
     - typ_1p5V_3p3V_25C
     - -0.05 (-0.8 ps)
     - -0.25 (-3.2 ps)
     - -0.11 (-1.0 ps)
     - +0.86 (+10.8 ps)
   * - Out30mA
     - typ_1p5V_3p3V_25C
     - -0.04 (-0.9 ps)
     - -0.70 (-16.9 ps)
     - -0.14 (-1.6 ps)
     - +0.89 (+14.3 ps)
   * - Out4mA
     - typ_1p5V_3p3V_25C
     - -0.08 (-1.8 ps)
     - -0.16 (-4.5 ps)
     - -0.47 (-16.2 ps)
     - -0.44 (-20.4 ps)
   * - TriOut16mA
     - typ_1p5V_3p3V_25C
     - +0.75 (+5.4 ps)
     - +0.83 (+10.3 ps)
     - -1.99 (-7.1 ps)
     - -0.48 (-2.8 ps)
