Disable delay
=============

A pad that is disabled stops driving, and what its net does next depends on
whatever else is on the net. We therefore define the disable delay against a
pull of known strength, and write it as the ``three_state_disable`` arc of the
pad pin, with ``related_pin : "c2p_en"`` and ``timing_sense : negative_unate``.

Definition
----------

The pad drives its load capacitance, and a pull to the other rail is placed in
parallel with the load. ``c2p_en`` falls with the table's input slew. The delay
runs from the 50 % crossing of ``c2p_en`` to the moment the pad has moved 10 % of
the I/O swing away from its level just before the edge. That level is read in the
same transient (``meas ... find v(pad) at=`` the edge start), so a pull that sags
the driven level shifts the start of the movement, not the threshold.

Following OpenSTA and Liberty, ``cell_fall`` holds the 1 to Z delay (pad high,
pull to ground, pad falling) and ``cell_rise`` the 0 to Z delay (pad low, pull to
``iovdd``, pad rising). The plan wrote no transition table for disable arcs, but
OpenSTA warns of a timing group without one, so the transition tables hold the
slope of the pad's movement from a tenth to two tenths of the swing, written as
the time a ramp of that slope takes from 10 % to 90 %.

The pull is a behavioural current source of ``1/R (v(pad) - rail)``, so that its
rail can be switched within one transient. It is sized per pad so that the driven
level sags by less than 2 % of the swing at the slowest corner of the kit, which
keeps the pad's own drive, not the pull, in charge of the level before the edge.
The characterisation fails a point whose measured sag reaches 2 %.

Pull sizing
-----------

``make pull-study`` (``python -m ilpadcorner.pull``) holds each three-state pad
enabled at ss, 1.08 V and 3.0 V, at -40 and 125 C, drives it high against a pull
to ground and low against a pull to ``iovdd``, and takes the smallest pull from
a 1-2-5 series whose worst sag stays under 2 %. The run of 2026-12-20 gave, in
percent of the swing:

.. list-table::
   :header-rows: 1

   * - Pad
     - Pull
     - Sag high, -40 C
     - Sag low, -40 C
     - Sag high, 125 C
     - Sag low, 125 C
   * - sg13g2_IOPadTriOut4mA
     - 1 kOhm
     - 27.88
     - 19.77
     - 37.85
     - 36.10
   * - sg13g2_IOPadTriOut4mA
     - 20 kOhm
     - 1.50
     - 0.92
     - 2.06
     - 1.71
   * - sg13g2_IOPadTriOut4mA
     - **50 kOhm**
     - 0.60
     - 0.37
     - 0.83
     - 0.69
   * - sg13g2_IOPadTriOut16mA
     - 5 kOhm
     - 1.50
     - 0.92
     - 2.06
     - 1.71
   * - sg13g2_IOPadTriOut16mA
     - **10 kOhm**
     - 0.75
     - 0.46
     - 1.03
     - 0.86
   * - sg13g2_IOPadInOut30mA
     - 2 kOhm
     - 1.99
     - 1.22
     - 2.74
     - 2.27
   * - sg13g2_IOPadInOut30mA
     - **5 kOhm**
     - 0.80
     - 0.49
     - 1.10
     - 0.91

The chosen pulls are in ``ilpadcorner/pads.py``, and ``tests/test_pull.py``
runs the study again and requires the same choice. The first rows show the case
that makes the rule necessary: a 1 kOhm pull holds a 4 mA pad 38 % below its rail
at 125 C, far past the 10 % threshold, and the same test keeps that case.

Because the pull is weak, the delay contains the pull's RC time. With 10 kOhm and
10 pF the pad needs about a tenth of 105 ns to move 10 %, so the disable tables of
a pad grow with load, unlike the kit's, which hardly change with it.

Check against direct runs
-------------------------

signoff does not simulate ``three_state_disable`` tables, so ``make
check-disable`` does. For each corner and each pad with a disable arc it draws
three points strictly inside the pad's grid, uniform in the logarithm of slew and
load, from a generator with the fixed seed 20261220. It runs them in one session
with the disable transients only, looks all four tables up at the same points,
and fails if any error exceeds the specification's bound of 5 % or 2 ps,
whichever is larger.

The direct runs were compared once with a second simulation whose step limit was
ten times finer (``tests/test_check_disable.py``). On TriOut16mA at 0.3 ns and
2.5 pF the run of 2026-12-20 gave:

.. list-table::
   :header-rows: 1

   * - Table
     - Step limit as built (ps)
     - Ten times finer (ps)
   * - cell_rise (0 to Z)
     - 4117.4
     - 4114.6
   * - cell_fall (1 to Z)
     - 4774.9
     - 4778.7
   * - rise_transition
     - 25224.4
     - 25227.0
   * - fall_transition
     - 25301.9
     - 25299.8

The two agree within 0.08 %, while the two delays differ by 16 %, so a factor of
two or a swapped edge would show.
