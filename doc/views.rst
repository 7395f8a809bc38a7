Verilog views
=============

Each pad of the default set gets a Verilog model, ``build/verilog/PAD.v``, for
integrators who simulate the pad ring. The module has the kit's port list and
the pad's function, and a specify block whose path delays are min:typ:max triads
over the triad set of ``corners/ci.toml``: fast_1p32V_3p6V_m40C,
typ_1p2V_3p3V_25C and slow_1p08V_3p0V_125C. ``make verilog`` writes the models
(``python -m ilpadcorner.views.verilog``) from the three corners' Liberty and
from the prop-ramp fit of each corner (doc/fit.rst), so the Verilog cannot drift
from the Liberty. A copy of the models of the CI build is committed under
``verilog/``, and signoff's ``[[rebuilt]]`` compares it with the models just
built.

The function is written with gate primitives (``buf``, and ``bufif1`` on the
three-state pads) rather than with the kit's continuous assignments. A floating
pad then reaches ``p2c`` as x, as it does at a CMOS receiver, where an assignment
would pass z on. signoff's logic check leaves a step that the model gives as x
uncompared.

The ports follow the kit's own Verilog in order and name. The kit declares
``pad`` as ``inout`` on every pad, while our Liberty gives it as ``output`` on
the output and three-state pads and ``input`` on sg13g2_IOPadIn, and signoff's
liberty check compares the two views' directions. Our models therefore declare
``pad`` as the Liberty does: ``output``, ``input``, or ``inout`` on the
bidirectional pad.

Triads and positions
--------------------

Each delay is the Liberty value at its arc class's reference point. typ is the
typical corner's value, min the least and max the greatest of the three corners'
values, so a triad is ordered even where the fast corner is not the fastest. A
path whose output never goes to Z carries two triads, in the positions 0-1 and
1-0. The path from ``c2p_en`` carries all six positions of the six-transition
form (0-1, 1-0, 0-z, z-1, 1-z, z-0), filled as the table shows.

.. list-table::
   :header-rows: 1

   * - Liberty timing_type
     - Table
     - Positions
   * - combinational
     - cell_rise
     - 0-1
   * - combinational
     - cell_fall
     - 1-0
   * - three_state_enable
     - cell_rise
     - z-1, and 0-1
   * - three_state_enable
     - cell_fall
     - z-0, and 1-0
   * - three_state_disable
     - cell_rise
     - 0-z
   * - three_state_disable
     - cell_fall
     - 1-z

No enable edge can cause 0-1 or 1-0, so the enable path repeats z-1 and z-0
there. The writers share one slot map (``ilpadcorner/views/triads.py``), so a slot
error is one error in one place. ``make check-views`` does not use it (below).

The data path of a three-state pad holds only while the pad drives, so it is
written ``if (c2p_en == 1'b1) (c2p => pad)``. On the bidirectional pad, the input
path holds only with the driver off, as the Liberty's ``when : "!c2p_en"`` says,
and is written ``if (c2p_en == 1'b0) (pad => p2c)``. The path from a driven pad
through the receiver is not characterised (pending row
``project:arc:bidirectional-loopback``), so the model gives it no delay.

Delays are written in ns with three decimals, under ```timescale 1ns/1ps``. The
specparams are triads ordered in the same way:

.. list-table::
   :header-rows: 1

   * - Specparam
     - Meaning
     - Unit
   * - ``InCap$PIN``
     - the Liberty ``capacitance`` of an input pin (c2p, c2p_en, and pad on the
       input and bidirectional pads)
     - pF
   * - ``OutCap$PIN``
     - the measured capacitance of an output pin (pad, p2c), doc/fit.rst
     - pF
   * - ``R_Ramp$FROM$TO``, ``F_Ramp$FROM$TO``
     - the prop-ramp slope of the rise and fall transition over load at the
       reference slew, doc/fit.rst
     - ns/pF

Reference points
----------------

A specify delay is taken at one input slew and one load for each arc class. The
points are stated in ``corners/ci.toml`` under ``[views.reference]``. The slew must
be a slew index of every pad's grid, because the fit takes the table row at that
slew, while the load may lie between grid points.

.. list-table::
   :header-rows: 1

   * - Arc class
     - Input slew (ns)
     - Load (pF)
   * - output (c2p to pad)
     - 0.1
     - 3
   * - enable (c2p_en to pad)
     - 0.1
     - 3
   * - disable (c2p_en to pad)
     - 0.1
     - none
   * - input (pad to p2c)
     - 0.24
     - 0.048

The output pads' load grids differ (sg13g2_IOPadOut16mA has 1, 3, 7, 9, 12 and
15 pF, sg13g2_IOPadOut30mA 2, 6, 14, 18, 24 and 30 pF), so no load lies on every
grid. At 3 pF the value of sg13g2_IOPadOut30mA is read between its 2 and 6 pF
points by the bilinear rule that OpenSTA follows. The disable arc's held pad
never charges its load, so its tables have a slew axis alone.

The input delay is negative at slow pad slews, because the receiver switches near
half of vdd, well below half of iovdd. A Verilog path delay cannot be negative,
and the writer fails on one, so the input point is a slew at which the input rise
is positive at all three corners. In the CI build of 2026-12-21 (``make -j4
ci-libraries``) the input rise at 0.048 pF read 35.5, 80.4 and 148.4 ps at
0.24 ns (fast, typical, slow), and already -21.0 ps at 0.48 ns at the fast corner.
The Liberty keeps the signed values at every slew.

Checks
------

``make check-views`` (``ilpadcorner/checks/views.py``) reads the three Liberty
files and the models, and checks that each path position holds the triad that
the Liberty gives at the reference point, that every triad is ordered, and that
each ``InCap`` equals the Liberty pin capacitance. It has its own literal table
from (timing_type, table) to the six positions and imports nothing from the
writers, so that the planted fault in the writers' slot map cannot hide from it
(finding 7 of doc/design_review.rst).

``make check-playback`` (``ilpadcorner/checks/playback.py``) plays every path of
every model in Icarus (``iverilog -gspecify`` with each of ``-Tmin``, ``-Ttyp``
and ``-Tmax``) and compares the delays with our own ngspice runs of the
transistor netlist at the reference point: ``-Ttyp`` with the typical corner,
``-Tmin`` with the least and ``-Tmax`` with the greatest of the three corners'
delays, within 5 % or 2 ps, whichever is larger. The enable path's 0-1 and 1-0
positions cannot be played, because no enable edge causes them, and check-views
covers them.

The worst playback error per pad and corner, in ``make check-playback`` of
2026-12-21 on the CI build (66 delays, every one within the bound):

.. list-table::
   :header-rows: 1

   * - Pad
     - fast_1p32V_3p6V_m40C
     - typ_1p2V_3p3V_25C
     - slow_1p08V_3p0V_125C
   * - sg13g2_IOPadIn
     - -0.5 ps (23 %), 0-1
     - -0.4 ps (9 %), 0-1
     - -0.4 ps (5 %), 0-1
   * - sg13g2_IOPadOut4mA
     - -0.4 ps (1 %), 1-0
     - +0.2 ps (0 %), 1-0
     - -0.5 ps (0 %), 1-0
   * - sg13g2_IOPadOut16mA
     - -0.2 ps (0 %), 0-1
     - -0.4 ps (1 %), 1-0
     - +0.3 ps (0 %), 0-1
   * - sg13g2_IOPadOut30mA
     - -14.8 ps (23 %), 0-1
     - -19.1 ps (21 %), 0-1
     - -27.4 ps (18 %), 0-1
   * - sg13g2_IOPadTriOut16mA
     - +0.3 ps (1 %), z-0
     - -0.5 ps (1 %), 1-0
     - +0.5 ps (0 %), 0-1
   * - sg13g2_IOPadInOut30mA
     - -0.5 ps (23 %), input 0-1
     - -0.4 ps (9 %), input 0-1
     - -0.4 ps (5 %), input 0-1

The share in parentheses is of the allowed error (5 % or 2 ps). Where the
reference point is a grid point, the model holds the table value rounded to
1 ps, and the error is that rounding and the direct run's own scatter. The
15 to 27 ps of sg13g2_IOPadOut30mA is the bilinear reading between its 2 and
6 pF points, because the delay is not linear in load there. The input pads' 0-1
delay at the fast corner is 35.5 ps, so the 2 ps floor applies and the rounding
takes a quarter of it.

Two faults are planted in copies by signoff's faults check, each a patch in
``tests/faults/`` that ``make check-views`` must catch: the turn-off delay written
into the fall slot (1-z into 1-0 of the enable path), and min and max exchanged
in every triad.

SDF of the pad ring
-------------------

Given ``--ring rings/ring.toml``, check-views (``python -m
ilpadcorner.checks.views``) also reads the SDF that ``python -m
ilpadcorner.views.sdf`` writes for the pad ring (``build/sdf/ring.sdf``), together
with the writer's ``build/sdf/points.json``. The check parses the SDF itself and
keeps its own slot table, as it does for the Verilog.

For every pad instance of the ring, each IOPATH value must be the triad of the
Liberty tables of the three corners, each read at the input slew and total load
that the points file gives for that corner, instance, arc and edge. The tables are
read by the bilinear rule inside the grid and linearly from the last interval
outside it, which is how OpenSTA reads them. A pin tied to the tie cell has a slew
of 0 ns, below every grid. The writer reads no table there: the points file gives
the pin's level in place of the point for the enable arcs of the bidirectional pad
and the data arc of the three-state pad, and each of their values must be empty,
``()``. The triad is ordered
by value with typ from the typical corner and is compared to the written four
decimals. The value that the points file records for each point must equal the
check's own reading within 1e-9 ns. A path's COND must be the Liberty's ``when``,
so only the bidirectional pad's input path carries one (``c2p_en == 1'b0``). A
Liberty arc without an IOPATH, an IOPATH without a Liberty arc, and an unordered
triad anywhere in the file each fail.

Second method
~~~~~~~~~~~~~

The check runs OpenSTA's ``write_sdf -digits 6`` on the ring at each corner of
the triad set (``sta/write_sdf.tcl``, in ``build/check-views/sdf/CORNER/``) with
the kit's standard-cell Liberty of the corner, our library, ``rings/ring.v`` and
``rings/ring.sdc``. Of each value OpenSTA writes ``early::late``, and the late
values of the three corners are ordered by value as ours are. Every IOPATH of ours
must then be OpenSTA's value rounded to four decimals, with 1e-6 ns allowed for
OpenSTA's own rounding. This holds for the pads, whose values we look up
ourselves, and for the flip-flops and buffers, whose values the writer takes from
OpenSTA. OpenSTA writes two values on an enable path, the enable rise and fall,
which are compared with our z-1 and z-0 (and with 0-1 and 1-0, which repeat
them). An empty value of ours passes only where the same OpenSTA run holds the
path's start pin at one logic level at all three corners (``sta::pin_sim_logic_value``,
printed by the script). A missing ``sta``, any OpenSTA warning or error, and any SDF
line that cannot be parsed fail the check.

Result on the CI build
~~~~~~~~~~~~~~~~~~~~~~

``make check-views`` of 2026-12-21 compared 26 pad values of ``build/sdf/ring.sdf``
with the Liberty and 51 values with OpenSTA, and every value agreed.

The first run failed on the input path of the bidirectional pad. For a
bidirectional pin, ``report_dcalc`` prints the receiver's arc twice: first at the
slew of the board's port ``pad_bidir``, the one that OpenSTA times and ``write_sdf``
writes, then at the pad's own output slew (0.522514 ns rise at the typical corner).
The writer took the second, 0.7870 ns for the typical fall where OpenSTA wrote
0.359434 ns. The arc holds only while ``c2p_en`` is low, so the board drives the
pad, and the writer now keeps the first block. ``rings/ring.sdc`` also gives the
port an input transition of 0.5 ns, so that the receiver is no longer read at a
slew of 0. ``tests/test_check_views_sdf.py`` keeps the writer's old points as a
case that must fail the second method.
