Release
=======

The release set, ``corners/release.toml``, is the full library. It holds the six
pads of the specification and the kit's four other variants that share their
decks, sg13g2_IOPadTriOut4mA, sg13g2_IOPadTriOut30mA, sg13g2_IOPadInOut4mA and
sg13g2_IOPadInOut16mA, each confirmed by name in the kit's SPICE netlist and cell
list. It has nine supply pairs: the six that the kit's sg13g2_io Liberty ships, read
from the kit's Liberty folder by ``make kit-set``, and an I/O supply of 2.5 V at each
process (typ 1.2/2.5 V, slow 1.08/2.25 V, fast 1.32/2.75 V, doc/low_supply.rst).
Every pair is swept over -40, 25, 85 and 125 C, and 55 C is held out and
interpolated (doc/temperature.rst), so the release has 45 operating corners of ten
pads each.

``make release`` builds the set in ``build/release`` with eight sessions side by
side, writes ``signoff/ilpadcorner-release.toml`` from it (the three-state pads'
logic step from the largest built pad capacitance, and no ``[[rebuilt]]``, because
no release library is sampled), and then runs ``ilpadcorner.release``. That runs
every own check on the set (check-kit, check-disable, check-bidirectional,
check-three-state, check-tools, check-power, check-gmin) and ``signoff run
--release`` side by side, each with its log in ``build/release/release/``. The release folder ``release/`` is
written, with every library and the corner set, only when every check exits with
0, signoff's verdict is ``SIGNOFF PASS`` with exit status 0, and
``signoff/pending`` holds no row. Otherwise the command names each reason and
writes nothing.

Misses left out
---------------

A pad that misses one of our own checks at a corner is left out of that corner's
written library and stands on ``signoff/pending`` as
``ilpadcorner-release:liberty:PAD/CORNER/present`` with its measured error. The
merge reads the list (``ilpadcorner/leftout.py``) and writes two libraries per
corner: ``build/release/liberty/CORNER/ilpadcorner_CORNER.lib``, without the pads
that a row of the set's configuration names, which signoff, check-tools and the
release folder take, and ``build/release/liberty/CORNER/all/``, with every pad,
which our own checks read. A left-out pad is thus still built and checked, and
when every own check passes on it at the corner, ``ilpadcorner.release`` prints
that its row can go. A row that leaves a whole corner out
(``NAME:liberty:CORNER/present``) stops the merge, because signoff's configuration
would have to drop that corner's ``lib`` instead. The same rule holds for CI's sets,
whose configurations are ``ilpadcorner`` and ``ilpadcorner-lowio``.

The run of 2026-12-21
---------------------

``make release`` ran on commit 9845cd7 (the leakage grid and gmin, and the input
and energy grid points of doc/method.rst) from an empty cache, on all eight
cores. make runs eight sessions at a time, so the ninth, fast_1p65V_3p6V, was
started eight minutes later as a command of its own (``python -m ilpadcorner
--build build/release9 session corners/release.toml fast_1p65V_3p6V``), and its
cache entry copied into ``build/release/cache``; make's own run of that session, begun
when the first session ended, was stopped, and ``make release`` was run again,
taking all nine sessions from the cache. The sessions took 3448 to 4722 s (57 to
79 minutes) each, nine of them side by side on eight cores, the ninth 4237 s.
The 45 libraries were written within about 70 s of the second ``make release``, and the checks and signoff ran from 17:04
to 17:38.

Every own check passed at all 45 corners. The release stopped and wrote nothing,
for two reasons it named: signoff ended ``SIGNOFF FAIL``, because at a release the
``tool:`` rows of the logic check count as failures (270 logic items of the six
three-state and bidirectional pads, as in the run of 2026-12-20), and
``signoff/pending`` held 15 rows. No ``liberty:PAD/CORNER/present`` row stands, so
the written libraries hold all ten pads at every corner.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - ``make check-kit``
     - passed. Median error against the kit's tables 8.04, 7.81, 8.17, 7.41, 8.11 and
       8.06 % at typ_1p2V_3p3V_25C, typ_1p5V_3p3V_25C, slow_1p08V_3p0V_125C,
       slow_1p35V_3p0V_125C, fast_1p32V_3p6V_m40C and fast_1p65V_3p6V_m40C (4200
       entries each, bound 25 %).
   * - ``make check-disable``
     - passed at all 45 corners. The worst point used 10 % of the allowed error
       (TriOut4mA at fast_1p65V_3p6V_55C, disable fall at 1.8466 ns, 3.9265 pF).
   * - ``make check-bidirectional``
     - passed at all 45 corners. The worst point used 92 % of the allowed error
       (InOut16mA's input rise at fast_1p32V_3p6V_85C, 0.3527 ns, 0.0418 pF). At
       the 2.5 V supply pairs the worst was 62 % at fast_1p32V_2p75V (InOut4mA,
       -40 C), 60 % at typ_1p2V_2p5V (InOut30mA, 85 C) and 30 % at
       slow_1p08V_2p25V (InOut30mA, -40 C), where the run of 2026-12-20 had
       missed.
   * - ``make check-three-state``
     - passed at all 45 corners.
   * - ``make check-tools``
     - passed: Yosys mapped a design with the ten pads and each of the 45
       libraries with no warning.
   * - ``make check-power``
     - passed. Worst energy +0.815 pJ of the 1.2 pJ allowed (Out30mA's output
       fall on iovdd at fast_1p32V_3p6V_m40C, 0.6197 ns, 3.8932 pF). Worst leakage
       at the nine 55 C corners, against 131 pW: -5.09 pW at typ_1p2V_2p5V,
       -5.09 at typ_1p2V_3p3V, -6.13 at typ_1p5V_3p3V, -0.685 at
       slow_1p08V_2p25V, -1.46 at slow_1p08V_3p0V, +1.89 at slow_1p35V_3p0V,
       -20.8 at fast_1p32V_2p75V, -20.8 at fast_1p32V_3p6V and -23.3 pW at
       fast_1p65V_3p6V (InOut30mA ``c2p_en&c2p`` on vdd), the same figures as the
       leakage study's 20 C grid (doc/temperature.rst).
   * - ``make check-gmin``
     - passed: IOPadIn's ``!pad`` iovdd leakage at typ_1p2V_3p3V_25C is 0.0980
       pW in the library and 0.00982 pW at a gmin of 1e-16.

signoff's liberty check passed 1530 of 1530 items (14 s) and its arcs 7200 of
7200 (1713 s); logic passed 315 of 585 (900 s), every failure one of the six
three-state and bidirectional pads. The worst share of the bound of 5 % or 2 ps
was 0.78 (IOPadIn's input rise between points at typ_1p5V_3p3V_85C, 52.05
against 54.15 ps), and at the nine 55 C corners 0.59 (TriOut30mA's enable fall
slew between points at typ_1p2V_2p5V_55C). The largest errors by kind:

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest share
     - Largest in ps
   * - delay at a grid point
     - +1.64 % (+13.3 ps), TriOut4mA, fast_1p65V_3p6V_85C
     - +30.4 ps (+0.74 %), TriOut16mA, slow_1p08V_2p25V_125C
   * - delay between points
     - -15.18 % (-0.6 ps), IOPadIn, slow_1p08V_2p25V_85C
     - -34.0 ps (-1.07 %), Out30mA, slow_1p08V_2p25V_25C
   * - slew at a grid point
     - -2.71 % (-12.9 ps), TriOut30mA, slow_1p08V_2p25V_m40C
     - -69.4 ps (-0.53 %), Out4mA, slow_1p08V_2p25V_25C
   * - slew between points
     - -3.08 % (-13.0 ps), TriOut30mA, fast_1p32V_2p75V_25C
     - -44.9 ps (-0.30 %), Out4mA, slow_1p08V_2p25V_125C

The new grid points moved the check's own seeded points, so the four points
that had missed, and the draw's point at 85 C, which had used 0.88 of the
allowance, were run again by name on this run's libraries
(``python -m ilpadcorner.studies.points corners/release.toml --build
build/release --point PAD/CORNER/ARC@SLEW:LOAD``, and ``--energy`` for the
energy point):

.. list-table::
   :header-rows: 1

   * - Point
     - Before (run of 2026-12-20 or the draw)
     - Now: table, ngspice, share of the allowed error
   * - InOut30mA input rise, slow_1p08V_2p25V_85C, 2.6422 ns, 0.033 pF
     - 18.6 against 20.6 ps, 102 %
     - 20.2 against 20.6 ps, 19 %
   * - InOut30mA input rise, slow_1p08V_2p25V_125C, 3.1583 ns, 0.077 pF
     - 5.9 against 8.1 ps, 108 %
     - 7.7 against 8.1 ps, 17 %
   * - IOPadIn input rise, slow_1p08V_2p25V_125C, 3.053 ns, 0.070 pF
     - 11.36 against 13.38 ps, 101 %
     - 13.1 against 13.4 ps, 17 %
   * - IOPadIn input rise, slow_1p08V_2p25V_85C, 3.053 ns, 0.070 pF
     - 88 % (the draw)
     - 20.5 against 20.8 ps, 15 %
   * - Out30mA output fall energy on iovdd, fast_1p32V_3p6V_m40C, 2.2322 ns,
       9.497 pF
     - 53.87 against 52.65 pJ, +1.218 pJ
     - 52.82 against 52.65 pJ, +0.162 pJ

At the four points whose earlier ngspice figure is written above, ngspice gave
the same figure again (to 0.1 ps and 0.01 pJ), so only the tables moved. ``tests/test_points.py`` tests how the study reads its points; its runs
are check-disable's and check-power's own.

The run of 2026-12-20
---------------------

``make release`` was run once, on commit f8de83d, on all eight cores. Its sessions had
been run before by make on the same decks and came from the cache; they took 100 to
115 minutes each on six to eight cores shared by nine sessions. The libraries of
the two slow 3.0 V supplies had been written by make as their sessions ended.
Writing the other 35 libraries took 3.5 minutes, and the checks and signoff ran
from 23:46 to 00:43.

The release stopped and wrote nothing. The reasons it named:

- check-bidirectional failed (two points, below).
- check-power failed (265 figures, below).
- signoff ended ``SIGNOFF FAIL``, because at a release the ``tool:`` rows of the
  logic check count as failures (270 logic items of the six three-state and
  bidirectional pads, the pull that doc/three_state.rst describes).
- ``signoff/pending`` held 20 rows.

Under the project's rule that no release is cut while the pending list holds a
row, the next release's rows alone would stop it (design review row 33).

Own checks
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - ``make check-kit``
     - passed. Median error against the kit's tables 8.04, 7.81, 8.17, 7.41, 8.11 and
       8.06 % at typ_1p2V_3p3V_25C, typ_1p5V_3p3V_25C, slow_1p08V_3p0V_125C,
       slow_1p35V_3p0V_125C, fast_1p32V_3p6V_m40C and fast_1p65V_3p6V_m40C (4200
       entries each, bound 25 %). The kit ships no other corner of the set.
   * - ``make check-disable``
     - passed at all 45 corners for the six three-state pads. The worst point used
       30 % of the allowed error (InOut4mA at slow_1p08V_2p25V_m40C, disable fall
       at 0.7148 ns).
   * - ``make check-bidirectional``
     - failed at two of 45 corners. InOut30mA's input rise delay at
       slow_1p08V_2p25V_85C (2.6422 ns, 0.033 pF) read 18.6 ps against 20.6 ps
       from ngspice (102 % of the allowed 2 ps), and at slow_1p08V_2p25V_125C
       (3.1583 ns, 0.077 pF) 5.9 against 8.1 ps (108 %). The median corner's worst
       point used 67 % of the allowed error.
   * - ``make check-three-state``
     - passed: every three-state and bidirectional pad settled as its function
       says in every state at all 45 corners.
   * - ``make check-tools``
     - passed: Yosys mapped a design with the ten pads and each of the 45
       libraries with no warning.
   * - ``make check-power``
     - failed. Energy: one entry past the bound of 1.2 pJ, Out30mA's output fall
       on iovdd at fast_1p32V_3p6V_m40C (2.2322 ns, 9.497 pF), 53.87 against
       52.65 pJ, +1.218 pJ; the next worst was +1.177 pJ at fast_1p65V_3p6V_85C.
       Leakage: 264 figures past 131 pW, all of them at held-out 55 C corners
       (fast_1p65V_3p6V 59, fast_1p32V_3p6V 55, typ_1p5V_3p3V 41, fast_1p32V_2p75V
       38, typ_1p2V_3p3V 35, typ_1p2V_2p5V 24, slow_1p08V_3p0V 6, slow_1p35V_3p0V
       6), worst +2980 pW. slow_1p08V_2p25V_55C passed, as in CI. At swept
       corners every leakage figure agreed within 0.5 pW.

signoff
~~~~~~~

``signoff run signoff/ilpadcorner-release.toml --release`` judged 450 pad-corners:
liberty 1530 of 1530 items passed, arcs 7200 of 7200 (2809 s), and logic 315 of 585,
every failure one of the six three-state and bidirectional pads. reference, rebuilt
and faults were not applicable (the kit ships no cell that signoff matches, no
release library is sampled, and the release configuration plants no fault).

The worst errors against signoff's own ngspice runs, over all pads and corners:

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest share
     - Largest in ps
   * - delay at a grid point
     - +1.64 % (+13.3 ps), TriOut4mA, fast_1p65V_3p6V_85C
     - +30.4 ps (+0.74 %), TriOut16mA, slow_1p08V_2p25V_125C
   * - delay between points
     - -27.88 % (-0.6 ps on a delay of 2.2 ps), IOPadIn, typ_1p5V_3p3V_m40C
     - -34.0 ps (-1.07 %), Out30mA, slow_1p08V_2p25V_25C
   * - slew at a grid point
     - -2.71 % (-12.9 ps), TriOut30mA, slow_1p08V_2p25V_m40C
     - -69.4 ps (-0.53 %), Out4mA, slow_1p08V_2p25V_25C
   * - slew between points
     - -3.08 % (-13.0 ps), TriOut30mA, fast_1p32V_2p75V_25C
     - -44.9 ps (-0.30 %), Out4mA, slow_1p08V_2p25V_125C

As a share of the bound of 5 % or 2 ps, the worst was 0.80 (IOPadIn between
points at typ_1p5V_3p3V_85C, 55.74 against 58.05 ps), and at the nine held-out 55
C corners 0.59 (TriOut30mA slew between points at typ_1p2V_2p5V_55C). No pad or
corner missed signoff's arcs check.

What missed
~~~~~~~~~~~

The release's own checks found three misses, each on ``signoff/pending`` by name
with its measured error. None is left out of a library yet, because the release
wrote nothing.

- InOut30mA's input rise delay at slow_1p08V_2p25V_85C and _125C, 2.0 and 2.2 ps
  off where 2 ps is allowed, at slews of 2.64 and 3.16 ns. The grid study of
  IOPadIn at the 2.25 V corners, whose input points InOut30mA shares, met its share
  at every midpoint (doc/method.rst), but these points lie off the midpoints, on
  another pad. CI's low-I/O set holds the same
  tables, and its own seeded points passed.
- The held-out leakage of eight of the nine 55 C corners. Interpolating the
  logarithm through 25, 85 and 125 C reads up to 2980 pW off (fast_1p65V_3p6V),
  which is a few percent of figures that reach several tens of nW, against an
  absolute bound of 131 pW.
- One energy entry of Out30mA at fast_1p32V_3p6V_m40C, 1.5 % past the bound.

Worst error per pad and corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Written by ``python -m ilpadcorner.checks.signoff_errors
build/signoff/ilpadcorner-release/report.json --csv`` from the run of 2026-12-21. Each cell
is the error of largest magnitude, as a share of ngspice's figure and in ps, at a
grid point and between points.

.. csv-table::
   :header: "Pad", "Corner", "Delay, grid", "Delay, between", "Slew, grid", "Slew, between"

   "In", "fast_1p32V_2p75V_125C", "-0.04 % (-0.1 ps)", "-0.08 % (-0.4 ps)", "-0.24 % (-0.8 ps)", "-0.45 % (-0.8 ps)"
   "InOut16mA", "fast_1p32V_2p75V_125C", "-0.03 % (-0.5 ps)", "-0.10 % (-1.5 ps)", "-0.06 % (-0.8 ps)", "+0.12 % (+1.6 ps)"
   "InOut30mA", "fast_1p32V_2p75V_125C", "+0.01 % (+0.1 ps)", "-0.34 % (-8.9 ps)", "-0.10 % (-2.1 ps)", "-0.36 % (-5.0 ps)"
   "InOut4mA", "fast_1p32V_2p75V_125C", "-0.03 % (-1.0 ps)", "-0.19 % (-3.3 ps)", "-0.15 % (-12.2 ps)", "-0.06 % (-3.9 ps)"
   "Out16mA", "fast_1p32V_2p75V_125C", "+0.04 % (+1.0 ps)", "-0.57 % (-7.3 ps)", "-0.04 % (-0.9 ps)", "+1.03 % (+10.2 ps)"
   "Out30mA", "fast_1p32V_2p75V_125C", "-0.04 % (-1.3 ps)", "-1.18 % (-29.4 ps)", "-0.16 % (-4.1 ps)", "-1.80 % (-21.1 ps)"
   "Out4mA", "fast_1p32V_2p75V_125C", "-0.02 % (-0.4 ps)", "-0.12 % (-3.1 ps)", "+0.02 % (+0.3 ps)", "-0.24 % (-10.0 ps)"
   "TriOut16mA", "fast_1p32V_2p75V_125C", "+1.10 % (+13.9 ps)", "-0.39 % (-7.3 ps)", "-0.92 % (-9.6 ps)", "-1.88 % (-14.8 ps)"
   "TriOut30mA", "fast_1p32V_2p75V_125C", "+0.72 % (+10.0 ps)", "+0.53 % (+7.1 ps)", "-1.71 % (-15.9 ps)", "-1.83 % (-15.6 ps)"
   "TriOut4mA", "fast_1p32V_2p75V_125C", "+0.52 % (+24.0 ps)", "+1.27 % (+18.4 ps)", "-0.37 % (-30.2 ps)", "-0.29 % (-5.5 ps)"
   "In", "fast_1p32V_2p75V_25C", "+0.02 % (+0.1 ps)", "-0.66 % (-0.7 ps)", "-0.37 % (-0.4 ps)", "-0.52 % (-0.9 ps)"
   "InOut16mA", "fast_1p32V_2p75V_25C", "-0.04 % (-0.7 ps)", "-0.13 % (-2.0 ps)", "-0.02 % (-0.1 ps)", "+0.30 % (+4.1 ps)"
   "InOut30mA", "fast_1p32V_2p75V_25C", "+0.02 % (+0.3 ps)", "-0.14 % (-2.8 ps)", "-0.03 % (-0.5 ps)", "-0.18 % (-1.5 ps)"
   "InOut4mA", "fast_1p32V_2p75V_25C", "-0.05 % (-0.8 ps)", "-0.06 % (-1.8 ps)", "-0.06 % (-1.5 ps)", "-0.06 % (-2.8 ps)"
   "Out16mA", "fast_1p32V_2p75V_25C", "-0.06 % (-1.0 ps)", "-0.30 % (-5.8 ps)", "-0.18 % (-1.7 ps)", "+0.14 % (+1.9 ps)"
   "Out30mA", "fast_1p32V_2p75V_25C", "-0.04 % (-1.0 ps)", "-0.28 % (-7.7 ps)", "-0.04 % (-1.3 ps)", "-0.20 % (-2.7 ps)"
   "Out4mA", "fast_1p32V_2p75V_25C", "-0.16 % (-5.5 ps)", "-0.16 % (-4.6 ps)", "-0.28 % (-17.0 ps)", "-0.39 % (-18.8 ps)"
   "TriOut16mA", "fast_1p32V_2p75V_25C", "+1.07 % (+11.9 ps)", "+0.75 % (+7.0 ps)", "-1.29 % (-9.4 ps)", "-1.23 % (-8.2 ps)"
   "TriOut30mA", "fast_1p32V_2p75V_25C", "+0.71 % (+9.6 ps)", "+0.28 % (+2.5 ps)", "-1.22 % (-12.5 ps)", "-3.08 % (-13.0 ps)"
   "TriOut4mA", "fast_1p32V_2p75V_25C", "+1.05 % (+18.7 ps)", "+1.09 % (+17.3 ps)", "-0.40 % (-10.5 ps)", "-0.37 % (-8.2 ps)"
   "In", "fast_1p32V_2p75V_55C", "-0.03 % (-0.2 ps)", "-0.10 % (-0.6 ps)", "-0.43 % (-1.2 ps)", "-0.52 % (-1.1 ps)"
   "InOut16mA", "fast_1p32V_2p75V_55C", "+0.02 % (+0.3 ps)", "-0.14 % (-2.9 ps)", "+0.03 % (+0.3 ps)", "+0.31 % (+4.7 ps)"
   "InOut30mA", "fast_1p32V_2p75V_55C", "+0.03 % (+0.8 ps)", "-0.12 % (-3.1 ps)", "+0.03 % (+0.3 ps)", "+0.17 % (+2.7 ps)"
   "InOut4mA", "fast_1p32V_2p75V_55C", "+0.03 % (+0.3 ps)", "-0.04 % (-1.6 ps)", "-0.02 % (-0.2 ps)", "-0.06 % (-3.6 ps)"
   "Out16mA", "fast_1p32V_2p75V_55C", "-0.03 % (-0.5 ps)", "-0.89 % (-15.8 ps)", "-0.15 % (-1.5 ps)", "-0.57 % (-4.4 ps)"
   "Out30mA", "fast_1p32V_2p75V_55C", "-0.03 % (-0.9 ps)", "-0.08 % (-1.7 ps)", "-0.09 % (-3.8 ps)", "+0.14 % (+2.7 ps)"
   "Out4mA", "fast_1p32V_2p75V_55C", "+0.02 % (+0.4 ps)", "-0.11 % (-1.7 ps)", "-0.15 % (-3.2 ps)", "-0.20 % (-5.3 ps)"
   "TriOut16mA", "fast_1p32V_2p75V_55C", "+1.13 % (+13.7 ps)", "+0.98 % (+13.6 ps)", "-0.73 % (-7.8 ps)", "-0.28 % (-4.4 ps)"
   "TriOut30mA", "fast_1p32V_2p75V_55C", "+0.78 % (+6.9 ps)", "-0.37 % (-6.7 ps)", "-2.65 % (-10.3 ps)", "-1.51 % (-14.3 ps)"
   "TriOut4mA", "fast_1p32V_2p75V_55C", "+1.05 % (+20.4 ps)", "+0.93 % (+20.3 ps)", "-0.30 % (-8.7 ps)", "-0.25 % (-8.3 ps)"
   "In", "fast_1p32V_2p75V_85C", "+0.04 % (+0.2 ps)", "-0.06 % (-0.2 ps)", "-0.47 % (-0.7 ps)", "-0.42 % (-0.5 ps)"
   "InOut16mA", "fast_1p32V_2p75V_85C", "-0.04 % (-0.8 ps)", "-0.14 % (-2.7 ps)", "-0.05 % (-1.0 ps)", "+0.09 % (+2.0 ps)"
   "InOut30mA", "fast_1p32V_2p75V_85C", "+0.02 % (+0.4 ps)", "-0.19 % (-4.0 ps)", "-0.05 % (-0.5 ps)", "-0.33 % (-2.8 ps)"
   "InOut4mA", "fast_1p32V_2p75V_85C", "-0.06 % (-2.4 ps)", "-0.06 % (-2.9 ps)", "-0.04 % (-3.2 ps)", "-0.05 % (-4.7 ps)"
   "Out16mA", "fast_1p32V_2p75V_85C", "-0.03 % (-0.7 ps)", "-0.14 % (-4.5 ps)", "-0.18 % (-5.9 ps)", "-0.11 % (-2.5 ps)"
   "Out30mA", "fast_1p32V_2p75V_85C", "-0.07 % (-2.1 ps)", "-0.06 % (-2.2 ps)", "-0.14 % (-3.3 ps)", "-0.10 % (-3.2 ps)"
   "Out4mA", "fast_1p32V_2p75V_85C", "-0.12 % (-7.6 ps)", "-0.15 % (-7.3 ps)", "-0.22 % (-23.6 ps)", "-0.22 % (-19.4 ps)"
   "TriOut16mA", "fast_1p32V_2p75V_85C", "+0.99 % (+20.5 ps)", "+0.99 % (+18.5 ps)", "-0.72 % (-9.6 ps)", "-0.88 % (-10.6 ps)"
   "TriOut30mA", "fast_1p32V_2p75V_85C", "+0.72 % (+9.2 ps)", "+0.44 % (+5.1 ps)", "-2.02 % (-15.9 ps)", "-2.27 % (-14.5 ps)"
   "TriOut4mA", "fast_1p32V_2p75V_85C", "+1.09 % (+22.8 ps)", "+1.11 % (+20.1 ps)", "-0.26 % (-8.4 ps)", "-0.27 % (-7.3 ps)"
   "In", "fast_1p32V_2p75V_m40C", "+0.01 % (+0.1 ps)", "-0.31 % (-0.6 ps)", "-0.49 % (-0.9 ps)", "+0.07 % (+0.1 ps)"
   "InOut16mA", "fast_1p32V_2p75V_m40C", "+0.02 % (+0.4 ps)", "-0.38 % (-4.9 ps)", "-0.03 % (-0.7 ps)", "-0.26 % (-1.3 ps)"
   "InOut30mA", "fast_1p32V_2p75V_m40C", "+0.01 % (+0.2 ps)", "-0.21 % (-2.5 ps)", "+0.05 % (+0.3 ps)", "+0.49 % (+3.7 ps)"
   "InOut4mA", "fast_1p32V_2p75V_m40C", "-0.05 % (-2.1 ps)", "-0.07 % (-2.4 ps)", "-0.07 % (-4.6 ps)", "-0.07 % (-3.3 ps)"
   "Out16mA", "fast_1p32V_2p75V_m40C", "-0.04 % (-0.6 ps)", "-0.13 % (-3.7 ps)", "-0.12 % (-2.3 ps)", "-0.03 % (-0.7 ps)"
   "Out30mA", "fast_1p32V_2p75V_m40C", "-0.04 % (-0.6 ps)", "-0.09 % (-1.5 ps)", "-0.11 % (-0.6 ps)", "+0.09 % (+1.3 ps)"
   "Out4mA", "fast_1p32V_2p75V_m40C", "-0.12 % (-4.4 ps)", "-0.16 % (-5.6 ps)", "-0.43 % (-9.1 ps)", "-0.50 % (-29.3 ps)"
   "TriOut16mA", "fast_1p32V_2p75V_m40C", "+0.98 % (+8.4 ps)", "+0.85 % (+8.0 ps)", "-1.14 % (-7.1 ps)", "-0.89 % (-6.3 ps)"
   "TriOut30mA", "fast_1p32V_2p75V_m40C", "+0.76 % (+7.6 ps)", "+0.23 % (+2.4 ps)", "-1.89 % (-10.9 ps)", "-2.04 % (-13.1 ps)"
   "TriOut4mA", "fast_1p32V_2p75V_m40C", "+1.40 % (+11.0 ps)", "+0.45 % (+15.7 ps)", "-0.46 % (-22.6 ps)", "-0.48 % (-28.1 ps)"
   "In", "fast_1p32V_3p6V_125C", "-0.24 % (-0.1 ps)", "-0.05 % (-0.3 ps)", "-0.25 % (-0.2 ps)", "-0.41 % (-0.7 ps)"
   "InOut16mA", "fast_1p32V_3p6V_125C", "+0.02 % (+0.4 ps)", "-0.40 % (-6.1 ps)", "-0.02 % (-0.2 ps)", "-0.54 % (-3.3 ps)"
   "InOut30mA", "fast_1p32V_3p6V_125C", "+0.03 % (+0.5 ps)", "-0.32 % (-5.5 ps)", "-0.04 % (-0.6 ps)", "-1.03 % (-5.9 ps)"
   "InOut4mA", "fast_1p32V_3p6V_125C", "+0.01 % (+0.1 ps)", "-0.12 % (-3.2 ps)", "-0.07 % (-6.6 ps)", "+0.05 % (+1.5 ps)"
   "Out16mA", "fast_1p32V_3p6V_125C", "+0.02 % (+0.3 ps)", "+0.03 % (+0.6 ps)", "-0.07 % (-0.4 ps)", "-0.05 % (-1.2 ps)"
   "Out30mA", "fast_1p32V_3p6V_125C", "-0.03 % (-0.9 ps)", "-1.05 % (-24.1 ps)", "-0.13 % (-1.6 ps)", "-2.09 % (-19.4 ps)"
   "Out4mA", "fast_1p32V_3p6V_125C", "-0.12 % (-6.6 ps)", "-0.24 % (-11.1 ps)", "-0.28 % (-27.2 ps)", "-0.30 % (-24.3 ps)"
   "TriOut16mA", "fast_1p32V_3p6V_125C", "+0.94 % (+11.0 ps)", "+0.63 % (+7.0 ps)", "-1.80 % (-9.4 ps)", "-1.99 % (-12.5 ps)"
   "TriOut30mA", "fast_1p32V_3p6V_125C", "+0.57 % (+5.5 ps)", "+0.53 % (+8.3 ps)", "-2.31 % (-8.4 ps)", "-1.73 % (-15.5 ps)"
   "TriOut4mA", "fast_1p32V_3p6V_125C", "+1.32 % (+14.7 ps)", "+1.11 % (+15.0 ps)", "-0.26 % (-2.8 ps)", "-0.09 % (-1.3 ps)"
   "In", "fast_1p32V_3p6V_25C", "+0.02 % (+0.3 ps)", "-0.05 % (-0.3 ps)", "-0.41 % (-0.5 ps)", "-0.51 % (-0.7 ps)"
   "InOut16mA", "fast_1p32V_3p6V_25C", "+0.03 % (+0.2 ps)", "-0.12 % (-1.4 ps)", "-0.04 % (-0.1 ps)", "+0.08 % (+0.7 ps)"
   "InOut30mA", "fast_1p32V_3p6V_25C", "+0.00 % (+0.1 ps)", "-0.14 % (-2.2 ps)", "-0.07 % (-0.9 ps)", "-0.18 % (-1.3 ps)"
   "InOut4mA", "fast_1p32V_3p6V_25C", "+0.02 % (+0.2 ps)", "-0.04 % (-1.6 ps)", "-0.05 % (-0.8 ps)", "-0.08 % (-4.7 ps)"
   "Out16mA", "fast_1p32V_3p6V_25C", "-0.02 % (-0.4 ps)", "-0.47 % (-10.6 ps)", "-0.12 % (-0.5 ps)", "+0.13 % (+1.4 ps)"
   "Out30mA", "fast_1p32V_3p6V_25C", "-0.02 % (-0.6 ps)", "-0.10 % (-3.2 ps)", "-0.11 % (-1.8 ps)", "-0.08 % (-2.3 ps)"
   "Out4mA", "fast_1p32V_3p6V_25C", "-0.07 % (-1.0 ps)", "-0.02 % (-0.3 ps)", "-0.17 % (-3.8 ps)", "-0.22 % (-4.2 ps)"
   "TriOut16mA", "fast_1p32V_3p6V_25C", "+0.67 % (+4.9 ps)", "+0.83 % (+12.3 ps)", "-2.03 % (-6.1 ps)", "-0.26 % (-4.4 ps)"
   "TriOut30mA", "fast_1p32V_3p6V_25C", "+0.66 % (+8.9 ps)", "+0.46 % (+5.7 ps)", "-0.78 % (-10.1 ps)", "-1.17 % (-5.3 ps)"
   "TriOut4mA", "fast_1p32V_3p6V_25C", "+0.42 % (+6.3 ps)", "+0.38 % (+13.7 ps)", "-0.36 % (-25.7 ps)", "-0.36 % (-9.4 ps)"
   "In", "fast_1p32V_3p6V_55C", "-0.07 % (-0.1 ps)", "-1.36 % (-2.0 ps)", "-0.50 % (-0.8 ps)", "-0.52 % (-0.5 ps)"
   "InOut16mA", "fast_1p32V_3p6V_55C", "+0.04 % (+0.5 ps)", "-0.26 % (-3.3 ps)", "+0.05 % (+1.1 ps)", "+0.26 % (+1.6 ps)"
   "InOut30mA", "fast_1p32V_3p6V_55C", "+0.04 % (+0.5 ps)", "-0.39 % (-5.8 ps)", "-0.02 % (-0.1 ps)", "-1.08 % (-5.3 ps)"
   "InOut4mA", "fast_1p32V_3p6V_55C", "+0.04 % (+0.6 ps)", "-0.08 % (-1.7 ps)", "+0.09 % (+1.4 ps)", "-0.06 % (-1.6 ps)"
   "Out16mA", "fast_1p32V_3p6V_55C", "-0.01 % (-0.2 ps)", "-0.48 % (-4.8 ps)", "-0.09 % (-2.1 ps)", "+0.87 % (+6.0 ps)"
   "Out30mA", "fast_1p32V_3p6V_55C", "+0.07 % (+0.8 ps)", "-0.41 % (-5.6 ps)", "-0.09 % (-0.5 ps)", "+0.82 % (+8.6 ps)"
   "Out4mA", "fast_1p32V_3p6V_55C", "+0.06 % (+1.1 ps)", "-0.17 % (-4.8 ps)", "-0.29 % (-9.1 ps)", "-0.19 % (-5.4 ps)"
   "TriOut16mA", "fast_1p32V_3p6V_55C", "+0.84 % (+7.6 ps)", "-0.27 % (-3.9 ps)", "-1.44 % (-7.3 ps)", "-1.69 % (-7.0 ps)"
   "TriOut30mA", "fast_1p32V_3p6V_55C", "+0.68 % (+6.8 ps)", "+0.40 % (+4.3 ps)", "-2.13 % (-9.8 ps)", "-1.64 % (-9.3 ps)"
   "TriOut4mA", "fast_1p32V_3p6V_55C", "+1.22 % (+16.7 ps)", "+0.39 % (+15.3 ps)", "-0.27 % (-4.4 ps)", "-0.27 % (-18.3 ps)"
   "In", "fast_1p32V_3p6V_85C", "+0.00 % (+0.0 ps)", "-0.30 % (-0.6 ps)", "-0.39 % (-0.9 ps)", "-0.45 % (-0.6 ps)"
   "InOut16mA", "fast_1p32V_3p6V_85C", "+0.01 % (+0.1 ps)", "-0.46 % (-6.5 ps)", "+0.02 % (+0.2 ps)", "-0.51 % (-2.9 ps)"
   "InOut30mA", "fast_1p32V_3p6V_85C", "+0.01 % (+0.2 ps)", "-0.36 % (-5.6 ps)", "+0.01 % (+0.1 ps)", "-1.06 % (-5.5 ps)"
   "InOut4mA", "fast_1p32V_3p6V_85C", "-0.05 % (-1.2 ps)", "-0.13 % (-1.9 ps)", "-0.05 % (-2.7 ps)", "+0.18 % (+2.5 ps)"
   "Out16mA", "fast_1p32V_3p6V_85C", "+0.03 % (+0.6 ps)", "-0.55 % (-6.5 ps)", "-0.15 % (-1.2 ps)", "+0.94 % (+7.0 ps)"
   "Out30mA", "fast_1p32V_3p6V_85C", "+0.05 % (+0.6 ps)", "-0.42 % (-6.4 ps)", "-0.18 % (-1.9 ps)", "+0.86 % (+9.8 ps)"
   "Out4mA", "fast_1p32V_3p6V_85C", "-0.11 % (-2.4 ps)", "-0.20 % (-8.2 ps)", "-0.26 % (-9.2 ps)", "-0.32 % (-23.3 ps)"
   "TriOut16mA", "fast_1p32V_3p6V_85C", "+0.80 % (+7.8 ps)", "+0.85 % (+11.4 ps)", "-1.35 % (-9.1 ps)", "-0.68 % (-3.8 ps)"
   "TriOut30mA", "fast_1p32V_3p6V_85C", "+0.65 % (+8.8 ps)", "-0.39 % (-6.1 ps)", "-1.94 % (-12.4 ps)", "-2.03 % (-14.2 ps)"
   "TriOut4mA", "fast_1p32V_3p6V_85C", "+0.49 % (+17.4 ps)", "+0.52 % (+15.1 ps)", "-0.32 % (-10.8 ps)", "-0.27 % (-8.1 ps)"
   "In", "fast_1p32V_3p6V_m40C", "+0.03 % (+0.2 ps)", "-1.29 % (-1.3 ps)", "-0.40 % (-0.3 ps)", "-0.54 % (-0.5 ps)"
   "InOut16mA", "fast_1p32V_3p6V_m40C", "+0.01 % (+0.1 ps)", "-0.20 % (-2.4 ps)", "-0.02 % (-0.2 ps)", "+0.10 % (+1.3 ps)"
   "InOut30mA", "fast_1p32V_3p6V_m40C", "+0.02 % (+0.4 ps)", "-0.25 % (-4.2 ps)", "-0.02 % (-0.2 ps)", "-0.05 % (-0.5 ps)"
   "InOut4mA", "fast_1p32V_3p6V_m40C", "-0.07 % (-1.2 ps)", "-0.15 % (-3.5 ps)", "-0.09 % (-1.8 ps)", "-0.08 % (-1.9 ps)"
   "Out16mA", "fast_1p32V_3p6V_m40C", "-0.10 % (-2.1 ps)", "-0.18 % (-4.0 ps)", "-0.15 % (-3.6 ps)", "-0.08 % (-1.1 ps)"
   "Out30mA", "fast_1p32V_3p6V_m40C", "+0.04 % (+0.5 ps)", "-0.34 % (-6.0 ps)", "-0.14 % (-1.3 ps)", "-0.28 % (-2.7 ps)"
   "Out4mA", "fast_1p32V_3p6V_m40C", "+0.04 % (+0.5 ps)", "-0.18 % (-2.1 ps)", "-0.42 % (-7.6 ps)", "-0.32 % (-4.9 ps)"
   "TriOut16mA", "fast_1p32V_3p6V_m40C", "+0.76 % (+5.8 ps)", "+0.67 % (+7.1 ps)", "-1.43 % (-5.5 ps)", "-1.89 % (-8.2 ps)"
   "TriOut30mA", "fast_1p32V_3p6V_m40C", "+0.66 % (+7.7 ps)", "-0.49 % (-6.1 ps)", "-2.03 % (-7.6 ps)", "-1.51 % (-11.9 ps)"
   "TriOut4mA", "fast_1p32V_3p6V_m40C", "+1.22 % (+9.6 ps)", "+0.62 % (+13.5 ps)", "-0.29 % (-5.2 ps)", "-0.38 % (-12.6 ps)"
   "In", "fast_1p65V_3p6V_125C", "+0.02 % (+0.1 ps)", "+0.29 % (+0.9 ps)", "-0.44 % (-0.9 ps)", "-0.19 % (-0.4 ps)"
   "InOut16mA", "fast_1p65V_3p6V_125C", "+0.02 % (+0.4 ps)", "-0.19 % (-3.7 ps)", "-0.01 % (-0.1 ps)", "+0.09 % (+1.9 ps)"
   "InOut30mA", "fast_1p65V_3p6V_125C", "-0.05 % (-0.6 ps)", "-0.41 % (-6.5 ps)", "-0.13 % (-1.4 ps)", "-1.02 % (-5.9 ps)"
   "InOut4mA", "fast_1p65V_3p6V_125C", "-0.01 % (-0.2 ps)", "-0.02 % (-1.0 ps)", "-0.08 % (-2.8 ps)", "-0.02 % (-1.8 ps)"
   "Out16mA", "fast_1p65V_3p6V_125C", "-0.01 % (-0.2 ps)", "-0.49 % (-9.4 ps)", "-0.10 % (-1.0 ps)", "+0.11 % (+1.5 ps)"
   "Out30mA", "fast_1p65V_3p6V_125C", "-0.04 % (-0.9 ps)", "-1.06 % (-23.3 ps)", "-0.17 % (-2.7 ps)", "-2.14 % (-19.8 ps)"
   "Out4mA", "fast_1p65V_3p6V_125C", "+0.04 % (+0.4 ps)", "-0.24 % (-7.2 ps)", "-0.14 % (-5.2 ps)", "-0.22 % (-11.7 ps)"
   "TriOut16mA", "fast_1p65V_3p6V_125C", "+1.19 % (+16.7 ps)", "+1.11 % (+17.6 ps)", "-0.29 % (-5.0 ps)", "-0.89 % (-9.3 ps)"
   "TriOut30mA", "fast_1p65V_3p6V_125C", "+0.71 % (+5.1 ps)", "-0.36 % (-5.9 ps)", "-2.20 % (-7.9 ps)", "-2.78 % (-17.3 ps)"
   "TriOut4mA", "fast_1p65V_3p6V_125C", "+1.17 % (+21.2 ps)", "+0.98 % (+20.1 ps)", "-0.29 % (-8.6 ps)", "-0.27 % (-9.2 ps)"
   "In", "fast_1p65V_3p6V_25C", "+0.01 % (+0.1 ps)", "-0.02 % (-0.2 ps)", "-0.45 % (-0.5 ps)", "-0.48 % (-0.5 ps)"
   "InOut16mA", "fast_1p65V_3p6V_25C", "-0.03 % (-0.4 ps)", "-0.43 % (-4.3 ps)", "-0.08 % (-1.2 ps)", "-0.55 % (-2.7 ps)"
   "InOut30mA", "fast_1p65V_3p6V_25C", "-0.08 % (-0.8 ps)", "-0.39 % (-6.4 ps)", "-0.19 % (-1.5 ps)", "-0.42 % (-3.7 ps)"
   "InOut4mA", "fast_1p65V_3p6V_25C", "+0.03 % (+0.3 ps)", "-0.07 % (-1.8 ps)", "-0.09 % (-0.7 ps)", "-0.16 % (-4.2 ps)"
   "Out16mA", "fast_1p65V_3p6V_25C", "-0.02 % (-0.3 ps)", "-0.55 % (-10.2 ps)", "-0.12 % (-2.6 ps)", "+0.13 % (+1.4 ps)"
   "Out30mA", "fast_1p65V_3p6V_25C", "-0.04 % (-1.0 ps)", "-0.15 % (-2.3 ps)", "-0.02 % (-0.4 ps)", "+0.14 % (+2.2 ps)"
   "Out4mA", "fast_1p65V_3p6V_25C", "-0.07 % (-2.2 ps)", "-0.19 % (-4.3 ps)", "-0.16 % (-8.1 ps)", "-0.27 % (-16.5 ps)"
   "TriOut16mA", "fast_1p65V_3p6V_25C", "+1.19 % (+10.2 ps)", "+1.01 % (+10.0 ps)", "-1.36 % (-8.0 ps)", "-0.66 % (-3.2 ps)"
   "TriOut30mA", "fast_1p65V_3p6V_25C", "+0.78 % (+5.9 ps)", "+0.48 % (+3.5 ps)", "-1.86 % (-10.4 ps)", "-1.94 % (-8.3 ps)"
   "TriOut4mA", "fast_1p65V_3p6V_25C", "+0.44 % (+17.5 ps)", "+1.24 % (+15.3 ps)", "-0.38 % (-27.4 ps)", "-0.20 % (-8.1 ps)"
   "In", "fast_1p65V_3p6V_55C", "+0.01 % (+0.0 ps)", "-0.03 % (-0.3 ps)", "-0.44 % (-0.5 ps)", "-0.41 % (-0.5 ps)"
   "InOut16mA", "fast_1p65V_3p6V_55C", "+0.03 % (+0.4 ps)", "-0.19 % (-3.2 ps)", "+0.02 % (+0.1 ps)", "+0.22 % (+1.7 ps)"
   "InOut30mA", "fast_1p65V_3p6V_55C", "-0.03 % (-0.3 ps)", "-0.23 % (-3.9 ps)", "-0.03 % (-0.3 ps)", "+0.20 % (+2.8 ps)"
   "InOut4mA", "fast_1p65V_3p6V_55C", "-0.03 % (-0.9 ps)", "-0.03 % (-1.1 ps)", "-0.05 % (-1.5 ps)", "-0.14 % (-6.1 ps)"
   "Out16mA", "fast_1p65V_3p6V_55C", "-0.02 % (-0.4 ps)", "-0.06 % (-1.2 ps)", "-0.00 % (-0.0 ps)", "-0.05 % (-1.4 ps)"
   "Out30mA", "fast_1p65V_3p6V_55C", "+0.05 % (+0.7 ps)", "-0.47 % (-5.6 ps)", "-0.13 % (-2.9 ps)", "+0.86 % (+9.1 ps)"
   "Out4mA", "fast_1p65V_3p6V_55C", "-0.21 % (-8.8 ps)", "-0.07 % (-1.5 ps)", "-0.34 % (-26.8 ps)", "-0.23 % (-6.5 ps)"
   "TriOut16mA", "fast_1p65V_3p6V_55C", "+0.87 % (+5.0 ps)", "+0.44 % (+2.8 ps)", "-1.92 % (-6.2 ps)", "-1.64 % (-6.8 ps)"
   "TriOut30mA", "fast_1p65V_3p6V_55C", "+0.78 % (+5.0 ps)", "+0.55 % (+6.3 ps)", "-2.37 % (-7.1 ps)", "-1.95 % (-12.8 ps)"
   "TriOut4mA", "fast_1p65V_3p6V_55C", "+0.44 % (+5.0 ps)", "+1.05 % (+18.3 ps)", "-0.25 % (-19.4 ps)", "-0.29 % (-8.1 ps)"
   "In", "fast_1p65V_3p6V_85C", "+0.02 % (+0.1 ps)", "-0.09 % (-1.0 ps)", "-0.40 % (-0.4 ps)", "-0.62 % (-1.2 ps)"
   "InOut16mA", "fast_1p65V_3p6V_85C", "-0.03 % (-0.5 ps)", "-0.19 % (-3.5 ps)", "-0.01 % (-0.1 ps)", "+0.13 % (+1.3 ps)"
   "InOut30mA", "fast_1p65V_3p6V_85C", "+0.03 % (+0.4 ps)", "-0.16 % (-2.2 ps)", "-0.06 % (-0.7 ps)", "+0.19 % (+2.3 ps)"
   "InOut4mA", "fast_1p65V_3p6V_85C", "-0.02 % (-0.9 ps)", "-0.05 % (-0.7 ps)", "-0.06 % (-3.7 ps)", "+0.09 % (+1.3 ps)"
   "Out16mA", "fast_1p65V_3p6V_85C", "-0.03 % (-0.5 ps)", "-0.22 % (-2.7 ps)", "-0.11 % (-0.5 ps)", "+0.88 % (+11.3 ps)"
   "Out30mA", "fast_1p65V_3p6V_85C", "+0.04 % (+0.6 ps)", "-0.08 % (-2.1 ps)", "-0.11 % (-1.4 ps)", "+0.04 % (+0.8 ps)"
   "Out4mA", "fast_1p65V_3p6V_85C", "-0.04 % (-1.4 ps)", "-0.25 % (-6.8 ps)", "-0.19 % (-10.8 ps)", "-0.25 % (-11.6 ps)"
   "TriOut16mA", "fast_1p65V_3p6V_85C", "+1.17 % (+15.2 ps)", "+1.09 % (+12.4 ps)", "-0.79 % (-8.3 ps)", "-1.94 % (-11.2 ps)"
   "TriOut30mA", "fast_1p65V_3p6V_85C", "+0.76 % (+10.1 ps)", "-0.17 % (-3.6 ps)", "-1.63 % (-12.4 ps)", "-2.73 % (-15.5 ps)"
   "TriOut4mA", "fast_1p65V_3p6V_85C", "+1.64 % (+13.3 ps)", "+1.07 % (+19.7 ps)", "-0.33 % (-20.0 ps)", "-0.23 % (-10.4 ps)"
   "In", "fast_1p65V_3p6V_m40C", "-0.00 % (-0.0 ps)", "-1.36 % (-0.9 ps)", "-0.46 % (-0.7 ps)", "-0.41 % (-0.5 ps)"
   "InOut16mA", "fast_1p65V_3p6V_m40C", "-0.02 % (-0.1 ps)", "-0.17 % (-1.6 ps)", "-0.06 % (-0.3 ps)", "+0.13 % (+0.9 ps)"
   "InOut30mA", "fast_1p65V_3p6V_m40C", "+0.02 % (+0.3 ps)", "-0.43 % (-6.3 ps)", "-0.05 % (-0.4 ps)", "-0.41 % (-3.2 ps)"
   "InOut4mA", "fast_1p65V_3p6V_m40C", "-0.02 % (-0.3 ps)", "-0.05 % (-1.1 ps)", "-0.23 % (-5.9 ps)", "-0.16 % (-5.7 ps)"
   "Out16mA", "fast_1p65V_3p6V_m40C", "+0.06 % (+0.4 ps)", "-0.52 % (-8.5 ps)", "-0.08 % (-1.2 ps)", "+0.29 % (+2.7 ps)"
   "Out30mA", "fast_1p65V_3p6V_m40C", "-0.03 % (-0.8 ps)", "-0.97 % (-16.8 ps)", "-0.11 % (-2.4 ps)", "-2.33 % (-15.1 ps)"
   "Out4mA", "fast_1p65V_3p6V_m40C", "-0.01 % (-0.1 ps)", "-0.17 % (-3.3 ps)", "-0.25 % (-5.9 ps)", "-0.37 % (-5.7 ps)"
   "TriOut16mA", "fast_1p65V_3p6V_m40C", "+1.01 % (+12.1 ps)", "+0.96 % (+6.7 ps)", "-0.97 % (-6.3 ps)", "-1.13 % (-6.5 ps)"
   "TriOut30mA", "fast_1p65V_3p6V_m40C", "+0.77 % (+6.7 ps)", "-0.15 % (-2.0 ps)", "-1.07 % (-7.5 ps)", "-2.84 % (-7.9 ps)"
   "TriOut4mA", "fast_1p65V_3p6V_m40C", "+1.59 % (+9.6 ps)", "+1.00 % (+13.7 ps)", "-0.32 % (-4.0 ps)", "-0.41 % (-8.7 ps)"
   "In", "slow_1p08V_2p25V_125C", "+0.03 % (+0.6 ps)", "-0.43 % (-0.6 ps)", "-0.44 % (-1.3 ps)", "-0.39 % (-1.3 ps)"
   "InOut16mA", "slow_1p08V_2p25V_125C", "+0.03 % (+0.8 ps)", "-0.38 % (-11.9 ps)", "-0.09 % (-1.9 ps)", "-0.21 % (-2.4 ps)"
   "InOut30mA", "slow_1p08V_2p25V_125C", "-0.01 % (-0.5 ps)", "-0.20 % (-6.0 ps)", "-0.08 % (-1.3 ps)", "+0.43 % (+6.8 ps)"
   "InOut4mA", "slow_1p08V_2p25V_125C", "-0.12 % (-5.9 ps)", "-0.15 % (-13.4 ps)", "-0.08 % (-15.6 ps)", "-0.19 % (-30.4 ps)"
   "Out16mA", "slow_1p08V_2p25V_125C", "-0.03 % (-1.1 ps)", "-0.46 % (-10.8 ps)", "-0.18 % (-3.2 ps)", "+0.90 % (+12.6 ps)"
   "Out30mA", "slow_1p08V_2p25V_125C", "-0.05 % (-2.6 ps)", "-0.13 % (-7.6 ps)", "-0.13 % (-1.6 ps)", "-0.13 % (-4.5 ps)"
   "Out4mA", "slow_1p08V_2p25V_125C", "-0.09 % (-9.6 ps)", "-0.22 % (-19.6 ps)", "-0.29 % (-53.7 ps)", "-0.30 % (-44.9 ps)"
   "TriOut16mA", "slow_1p08V_2p25V_125C", "+0.74 % (+30.4 ps)", "+0.70 % (+26.2 ps)", "-1.74 % (-16.5 ps)", "-1.02 % (-16.3 ps)"
   "TriOut30mA", "slow_1p08V_2p25V_125C", "+0.55 % (+14.6 ps)", "+0.44 % (+11.7 ps)", "-2.01 % (-24.0 ps)", "-1.84 % (-24.0 ps)"
   "TriOut4mA", "slow_1p08V_2p25V_125C", "+0.82 % (+26.0 ps)", "+0.39 % (+24.7 ps)", "-0.44 % (-24.0 ps)", "-0.40 % (-39.7 ps)"
   "In", "slow_1p08V_2p25V_25C", "+0.03 % (+0.5 ps)", "-0.60 % (-0.9 ps)", "-0.45 % (-1.9 ps)", "-0.46 % (-1.0 ps)"
   "InOut16mA", "slow_1p08V_2p25V_25C", "-0.12 % (-3.5 ps)", "-0.33 % (-12.1 ps)", "-0.04 % (-0.7 ps)", "+0.08 % (+2.2 ps)"
   "InOut30mA", "slow_1p08V_2p25V_25C", "-0.02 % (-0.7 ps)", "-0.46 % (-13.8 ps)", "-0.06 % (-1.6 ps)", "-0.65 % (-5.6 ps)"
   "InOut4mA", "slow_1p08V_2p25V_25C", "-0.13 % (-8.0 ps)", "-0.15 % (-3.6 ps)", "-0.17 % (-10.9 ps)", "-0.15 % (-6.1 ps)"
   "Out16mA", "slow_1p08V_2p25V_25C", "-0.13 % (-4.9 ps)", "-0.12 % (-3.5 ps)", "-0.20 % (-7.5 ps)", "-0.08 % (-2.5 ps)"
   "Out30mA", "slow_1p08V_2p25V_25C", "-0.04 % (-1.9 ps)", "-1.07 % (-34.0 ps)", "-0.13 % (-6.7 ps)", "-0.90 % (-12.4 ps)"
   "Out4mA", "slow_1p08V_2p25V_25C", "-0.27 % (-21.9 ps)", "-0.21 % (-14.5 ps)", "-0.53 % (-69.4 ps)", "-0.37 % (-41.4 ps)"
   "TriOut16mA", "slow_1p08V_2p25V_25C", "+0.51 % (+9.1 ps)", "+0.40 % (+13.3 ps)", "-2.02 % (-11.7 ps)", "-0.28 % (-8.1 ps)"
   "TriOut30mA", "slow_1p08V_2p25V_25C", "+0.53 % (+12.6 ps)", "+0.42 % (+12.0 ps)", "-1.68 % (-18.3 ps)", "-1.16 % (-19.5 ps)"
   "TriOut4mA", "slow_1p08V_2p25V_25C", "+0.71 % (+14.5 ps)", "+0.40 % (+15.2 ps)", "-0.39 % (-5.7 ps)", "-0.42 % (-19.7 ps)"
   "In", "slow_1p08V_2p25V_55C", "+0.05 % (+0.7 ps)", "-0.15 % (-0.2 ps)", "-0.47 % (-1.4 ps)", "-0.46 % (-1.2 ps)"
   "InOut16mA", "slow_1p08V_2p25V_55C", "-0.09 % (-3.2 ps)", "-0.31 % (-10.3 ps)", "-0.06 % (-1.3 ps)", "+0.26 % (+5.7 ps)"
   "InOut30mA", "slow_1p08V_2p25V_55C", "-0.03 % (-0.8 ps)", "-0.25 % (-8.3 ps)", "+0.05 % (+0.6 ps)", "-0.18 % (-2.1 ps)"
   "InOut4mA", "slow_1p08V_2p25V_55C", "-0.18 % (-12.1 ps)", "-0.24 % (-13.8 ps)", "-0.18 % (-20.9 ps)", "-0.04 % (-3.3 ps)"
   "Out16mA", "slow_1p08V_2p25V_55C", "-0.15 % (-5.8 ps)", "-0.12 % (-4.8 ps)", "-0.13 % (-1.1 ps)", "-0.04 % (-1.9 ps)"
   "Out30mA", "slow_1p08V_2p25V_55C", "+0.03 % (+1.2 ps)", "-0.95 % (-34.0 ps)", "-0.08 % (-1.9 ps)", "-0.92 % (-13.5 ps)"
   "Out4mA", "slow_1p08V_2p25V_55C", "+0.04 % (+0.8 ps)", "-0.21 % (-8.1 ps)", "-0.22 % (-3.5 ps)", "-0.32 % (-16.3 ps)"
   "TriOut16mA", "slow_1p08V_2p25V_55C", "+0.62 % (+14.9 ps)", "+0.51 % (+12.5 ps)", "-1.69 % (-13.6 ps)", "-0.78 % (-10.6 ps)"
   "TriOut30mA", "slow_1p08V_2p25V_55C", "+0.44 % (+12.5 ps)", "+0.36 % (+8.7 ps)", "-1.46 % (-21.7 ps)", "-2.75 % (-25.8 ps)"
   "TriOut4mA", "slow_1p08V_2p25V_55C", "+0.57 % (+21.2 ps)", "+0.53 % (+17.8 ps)", "-0.44 % (-19.4 ps)", "-0.46 % (-17.3 ps)"
   "In", "slow_1p08V_2p25V_85C", "+0.05 % (+0.7 ps)", "-15.18 % (-0.6 ps)", "-0.41 % (-1.0 ps)", "-0.37 % (-0.8 ps)"
   "InOut16mA", "slow_1p08V_2p25V_85C", "+0.02 % (+0.5 ps)", "-0.38 % (-11.0 ps)", "-0.13 % (-4.5 ps)", "+0.21 % (+2.9 ps)"
   "InOut30mA", "slow_1p08V_2p25V_85C", "-0.02 % (-0.9 ps)", "-0.14 % (-6.4 ps)", "+0.07 % (+0.9 ps)", "+0.19 % (+4.7 ps)"
   "InOut4mA", "slow_1p08V_2p25V_85C", "-0.12 % (-11.4 ps)", "-0.17 % (-14.4 ps)", "-0.16 % (-20.4 ps)", "-0.07 % (-9.4 ps)"
   "Out16mA", "slow_1p08V_2p25V_85C", "-0.06 % (-3.0 ps)", "-0.08 % (-2.1 ps)", "-0.20 % (-8.2 ps)", "+0.61 % (+13.9 ps)"
   "Out30mA", "slow_1p08V_2p25V_85C", "-0.04 % (-1.7 ps)", "-0.25 % (-10.6 ps)", "-0.19 % (-3.9 ps)", "-0.09 % (-2.3 ps)"
   "Out4mA", "slow_1p08V_2p25V_85C", "-0.12 % (-13.1 ps)", "-0.28 % (-15.9 ps)", "-0.22 % (-7.4 ps)", "-0.39 % (-34.5 ps)"
   "TriOut16mA", "slow_1p08V_2p25V_85C", "+0.77 % (+18.1 ps)", "+0.48 % (+11.5 ps)", "-1.71 % (-14.8 ps)", "-1.51 % (-16.1 ps)"
   "TriOut30mA", "slow_1p08V_2p25V_85C", "+0.54 % (+12.4 ps)", "-0.30 % (-9.3 ps)", "-2.27 % (-19.9 ps)", "-2.05 % (-25.8 ps)"
   "TriOut4mA", "slow_1p08V_2p25V_85C", "+0.62 % (+24.4 ps)", "+0.34 % (+20.1 ps)", "-0.41 % (-45.5 ps)", "-0.48 % (-42.4 ps)"
   "In", "slow_1p08V_2p25V_m40C", "+0.25 % (+0.2 ps)", "-1.54 % (-0.1 ps)", "-0.43 % (-1.1 ps)", "-0.62 % (-1.6 ps)"
   "InOut16mA", "slow_1p08V_2p25V_m40C", "-0.24 % (-7.2 ps)", "-0.23 % (-4.8 ps)", "+0.03 % (+0.9 ps)", "+0.05 % (+0.5 ps)"
   "InOut30mA", "slow_1p08V_2p25V_m40C", "-0.12 % (-3.2 ps)", "-0.39 % (-10.6 ps)", "+0.10 % (+1.6 ps)", "-0.03 % (-0.4 ps)"
   "InOut4mA", "slow_1p08V_2p25V_m40C", "-0.19 % (-9.7 ps)", "-0.28 % (-7.1 ps)", "-0.14 % (-7.7 ps)", "-0.09 % (-4.7 ps)"
   "Out16mA", "slow_1p08V_2p25V_m40C", "-0.11 % (-4.6 ps)", "-0.21 % (-5.3 ps)", "-0.16 % (-5.3 ps)", "-0.17 % (-5.0 ps)"
   "Out30mA", "slow_1p08V_2p25V_m40C", "+0.04 % (+1.0 ps)", "-0.17 % (-6.1 ps)", "-0.12 % (-1.0 ps)", "-0.15 % (-7.7 ps)"
   "Out4mA", "slow_1p08V_2p25V_m40C", "-0.24 % (-11.9 ps)", "-0.32 % (-9.6 ps)", "-0.44 % (-32.5 ps)", "-0.31 % (-11.5 ps)"
   "TriOut16mA", "slow_1p08V_2p25V_m40C", "+0.45 % (+11.0 ps)", "-0.46 % (-12.8 ps)", "-0.39 % (-7.6 ps)", "-0.34 % (-5.4 ps)"
   "TriOut30mA", "slow_1p08V_2p25V_m40C", "+0.40 % (+7.2 ps)", "+0.17 % (+4.3 ps)", "-2.71 % (-12.9 ps)", "-3.01 % (-16.8 ps)"
   "TriOut4mA", "slow_1p08V_2p25V_m40C", "+0.31 % (+7.1 ps)", "+0.48 % (+9.7 ps)", "-0.27 % (-20.0 ps)", "-0.42 % (-7.2 ps)"
   "In", "slow_1p08V_3p0V_125C", "-0.04 % (-0.1 ps)", "-1.07 % (-0.7 ps)", "-0.39 % (-1.0 ps)", "-0.54 % (-1.1 ps)"
   "InOut16mA", "slow_1p08V_3p0V_125C", "+0.09 % (+2.2 ps)", "-0.14 % (-4.2 ps)", "-0.04 % (-1.2 ps)", "+0.09 % (+1.3 ps)"
   "InOut30mA", "slow_1p08V_3p0V_125C", "+0.07 % (+2.1 ps)", "-0.06 % (-1.8 ps)", "-0.09 % (-2.1 ps)", "+0.13 % (+1.9 ps)"
   "InOut4mA", "slow_1p08V_3p0V_125C", "-0.02 % (-1.0 ps)", "-0.10 % (-2.8 ps)", "-0.10 % (-3.0 ps)", "+0.04 % (+0.9 ps)"
   "Out16mA", "slow_1p08V_3p0V_125C", "+0.10 % (+3.3 ps)", "-0.23 % (-5.7 ps)", "-0.11 % (-3.6 ps)", "+0.70 % (+7.8 ps)"
   "Out30mA", "slow_1p08V_3p0V_125C", "+0.10 % (+3.5 ps)", "-0.78 % (-30.1 ps)", "-0.11 % (-2.8 ps)", "-1.46 % (-19.1 ps)"
   "Out4mA", "slow_1p08V_3p0V_125C", "+0.11 % (+3.2 ps)", "+0.10 % (+2.6 ps)", "-0.20 % (-5.6 ps)", "+0.13 % (+3.0 ps)"
   "TriOut16mA", "slow_1p08V_3p0V_125C", "+0.60 % (+14.3 ps)", "+0.64 % (+16.9 ps)", "-1.34 % (-11.8 ps)", "-1.70 % (-15.1 ps)"
   "TriOut30mA", "slow_1p08V_3p0V_125C", "+0.53 % (+13.0 ps)", "-0.34 % (-11.9 ps)", "-2.18 % (-15.9 ps)", "-2.99 % (-19.1 ps)"
   "TriOut4mA", "slow_1p08V_3p0V_125C", "+0.51 % (+22.9 ps)", "+0.58 % (+24.1 ps)", "-0.30 % (-16.2 ps)", "-0.35 % (-16.4 ps)"
   "In", "slow_1p08V_3p0V_25C", "+0.01 % (+0.2 ps)", "+0.37 % (+3.2 ps)", "-0.43 % (-1.9 ps)", "-0.51 % (-1.1 ps)"
   "InOut16mA", "slow_1p08V_3p0V_25C", "-0.05 % (-1.8 ps)", "-0.27 % (-7.3 ps)", "-0.02 % (-0.2 ps)", "+0.31 % (+4.9 ps)"
   "InOut30mA", "slow_1p08V_3p0V_25C", "+0.06 % (+1.4 ps)", "-0.16 % (-4.2 ps)", "+0.08 % (+1.4 ps)", "-0.27 % (-2.2 ps)"
   "InOut4mA", "slow_1p08V_3p0V_25C", "-0.21 % (-14.6 ps)", "-0.30 % (-8.6 ps)", "-0.06 % (-6.3 ps)", "+0.09 % (+1.7 ps)"
   "Out16mA", "slow_1p08V_3p0V_25C", "-0.06 % (-2.1 ps)", "-0.20 % (-4.3 ps)", "-0.05 % (-1.6 ps)", "+0.50 % (+4.2 ps)"
   "Out30mA", "slow_1p08V_3p0V_25C", "+0.13 % (+3.7 ps)", "-0.30 % (-8.4 ps)", "-0.14 % (-2.1 ps)", "+0.29 % (+3.7 ps)"
   "Out4mA", "slow_1p08V_3p0V_25C", "-0.15 % (-11.0 ps)", "-0.09 % (-5.9 ps)", "-0.30 % (-6.3 ps)", "-0.42 % (-15.1 ps)"
   "TriOut16mA", "slow_1p08V_3p0V_25C", "+0.64 % (+20.8 ps)", "+0.42 % (+9.4 ps)", "-0.21 % (-4.7 ps)", "-1.12 % (-8.8 ps)"
   "TriOut30mA", "slow_1p08V_3p0V_25C", "+0.48 % (+10.5 ps)", "+0.17 % (+5.2 ps)", "-2.55 % (-10.8 ps)", "-1.92 % (-16.2 ps)"
   "TriOut4mA", "slow_1p08V_3p0V_25C", "+0.41 % (+16.0 ps)", "+0.21 % (+12.8 ps)", "-0.50 % (-20.2 ps)", "-0.33 % (-27.9 ps)"
   "In", "slow_1p08V_3p0V_55C", "+0.05 % (+0.7 ps)", "+0.57 % (+4.4 ps)", "-0.33 % (-0.8 ps)", "-0.51 % (-1.2 ps)"
   "InOut16mA", "slow_1p08V_3p0V_55C", "-0.08 % (-2.9 ps)", "-0.25 % (-7.8 ps)", "+0.08 % (+0.6 ps)", "+0.11 % (+2.0 ps)"
   "InOut30mA", "slow_1p08V_3p0V_55C", "-0.04 % (-1.2 ps)", "-0.14 % (-4.6 ps)", "-0.02 % (-0.2 ps)", "+0.19 % (+3.5 ps)"
   "InOut4mA", "slow_1p08V_3p0V_55C", "-0.13 % (-5.6 ps)", "-0.23 % (-15.1 ps)", "-0.04 % (-1.8 ps)", "-0.06 % (-5.4 ps)"
   "Out16mA", "slow_1p08V_3p0V_55C", "-0.03 % (-1.3 ps)", "-0.08 % (-3.4 ps)", "-0.07 % (-2.1 ps)", "-0.13 % (-5.6 ps)"
   "Out30mA", "slow_1p08V_3p0V_55C", "-0.11 % (-4.3 ps)", "-0.30 % (-8.3 ps)", "-0.07 % (-1.7 ps)", "+0.41 % (+5.7 ps)"
   "Out4mA", "slow_1p08V_3p0V_55C", "+0.11 % (+2.3 ps)", "-0.02 % (-0.7 ps)", "-0.12 % (-3.2 ps)", "-0.21 % (-6.0 ps)"
   "TriOut16mA", "slow_1p08V_3p0V_55C", "+0.62 % (+18.3 ps)", "+0.36 % (+8.6 ps)", "-1.66 % (-10.3 ps)", "-1.15 % (-9.9 ps)"
   "TriOut30mA", "slow_1p08V_3p0V_55C", "+0.31 % (+7.1 ps)", "-0.26 % (-8.0 ps)", "-2.52 % (-11.5 ps)", "-2.07 % (-14.3 ps)"
   "TriOut4mA", "slow_1p08V_3p0V_55C", "+0.62 % (+17.6 ps)", "+0.58 % (+14.9 ps)", "-0.37 % (-8.4 ps)", "-0.48 % (-29.0 ps)"
   "In", "slow_1p08V_3p0V_85C", "+0.03 % (+0.5 ps)", "-0.08 % (-0.3 ps)", "-0.39 % (-1.2 ps)", "-0.54 % (-0.8 ps)"
   "InOut16mA", "slow_1p08V_3p0V_85C", "+0.06 % (+1.6 ps)", "-0.25 % (-8.2 ps)", "-0.04 % (-1.0 ps)", "+0.28 % (+5.3 ps)"
   "InOut30mA", "slow_1p08V_3p0V_85C", "+0.04 % (+1.2 ps)", "-0.36 % (-11.9 ps)", "-0.05 % (-1.1 ps)", "-0.22 % (-3.1 ps)"
   "InOut4mA", "slow_1p08V_3p0V_85C", "-0.18 % (-14.0 ps)", "-0.18 % (-6.2 ps)", "-0.11 % (-15.0 ps)", "+0.05 % (+1.0 ps)"
   "Out16mA", "slow_1p08V_3p0V_85C", "+0.04 % (+0.9 ps)", "-0.07 % (-1.9 ps)", "-0.15 % (-0.9 ps)", "+0.77 % (+13.4 ps)"
   "Out30mA", "slow_1p08V_3p0V_85C", "+0.09 % (+3.4 ps)", "-0.08 % (-3.7 ps)", "-0.15 % (-2.3 ps)", "-0.10 % (-2.4 ps)"
   "Out4mA", "slow_1p08V_3p0V_85C", "-0.29 % (-21.9 ps)", "-0.08 % (-4.1 ps)", "-0.28 % (-33.2 ps)", "-0.40 % (-17.1 ps)"
   "TriOut16mA", "slow_1p08V_3p0V_85C", "+0.62 % (+15.7 ps)", "+0.47 % (+12.5 ps)", "-1.68 % (-11.2 ps)", "-0.84 % (-10.1 ps)"
   "TriOut30mA", "slow_1p08V_3p0V_85C", "+0.50 % (+12.3 ps)", "+0.36 % (+9.4 ps)", "-2.11 % (-14.0 ps)", "-1.77 % (-15.8 ps)"
   "TriOut4mA", "slow_1p08V_3p0V_85C", "+0.50 % (+21.6 ps)", "+0.57 % (+16.0 ps)", "-0.41 % (-20.0 ps)", "-0.44 % (-44.2 ps)"
   "In", "slow_1p08V_3p0V_m40C", "+0.20 % (+0.1 ps)", "+0.46 % (+4.4 ps)", "-0.50 % (-1.6 ps)", "-0.52 % (-1.6 ps)"
   "InOut16mA", "slow_1p08V_3p0V_m40C", "+0.04 % (+0.9 ps)", "-0.38 % (-8.7 ps)", "+0.03 % (+0.1 ps)", "+0.36 % (+4.6 ps)"
   "InOut30mA", "slow_1p08V_3p0V_m40C", "+0.05 % (+1.0 ps)", "-0.14 % (-3.3 ps)", "+0.06 % (+0.7 ps)", "-0.12 % (-1.0 ps)"
   "InOut4mA", "slow_1p08V_3p0V_m40C", "-0.13 % (-3.7 ps)", "-0.12 % (-3.1 ps)", "-0.09 % (-3.7 ps)", "-0.10 % (-8.4 ps)"
   "Out16mA", "slow_1p08V_3p0V_m40C", "-0.14 % (-4.4 ps)", "-0.58 % (-11.6 ps)", "-0.17 % (-5.2 ps)", "-0.14 % (-1.0 ps)"
   "Out30mA", "slow_1p08V_3p0V_m40C", "+0.03 % (+1.1 ps)", "-0.10 % (-3.8 ps)", "-0.15 % (-3.2 ps)", "-0.13 % (-4.9 ps)"
   "Out4mA", "slow_1p08V_3p0V_m40C", "-0.28 % (-8.3 ps)", "-0.14 % (-4.0 ps)", "-0.28 % (-9.3 ps)", "-0.43 % (-12.5 ps)"
   "TriOut16mA", "slow_1p08V_3p0V_m40C", "+0.44 % (+8.1 ps)", "+0.38 % (+7.2 ps)", "-1.57 % (-8.8 ps)", "-1.42 % (-8.7 ps)"
   "TriOut30mA", "slow_1p08V_3p0V_m40C", "+0.44 % (+9.0 ps)", "-0.33 % (-9.1 ps)", "-2.17 % (-10.4 ps)", "-1.78 % (-11.4 ps)"
   "TriOut4mA", "slow_1p08V_3p0V_m40C", "+0.37 % (+11.7 ps)", "+0.49 % (+10.7 ps)", "-0.43 % (-10.8 ps)", "-0.31 % (-4.0 ps)"
   "In", "slow_1p35V_3p0V_125C", "-0.07 % (-0.1 ps)", "-0.76 % (-1.4 ps)", "-0.30 % (-0.4 ps)", "-0.53 % (-0.8 ps)"
   "InOut16mA", "slow_1p35V_3p0V_125C", "-0.01 % (-0.3 ps)", "-0.27 % (-4.4 ps)", "-0.06 % (-0.7 ps)", "+0.19 % (+1.9 ps)"
   "InOut30mA", "slow_1p35V_3p0V_125C", "+0.03 % (+0.8 ps)", "-0.18 % (-4.3 ps)", "-0.07 % (-0.7 ps)", "+0.18 % (+3.4 ps)"
   "InOut4mA", "slow_1p35V_3p0V_125C", "-0.02 % (-1.7 ps)", "-0.09 % (-2.9 ps)", "-0.06 % (-8.7 ps)", "-0.05 % (-2.4 ps)"
   "Out16mA", "slow_1p35V_3p0V_125C", "+0.06 % (+0.8 ps)", "-0.06 % (-2.0 ps)", "-0.12 % (-0.9 ps)", "-0.06 % (-1.7 ps)"
   "Out30mA", "slow_1p35V_3p0V_125C", "+0.08 % (+1.5 ps)", "-0.13 % (-3.5 ps)", "+0.05 % (+0.8 ps)", "+0.11 % (+2.4 ps)"
   "Out4mA", "slow_1p35V_3p0V_125C", "-0.02 % (-0.5 ps)", "-0.23 % (-10.2 ps)", "-0.23 % (-6.5 ps)", "-0.39 % (-28.8 ps)"
   "TriOut16mA", "slow_1p35V_3p0V_125C", "+0.67 % (+8.0 ps)", "+0.76 % (+12.9 ps)", "-1.93 % (-10.9 ps)", "-0.68 % (-9.1 ps)"
   "TriOut30mA", "slow_1p35V_3p0V_125C", "+0.63 % (+14.7 ps)", "+0.43 % (+7.2 ps)", "-1.68 % (-19.3 ps)", "-1.75 % (-17.2 ps)"
   "TriOut4mA", "slow_1p35V_3p0V_125C", "+0.38 % (+10.3 ps)", "+0.53 % (+23.7 ps)", "-0.32 % (-41.7 ps)", "-0.37 % (-26.9 ps)"
   "In", "slow_1p35V_3p0V_25C", "+0.02 % (+0.3 ps)", "-0.39 % (-0.5 ps)", "-0.11 % (-0.3 ps)", "-0.48 % (-0.6 ps)"
   "InOut16mA", "slow_1p35V_3p0V_25C", "+0.02 % (+0.3 ps)", "-0.10 % (-2.3 ps)", "-0.02 % (-0.1 ps)", "+0.09 % (+2.1 ps)"
   "InOut30mA", "slow_1p35V_3p0V_25C", "+0.02 % (+0.5 ps)", "-0.14 % (-3.0 ps)", "-0.07 % (-0.5 ps)", "+0.14 % (+2.3 ps)"
   "InOut4mA", "slow_1p35V_3p0V_25C", "-0.05 % (-1.1 ps)", "-0.11 % (-4.1 ps)", "-0.05 % (-1.5 ps)", "-0.07 % (-4.5 ps)"
   "Out16mA", "slow_1p35V_3p0V_25C", "-0.06 % (-1.3 ps)", "-0.56 % (-7.4 ps)", "-0.07 % (-0.8 ps)", "+0.62 % (+5.4 ps)"
   "Out30mA", "slow_1p35V_3p0V_25C", "-0.11 % (-4.5 ps)", "-0.06 % (-1.8 ps)", "-0.14 % (-2.6 ps)", "+0.05 % (+1.6 ps)"
   "Out4mA", "slow_1p35V_3p0V_25C", "-0.07 % (-1.8 ps)", "-0.17 % (-8.7 ps)", "-0.38 % (-15.5 ps)", "-0.26 % (-22.4 ps)"
   "TriOut16mA", "slow_1p35V_3p0V_25C", "+0.84 % (+11.0 ps)", "+0.60 % (+7.3 ps)", "-1.06 % (-9.5 ps)", "-1.14 % (-8.9 ps)"
   "TriOut30mA", "slow_1p35V_3p0V_25C", "+0.62 % (+7.4 ps)", "+0.20 % (+3.1 ps)", "-2.05 % (-11.6 ps)", "-1.41 % (-14.2 ps)"
   "TriOut4mA", "slow_1p35V_3p0V_25C", "+0.51 % (+21.6 ps)", "+0.85 % (+16.9 ps)", "-0.39 % (-38.4 ps)", "-0.42 % (-35.4 ps)"
   "In", "slow_1p35V_3p0V_55C", "+0.02 % (+0.4 ps)", "-1.31 % (-3.0 ps)", "-0.42 % (-0.7 ps)", "-0.20 % (-0.6 ps)"
   "InOut16mA", "slow_1p35V_3p0V_55C", "-0.04 % (-1.0 ps)", "-0.34 % (-5.1 ps)", "-0.15 % (-4.8 ps)", "+0.13 % (+1.1 ps)"
   "InOut30mA", "slow_1p35V_3p0V_55C", "+0.05 % (+1.0 ps)", "-0.20 % (-4.2 ps)", "+0.02 % (+0.3 ps)", "-0.12 % (-1.2 ps)"
   "InOut4mA", "slow_1p35V_3p0V_55C", "-0.04 % (-2.3 ps)", "-0.08 % (-1.8 ps)", "-0.06 % (-6.1 ps)", "-0.12 % (-12.8 ps)"
   "Out16mA", "slow_1p35V_3p0V_55C", "-0.02 % (-0.5 ps)", "+0.07 % (+1.5 ps)", "-0.16 % (-7.5 ps)", "+0.03 % (+0.6 ps)"
   "Out30mA", "slow_1p35V_3p0V_55C", "-0.03 % (-1.0 ps)", "-0.27 % (-8.1 ps)", "-0.15 % (-2.2 ps)", "+0.12 % (+2.7 ps)"
   "Out4mA", "slow_1p35V_3p0V_55C", "-0.04 % (-0.9 ps)", "-0.07 % (-1.5 ps)", "-0.16 % (-4.3 ps)", "-0.18 % (-5.0 ps)"
   "TriOut16mA", "slow_1p35V_3p0V_55C", "+0.79 % (+10.1 ps)", "+0.79 % (+11.3 ps)", "-1.45 % (-10.5 ps)", "-0.76 % (-8.4 ps)"
   "TriOut30mA", "slow_1p35V_3p0V_55C", "+0.63 % (+9.2 ps)", "+0.36 % (+5.0 ps)", "-1.76 % (-13.3 ps)", "-2.67 % (-19.4 ps)"
   "TriOut4mA", "slow_1p35V_3p0V_55C", "+1.23 % (+16.1 ps)", "+0.54 % (+20.7 ps)", "-0.25 % (-3.1 ps)", "-0.40 % (-24.1 ps)"
   "In", "slow_1p35V_3p0V_85C", "+0.02 % (+0.3 ps)", "-0.13 % (-0.6 ps)", "-0.28 % (-0.4 ps)", "-0.31 % (-0.6 ps)"
   "InOut16mA", "slow_1p35V_3p0V_85C", "-0.04 % (-1.0 ps)", "-0.18 % (-3.3 ps)", "-0.14 % (-4.9 ps)", "+0.12 % (+1.3 ps)"
   "InOut30mA", "slow_1p35V_3p0V_85C", "+0.03 % (+0.6 ps)", "-0.36 % (-10.1 ps)", "-0.06 % (-0.7 ps)", "+0.22 % (+2.9 ps)"
   "InOut4mA", "slow_1p35V_3p0V_85C", "-0.05 % (-1.3 ps)", "-0.08 % (-4.0 ps)", "-0.05 % (-2.0 ps)", "-0.14 % (-10.2 ps)"
   "Out16mA", "slow_1p35V_3p0V_85C", "-0.06 % (-2.8 ps)", "-0.82 % (-17.3 ps)", "-0.21 % (-10.7 ps)", "-0.35 % (-3.4 ps)"
   "Out30mA", "slow_1p35V_3p0V_85C", "-0.04 % (-2.4 ps)", "-0.06 % (-3.1 ps)", "-0.03 % (-1.8 ps)", "+0.03 % (+1.0 ps)"
   "Out4mA", "slow_1p35V_3p0V_85C", "-0.14 % (-8.5 ps)", "-0.04 % (-0.6 ps)", "-0.40 % (-19.3 ps)", "-0.07 % (-1.3 ps)"
   "TriOut16mA", "slow_1p35V_3p0V_85C", "+0.80 % (+10.5 ps)", "+0.35 % (+4.2 ps)", "-1.39 % (-11.0 ps)", "-1.77 % (-11.5 ps)"
   "TriOut30mA", "slow_1p35V_3p0V_85C", "+0.55 % (+10.4 ps)", "-0.22 % (-6.9 ps)", "-1.44 % (-17.6 ps)", "-2.72 % (-21.0 ps)"
   "TriOut4mA", "slow_1p35V_3p0V_85C", "+0.93 % (+24.1 ps)", "+0.57 % (+23.1 ps)", "-0.43 % (-15.7 ps)", "-0.41 % (-26.7 ps)"
   "In", "slow_1p35V_3p0V_m40C", "+0.04 % (+0.0 ps)", "-0.37 % (-0.3 ps)", "-0.28 % (-0.2 ps)", "+0.27 % (+0.5 ps)"
   "InOut16mA", "slow_1p35V_3p0V_m40C", "+0.02 % (+0.4 ps)", "-0.26 % (-3.3 ps)", "-0.11 % (-1.3 ps)", "+0.14 % (+1.1 ps)"
   "InOut30mA", "slow_1p35V_3p0V_m40C", "-0.03 % (-0.6 ps)", "-0.13 % (-2.5 ps)", "-0.05 % (-0.3 ps)", "+0.15 % (+2.2 ps)"
   "InOut4mA", "slow_1p35V_3p0V_m40C", "-0.05 % (-2.0 ps)", "-0.12 % (-2.1 ps)", "-0.08 % (-1.0 ps)", "+0.07 % (+1.2 ps)"
   "Out16mA", "slow_1p35V_3p0V_m40C", "+0.06 % (+0.5 ps)", "-0.27 % (-6.2 ps)", "-0.11 % (-2.0 ps)", "+0.80 % (+9.8 ps)"
   "Out30mA", "slow_1p35V_3p0V_m40C", "-0.03 % (-0.6 ps)", "-0.06 % (-2.7 ps)", "-0.14 % (-3.1 ps)", "+0.11 % (+1.9 ps)"
   "Out4mA", "slow_1p35V_3p0V_m40C", "-0.02 % (-0.5 ps)", "-0.18 % (-7.4 ps)", "-0.39 % (-12.9 ps)", "-0.37 % (-25.3 ps)"
   "TriOut16mA", "slow_1p35V_3p0V_m40C", "+0.64 % (+6.0 ps)", "+0.68 % (+9.4 ps)", "-1.87 % (-6.8 ps)", "-1.39 % (-8.5 ps)"
   "TriOut30mA", "slow_1p35V_3p0V_m40C", "+0.52 % (+7.6 ps)", "-0.25 % (-4.2 ps)", "-1.75 % (-11.6 ps)", "-2.86 % (-12.0 ps)"
   "TriOut4mA", "slow_1p35V_3p0V_m40C", "+0.37 % (+18.2 ps)", "+0.84 % (+14.2 ps)", "-0.31 % (-25.2 ps)", "-0.42 % (-8.8 ps)"
   "In", "typ_1p2V_2p5V_125C", "+0.04 % (+0.3 ps)", "-0.33 % (-0.5 ps)", "-0.42 % (-0.5 ps)", "-0.53 % (-0.7 ps)"
   "InOut16mA", "typ_1p2V_2p5V_125C", "-0.02 % (-0.5 ps)", "-0.17 % (-4.4 ps)", "-0.06 % (-0.7 ps)", "+0.20 % (+2.6 ps)"
   "InOut30mA", "typ_1p2V_2p5V_125C", "+0.02 % (+0.6 ps)", "-0.13 % (-4.7 ps)", "-0.07 % (-0.9 ps)", "+0.47 % (+6.5 ps)"
   "InOut4mA", "typ_1p2V_2p5V_125C", "-0.06 % (-3.4 ps)", "-0.12 % (-3.2 ps)", "-0.10 % (-4.6 ps)", "+0.09 % (+2.3 ps)"
   "Out16mA", "typ_1p2V_2p5V_125C", "-0.03 % (-0.9 ps)", "-0.36 % (-11.5 ps)", "-0.13 % (-1.9 ps)", "+0.24 % (+5.0 ps)"
   "Out30mA", "typ_1p2V_2p5V_125C", "+0.01 % (+0.4 ps)", "-0.07 % (-3.9 ps)", "-0.14 % (-1.4 ps)", "+0.07 % (+3.0 ps)"
   "Out4mA", "typ_1p2V_2p5V_125C", "-0.17 % (-6.0 ps)", "-0.27 % (-18.0 ps)", "-0.31 % (-18.1 ps)", "-0.33 % (-39.9 ps)"
   "TriOut16mA", "typ_1p2V_2p5V_125C", "+0.89 % (+25.9 ps)", "+0.89 % (+18.7 ps)", "-1.32 % (-14.7 ps)", "-0.36 % (-8.4 ps)"
   "TriOut30mA", "typ_1p2V_2p5V_125C", "+0.67 % (+9.3 ps)", "+0.35 % (+6.0 ps)", "-2.56 % (-14.6 ps)", "-2.88 % (-26.3 ps)"
   "TriOut4mA", "typ_1p2V_2p5V_125C", "+0.84 % (+24.5 ps)", "+0.55 % (+26.0 ps)", "-0.27 % (-12.2 ps)", "-0.30 % (-24.0 ps)"
   "In", "typ_1p2V_2p5V_25C", "-0.04 % (-0.1 ps)", "-0.13 % (-0.2 ps)", "-0.45 % (-0.8 ps)", "+0.47 % (+0.6 ps)"
   "InOut16mA", "typ_1p2V_2p5V_25C", "+0.01 % (+0.2 ps)", "-0.08 % (-1.5 ps)", "-0.02 % (-0.3 ps)", "+0.26 % (+4.2 ps)"
   "InOut30mA", "typ_1p2V_2p5V_25C", "+0.01 % (+0.2 ps)", "-0.28 % (-6.2 ps)", "-0.10 % (-2.1 ps)", "-0.26 % (-2.2 ps)"
   "InOut4mA", "typ_1p2V_2p5V_25C", "-0.07 % (-1.7 ps)", "-0.08 % (-1.3 ps)", "-0.05 % (-1.6 ps)", "-0.08 % (-3.3 ps)"
   "Out16mA", "typ_1p2V_2p5V_25C", "-0.04 % (-1.2 ps)", "-0.08 % (-3.6 ps)", "-0.18 % (-5.3 ps)", "-0.15 % (-6.2 ps)"
   "Out30mA", "typ_1p2V_2p5V_25C", "-0.03 % (-1.4 ps)", "-0.50 % (-9.5 ps)", "-0.13 % (-2.5 ps)", "+0.30 % (+4.0 ps)"
   "Out4mA", "typ_1p2V_2p5V_25C", "-0.10 % (-2.9 ps)", "-0.12 % (-7.2 ps)", "-0.35 % (-14.8 ps)", "-0.24 % (-25.1 ps)"
   "TriOut16mA", "typ_1p2V_2p5V_25C", "+0.87 % (+12.4 ps)", "+0.80 % (+11.7 ps)", "-0.98 % (-9.2 ps)", "-0.85 % (-9.0 ps)"
   "TriOut30mA", "typ_1p2V_2p5V_25C", "+0.64 % (+9.0 ps)", "-0.34 % (-8.9 ps)", "-2.09 % (-15.3 ps)", "-3.01 % (-15.7 ps)"
   "TriOut4mA", "typ_1p2V_2p5V_25C", "+0.83 % (+19.3 ps)", "+0.99 % (+15.1 ps)", "-0.37 % (-15.7 ps)", "-0.41 % (-6.9 ps)"
   "In", "typ_1p2V_2p5V_55C", "-0.07 % (-0.1 ps)", "-0.27 % (-0.8 ps)", "-0.54 % (-0.9 ps)", "-0.47 % (-1.2 ps)"
   "InOut16mA", "typ_1p2V_2p5V_55C", "-0.00 % (-0.0 ps)", "-0.05 % (-1.2 ps)", "-0.03 % (-0.4 ps)", "+0.08 % (+2.2 ps)"
   "InOut30mA", "typ_1p2V_2p5V_55C", "+0.02 % (+0.6 ps)", "-0.19 % (-3.8 ps)", "+0.01 % (+0.1 ps)", "+0.41 % (+4.7 ps)"
   "InOut4mA", "typ_1p2V_2p5V_55C", "-0.06 % (-3.1 ps)", "-0.08 % (-2.2 ps)", "-0.09 % (-3.6 ps)", "-0.10 % (-7.2 ps)"
   "Out16mA", "typ_1p2V_2p5V_55C", "-0.03 % (-0.7 ps)", "-0.56 % (-7.9 ps)", "-0.07 % (-1.6 ps)", "+0.71 % (+6.8 ps)"
   "Out30mA", "typ_1p2V_2p5V_55C", "-0.03 % (-1.0 ps)", "-0.03 % (-1.1 ps)", "-0.11 % (-3.8 ps)", "+0.11 % (+2.5 ps)"
   "Out4mA", "typ_1p2V_2p5V_55C", "+0.04 % (+1.1 ps)", "-0.04 % (-0.9 ps)", "-0.34 % (-11.9 ps)", "-0.39 % (-11.7 ps)"
   "TriOut16mA", "typ_1p2V_2p5V_55C", "+0.86 % (+10.9 ps)", "+0.85 % (+13.3 ps)", "-1.37 % (-10.4 ps)", "-1.04 % (-11.4 ps)"
   "TriOut30mA", "typ_1p2V_2p5V_55C", "+0.68 % (+10.4 ps)", "-0.31 % (-8.6 ps)", "-1.98 % (-15.7 ps)", "-2.94 % (-16.6 ps)"
   "TriOut4mA", "typ_1p2V_2p5V_55C", "+0.54 % (+26.0 ps)", "+1.02 % (+16.9 ps)", "-0.43 % (-34.5 ps)", "-0.33 % (-6.2 ps)"
   "In", "typ_1p2V_2p5V_85C", "+0.17 % (+0.1 ps)", "-0.47 % (-0.5 ps)", "-0.44 % (-0.5 ps)", "-0.39 % (-0.3 ps)"
   "InOut16mA", "typ_1p2V_2p5V_85C", "+0.01 % (+0.2 ps)", "-0.17 % (-3.2 ps)", "-0.09 % (-2.4 ps)", "+0.15 % (+1.7 ps)"
   "InOut30mA", "typ_1p2V_2p5V_85C", "-0.01 % (-0.3 ps)", "-0.33 % (-9.8 ps)", "-0.05 % (-0.6 ps)", "-0.24 % (-3.7 ps)"
   "InOut4mA", "typ_1p2V_2p5V_85C", "-0.04 % (-1.1 ps)", "-0.10 % (-2.6 ps)", "-0.11 % (-6.3 ps)", "-0.06 % (-2.0 ps)"
   "Out16mA", "typ_1p2V_2p5V_85C", "+0.03 % (+1.1 ps)", "+0.07 % (+1.8 ps)", "-0.10 % (-1.2 ps)", "-0.14 % (-5.3 ps)"
   "Out30mA", "typ_1p2V_2p5V_85C", "+0.00 % (+0.1 ps)", "-0.04 % (-1.2 ps)", "-0.13 % (-1.2 ps)", "-0.09 % (-3.1 ps)"
   "Out4mA", "typ_1p2V_2p5V_85C", "-0.17 % (-5.5 ps)", "-0.17 % (-7.2 ps)", "-0.27 % (-36.8 ps)", "-0.30 % (-21.1 ps)"
   "TriOut16mA", "typ_1p2V_2p5V_85C", "+0.97 % (+21.6 ps)", "+0.86 % (+20.8 ps)", "-0.32 % (-7.4 ps)", "-0.67 % (-9.9 ps)"
   "TriOut30mA", "typ_1p2V_2p5V_85C", "+0.64 % (+10.5 ps)", "+0.45 % (+7.0 ps)", "-1.95 % (-16.8 ps)", "-2.28 % (-17.8 ps)"
   "TriOut4mA", "typ_1p2V_2p5V_85C", "+0.85 % (+22.5 ps)", "+0.90 % (+21.3 ps)", "-0.29 % (-11.3 ps)", "-0.41 % (-13.5 ps)"
   "In", "typ_1p2V_2p5V_m40C", "+0.13 % (+0.1 ps)", "-0.30 % (-0.3 ps)", "-0.44 % (-0.6 ps)", "-0.52 % (-0.7 ps)"
   "InOut16mA", "typ_1p2V_2p5V_m40C", "-0.01 % (-0.1 ps)", "-0.15 % (-2.7 ps)", "-0.05 % (-0.3 ps)", "+0.08 % (+1.5 ps)"
   "InOut30mA", "typ_1p2V_2p5V_m40C", "-0.02 % (-0.3 ps)", "-0.33 % (-5.5 ps)", "-0.04 % (-0.3 ps)", "+0.47 % (+3.9 ps)"
   "InOut4mA", "typ_1p2V_2p5V_m40C", "-0.07 % (-1.3 ps)", "-0.19 % (-4.7 ps)", "-0.08 % (-3.3 ps)", "-0.07 % (-2.0 ps)"
   "Out16mA", "typ_1p2V_2p5V_m40C", "+0.05 % (+1.2 ps)", "-0.08 % (-1.6 ps)", "-0.23 % (-7.4 ps)", "-0.20 % (-5.6 ps)"
   "Out30mA", "typ_1p2V_2p5V_m40C", "+0.05 % (+0.7 ps)", "-0.11 % (-2.4 ps)", "-0.16 % (-3.6 ps)", "-0.10 % (-4.1 ps)"
   "Out4mA", "typ_1p2V_2p5V_m40C", "-0.07 % (-2.2 ps)", "-0.11 % (-3.4 ps)", "-0.23 % (-2.2 ps)", "-0.21 % (-2.9 ps)"
   "TriOut16mA", "typ_1p2V_2p5V_m40C", "+0.87 % (+11.2 ps)", "+0.57 % (+9.0 ps)", "-1.70 % (-8.7 ps)", "-1.56 % (-9.8 ps)"
   "TriOut30mA", "typ_1p2V_2p5V_m40C", "+0.58 % (+10.2 ps)", "+0.37 % (+4.6 ps)", "-2.27 % (-11.8 ps)", "-2.37 % (-13.0 ps)"
   "TriOut4mA", "typ_1p2V_2p5V_m40C", "+0.77 % (+18.0 ps)", "+0.41 % (+18.0 ps)", "-0.47 % (-15.9 ps)", "-0.35 % (-24.6 ps)"
   "In", "typ_1p2V_3p3V_125C", "-0.05 % (-0.2 ps)", "-1.63 % (-1.6 ps)", "-0.52 % (-0.8 ps)", "-1.43 % (-1.3 ps)"
   "InOut16mA", "typ_1p2V_3p3V_125C", "+0.04 % (+0.7 ps)", "-0.18 % (-4.5 ps)", "-0.07 % (-2.1 ps)", "+0.29 % (+5.0 ps)"
   "InOut30mA", "typ_1p2V_3p3V_125C", "+0.03 % (+0.5 ps)", "-0.36 % (-7.6 ps)", "-0.07 % (-0.7 ps)", "-1.03 % (-6.9 ps)"
   "InOut4mA", "typ_1p2V_3p3V_125C", "-0.10 % (-4.6 ps)", "-0.04 % (-1.0 ps)", "-0.05 % (-4.2 ps)", "-0.04 % (-1.2 ps)"
   "Out16mA", "typ_1p2V_3p3V_125C", "+0.10 % (+1.4 ps)", "-0.02 % (-0.6 ps)", "-0.11 % (-0.7 ps)", "-0.09 % (-3.7 ps)"
   "Out30mA", "typ_1p2V_3p3V_125C", "+0.06 % (+1.2 ps)", "-0.04 % (-1.6 ps)", "-0.09 % (-1.8 ps)", "-0.06 % (-2.7 ps)"
   "Out4mA", "typ_1p2V_3p3V_125C", "-0.02 % (-0.8 ps)", "-0.24 % (-15.5 ps)", "-0.17 % (-4.0 ps)", "-0.27 % (-16.8 ps)"
   "TriOut16mA", "typ_1p2V_3p3V_125C", "+0.69 % (+10.2 ps)", "+0.74 % (+14.7 ps)", "-1.31 % (-9.5 ps)", "-0.83 % (-10.3 ps)"
   "TriOut30mA", "typ_1p2V_3p3V_125C", "+0.61 % (+9.1 ps)", "+0.45 % (+9.2 ps)", "-2.25 % (-13.9 ps)", "-1.98 % (-17.6 ps)"
   "TriOut4mA", "typ_1p2V_3p3V_125C", "+1.10 % (+16.7 ps)", "+0.78 % (+22.4 ps)", "-0.35 % (-15.9 ps)", "-0.30 % (-12.0 ps)"
   "In", "typ_1p2V_3p3V_25C", "+0.02 % (+0.4 ps)", "-0.04 % (-0.2 ps)", "-0.33 % (-0.6 ps)", "-0.60 % (-0.8 ps)"
   "InOut16mA", "typ_1p2V_3p3V_25C", "+0.03 % (+0.4 ps)", "-0.48 % (-7.5 ps)", "-0.10 % (-1.1 ps)", "-0.34 % (-2.0 ps)"
   "InOut30mA", "typ_1p2V_3p3V_25C", "+0.02 % (+0.3 ps)", "-0.17 % (-2.7 ps)", "-0.04 % (-0.3 ps)", "-0.17 % (-1.4 ps)"
   "InOut4mA", "typ_1p2V_3p3V_25C", "+0.02 % (+0.5 ps)", "-0.18 % (-2.9 ps)", "-0.06 % (-1.0 ps)", "+0.04 % (+0.6 ps)"
   "Out16mA", "typ_1p2V_3p3V_25C", "-0.05 % (-1.5 ps)", "-0.05 % (-1.4 ps)", "-0.18 % (-6.1 ps)", "-0.06 % (-1.1 ps)"
   "Out30mA", "typ_1p2V_3p3V_25C", "-0.04 % (-1.3 ps)", "-1.09 % (-21.6 ps)", "-0.15 % (-3.6 ps)", "-1.78 % (-15.6 ps)"
   "Out4mA", "typ_1p2V_3p3V_25C", "-0.26 % (-9.6 ps)", "-0.28 % (-12.1 ps)", "-0.39 % (-23.2 ps)", "-0.44 % (-31.8 ps)"
   "TriOut16mA", "typ_1p2V_3p3V_25C", "+0.56 % (+6.1 ps)", "+0.53 % (+6.9 ps)", "-2.00 % (-7.2 ps)", "-1.15 % (-7.5 ps)"
   "TriOut30mA", "typ_1p2V_3p3V_25C", "+0.54 % (+9.0 ps)", "-0.34 % (-5.9 ps)", "-1.36 % (-12.2 ps)", "-2.87 % (-11.5 ps)"
   "TriOut4mA", "typ_1p2V_3p3V_25C", "+0.32 % (+16.2 ps)", "+0.71 % (+16.8 ps)", "-0.42 % (-35.1 ps)", "-0.44 % (-13.4 ps)"
   "In", "typ_1p2V_3p3V_55C", "+0.03 % (+0.6 ps)", "-2.42 % (-1.9 ps)", "-0.44 % (-0.6 ps)", "-0.61 % (-1.0 ps)"
   "InOut16mA", "typ_1p2V_3p3V_55C", "+0.05 % (+0.7 ps)", "-0.07 % (-1.6 ps)", "+0.06 % (+0.4 ps)", "+0.31 % (+4.5 ps)"
   "InOut30mA", "typ_1p2V_3p3V_55C", "+0.06 % (+1.0 ps)", "-0.13 % (-2.8 ps)", "-0.04 % (-0.3 ps)", "-0.14 % (-1.2 ps)"
   "InOut4mA", "typ_1p2V_3p3V_55C", "-0.08 % (-3.5 ps)", "-0.10 % (-2.2 ps)", "-0.07 % (-0.8 ps)", "-0.08 % (-2.6 ps)"
   "Out16mA", "typ_1p2V_3p3V_55C", "+0.12 % (+1.5 ps)", "-0.41 % (-5.6 ps)", "-0.04 % (-0.2 ps)", "+0.84 % (+6.6 ps)"
   "Out30mA", "typ_1p2V_3p3V_55C", "+0.06 % (+1.4 ps)", "-0.08 % (-2.8 ps)", "-0.14 % (-3.1 ps)", "-0.11 % (-2.5 ps)"
   "Out4mA", "typ_1p2V_3p3V_55C", "-0.27 % (-14.4 ps)", "+0.09 % (+1.8 ps)", "-0.30 % (-27.8 ps)", "-0.21 % (-5.1 ps)"
   "TriOut16mA", "typ_1p2V_3p3V_55C", "+0.72 % (+9.3 ps)", "+0.33 % (+4.1 ps)", "-1.46 % (-8.8 ps)", "-1.78 % (-8.8 ps)"
   "TriOut30mA", "typ_1p2V_3p3V_55C", "+0.60 % (+8.2 ps)", "+0.45 % (+8.4 ps)", "-2.07 % (-10.3 ps)", "-1.38 % (-15.7 ps)"
   "TriOut4mA", "typ_1p2V_3p3V_55C", "+0.66 % (+17.8 ps)", "+0.77 % (+19.2 ps)", "-0.42 % (-27.1 ps)", "-0.41 % (-13.6 ps)"
   "In", "typ_1p2V_3p3V_85C", "-0.07 % (-0.1 ps)", "-1.73 % (-1.9 ps)", "-0.55 % (-1.1 ps)", "-0.80 % (-0.9 ps)"
   "InOut16mA", "typ_1p2V_3p3V_85C", "-0.03 % (-0.8 ps)", "-0.37 % (-6.4 ps)", "-0.04 % (-0.5 ps)", "-0.42 % (-2.8 ps)"
   "InOut30mA", "typ_1p2V_3p3V_85C", "+0.04 % (+0.9 ps)", "-0.39 % (-9.4 ps)", "-0.04 % (-0.4 ps)", "+0.31 % (+3.3 ps)"
   "InOut4mA", "typ_1p2V_3p3V_85C", "-0.07 % (-4.4 ps)", "-0.12 % (-2.2 ps)", "-0.08 % (-6.1 ps)", "-0.05 % (-1.7 ps)"
   "Out16mA", "typ_1p2V_3p3V_85C", "+0.08 % (+1.3 ps)", "-0.39 % (-5.8 ps)", "-0.15 % (-0.8 ps)", "+0.89 % (+7.7 ps)"
   "Out30mA", "typ_1p2V_3p3V_85C", "-0.01 % (-0.2 ps)", "-0.26 % (-7.0 ps)", "-0.06 % (-2.7 ps)", "-0.19 % (-2.8 ps)"
   "Out4mA", "typ_1p2V_3p3V_85C", "-0.18 % (-10.4 ps)", "-0.33 % (-16.4 ps)", "-0.29 % (-28.9 ps)", "-0.35 % (-29.5 ps)"
   "TriOut16mA", "typ_1p2V_3p3V_85C", "+0.58 % (+7.0 ps)", "+0.63 % (+10.2 ps)", "-1.98 % (-8.4 ps)", "-0.75 % (-7.5 ps)"
   "TriOut30mA", "typ_1p2V_3p3V_85C", "+0.59 % (+9.4 ps)", "+0.36 % (+7.2 ps)", "-2.21 % (-12.5 ps)", "-1.93 % (-15.7 ps)"
   "TriOut4mA", "typ_1p2V_3p3V_85C", "+0.80 % (+19.3 ps)", "+0.72 % (+19.3 ps)", "-0.36 % (-11.0 ps)", "-0.37 % (-13.1 ps)"
   "In", "typ_1p2V_3p3V_m40C", "-0.06 % (-0.1 ps)", "-0.49 % (-0.3 ps)", "-0.51 % (-1.1 ps)", "-0.48 % (-0.7 ps)"
   "InOut16mA", "typ_1p2V_3p3V_m40C", "-0.03 % (-0.5 ps)", "-0.48 % (-6.5 ps)", "-0.02 % (-0.3 ps)", "-0.38 % (-1.9 ps)"
   "InOut30mA", "typ_1p2V_3p3V_m40C", "-0.01 % (-0.3 ps)", "-0.15 % (-3.1 ps)", "+0.04 % (+0.4 ps)", "+0.13 % (+1.6 ps)"
   "InOut4mA", "typ_1p2V_3p3V_m40C", "-0.05 % (-0.9 ps)", "-0.09 % (-1.1 ps)", "-0.08 % (-6.2 ps)", "-0.07 % (-4.5 ps)"
   "Out16mA", "typ_1p2V_3p3V_m40C", "-0.04 % (-0.9 ps)", "-0.43 % (-4.9 ps)", "-0.11 % (-3.0 ps)", "+0.43 % (+2.6 ps)"
   "Out30mA", "typ_1p2V_3p3V_m40C", "+0.06 % (+1.0 ps)", "-0.38 % (-5.3 ps)", "-0.17 % (-2.3 ps)", "+0.44 % (+4.1 ps)"
   "Out4mA", "typ_1p2V_3p3V_m40C", "-0.01 % (-0.2 ps)", "-0.06 % (-0.9 ps)", "-0.35 % (-9.7 ps)", "-0.28 % (-5.0 ps)"
   "TriOut16mA", "typ_1p2V_3p3V_m40C", "+0.80 % (+13.9 ps)", "+0.69 % (+9.4 ps)", "-1.64 % (-6.9 ps)", "-0.42 % (-4.3 ps)"
   "TriOut30mA", "typ_1p2V_3p3V_m40C", "+0.59 % (+6.9 ps)", "-0.33 % (-6.1 ps)", "-1.91 % (-9.1 ps)", "-1.60 % (-11.6 ps)"
   "TriOut4mA", "typ_1p2V_3p3V_m40C", "+0.68 % (+14.5 ps)", "+0.84 % (+10.5 ps)", "-0.45 % (-12.7 ps)", "-0.48 % (-11.8 ps)"
   "In", "typ_1p5V_3p3V_125C", "-0.19 % (-0.1 ps)", "-0.08 % (-0.4 ps)", "-0.39 % (-0.7 ps)", "-0.57 % (-0.9 ps)"
   "InOut16mA", "typ_1p5V_3p3V_125C", "+0.01 % (+0.2 ps)", "-0.04 % (-1.0 ps)", "-0.02 % (-0.2 ps)", "+0.08 % (+2.1 ps)"
   "InOut30mA", "typ_1p5V_3p3V_125C", "+0.02 % (+0.3 ps)", "-0.20 % (-4.0 ps)", "-0.06 % (-0.3 ps)", "+0.20 % (+3.2 ps)"
   "InOut4mA", "typ_1p5V_3p3V_125C", "-0.02 % (-0.5 ps)", "-0.05 % (-2.8 ps)", "-0.12 % (-1.5 ps)", "-0.14 % (-13.5 ps)"
   "Out16mA", "typ_1p5V_3p3V_125C", "-0.02 % (-0.7 ps)", "-0.26 % (-4.2 ps)", "-0.17 % (-7.2 ps)", "+0.85 % (+14.0 ps)"
   "Out30mA", "typ_1p5V_3p3V_125C", "-0.04 % (-1.5 ps)", "-0.52 % (-8.7 ps)", "-0.15 % (-4.4 ps)", "+0.74 % (+10.8 ps)"
   "Out4mA", "typ_1p5V_3p3V_125C", "+0.01 % (+0.1 ps)", "-0.12 % (-6.1 ps)", "-0.24 % (-5.6 ps)", "-0.26 % (-24.8 ps)"
   "TriOut16mA", "typ_1p5V_3p3V_125C", "+1.10 % (+14.7 ps)", "+0.96 % (+18.6 ps)", "-0.93 % (-10.4 ps)", "-1.81 % (-13.4 ps)"
   "TriOut30mA", "typ_1p5V_3p3V_125C", "+0.69 % (+7.5 ps)", "-0.36 % (-7.0 ps)", "-2.03 % (-12.0 ps)", "-2.75 % (-14.2 ps)"
   "TriOut4mA", "typ_1p5V_3p3V_125C", "+1.47 % (+16.3 ps)", "+1.00 % (+19.2 ps)", "-0.25 % (-3.2 ps)", "-0.29 % (-11.6 ps)"
   "In", "typ_1p5V_3p3V_25C", "+0.01 % (+0.0 ps)", "-2.49 % (-1.0 ps)", "-0.51 % (-1.2 ps)", "-0.74 % (-0.9 ps)"
   "InOut16mA", "typ_1p5V_3p3V_25C", "+0.03 % (+0.3 ps)", "-0.31 % (-3.1 ps)", "-0.08 % (-0.9 ps)", "+0.19 % (+1.2 ps)"
   "InOut30mA", "typ_1p5V_3p3V_25C", "+0.02 % (+0.3 ps)", "-0.34 % (-6.9 ps)", "-0.07 % (-0.3 ps)", "-0.33 % (-3.4 ps)"
   "InOut4mA", "typ_1p5V_3p3V_25C", "-0.02 % (-0.6 ps)", "-0.04 % (-1.6 ps)", "-0.06 % (-2.0 ps)", "-0.05 % (-1.3 ps)"
   "Out16mA", "typ_1p5V_3p3V_25C", "-0.05 % (-0.8 ps)", "-0.25 % (-3.2 ps)", "-0.11 % (-1.0 ps)", "+0.86 % (+10.8 ps)"
   "Out30mA", "typ_1p5V_3p3V_25C", "-0.02 % (-0.4 ps)", "-0.32 % (-7.3 ps)", "-0.14 % (-1.6 ps)", "-0.15 % (-2.0 ps)"
   "Out4mA", "typ_1p5V_3p3V_25C", "-0.08 % (-1.8 ps)", "-0.16 % (-4.5 ps)", "-0.47 % (-16.2 ps)", "-0.44 % (-20.4 ps)"
   "TriOut16mA", "typ_1p5V_3p3V_25C", "+0.75 % (+5.4 ps)", "+0.83 % (+10.4 ps)", "-1.93 % (-6.9 ps)", "-0.47 % (-2.7 ps)"
   "TriOut30mA", "typ_1p5V_3p3V_25C", "+0.69 % (+7.3 ps)", "+0.28 % (+2.3 ps)", "-2.15 % (-10.6 ps)", "-3.01 % (-12.1 ps)"
   "TriOut4mA", "typ_1p5V_3p3V_25C", "+1.27 % (+16.4 ps)", "+0.86 % (+16.8 ps)", "-0.42 % (-7.4 ps)", "-0.40 % (-12.1 ps)"
   "In", "typ_1p5V_3p3V_55C", "-0.01 % (-0.0 ps)", "-1.46 % (-1.5 ps)", "-0.42 % (-0.6 ps)", "-0.48 % (-0.5 ps)"
   "InOut16mA", "typ_1p5V_3p3V_55C", "+0.02 % (+0.4 ps)", "-0.21 % (-2.1 ps)", "-0.06 % (-0.6 ps)", "+0.24 % (+1.7 ps)"
   "InOut30mA", "typ_1p5V_3p3V_55C", "+0.02 % (+0.5 ps)", "-0.17 % (-3.1 ps)", "-0.08 % (-1.1 ps)", "-0.37 % (-2.7 ps)"
   "InOut4mA", "typ_1p5V_3p3V_55C", "-0.03 % (-0.7 ps)", "-0.06 % (-2.7 ps)", "-0.12 % (-8.3 ps)", "-0.18 % (-14.8 ps)"
   "Out16mA", "typ_1p5V_3p3V_55C", "-0.01 % (-0.2 ps)", "-0.40 % (-8.3 ps)", "-0.09 % (-2.0 ps)", "+0.19 % (+2.7 ps)"
   "Out30mA", "typ_1p5V_3p3V_55C", "-0.02 % (-0.4 ps)", "-0.07 % (-1.5 ps)", "-0.07 % (-2.2 ps)", "+0.13 % (+2.6 ps)"
   "Out4mA", "typ_1p5V_3p3V_55C", "-0.03 % (-0.6 ps)", "-0.09 % (-1.2 ps)", "-0.34 % (-12.6 ps)", "-0.09 % (-7.7 ps)"
   "TriOut16mA", "typ_1p5V_3p3V_55C", "+1.06 % (+12.1 ps)", "+0.97 % (+16.2 ps)", "-1.28 % (-9.5 ps)", "-1.01 % (-8.6 ps)"
   "TriOut30mA", "typ_1p5V_3p3V_55C", "+0.71 % (+7.9 ps)", "+0.50 % (+5.5 ps)", "-2.20 % (-11.6 ps)", "-1.76 % (-11.9 ps)"
   "TriOut4mA", "typ_1p5V_3p3V_55C", "+0.89 % (+20.9 ps)", "+0.65 % (+19.8 ps)", "-0.35 % (-12.9 ps)", "-0.36 % (-28.3 ps)"
   "In", "typ_1p5V_3p3V_85C", "-0.03 % (-0.1 ps)", "-3.89 % (-2.1 ps)", "-0.43 % (-0.4 ps)", "+0.75 % (+0.7 ps)"
   "InOut16mA", "typ_1p5V_3p3V_85C", "+0.01 % (+0.2 ps)", "-0.25 % (-3.1 ps)", "-0.01 % (-0.1 ps)", "+0.22 % (+1.7 ps)"
   "InOut30mA", "typ_1p5V_3p3V_85C", "+0.02 % (+0.3 ps)", "-0.34 % (-7.7 ps)", "-0.05 % (-0.3 ps)", "-0.32 % (-3.9 ps)"
   "InOut4mA", "typ_1p5V_3p3V_85C", "-0.04 % (-2.6 ps)", "-0.10 % (-1.8 ps)", "-0.05 % (-4.7 ps)", "-0.04 % (-2.2 ps)"
   "Out16mA", "typ_1p5V_3p3V_85C", "-0.04 % (-0.7 ps)", "-0.06 % (-1.4 ps)", "-0.14 % (-1.4 ps)", "+0.02 % (+0.5 ps)"
   "Out30mA", "typ_1p5V_3p3V_85C", "+0.04 % (+0.6 ps)", "-1.11 % (-26.1 ps)", "-0.12 % (-2.2 ps)", "-1.80 % (-18.0 ps)"
   "Out4mA", "typ_1p5V_3p3V_85C", "-0.12 % (-6.5 ps)", "-0.19 % (-9.1 ps)", "-0.27 % (-26.6 ps)", "-0.35 % (-29.6 ps)"
   "TriOut16mA", "typ_1p5V_3p3V_85C", "+1.05 % (+12.8 ps)", "+0.96 % (+17.2 ps)", "-1.74 % (-9.7 ps)", "-0.24 % (-5.3 ps)"
   "TriOut30mA", "typ_1p5V_3p3V_85C", "+0.68 % (+11.1 ps)", "+0.48 % (+5.5 ps)", "-1.95 % (-14.4 ps)", "-1.96 % (-16.0 ps)"
   "TriOut4mA", "typ_1p5V_3p3V_85C", "+0.58 % (+23.4 ps)", "+1.20 % (+15.3 ps)", "-0.31 % (-21.8 ps)", "-0.18 % (-2.8 ps)"
   "In", "typ_1p5V_3p3V_m40C", "+0.02 % (+0.1 ps)", "-6.62 % (-0.4 ps)", "-0.48 % (-0.4 ps)", "-0.26 % (-0.1 ps)"
   "InOut16mA", "typ_1p5V_3p3V_m40C", "-0.04 % (-0.6 ps)", "-0.42 % (-5.1 ps)", "-0.02 % (-0.2 ps)", "-0.41 % (-2.1 ps)"
   "InOut30mA", "typ_1p5V_3p3V_m40C", "+0.01 % (+0.1 ps)", "-0.15 % (-2.2 ps)", "-0.04 % (-0.3 ps)", "-0.17 % (-1.2 ps)"
   "InOut4mA", "typ_1p5V_3p3V_m40C", "-0.01 % (-0.4 ps)", "-0.09 % (-0.9 ps)", "-0.18 % (-10.1 ps)", "-0.19 % (-12.5 ps)"
   "Out16mA", "typ_1p5V_3p3V_m40C", "-0.03 % (-0.8 ps)", "-0.39 % (-8.0 ps)", "-0.19 % (-5.8 ps)", "+0.26 % (+3.0 ps)"
   "Out30mA", "typ_1p5V_3p3V_m40C", "+0.01 % (+0.2 ps)", "-0.10 % (-2.3 ps)", "-0.12 % (-0.6 ps)", "-0.03 % (-0.5 ps)"
   "Out4mA", "typ_1p5V_3p3V_m40C", "-0.12 % (-3.9 ps)", "-0.01 % (-0.4 ps)", "-0.39 % (-8.2 ps)", "-0.31 % (-5.5 ps)"
   "TriOut16mA", "typ_1p5V_3p3V_m40C", "+0.93 % (+13.6 ps)", "+0.89 % (+12.0 ps)", "-0.27 % (-4.8 ps)", "-1.69 % (-8.6 ps)"
   "TriOut30mA", "typ_1p5V_3p3V_m40C", "+0.66 % (+8.4 ps)", "-0.23 % (-4.6 ps)", "-1.00 % (-10.7 ps)", "-2.84 % (-9.5 ps)"
   "TriOut4mA", "typ_1p5V_3p3V_m40C", "+1.28 % (+14.1 ps)", "+0.68 % (+16.1 ps)", "-0.44 % (-30.3 ps)", "-0.33 % (-5.8 ps)"
