Disable delay
=============

A pad that is disabled stops driving, and what its net does next depends on
whatever else is on the net. We therefore measure when the driver stops, not
when the pad moves, and write it as the ``three_state_disable`` arc of the pad
pin, with ``related_pin : "c2p_en"`` and ``timing_sense : negative_unate``.

Definition
----------

The pad is held by an ideal voltage source at the first slew threshold of the
edge it would make: 90 % of ``iovdd`` for 1 to Z and 10 % for 0 to Z (the
header's ``slew_upper_threshold_pct_fall`` and ``slew_lower_threshold_pct_rise``).
The driver is on and pushes against the source, so a steady current flows
through it. ``c2p_en`` then falls with the table's input slew. The delay runs
from the 50 % crossing of ``c2p_en`` to the moment the holding source's current
falls through half of its value just before the edge. This is the tri-state
method of "Standard-Cell Characterization Methods for sg13g2_stdcell_hv" (its
section on tri-states).

Following OpenSTA and Liberty, ``cell_rise`` holds the 0 to Z delay (pad held
low, driver pulling it down) and ``cell_fall`` the 1 to Z delay (pad held high,
driver pushing it up).

Each three-state pad has a circuit of its own for these edges, in which the
source ``V*_hold`` sits on the pad node. In one transient ``c2p_en`` falls with
``c2p`` high and the pad held at 90 %. The pad is then moved to 10 %, ``c2p``
goes low, the driver is enabled again, and ``c2p_en`` falls a second time. The
characterisation fails a point where the current before an edge has the wrong
sign (the driver was not pushing against the source) or where it has not fallen
to a tenth of its value by the end of the edge's window.

Load
----

The held pad never charges its load, so the delay does not depend on it. We
simulate the delay at the first load index only and write ``cell_rise`` and
``cell_fall`` as tables over input slew alone (template ``delay_template_7x1``,
with ``variable_1 : input_net_transition``). We chose this over simulating every
load index because a value written in a load column would then be a copy of the
first, and because it costs seven transients per pad and corner instead of 42.

``tests/test_check_disable.py`` shows the independence by a run. On
TriOut16mA at typ_1p2V_3p3V_25C the run of 2026-12-20 gave, at 1 pF and at the
largest load, 10 pF (InOut30mA, run the same way, was equal to the last digit as
well):

.. list-table::
   :header-rows: 1

   * - Input slew
     - Table
     - 1 pF (ps)
     - 10 pF (ps)
   * - 0.3 ns
     - cell_rise (0 to Z)
     - 991.87
     - 991.870
   * - 0.3 ns
     - cell_fall (1 to Z)
     - 1277.44
     - 1277.440
   * - 2.0 ns
     - cell_rise (0 to Z)
     - 1144.63
     - 1144.630
   * - 2.0 ns
     - cell_fall (1 to Z)
     - 1491.79
     - 1491.790

The test requires the two loads to agree within 0.01 %.

Transition
----------

A disabled pad has no edge of its own, so there is nothing to measure as its
transition. OpenSTA warns of a timing group without transition tables, and it
takes the slew of a pad pin as the worst over all arcs that drive it, so the
disable arc must carry transition tables that never set that slew. We write the
disable arc's ``rise_transition`` and ``fall_transition`` as the enable arc's
tables at the same slew and load (rise with rise, fall with fall). This is a
convention and not a measurement.

``make report-disable-slew`` (``sta/disable_slew.tcl``) loads both three-state
pads with 10 pF, the largest load, and drives ``c2p`` and ``c2p_en`` with
2.5 ns, the slowest slew. With the committed sample of 2026-12-20 OpenSTA gave:

.. list-table::
   :header-rows: 1

   * - Pin
     - Rise slew (ns), least : greatest over the arcs
     - Fall slew (ns), least : greatest over the arcs
     - max_slew
   * - three_state/pad (TriOut16mA)
     - 2.4131 : 2.4132
     - 2.1816 : 2.2307
     - no limit on an output
   * - bidirectional/pad (InOut30mA)
     - 1.5738 : 1.5749
     - 1.3154 : 1.5893
     - 1.5893 against 3.5, met

On TriOut16mA the greatest of each pair is the larger of the output and enable
tables' values at the load OpenSTA sees (10 pF plus the pad pin's own
capacitance), so the disable arcs set no slew there. ``tests/test_disable_slew.py``
runs the same script on the committed sample and checks this, and the max_slew
check of the bidirectional pad. With the earlier pull definition the same check gave
49.8 ns on the bidirectional pad against its 3.5 ns limit.

Second simulation
-----------------

signoff simulates no ``three_state_disable`` table, so the delay was found a
second way at one point. ``make disable-channel`` (``python -m
ilpadcorner.studies.channel``) leaves the pad free with a 1 kOhm pull to the other
rail and a 10 pF load, senses the channel current of the driver's clamp
transistor with a 0 V source between the clamp and the pad, and measures from
the 50 % crossing of ``c2p_en`` to that current falling through half its value
before the edge. At 10 pF the pad hardly moves while the driver turns off. The
run of 2026-12-20 at typ_1p2V_3p3V_25C and 0.3 ns gave:

.. list-table::
   :header-rows: 1

   * - Pad
     - Table
     - Held source (ps)
     - Channel current, 1 kOhm pull (ps)
   * - TriOut16mA
     - cell_rise (0 to Z)
     - 991.9
     - 1034.3
   * - TriOut16mA
     - cell_fall (1 to Z)
     - 1277.4
     - 1391.4
   * - InOut30mA
     - cell_rise (0 to Z)
     - 1154.8
     - 1271.6
   * - InOut30mA
     - cell_fall (1 to Z)
     - 1777.3
     - 2252.0

The pull leaves about 0.1 V across the driver where the held source leaves
0.33 V, so the transistor stays in its linear region longer as its gate turns
off and the channel current halves later. Each edge still lies nearer its own
held value than the other edge's, and within 27 % of it, so a factor of 2 or a
swapped edge would show. ``tests/test_check_disable.py`` repeats the TriOut16mA
pair and requires both.

Check against direct runs
-------------------------

``make check-disable`` draws, for each corner and each pad with a disable arc,
one point in every slew interval of the pad's grid, the last included, at a
load drawn over the whole load range, both uniform in their logarithm, from a
generator with the fixed seed 20261220. It runs them in one session with the
disable circuits only, looks the delay tables up at the same points, and fails
if any error exceeds the specification's bound of 5 % or 2 ps, whichever is
larger. The transition tables are not compared there, because they are the
enable arc's, which signoff compares on TriOut16mA and ``make
check-bidirectional`` on InOut30mA.

The direct runs were compared once with a second simulation whose step limit
was ten times finer (``tests/test_check_disable.py``, which requires 0.5 %). At
0.3 ns the run of 2026-12-20 gave 991.87 and 991.69 ps (0 to Z) and 1277.44 and
1277.50 ps (1 to Z) on TriOut16mA, within 0.02 %.

Earlier definition
------------------

The first disable tables loaded the pad with a pull to the other rail, sized so
that the driven level sagged by less than 2 %, and timed the pad moving a tenth
of the swing. That measured the pull's RC time: 2 to 9 times the kit's values,
growing by about 10 ns from 1 to 10 pF, with transition tables of 11 to 96 ns.
The pull sizing, its study and the sag check went with it.
