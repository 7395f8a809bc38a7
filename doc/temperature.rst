Temperature sweeps and held-out temperatures
=============================================

A supply corner is one ngspice session. Its control script loads each pad's circuit
once and then loops over the corner's temperatures with ``option temp``, setting the
temperature again after every ``setcirc`` because each circuit keeps its own. Every
temperature runs the same grids, so the tables of one pad line up entry by entry
across the sweep, and make writes one library per operating corner from the
session's record.

A session prints one line as each pass starts, where a pass is one pad circuit at one
temperature, for example::

    session slow_1p08V_2p25V: 25 C, pass 5 of 9 (sg13g2_IOPadInOut30mA pad), 294 s

Held-out temperatures
---------------------

A temperature listed under ``held_out`` in a corner set is never simulated for its
tables. Its library is interpolated from the session's sweep, and signoff's direct
runs then judge it like any other corner, so it is a corner that the tables never
saw. Each table entry, energy and pin capacitance is interpolated quadratically
through the three swept temperatures nearest the held-out one (a tie goes to the
colder). Leakage grows roughly exponentially with temperature, and a quadratic in its
value reads it far too high, or negative at 55 C from 25, 85 and 125 C when it doubles
every 15 C, so leakage is interpolated in its logarithm. A held-out temperature must
lie strictly inside the swept range and the sweep must hold three temperatures, or
the corner set does not load.

.. list-table::
   :header-rows: 1

   * - Sweep (C)
     - Held out (C)
     - Nodes (C)
   * - -40, 25, 85, 125 (CI's low-I/O set and the release set)
     - 55
     - 25, 85, 125
   * - -40, 25, 125 (the low-I/O set's first sweep)
     - 55
     - -40, 25, 125

The unit tests in tests/test_temperature.py feed the interpolation a quadratic, which
must come back exactly, and an exponential, which must come back within 1 % through
the logarithm. They also check a table whose entries all follow different curves, a
point in the last interval of the sweep, and that a temperature at or just outside
the swept range, a sweep of two temperatures, a swept temperature and a value that is
not positive (for the logarithm) all fail.

Second simulation at the held-out temperature
---------------------------------------------

``python -m ilpadcorner.studies.heldout corners/lowio.toml slow_1p08V_2p25V_55C
sg13g2_IOPadIn`` runs our own deck for one pad at the held-out temperature itself,
through the same measurement code, and compares every entry with the interpolated
library. On the build of 2026-12-20 (sweep -40, 25, 85 and 125 C, nodes 25, 85 and
125 C) one entry reads:

.. list-table::
   :header-rows: 1

   * - Entry of sg13g2_IOPadIn at slow_1p08V_2p25V_55C
     - Interpolated
     - Direct run
   * - input ``cell_fall`` at 0.9 ns and 0.144 pF
     - 1216.09 ps
     - 1215.98 ps

Over all 264 delay and slew entries the largest error was 0.72 ps, 0.07 of the
bound of 5 % or 2 ps (input fall transition at 3.5 ns and 0.024 pF, 204.54
against 205.26 ps). The largest energy error was 1.6 % of a 0.002 pJ entry, the
pad capacitance agreed within 0.03 %, and the largest leakage error was 11.5 %
(pad high, on vdd, 54.05 against 48.48 pW). With the first sweep of the set, -40,
25 and 125 C, the same comparison gave 0.11 of the bound on the delays and slews,
and leakage off by up to 47 % on InOut30mA (doc/power.rst), which is why the set
now sweeps 85 C too.

The release run of 2026-12-20 judged all nine held-out corners (doc/release.rst).
signoff's delays and slews passed at each, within 0.59 of the bound. The
interpolated leakage missed check-power's bound of 131 pW at eight of them, by up
to 2980 pW, so the logarithm's quadratic through 25, 85 and 125 C is not good
enough for leakage figures of tens of nW.
