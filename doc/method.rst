Characterisation method
=======================

We characterise the pads on the kit's own transistor netlist with ngspice. A
corner set (``corners/*.toml``) names the pads and the supply corners, and each
supply corner is one ngspice session that loads the models once and loops over
temperature, load and input slew. The session's results become one Liberty cell
per pad and operating corner, and make merges the cells of a corner into one
library, ``build/liberty/CORNER/ilpadcorner_CORNER.lib``.

Netlist
-------

The decks include ``build/netlist/sg13g2_io_ilpadcorner.spi``, which make
generates from the kit's ``sg13g2_io.spi`` in three steps.

1. With ngspice 45 the kit's ``dantenna`` diode stops a transient with "Timestep
   too small" as soon as a gate node settles near its rail. The generated netlist
   calls ``dantenna_notransit``, a copy of the kit's subcircuit whose ``darea``
   and ``dperim`` models carry ``tt=0``, taken from the kit's ``diodes.lib`` at
   build time. The transit time only acts while the diode conducts forward, which
   a load within the rails never causes.
2. The ``sub!`` node of the protection resistor ``rppd`` is tied to ``iovss``.
   In the kit's text it is a node of its own in every resistor, which ngspice
   leaves floating, and then the operating point does not converge
   (doc/input.rst).
3. Parallel MOS fingers of one size that share gate and bulk and connect the same
   two nodes, in either order, become one instance with ``m`` set to their count.
   The kit's wrappers pass ``m`` to PSP and are source and drain symmetric at one
   finger. The 30 mA clamps, for example, go from 45 instances to two. Every
   instance of a session is evaluated at every time step, so this halved the
   session time: four passes of all six pads took 109 s against 212 s in a
   trial of 2026-12-20, with delays and slews within 0.09 % of each other.

The same file is given to signoff with its ``netlist`` key, so both sides
simulate one circuit. ``tests/test_netlist.py`` compares it with the kit's own
netlist by a second simulation on the rising edge of Out16mA at typical and 1 pF,
where the kit's netlist still converges. In the run of 2026-12-20 the delays were
1331.026 ps (kit) and 1331.012 ps (generated, with and without merged fingers),
and the 10-90 % slews 471.553 ps and 471.538 ps.

Sessions
--------

A session is one ngspice process for one supply corner, with one thread. Its
deck (``session.sp``) holds no devices of its own. It loads one circuit for
each pad, and a second one for each three-state pad in which the pad is held
for its disable edges (doc/disable.rst), each from a file of its own built from
the templates in ``ilpadcorner/decks/``. ``setcirc`` then chooses the circuit
before its points run, so every transient solves only the pad that it
measures, with that pad's own step and window. Each pad has its own supply
sources, so the current of each supply is integrated per pad.

Each circuit file carries the kit's ``.lib`` lines and includes the pad
netlist, so ngspice reads the models once for each circuit, when the session
loads it at its start, and never again for a point. In a trial of 2026-12-20,
ngspice took 0.4 s to load one pad's circuit and 2.5 s for six. The compiled
OSDI models are loaded once for the session by the kit's ``.spiceinit``.

Before this, one circuit held every pad, and ngspice evaluates every device of
a circuit at every time step. Each transient then solved all six pads, its step
was set by the fastest edge among them and its length by the slowest.
``make bench`` times both ways (doc/performance.rst).

The ``.control`` script is generated in Python as a list of passes. A pass is
one circuit at one temperature: either its operating points, one per static
state of the pad, or one group's transients over every load and slew index.
For every temperature the script goes through the circuits, and for each it
runs the operating points and then one group after another. Each pass chooses
its circuit and sets ``option temp`` itself (each circuit keeps its own), a
transient pass its ``trtol`` and an operating-point pass its gmin, and every
operating point and transient sets every source and load it uses, so a pass
gives the same figures whether or not the passes before it ran.
``tests/test_decks.py`` checks this on the decks of all six pads, and
``tests/test_session_cache.py`` runs passes of two small sessions alone, in
reverse order and each on its own, and requires the figures of the whole session
to the last printed digit. The groups are:

.. list-table::
   :header-rows: 1

   * - Group
     - Circuit
     - Arcs
     - Largest step
   * - pad
     - the pad
     - output rise and fall; on three-state pads then Z to 1 and Z to 0
     - expected pad transition / 100
   * - disable
     - the held pad
     - 1 to Z, then 0 to Z (doc/disable.rst), at the first load index only
     - 0.5 ns / 50, the driver's turn-off as an expected transition
   * - core
     - the pad
     - input rise and fall through an ideal drive; the pad capacitance of
       three-state pads at the first index
     - expected ``p2c`` transition / 50

After the passes of the swept temperatures and of the leakage grid, a set with a
``[scaling]`` section (the release set) adds the temperature sweep of the
scaling report: every circuit's groups again, every 5 C over the supply's
range, each at the four corner points of its arc classes' grid and at the
reference point. A disable grid has one load, so its sweep runs at the first
and last slew and at the reference slew. These points are named ``f`` and the sweep temperature's number, so no
table reads them, and they are cached like every other pass
(doc/scaling.rst).

The expected pad transition is ``0.35 ns + iovdd * C / I``, with ``I`` the drive
current in the pad's name, and the expected ``p2c`` transition
``0.03 ns + 1.4 ns/pF * C + 0.025 * slew``. The convergence study and the
comparison with the session before (doc/convergence.rst) chose the divisors. At the slow corner every expected
transition and path allowance is doubled.

Each edge has a window of the input ramp, a path allowance (2 ns, 1 ns for
``p2c`` and 3 ns for a disable edge) and four expected transitions. The transient stops at the next half nanosecond past the
last window, because ngspice can fail to place its very last point. A transient
that stops before its last window ends is run again with half the step, twice at
most. The script prints the time reached, and the parser fails the session,
naming the point, if it lies before the window end. Standard error is written
into the same log line by line, and an operating point that only ngspice's
pseudo-transient fallback reached also fails the session.

The ngspice options come from ``ilpadcorner.spice.OPTIONS`` (``reltol=1e-4
klu``) and are written both into our decks and into signoff's
``[spice] options``. Each transient pass also sets ngspice's ``trtol`` to its
own default of 7. A looser ``reltol``, a ``trtol`` of 1 and coarser steps were
studied and none was kept (doc/convergence.rst, section "Tolerance and step
rule").

Stimulus and measurement
------------------------

Thresholds, slew derate, units and index grids are read with liberty-parser
from the kit's Liberty of the session's own corner (for example
``sg13g2_io_slow_1p08V_3p0V_125C.lib``), and from the set's ``kit_header``
where the kit ships none. The six shipped corners have the same thresholds,
units and grids for all six pads, which ``tests/test_kitset.py`` checks, so
every corner of a set has one grid per pin. Each threshold is a
share of the pin's own supply: the pad swings to ``iovdd``, ``c2p``, ``c2p_en``
and ``p2c`` to ``vdd``. Every input edge is a straight PWL ramp whose 10-90 %
time is the table slew times the derate, so the full ramp lasts slew / 0.8.

.. list-table::
   :header-rows: 1

   * - Arc class
     - Stimulus
   * - output
     - ``c2p`` rises, then falls; ``c2p_en`` high
   * - enable
     - ``c2p_en`` rises with ``c2p`` high while a 1 mS pull holds the pad low,
       released as the edge starts (Z to 1); after a disable, the same from a pad
       held high with ``c2p`` low (Z to 0)
   * - disable
     - doc/disable.rst
   * - input
     - the pad follows a ramp through a 1 S drive, with no pad load and, on the
       bidirectional pad, ``c2p_en`` and ``c2p`` low

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
   * - delay
     - from the input's 50 % crossing to the output's 50 % crossing
   * - transition
     - 10 % to 90 % of the swing, divided by ``slew_derate_from_library``
   * - internal energy
     - the charge each supply gives over the edge's window times its voltage,
       less the leakage of the state the edge ends in, and less ``C * V^2`` of
       the load where that supply charges it (``iovdd`` on a rising pad, ``vdd``
       on a rising ``p2c``); written per supply with ``related_pg_pin``
   * - pin capacitance
     - the charge the pin's source gives over an edge divided by the swing,
       averaged over every point, per edge; on the pad of a three-state or
       bidirectional pad with the driver off
   * - leakage
     - operating point current of each supply times its voltage, for each static
       state, with ``when`` and ``related_pg_pin``, at a gmin of 1e-15
       (doc/power.rst)

A disabled three-state pad that nothing drives keeps the level it was last
driven to. In its leakage states the 1 mS pull stands for that, and its ``when``
names the pad's level (``!c2p_en&c2p&pad``), because a floating pad node stops
the operating point of the whole session.

A measurement that ngspice cannot make prints no value, and the parser raises an
error that names the measurement, the point and the session log. No point is
ever given a default. The characterisation also fails an edge that settles less
than two measured transitions before its window ends.

Results are cached in ``build/cache``, one entry a pass, under the SHA-256 of
the pass's own text: its circuit's file (the kit version with the changelog
heading and a digest of every model, OSDI and netlist file the decks read, the
ngspice version, the corner's sections, the options, the digest of the
generated netlist and the pad's netlist), the ``save`` line and the pass's
control lines. A session looks every pass up first, prints how many come from
the cache, and runs one ngspice process with the passes that the cache lacks,
loading only their circuits. A change to one pad's grid therefore runs only
that pad's passes of the arc classes whose grid changed, while a change of the
kit, an option or the netlist runs every pass again. The session record is
assembled from the cached and the new results alike, so a record from a warm
cache equals one from a cold cache figure by figure. An entry is written under a
temporary name and renamed when complete, and an entry that does not parse, or
lacks a figure that its pass measures, is an error that names the file. When a
run fails, the passes that ended whole are cached before the error is raised,
unless the log holds a failed operating point.

The pass markers of a run carry the pass's count within that run, and each
point's start and end (seconds after ngspice started) go into ``points.tsv``
in the run folder, which ``make bench`` reads for the release's profile.

Liberty
-------

Tables are NLDM on each pin's own kit grid, with the kit's template names,
index_1 input slew and index_2 the load placed outside the pad, in pF. A grid
that gained points gets a template of its own size (``delay_template_8x6``). Each input
pin gets ``max_transition`` at its last slew index and each output pin
``max_capacitance`` at its last load index, so the kit header's defaults
(0.3 pF and 1.2 ns) do not flag every pad at board loads. Area comes from the
kit's LEF.

.. list-table::
   :header-rows: 1

   * - Pad
     - Pins and arcs
   * - sg13g2_IOPadIn
     - ``pad`` input; ``p2c`` with ``function : "pad"`` and the input arc
   * - sg13g2_IOPadOut4mA, 16mA, 30mA
     - ``c2p`` input; ``pad`` output with ``function : "c2p"``
   * - sg13g2_IOPadTriOut16mA
     - ``c2p``, ``c2p_en`` inputs; ``pad`` output with ``three_state :
       "c2p_en'"``, output, ``three_state_enable`` (positive unate) and
       ``three_state_disable`` (negative unate) arcs
   * - sg13g2_IOPadInOut30mA
     - as TriOut16mA with ``pad`` inout, and ``p2c`` whose input arc holds
       ``when : "!c2p_en"``

Input delays are kept as measured, negative ones included (doc/input.rst).

Grid study
----------

The kit's grids are not always fine enough for the bound between points. ``make
grid-study`` (``python -m ilpadcorner.studies.grid``) simulates, for every pad and arc
class, the midpoint of every slew interval at every load and of every load
interval at every slew, and compares all four tables there with the written
library. Where a midpoint misses by more than 0.9 of the bound of 5 % or 2 ps,
the bound less the largest gap between our grid values and signoff's
grid-point runs (0.4 %), the midpoint joins the grid. The runs up to 2026-12-21
used that share of 0.9; since the run of 2026-12-22 the share is 0.8, which also
leaves room for the temperature interpolation's error (0.07 of the bound over
IOPadIn's delays and slews at slow_1p08V_2p25V_55C, ``python -m
ilpadcorner.studies.heldout`` of 2026-12-20). The study runs at the
kit set's fastest and slowest corners, which ``python -m ilpadcorner.studies.grid
corners/kit.toml --extremes`` picks per arc class from the mean delay of the
built libraries. On 2026-12-20 fast_1p65V_3p6V_m40C was the fastest and
slow_1p08V_3p0V_125C the slowest for all four classes (output: 1.461 and
3.837 ns). Each pass builds both corners again with the grids so far and tests
every midpoint, so the two intervals that an added point makes are tested in
the next pass. The study stops when a pass adds nothing, and fails if the
fourth still does. The additions go to ``grids/PAD.toml``, committed with
their generator named, and every session of every set uses them.

The run of 2026-12-20 took three passes.

.. list-table::
   :header-rows: 1

   * - Pass
     - Added
     - Largest midpoint error, input arcs, fast / slow (share of the bound)
   * - 1
     - input slew 1.8 ns (IOPadIn, InOut30mA)
     - 0.76 / 3.08
   * - 2
     - input slew 1.5 ns
     - 0.76 / 0.97
   * - 3
     - nothing
     - 0.76 / 0.62

With the slew 0.9 ns of the earlier study at typical, the input grid is now
0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4 and 3.5 ns. The input rise delay
bends where it turns negative, and at the slow corner that bend lies at slower
slews than at typical. The largest remaining midpoint error of every other arc
class, over both corners, is 0.43 of the bound (output, Out30mA at the fast
corner), 0.16 (enable), 0.06 (disable delays).

The 2.25 V I/O supply moves the bend of the input rise delay to slower slews
still. signoff's first run of CI's low-I/O set (2026-12-20) found sg13g2_IOPadIn
at slow_1p08V_2p25V_m40C 2.8 ps off between points at a slew of 2.95 ns (the
table -5.2 ps, ngspice -2.4 ps, against 2 ps allowed). The grid study then ran on
``corners/grid_input.toml``, sg13g2_IOPadIn alone at ss, 1.08 V and 2.25 V, -40
and 125 C. Its first pass added the input slew 2.95 ns (worst midpoint 1.66 of
the bound at 125 C and 1.18 at -40 C), and its second pass added nothing (0.76
and 0.56). The bidirectional pads share the input pad's receiver
(sg13g2_LevelDown), so ``--receiver-pads`` writes the same input points into
their grid files. The input grid is now 0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8,
2.4, 2.95 and 3.5 ns. The other arc classes were not studied at the 2.25 V
corners, and signoff's between-point runs judge them there.

Midpoints alone proved too few there. The release run of 2026-12-20 missed on
InOut30mA's input rise at slow_1p08V_2p25V_85C (2.6422 ns, 0.033 pF) and _125C
(3.1583 ns, 0.077 pF), and an independent draw of input points (seed 20261222)
missed on IOPadIn at _125C (3.053 ns, 0.0700 pF, 2.02 ps off where 2 ps is
allowed), all between points where the midpoints had passed. So the study can
test each interval at several fractions (``--fractions``) and at given points
(``--extra``), and a miss anywhere inside an interval adds its midpoint. The run
of 2026-12-21 (``make grid-study GRID_SET=corners/grid_input.toml`` with
``--arcs input --fractions 0.25,0.5,0.75``, the three missed points as
``--extra`` and the bidirectional pads as ``--receiver-pads``) covered the hot
corners, 85 and 125 C, of all three supply pairs with an I/O supply of 2.25 to
2.75 V:

.. list-table::
   :header-rows: 1

   * - Pass
     - Added
     - Largest error at slow_1p08V_2p25V 85 / 125 C (share of the bound)
     - Largest error at typ_1p2V_2p5V and fast_1p32V_2p75V
   * - 1
     - input slews 2.675 and 3.225 ns, loads 0.036 and 0.072 pF
     - 1.02 / 1.10
     - 0.67
   * - 2
     - nothing
     - 0.42 / 0.46
     - 0.67

Pass 1 tested 8352 figures and pass 2, on the finer grid, 13536. The three
missed points were among them in both passes. The input grid is now 0.12, 0.24,
0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 2.675, 2.95, 3.225 and 3.5 ns by 0.024,
0.036, 0.048, 0.072, 0.096, 0.144, 0.192 and 0.24 pF. The study ran on IOPadIn,
and the bidirectional pads take its points. The 104 input points, against 66,
cost IOPadIn's session at slow_1p08V_2p25V, 125 C, 47.9 s against 28.3 s (one run
each on 2026-12-21, while the release's sessions held the other cores).

Input arcs past the kit's grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Since 2026-12-22 the input arcs' index reaches from 1 fF to 19 ns (doc/reach.rst,
``grids/reach.toml``), and every interval of one axis is tested at every index
of the other (finding 20 of the review, doc/design_review.rst). The study of
2026-12-22 ran at the share of 0.8 on ``corners/grid_input.toml``, which now
holds the extreme corners of both I/O supply ranges: ss at 1.08 V and 2.25 V at
-40, 85 and 125 C, tt at 1.2 V and 2.5 V at 85 and 125 C, ff at 1.32 V and
2.75 V at 85 and 125 C, and slow_1p08V_3p0V_125C, typ_1p2V_3p3V_25C,
fast_1p32V_3p6V_m40C and fast_1p65V_3p6V_m40C. It ran ``make grid-study
GRID_SET=corners/grid_input.toml`` with the eleven corners, ``--arcs input
--fractions 0.25,0.5,0.75``, the earlier missed points and the review's points
(4.356 ns at 2.7 fF, 6.872 ns at 2.5 fF, 5.41 ns at 2.7 fF, 1.566 ns at 2.7 fF
and 0.9 ns at 12.5 fF) as ``--extra``, and the bidirectional pads as
``--receiver-pads``. The machine was restarted after the first pass, and the
study went on from the second (``GRID_FIRST_PASS=2``) on the grid files that
the first had written. From the fourth pass on, the study prints each corner's
worst figure with its table and point.

.. list-table::
   :header-rows: 1

   * - Pass
     - Figures
     - Added
     - Largest error at slow_1p08V_2p25V -40 / 85 / 125 C (share of the bound)
     - Largest error at the other eight corners
   * - 1
     - 30536
     - input slews 0.36 and 11.25 ns, load 0.0125 pF
     - 3.93 / 5.08 / 4.89
     - 2.03 (fast_1p32V_2p75V_85C)
   * - 2
     - 39160
     - slew 7.375 ns, load 0.00675 pF
     - 4.24 / 6.68 / 5.85
     - 1.38 (slow_1p08V_3p0V_125C)
   * - 3
     - 46024
     - slew 5.4375 ns, load 0.003875 pF
     - 5.32 / 7.09 / 7.55
     - 1.31 (slow_1p08V_3p0V_125C)
   * - 4
     - 53416
     - slew 4.46875 ns
     - 2.06 / 2.74 / 2.91
     - 0.78 (slow_1p08V_3p0V_125C)
   * - 5
     - 56452
     - slew 3.984375 ns
     - 0.58 / 0.79 / 0.85
     - 0.67 (typ_1p2V_2p5V_125C)
   * - 6
     - 59488
     - nothing
     - 0.56 / 0.71 / 0.75
     - 0.67 (typ_1p2V_2p5V_125C)

Each pass tests the intervals that the one before made, so a pass's worst may
lie in an interval that an earlier pass had not yet tested. The worst figures
of the last passes sit where IOPadIn's input rise delay crosses zero at the
2.25 V I/O supply, between 3.5 and 5.4 ns at the larger loads, where the 2 ps
regime of the bound holds: in pass 4, -4.45 ps in the table against 1.38 ps
from ngspice at 4.46875 ns and 0.24 pF at 125 C. In the last pass the worst was
a rise of 27.69 against 29.18 ps at 2.1 ns and 6.75 fF at 125 C (0.75 of the
bound). The input grid is now 0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8,
2.4, 2.675, 2.95, 3.225, 3.5, 3.984375, 4.46875, 5.4375, 7.375, 11.25 and 19 ns by
0.001, 0.003875, 0.00675, 0.0125, 0.024, 0.036, 0.048, 0.072, 0.096, 0.144, 0.192
and 0.24 pF, 240 points against 104. Their cost in CI time is in doc/ci_time.rst.
The other arc classes were not studied again at 0.8, and the row
``project:grid:temperature-share`` of signoff/pending says so.

Energy
~~~~~~

``--energy`` also compares the internal_power tables with the direct runs at
the same points, from the same transients, against the power check's bound of
1.2 pJ with the same share of 0.9. The release run of 2026-12-20 missed on
Out30mA's output fall energy on iovdd at fast_1p32V_3p6V_m40C (2.2322 ns, 9.497
pF), in the kit's widest load interval, 6 to 14 pF. The run of 2026-12-21
(``make grid-study GRID_SET=corners/grid_energy.toml`` with ``--arcs output
--energy --extra 2.2322:9.497``, Out30mA at fast_1p32V_3p6V_m40C and
fast_1p65V_3p6V_m40C) added the slew 1.88 ns and the load 10 pF in its first
pass (1.01 and 1.02 of the bound), and its second pass added nothing. A third
pass on the same libraries gave the worst energy as +0.812 and +0.814 pJ, 0.68
of the bound, at 1.88 ns and 4 pF. The added points cost Out30mA's session at
fast_1p32V_3p6V, -40 C, 34.1 s against 27.9 s (one run each, side by side, on
2026-12-21), for 56 output points against 42.

sg13g2_IOPadTriOut4mA and sg13g2_IOPadTriOut30mA use the kit's grids, as
sg13g2_IOPadTriOut16mA does, whose study added nothing. The grid study was not
run on these two pads.

Interpolation is bilinear inside the grid and linear from the last interval
outside it. ``tests/test_tables.py`` checks it against values worked out in the
test, off the grid in both axes, in the last interval and beyond the grid, and
compares it with OpenSTA's ``report_dcalc`` at four such points on a table whose
corners all differ.
