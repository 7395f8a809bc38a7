Three-state pads and signoff
============================

sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA drive their pad while
``c2p_en`` is high and let it float while it is low. Their pad pin carries
``three_state : "c2p_en'"``, and ``c2p_en`` has two timing groups on it:

.. list-table::
   :header-rows: 1

   * - timing_type
     - timing_sense
     - cell_rise
     - cell_fall
   * - three_state_enable
     - positive_unate
     - Z to 1
     - Z to 0
   * - three_state_disable
     - negative_unate
     - 0 to Z
     - 1 to Z

This is how OpenSTA builds the arcs (0Z and Z1 are rise, 1Z and Z0 are fall).
Enable edges start from a pad held at the other rail, as signoff's own runs of
them do, and disable edges are defined in doc/disable.rst. OpenSTA warns of a
timing group without transition tables, so the disable arcs carry the enable
arc's transition tables, a convention that leaves the pad's slew to the driven
arcs (doc/disable.rst).

Starting a disabled pad
-----------------------

A disabled pad that nothing holds is a node that only reverse-biased junctions
and off transistors touch. ngspice finds no operating point for it: gmin and
source stepping fail, and its pseudo-transient fallback either stops ("Transient
op failed, timestep too small") or settles somewhere else. signoff's logic and
arc decks start both pads with ``c2p_en`` low and no pull, and in its run of
2026-12-20 every such deck stopped this way, with the kit's own netlist as well
as ours. The generated configuration therefore gives each of the two pads
``start = {pad = "0"}``, the key for a net's level at power-up, and signoff then
runs their decks.

Our own decks never leave the pad floating: the leakage states of a disabled
pad hold it at its last driven level, and the bidirectional pad's disabled
states drive it as an input.

The logic check
---------------

signoff's logic check pulls a floating output towards each rail in turn and
expects it to end within 10 % of that rail. The plan expected a longer step to
help, so the configuration sets ``step_ns`` to eight time constants of signoff's
pull into the pad's own capacitance, the largest of the committed samples: 29 ns
for TriOut16mA (0.168 pF) and 43 ns for InOut30mA (0.248 pF), both at
slow_1p08V_3p0V_125C, with the pull of 21.5 kOhm read from signoff's logic
deck. It did not help, because signoff scales its pull with the step. In its
decks of 2026-12-20 the pull was 4.65e-5 S at a 6.81 ns step and 1.26e-5 S at
28 ns, on for 5.5 ns and 19.7 ns, so every step moves about 2.5e-13 C per volt
whatever its length. That brings about 0.1 pF within 10 % of a rail, but not
these pads: TriOut16mA ended at 2.56 V and 0.57 V and InOut30mA at 2.12 V, about
1.5 and 1.0 time constants of their measured capacitance. The kit's own view of
these pads, with 0.24 and 0.35 pF, fared alike, as the plan records. In the
runs of the kit set on 2026-12-20, at the 29 and 43 ns steps, the pull was
1.21e-5 and 8.19e-6 S, and the pads read alike at all six corners (2.28 to
2.85 V and 0.55 to 0.60 V on TriOut16mA, doc/kit_corners.rst).

Both items stand on the pending list as ``tool:`` rows. ``make
check-three-state`` stands in for them: it solves each pad's operating point in
every combination of ``c2p`` and ``c2p_en``, against a 50 kOhm pull to the
rail that the driver should not be at, and for the bidirectional pad also with
the pad driven to either rail, and requires ``pad`` and ``p2c`` to lie within
10 % of the rail that the Liberty ``function`` and ``three_state`` give.

The bidirectional pad's arcs
----------------------------

signoff treats an inout pad pin as an output that it only pulls. On
InOut30mA it reports its enable arcs, its pad to ``p2c`` arc under
``when : "!c2p_en"`` and its ``p2c`` energy as not simulated, "since no
allowed input sequence shows them". We tried its keys for unusual cells in
runs of 2026-12-20 on this pad alone. A vector may not set the inout pad, and
``legal`` may not name it, so neither reaches the pad to ``p2c`` arc; ruling out
the disabled state with ``legal`` only hides it from the logic check. A
sequence of our own (``vectors``) whose two unjudged steps disable the driven
pad did reach the ``c2p_en`` capacitance (30.49 fF in our library, 27.47 fF in
signoff's run, within its factor of 1.35), so the generated configuration keeps
that sequence. The enable arcs, the pad to ``p2c`` arc and the ``p2c`` energy
stayed not simulated under every sequence we tried.

What remains stands on the pending list as a ``tool:`` row. ``make
check-bidirectional`` compares the enable and input tables with direct runs at
points off the grid, as ``make check-disable`` does for the disable delays. The
``c2p_en`` and ``p2c`` circuits of these arcs are the same as those that signoff
does compare on TriOut16mA and IOPadIn.

Leakage
-------

The plan recorded a failed leakage operating point in signoff's run of the
shipped InOut30mA view. In signoff's runs of our library on 2026-12-20 the
leakage items of both three-state pads passed, so no ``tool:`` row stands for
them.

Windows at the slow corner
--------------------------

Before the slow corner joined the default set, the review of this change found
that the typical windows were too short there (doc/design_review.rst, finding
11). After the fix, one session of all six pads at ss, 1.08 V and 3.0 V, 125 C,
run on 2026-12-20 at the four extreme index pairs, left every output, enable and
input edge, with two of its measured transitions, at least 1.48 ns inside its
window, and the disable edges' movement by two tenths of the swing at least
2.2 ns inside theirs.
