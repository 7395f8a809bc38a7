Design review
=============

The findings below are those of the design review of the plan (Design review
of the architecture, its findings table). Each gives the failing case, its
severity, the fix, and the test or run that covers it in this project. A finding
that no test or run covers yet names the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The slow session at 0.02 ns input slew and 10 pF on Out4mA, with a step
       limit of a twentieth of the input ramp over ten output transitions, needs
       about 285,000 steps for one point, and one shared transient let a 60 ps
       p2c edge cap the step of 14 ns pad edges.
     - high
     - The step limit is a share of the expected output transition, the window
       ends a few transitions after the last crossing, instances share a
       transient only with edges of similar speed, only measured nodes are
       saved and every plot is destroyed after its measurements.
     - Step study (``make study-step``, doc/convergence.rst), session time on
       two cores (doc/ci_time.rst), ``tests/test_decks.py``
       (``test_step_limit_follows_the_fastest_expected_transition``). The
       input edges that get their own transient come with the input pads.
   * - 2
     - signoff on two cores at about 65 CPU-s per pad-corner gives 13 minutes
       for twelve pad-corners, and a deck fault that re-runs all arcs doubles
       it.
     - high
     - The ``ci`` set is IOPadIn and InOut30mA at five signed-off corners, and
       each deck fault rebuilds one pad at one temperature.
     - Not yet covered. The signoff run of the three output pads at one corner
       is timed in doc/ci_time.rst; the ``ci`` set and its faults come with the
       corner work.
   * - 3
     - The 85 C library, interpolated quadratically from -40, 25 and 125 C,
       reads leakage 1.9 times high, and at 55 C it can come out negative.
     - high
     - Leakage is interpolated in its logarithm, everything else
       quadratically, and a unit test returns an exponential within 1 %.
     - Not yet covered. Comes with the interpolated temperature of the corner
       work.
   * - 4
     - The generated corner entries carried no I/O supply, and signoff takes
       only ``bcs`` or ``wcs`` for ``res`` and ``cap``, so the typical corner
       could not be written.
     - high
     - Each entry has ``params = {vddio = ...}``, the library has
       ``bias = {iovdd = "vddio", iovss = "0"}``, ``res`` and ``cap`` are left
       out at typical, and one deck that signoff writes is read once.
     - ``tests/test_signoff_config.py`` and doc/signoff_deck.rst.
   * - 5
     - Different ngspice settings on the two sides move an Out4mA slew by
       several percent, which with interpolation can reach 7 % against
       signoff's run.
     - medium
     - One source of ngspice options for our decks and signoff's
       ``[spice] options``, and an interpolation share of the bound that
       allows for the measured grid-point gap.
     - ``tests/test_decks.py`` (``test_options_come_from_one_place``). signoff's
       arc decks set their own options after ours, which stands on the pending
       list as a ``tool:`` row with the measured gap in doc/signoff_deck.rst.
       The interpolation share comes with the grid study.
   * - 6
     - Refinement decided per temperature gives tables with different indexes,
       so temperature interpolation entry by entry breaks.
     - medium
     - A grid study per pad and arc class at a set's extreme corners writes a
       committed grid file that every session uses at every temperature.
     - Not yet covered. Comes with the grid study.
   * - 7
     - The planted slot fault edits the slot function that both writers use,
       so a view check that finds slots through it cannot catch it.
     - medium
     - ``make check-views`` has its own literal slot table, tested on a Liberty
       file whose six values all differ, and imports nothing from the writers.
     - Not yet covered. Comes with the Verilog and SDF writers.
   * - 8
     - With ``set_load 1.0`` on InOut30mA, OpenSTA adds the pad pin's own
       capacitance and looks the tables up at 1.37 pF.
     - medium
     - The table load is placed outside the pad, as signoff's decks place it,
       the README states the OpenSTA effect, and a timed path at 1 pF measures
       it.
     - Partly covered. Our decks and signoff's both place the load outside the
       pad (doc/signoff_deck.rst). The README figure comes with the
       three-state pads, and the timed path with the SDF writer.
   * - 9
     - The kit header's ``default_max_capacitance`` (0.3 pF) and
       ``default_max_transition`` (1.2 ns) lie below the pad grids, so every pad
       violates its limits at any board load.
     - medium
     - Per-pin ``max_capacitance`` is the last load index of the pin's tables
       and ``max_transition`` on inputs is the last slew index.
     - ``tests/test_liberty.py``
       (``test_every_table_lies_within_its_pins_limits``) on the committed
       sample.
   * - 10
     - Disable on a 4 mA three-state pad at slow, 125 C: a 1 kOhm pull sags the
       driven level past the 10 % threshold before the edge.
     - medium
     - The 10 % is counted from the pad's level just before the edge, and the
       pull is sized per pad so that the sag stays under 2 % of the swing at
       the slowest corner.
     - Not yet covered. Comes with the three-state pads.

The same review also reports that triad ordering over the fast, typical and
slow kit tables of five pads held for every entry, so it raised no finding
there.
