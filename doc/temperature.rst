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

A set with a ``[scaling]`` section (the release set) also runs a temperature sweep
every 5 C at the corner points of each grid and at the reference points, for the
scaling report (doc/scaling.rst). Its points are named apart from the tables'
points, so a held-out temperature on the sweep's grid, such as 55 C, still feeds no
table, library or check.

Held-out temperatures
---------------------

A temperature listed under ``held_out`` in a corner set is never simulated for its
tables. Its library is interpolated from the session's sweep, and signoff's direct
runs then judge it like any other corner, so it is a corner that the tables never
saw. Each table entry, energy and pin capacitance is interpolated quadratically
through the three swept temperatures nearest the held-out one (a tie goes to the
colder). Leakage has a temperature grid of its own (next section). A held-out
temperature must lie strictly inside the swept range and the sweep must hold three
temperatures, or the corner set does not load.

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

Leakage grid
------------

Leakage grows roughly exponentially with temperature, and a quadratic in its value
reads it far too high, or negative at 55 C from 25, 85 and 125 C when it doubles every
15 C, so leakage is interpolated in its logarithm. Its logarithm is not smooth enough
for nodes 30 to 65 C apart, though: the release run of 2026-12-20 missed the 131 pW
bound at eight of its nine 55 C corners, by up to +2980 pW, with the quadratic through
25, 85 and 125 C (design review finding 11, doc/power.rst).

So each session also runs its leakage states as operating points at temperatures of
its own (``temperature.leakage_grid``): every gap between neighbouring swept
temperatures is split into equal parts of at most 20 C, and a held-out temperature
that falls on such a node stops the corner set from loading. A held-out leakage
figure is interpolated in its logarithm, cubically through the four nearest nodes of
the swept temperatures and this grid; the swept temperatures keep their direct
figures. No table is taken at a grid node, so a held-out temperature stays held out.
The session record names the grid (``leakage_temperatures``), and its points are
``g0``, ``g1`` and on, beside the swept temperatures' ``t0``, ``t1``.

.. list-table::
   :header-rows: 1

   * - Sweep (C)
     - Held out (C)
     - Leakage grid (C)
     - Leakage nodes of 55 C (C)
   * - -40, 25, 85, 125
     - 55
     - -23.75, -7.5, 8.75, 45, 65, 105
     - 25, 45, 65, 85

The grid's operating points cost little: the leakage study below ran all ten pads'
states at 45 temperatures of one supply corner in 39 to 83 s of one core, nine such
runs side by side on eight cores.

``python -m ilpadcorner.studies.leakage corners/release.toml --jobs 8 --grid-steps
20,12`` (run of 2026-12-21) ran the leakage states of all ten release pads at each
of the nine supply pairs every 5 C from -40 to 125 C, with the nodes of both grids
added, at the decks' leakage gmin of 1e-15 (doc/power.rst). Every operating point
converged and every figure was positive. The grid's figure against the direct one:

.. list-table::
   :header-rows: 1

   * - Supply pair
     - Worst at 55 C, 20 C grid (pW)
     - Worst off the nodes, every 5 C, 20 C grid (pW)
     - Worst at 55 C, 12 C grid (pW)
   * - typ_1p2V_2p5V
     - -5.09
     - -31.3 (120 C)
     - -0.68
   * - typ_1p2V_3p3V
     - -5.09
     - -56.3 (120 C)
     - -0.68
   * - typ_1p5V_3p3V
     - -6.13
     - +65.2 (120 C)
     - -0.83
   * - slow_1p08V_2p25V
     - -0.68
     - -23.4 (120 C)
     - -0.09
   * - slow_1p08V_3p0V
     - -1.45
     - -31.3 (120 C)
     - -0.19
   * - slow_1p35V_3p0V
     - +1.89
     - -31.3 (120 C)
     - +0.27
   * - fast_1p32V_2p75V
     - -20.8
     - +80.4 (120 C)
     - -2.73
   * - fast_1p32V_3p6V
     - -20.8
     - -101.1 (120 C)
     - -2.73
   * - fast_1p65V_3p6V
     - -23.3
     - +208.5 (120 C)
     - -3.01

At 55 C the 20 C grid misses by 23.3 pW at worst (InOut30mA ``c2p_en&c2p`` on vdd
at fast_1p65V_3p6V), 0.18 of the bound, as the study behind finding 11 found on
three supply pairs. The last interval, 105 to 125 C, is where the slope changes
most: a held-out temperature of 120 C would miss the bound there by 208 pW on the
20 C grid and meet it with 9.7 pW on the 12 C grid. No set holds such a
temperature out, so the step stays 20 C; a set that does would need a finer grid.

The unit tests in tests/test_temperature.py feed the interpolation a quadratic, which
must come back exactly, and an exponential, which must come back within 1 % through
the logarithm. They also check a table whose entries all follow different curves, a
point in the last interval of the sweep, and that a temperature at or just outside
the swept range, a sweep of two temperatures, a swept temperature and a value that is
not positive (for the logarithm) all fail. For leakage they feed a sum of two
exponentials with different activation, whose logarithm's slope grows from 1.2 to
2.7 %/C: it must come back within a tenth of the bound at 55 C, between nodes, and at
115 C, in the last interval, while the quadratic through 25, 85 and 125 C must miss
it by more than the bound. Fewer than four nodes, a held-out temperature on the grid,
a record without its grid or one of its points, and a figure that is not positive
fail.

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

The release run of 2026-12-21, on the leakage grid above, judged them again
(doc/release.rst). signoff's delays and slews passed at each, within 0.59 of the
bound, and check-power's leakage passed at all nine: the worst figure per supply
pair agreed with the 20 C grid's figure at 55 C in the table above within 0.02
pW (-1.458 against -1.45 pW at slow_1p08V_3p0V the widest), at most -23.3 pW at
fast_1p65V_3p6V.
