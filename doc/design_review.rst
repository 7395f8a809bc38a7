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
     - CI's second set (``corners/lowio.toml``, IOPadIn and InOut30mA at
       ss, 1.08 and 2.25 V, four swept temperatures and 55 C held out) has a
       signoff configuration of its own, and each deck fault rebuilds IOPadIn at
       one corner (``ilpadcorner rebuild``). CI's time on two cores is in
       doc/ci_time.rst.
   * - 3
     - The 85 C library, interpolated quadratically from -40, 25 and 125 C,
       reads leakage 1.9 times high, and at 55 C it can come out negative.
     - high
     - Leakage is interpolated in its logarithm, everything else
       quadratically, and a unit test returns an exponential within 1 %.
     - ``tests/test_temperature.py``
       (``test_an_exponential_comes_back_within_one_percent_in_its_logarithm``),
       and ``make check-power`` at the held-out 55 C of CI's second set
       (doc/power.rst).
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
       The grid study's interpolation share is 0.9 of the bound, which leaves
       the measured gap of 0.4 % (doc/method.rst).
   * - 6
     - Refinement decided per temperature gives tables with different indexes,
       so temperature interpolation entry by entry breaks.
     - medium
     - A grid study per pad and arc class at a set's extreme corners writes a
       committed grid file that every session uses at every temperature.
     - ``make grid-study`` writes ``grids/PAD.toml``, which every session uses at
       every temperature (doc/method.rst, ``tests/test_grid.py``). It has run at
       the typical corner only; its runs at a set's extreme corners come with the
       corner work.
   * - 7
     - The planted slot fault edits the slot function that both writers use,
       so a view check that finds slots through it cannot catch it.
     - medium
     - ``make check-views`` has its own literal slot table, tested on a Liberty
       file whose six values all differ, and imports nothing from the writers.
     - ``tests/test_check_views.py``: three Liberty files whose enable and
       disable values all differ, with the 1-z delay put into 1-0
       (``test_turn_off_delay_in_the_fall_slot_fails``), and the check's imports
       (``test_the_check_imports_no_writer``). The fault turn-off-in-fall-slot
       in signoff's faults item of CI patches the writers' slot map and must
       fail ``make check-views``. The SDF part comes with the SDF writer.
   * - 8
     - With ``set_load 1.0`` on InOut30mA, OpenSTA adds the pad pin's own
       capacitance and looks the tables up at 1.37 pF.
     - medium
     - The table load is placed outside the pad, as signoff's decks place it,
       the README states the OpenSTA effect, and a timed path at 1 pF measures
       it.
     - Our decks and signoff's both place the load outside the pad
       (doc/signoff_deck.rst), and the README gives the figure from
       ``sta/pad_load.tcl`` on our library. ``make check-paths`` of 2026-12-21
       times the ring's path out through InOut30mA at 1 pF: its delay is within 2.9 % of
       ngspice at the three corners, and the pad's rise slew reads 12.3 to
       17.5 % high, which doc/paths.rst splits into the added pin capacitance
       and the enable arc's slew kept at the pin.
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
     - Superseded. The pull, its sizing and the 2 % sag check were removed when
       the disable delay became the driver turning off against a pad held by an
       ideal source (doc/disable.rst), which has no pull and no sag.
     - The held-source definition: ``tests/test_characterise.py`` (a holding
       current of the wrong sign, or one that has not fallen to a tenth by the
       window's end, fails the point) and ``make check-disable``.

The same review also reports that triad ordering over the fast, typical and
slow kit tables of five pads held for every entry, so it raised no finding
there.

Second round of the review
--------------------------

The second round of the review (Design review of the architecture, its second
table) keeps its own numbers. Finding 11 concerns leakage at held-out
temperatures, and findings 12 to 15 the pad ring, its SDF and the timed paths.
Finding 16 (temperature inversion) belongs to a part that is not built yet, and
its row stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Leakage at 55 C interpolated in its logarithm, quadratically through 25,
       85 and 125 C, missed the direct runs by up to +2980 pW at
       fast_1p65V_3p6V, because the slope of ln(leakage) changes over 30 to 65
       C. At ngspice's default gmin, IOPadIn's iovdd figure with the pad low
       (98.01 pW) was gmin alone.
     - high
     - Each session runs its leakage states on a grid of its own, every gap of
       the sweep split into parts of at most 20 C, held-out temperatures left
       out, and a held-out figure is the logarithm's cubic through the four
       nearest nodes. The leakage states run at gmin 1e-15. The bound stays
       131 pW.
     - ``tests/test_temperature.py`` (a sum of two exponentials between nodes
       and in the last interval, four nodes, a held-out node, a figure that is
       not positive), ``tests/test_decks.py`` (gmin and grid passes),
       ``python -m ilpadcorner.studies.leakage`` of 2026-12-21 (23.3 pW at
       worst at 55 C over the nine supply pairs, doc/temperature.rst),
       ``make check-gmin`` in CI, and ``make check-power`` on the release set
       (doc/release.rst).
   * - 12
     - The ring's three-state path timed through ``c2p_en`` falling into the
       disable arc: a disabled pad on a capacitor holds its level, so ngspice
       has no edge to time.
     - high
     - The three-state path is timed through the enable arc only
       (``-rise_through three/c2p_en``), with the pad held at iovss by an
       ``.ic`` until the edge; the disable arc stays with check-disable.
     - ``make check-paths`` of 2026-12-21 (the enable path within 2.2 % at the
       three corners, doc/paths.rst), ``tests/test_check_paths.py`` (the enable
       deck's precharge).
   * - 13
     - An SDF of the pad instances alone, read while another corner's
       standard-cell Liberty is loaded, mixes corners on every path.
     - high
     - The ring's SDF holds every instance, the standard cells' values taken
       from OpenSTA's ``write_sdf`` at each triad corner and put into triads
       by the same builder.
     - ``tests/test_sdf.py``
       (``test_every_instance_with_a_delay_arc_has_its_cell``), check-views'
       comparison of every core triad with OpenSTA's SDF at each corner, and
       ``make check-paths`` of 2026-12-21 (SDF at min and at max within 6.1 % of
       ngspice).
   * - 14
     - The pad's input slew read at the driving standard cell's output, at 20
       to 80 %, where the pad's tables are indexed at 10 to 90 %.
     - medium
     - The writer takes slew and load from ``report_dcalc`` for the pad's own
       arc, with six digits.
     - ``tests/test_sdf.py``
       (``test_a_pad_driven_by_a_standard_cell_is_looked_up_at_the_pad_threshold_slew``),
       and check-views' second method against OpenSTA's ``write_sdf``.
   * - 15
     - A pending row leaves a ring pad out of a triad corner's library, so
       the ring links it as a black box and no path through it can be timed.
     - medium
     - ``make check-pending`` fails, naming the pad, when a row covers a ring
       pad at a triad corner.
     - ``tests/test_pending.py``
       (``test_row_leaving_a_ring_pad_out_of_a_triad_corner_fails_naming_it``).
   * - 16
     - Inversion decided at one reference point: IOPadIn's input rise at
       0.12 ns and 0.024 pF rises with temperature, so the report would say
       none, while at 3.5 ns it falls by 19.3 ps from 25 to 125 C.
     - medium
     - ``make scaling-report`` compares every table entry across the swept
       temperatures and reports the region of slew and load that falls; the
       release set's 5 C sweep runs at the grid's corner points and at the
       reference point, and the largest fall of each arc edge is simulated
       again at its two temperatures.
     - ``tests/test_scaling.py``
       (``test_an_inverting_region_is_found_where_it_lies``,
       ``test_a_sweep_run_agrees_with_its_tables_and_reports_its_series``), and
       doc/scaling.rst, whose slow_1p08V_2p25V section finds this fall
       (19.3 ps at 3.5 ns and 0.024 pF, 25 to 125 C).

Third round of the review
-------------------------

The third round of the review (Design review of the architecture, its third
table) keeps its own numbers. Findings 17 and 20 concern the input tables'
reach and are answered below. Finding 18 (the bond wire and package RC in the
SDF) belongs to the bond-wire issue, finding 19 (the second supply domain) to
the second-domain issue and finding 21 (the analog pad's rows) to the
analog-pad issue; none of those parts is built yet, and their rows stand on
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Out4mA into 10 pF drives IOPadIn at slow_1p08V_3p0V_125C with edges of 13
       to 14 ns, and the receiver trips in the edge's tails, so its delay with
       the pad's edge differs from a straight ramp of the same slew by about
       0.9 ns; signoff compares ramps with ramps and cannot see it.
     - high
     - Open. The input tables reach 19 ns (doc/reach.rst), so OpenSTA reads
       such an edge inside the grid, and the ring holds the loop-back at
       Out4mA's largest board load (``out4_heavy`` into ``receiver_heavy``,
       9.8 pF). Timed in the way of check-paths, it misses its 10 % on the
       rise, by -20.54, -17.10 and -15.09 % at fast, typ and slow
       (run of 2026-12-22, doc/paths.rst). The answer of the plan, every
       input characterised with the measured, normalised pad edge, is not
       built, so check-paths does not time that path yet and the row
       ``project:input:pad-edge-waveform`` of signoff/pending stands.
     - The run of doc/paths.rst, section The loop-back at the largest board
       load; not in CI.
   * - 20
     - The grid study judged load intervals along the slowest slew only, and a
       1 to 24 fF interval bends at fast slews: at slow_1p08V_3p0V_125C and
       0.9 ns a line from 1 to 24 fF misses IOPadIn's rise by 3.07 ps at
       12.5 fF.
     - medium
     - Each interval of one axis is judged at every index of the other, at the
       fractions 0.25, 0.5 and 0.75 and at given points (the review's 0.9 ns,
       12.5 fF among them), at the extreme corners of both I/O supply ranges.
     - ``tests/test_grid.py``
       (``test_midpoints_of_every_interval``), the grid study of 2026-12-22
       (doc/method.rst, Grid study) and ``make check-reach`` in CI on both
       CI sets (doc/reach.rst).
   * - 77
     - The pending row and doc/paths.rst named only 9.8 pF where the
       loop-back's rise misses; it also misses at 6 pF at every triad corner
       and at 4 pF at fast.
     - low
     - Both name those loads.
     - Documents only; no check.

Review of the three-state and input pads
----------------------------------------

The three-state and input pads changed the architecture: one instance per pad
with three transient groups, a behavioural pull and drive on the pad, merged
MOS fingers in the generated netlist, and a new step rule. A reviewer who had no
part in it was given the specification, the plan and a description of the
change, worked cases through it in ngspice and reported the faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - At ss, 1.08 V and 3.0 V, 125 C, Out16mA at 1 pF and 0.02 ns rises in
       2.286 ns with a 0.707 ns slew and settles at 2.750 ns, past its window's
       end at 3.775 ns less two slews; every output and enable edge of that pass
       failed the window check, because the path allowance and the expected
       transition fitted typical only.
     - high
     - Path allowances and expected transitions are scaled per process, by 2 at
       ss, and the disable path allowance is 3 ns, since c2p_en to the driver
       turning off takes about 2.4 ns on InOut30mA at typical.
     - ``tests/test_decks.py``
       (``test_slow_corner_windows_cover_its_slower_paths``), and a run of all
       six pads at ss, 125 C at the four extreme index pairs
       (doc/three_state.rst), where the smallest margin was 1.48 ns.
   * - 12
     - The disable tables are 2 to 9 times the kit's, because a pull weak enough
       to sag the driven level by less than 2 % puts the pull's RC time into the
       delay (TriOut16mA, 10 kOhm, 10 pF: about 12.5 ns against 1.36 ns), and a
       median pooled over all tables of a corner does not show it.
     - high
     - At first no change, and ``make check-kit`` printed each class's median.
       Then the definition changed to the driver turning off against a held pad
       (doc/disable.rst), which puts the disable delays 11 and 17 % under the
       kit's, as our output and enable delays are.
     - ``make check-kit`` output in CI, doc/kit_comparison.rst.
   * - 13
     - The p2c load of one pass's core transient stayed on InOut30mA through the
       next pass's pad-side transients, adding 0.023 pF times 1.2 V of charge to
       its vdd energy and making neighbouring entries differ by 74 %.
     - medium
     - The pad and disable groups set the p2c load back to 1 fF.
     - ``tests/test_decks.py`` (``test_p2c_load_is_reset_for_the_pad_side_arcs``).

The reviewer found no fault in the enable hold, the input drive, the merged
fingers (merged and unmerged Out16mA at ss, 125 C agreed to seven digits) or the
leakage operating points.

Cases from a second review of the plan
--------------------------------------

A second reading of the plan and the specification, with nothing simulated,
raised three cases. Each was checked against the project as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Only the ``ci`` set has a signoff configuration, so the ``kit`` and
       ``release`` sets, with pads and supplies that the ``ci`` set lacks,
       would ship without a signoff run.
     - high
     - The kit set is built (doc/kit_corners.rst): ``make signoff-config``
       writes ``signoff/ilpadcorner-kit.toml`` from ``corners/kit.toml``, and
       ``make signoff-kit`` builds the set, runs our own checks on it and
       ``signoff run`` on it whole. The release set is not built yet, and its
       pending row says that its release target runs every own check and
       publishes nothing on any failure.
     - ``tests/test_signoff_config.py``
       (``test_committed_kit_configuration_is_the_generated_one``), ``make
       signoff-kit`` (doc/kit_corners.rst), ``signoff/pending``
       (``project:corner-set:release``).
   * - 15
     - Every transient solves every pad instance of the session, so a session's
       time grows with the number of pads, not with the points it measures.
     - high
     - One circuit per pad, and one more for the held disable edges, loaded
       once and chosen with ``setcirc`` (doc/method.rst). In ``make bench`` of
       2026-12-20 the session of the six pads at typ_1p2V_3p3V_25C took 954 s
       before and 519 s after, each on one core.
     - ``tests/test_decks.py``
       (``test_each_transient_solves_only_the_pad_it_measures``), ``make bench``
       (doc/performance.rst).
   * - 16
     - The plan's grid study tests slew intervals at the largest load only,
       where an error in picoseconds is the smallest share of the delay, and
       never tests the two intervals that an added midpoint makes.
     - medium
     - The study tests every slew midpoint at every load and every load
       midpoint at every slew, at the kit set's fastest and slowest corners,
       and runs again on the rebuilt libraries, new intervals included, until
       a pass adds nothing (doc/method.rst).
     - ``tests/test_grid.py`` (``test_midpoints_of_every_interval``,
       ``test_corners_add_their_points_together_and_keep_their_own_worst``),
       ``make grid-study`` (doc/method.rst).

Review of the held disable and the per-pad circuits
---------------------------------------------------

The disable arcs measured against a held pad and the sessions with one circuit
per pad changed the architecture. A reviewer who had no part in them was given
the specification, the plan and doc/, ran the library at typical, the disable
edges at ss, 1.08 V and 3.0 V, 125 C and at ff, 1.32 V and 3.6 V, -40 C, and a
whole session of In and InOut30mA at the slow corner, and reported the faults
below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The committed sample was written by a build at 50 steps per transition
       while the code took 100, so signoff's ``rebuilt`` check failed on 14
       energy entries against a fresh build, and CI with it.
     - high
     - The sample was written again from the build of the final step rule.
     - signoff's ``rebuilt`` item in CI.
   * - 18
     - The step study judged delay and slew only. From 50 to 100 steps per
       transition the vdd energy of Out4mA's falling output at 0.64 ns and
       10 pF moved from 0.0671 to 0.0626 pJ, and a vdd entry near zero by a
       factor of 4.8.
     - medium
     - Not fixed here. The energies are small beside the iovdd ones, which
       moved by up to 0.53 %, and no energy bound of our own exists yet; the
       case stands in the pending row of the power check, which is to show
       energy convergence against its bound.
     - ``signoff/pending`` (``project:check:power``).
   * - 19
     - The grid study adds slews per arc class, but the output, enable and
       disable arcs of a pad share their transients and their slews. A slew
       added to the enable arc alone made the deck generator index past the
       output grid.
     - medium
     - The study gives a point that one of these arcs needs to all three, and
       the deck generator fails by name where the enable and output grids
       differ.
     - ``tests/test_grid.py``
       (``test_a_point_one_pad_side_arc_needs_joins_them_all``),
       ``tests/test_decks.py``
       (``test_enable_grid_unlike_the_output_grid_fails_by_name``).
   * - 20
     - The pooled median of ``make check-kit`` includes the disable transition
       tables, where both sides follow a convention: ours copy the enable
       transition, the kit's its own disable delay. They are 168 of 1848
       entries with class medians of 43 and 59 %.
     - low
     - No change. Leaving them out would lower the gated median, so the gate
       keeps them, and doc/kit_comparison.rst names the two conventions.
     - ``make check-kit`` output in CI.
   * - 21
     - Documents still described the pull and the factor of 50 (rows 10 and
       12 of this table, doc/kit_comparison.rst, doc/three_state.rst,
       doc/method.rst).
     - low
     - Updated with the change.
     - This table and the documents named.

The reviewer found sound: the temperature and options of each circuit after
``setcirc`` (every analysis of the ss and ff logs ran at its corner's
temperature with KLU), ``save`` and ``alter`` acting on the chosen circuit, the
sign of the holding current before each disable edge at both corners, its fall
to a tenth within the window (at the latest 4.06 ns into a 13.1 ns window), the
0.5 ns step rule of the disable edges (a step ten times finer moved no delay by
more than 0.033 %), OpenSTA and the project's readers on the tables over slew
alone, and the transition convention (the disable arcs' slews equal the enable
arcs' within 1e-5 ns).

Review of the kit corners
-------------------------

The kit set, the per-corner headers, the grid study in passes at two corners
and the slow corner in CI's set changed the plan's corner sets and grid study.
A reviewer who had no part in them was given the specification, the plan and
the change, ran the tests, CI's steps after the tests on two cores and the
grid-study loop with a stub in place of the study, and reported the faults
below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - CI's set gained slow_1p08V_3p0V_125C, but no sample of it was
       committed, so ``make test`` failed on the generated configuration and
       signoff's configuration still judged the typical corner alone.
     - high
     - The sample of the slow corner is committed, and the configuration is
       generated again with both corners.
     - ``tests/test_signoff_config.py``
       (``test_committed_configuration_is_the_generated_one``), signoff's
       ``rebuilt`` items in CI.
   * - 23
     - With the grids of the study at typical alone, ``make
       check-bidirectional`` failed at the slow corner: InOut30mA's input
       rise delay at 1.5348 ns and 0.0603 pF read -42.5 ps from the table and
       -36.4 ps from ngspice, 304 % of the 2 ps allowed.
     - high
     - The grid study at the two extreme corners added the input slews 1.8
       and 1.5 ns, and its grids land with the corner.
     - ``make check-bidirectional`` at both corners in CI.
   * - 24
     - ``make signoff-kit`` ran check-kit and signoff but none of the checks
       that stand in for what signoff does not simulate, so the disable
       delays and InOut30mA's enable and input arcs went unchecked at four
       corners.
     - medium
     - The target runs check-disable, check-bidirectional, check-three-state
       and check-tools on the kit set too.
     - ``make signoff-kit`` (doc/kit_corners.rst).
   * - 25
     - The hot corner and a low-supply corner are now in CI's set, but the two
       planted deck faults are still missing and their pending rows said the
       corners were not in the set.
     - medium
     - The rows are rewritten to say that the faults are not built, with
       their targets now in the set. The faults come with the temperature
       work.
     - ``signoff/pending`` (``project:fault:hot-corner-temperature``,
       ``project:fault:low-supply-vddio``).
   * - 26
     - The kit-set generator took a misspelt process (``Slow_``, ``ss_``) for
       a file that is not a corner, and read ``slow_1p080V_3p0V_125C`` as a
       corner named ``slow_1p08V_3p0V_125C``, a file that does not exist, so
       check-kit would have skipped it.
     - low
     - Only the dummy library may be other than a corner, and a corner name
       must read back to itself.
     - ``tests/test_kitset.py``
       (``test_a_garbled_file_of_a_process_fails``).
   * - 27
     - The logic step of the three-state pads came from the typical sample,
       but their pad capacitance is larger at the slow corner (0.1682 and
       0.2477 pF), which needs 29 and 43 ns for eight time constants.
     - low
     - The step comes from the largest pad capacitance of the committed
       samples.
     - ``tests/test_signoff_config.py``
       (``test_committed_configuration_is_the_generated_one``).
   * - 28
     - The README cited doc/kit_corners.rst, which did not exist yet, and
       doc/ci_time.rst described the set of one corner.
     - low
     - Both are written with the runs of this change.
     - doc/kit_corners.rst, doc/ci_time.rst.

The reviewer found sound: the exit codes of the grid-study loop (a stub
returning 3, 3, 0 ended the loop with 0, and four passes that all added points
ended it with 1), the rebuild of both corners before each pass, the choice of
each supply corner's header, the corner entries of the kit configuration
(process, vdd, temperature, resistor and capacitor sections and ``vddio``), and
CI's time on two cores (characterisation 534 s with ``-j2``, our own checks
158 s, signoff 71 s, tests 91 s).

Review of the temperature sweeps and the new corners
----------------------------------------------------

Held-out temperatures, CI's second set at a low I/O supply with its own signoff
configuration, the deck faults rebuilt by a narrowed session, the window factor of
low I/O supplies and the release set changed the plan. A reviewer who had no part
in them was given the specification, the plan and the change. It ran the project's
own checks and leakage, window and grid cases in ngspice at one pad and a few
points each, and reported the faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Held-out leakage through -40, 25 and 125 C missed direct runs at 55 C by
       2 to 47 % (InOut30mA ``c2p_en&!c2p`` on vdd 377.1 against 447.7 pW), far
       past check-power's first leakage bound of 1 pW, which only reflected the
       printed digits at swept corners.
     - high
     - The low-I/O set sweeps -40, 25, 85 and 125 C, so 55 C comes from 25, 85
       and 125 C as in the release set. The leakage bound is set by what the
       decks resolve, the 97 to 131 pW that ngspice's gmin adds to each state
       (doc/power.rst). No operating point is run at a held-out temperature.
     - ``make check-power`` on both CI sets in ``.ci/run``, and the release run
       (doc/release.rst).
   * - 30
     - The input rise delay of IOPadIn at ss, 1.08 V and 2.25 V missed between
       points in the last slew interval: -5.2 against -2.4 ps at -40 C and 2.95
       ns, and 2.41 times the bound at 125 C. The grids had been studied at 3.0
       and 3.6 V only.
     - high
     - The grid study ran at the 2.25 V corners (``corners/grid_input.toml``)
       and added the input slew 2.95 ns to every pad with the same receiver.
     - signoff's arcs on ``signoff/ilpadcorner-lowio.toml`` in CI, the grid
       study in doc/method.rst.
   * - 31
     - The typical 3.3 V supplies at 85 and 125 C overran their output
       windows (Out30mA at 125 C needed 113 % of its window, InOut30mA and
       TriOut30mA 117 %), so the release's libraries could not be written.
     - high
     - Typical and fast windows and steps grow by 0.4 % a degree above 25 C. Decks at 25
       C and below, and every slow deck, are unchanged.
     - ``tests/test_decks.py``
       (``test_hot_typical_and_fast_corners_and_low_io_supplies_get_longer_windows``),
       the release's sessions.
   * - 32
     - ``release.py`` compared the whole last line of signoff with ``SIGNOFF
       PASS``, but signoff prints the name and a summary after it, so no
       release could ever be written. signoff's exit status was ignored.
     - medium
     - The verdict is the line's second word, and a pass with a failing exit
       status is refused.
     - ``tests/test_release.py`` (``test_the_verdict_is_the_last_line``, with
       signoff's own lines).
   * - 33
     - The release refuses any pending row, and the list holds the next
       release's rows and ``tool:`` rows for good, so no release can be cut.
     - medium
     - None. The rule that no release is cut while the list holds a row is the
       project's, so ``make release`` stops and names the rows.
     - doc/release.rst.
   * - 34
     - The low-I/O factor also coarsens the largest step, the input group's
       included, whose ``p2c`` edge is in the core domain. IOPadIn at ss, 2.25
       V, 125 C read an input fall slew of 512.3 ps against 509.2 ps at 400
       steps a transition, 12 % of the bound.
     - low
     - The input group's step keeps the process's factor alone, and only its
       window takes the low-I/O and hot factors. The pad-side groups keep both
       in their step, because their edges are slower by as much.
     - ``tests/test_decks.py``
       (``test_the_core_group_steps_by_the_process_alone``), the low-I/O set's
       signoff run in CI.
   * - 35
     - doc/power.rst put the temperature share of the energy bound at 0.02 pJ,
       where InOut30mA's output fall on iovdd at 2.5 ns and 10 pF missed by
       0.077 pJ at 55 C, and the release set's header named a make target that
       does not exist.
     - low
     - Both texts are corrected.
     - doc/power.rst, ``tests/test_kitset.py``.

The reviewer found sound: the interpolation nodes and weights at 55 C, the
quadratic's error over temperature (11 % of the bound on IOPadIn's 60 points and
3 % on InOut30mA's), that no leakage node of the release set is zero or negative,
that a narrowed session's decks equal the full session's for the same pad and
temperature and reproduce its values, that both deck faults move 60 of 60 entries
of IOPadIn's tables past the bound, that a fault's rebuild in signoff's copy finds
the copy's code and cells, that decks at 3.0 V and above are unchanged apart from
the progress lines, and the windows at the 2.5 V corners at 125 C (94 % at most).

Review of the Verilog views and the package layout
--------------------------------------------------

The Verilog models with their triads, slot map and reference points, the prop-ramp
fit with the measured output capacitance, check-views, check-playback, the two view
faults and the package's arrangement by data flow changed the plan. A reviewer who
had no part in them was given the specification, the plan and the change. It ran
signoff's liberty, logic and faults checks, check-views on edited copies of the
models, the fit's ramp comparison with a swapped drive state, and the Makefile's
dependencies in a copy of the build, and reported the faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - With the Verilog key, signoff's logic check judged the models too, and
       nine new items failed with no pending row: the disabled pad under
       signoff's weak pull (``verilog/pad``), and ``p2c`` of InOut30mA, where
       the transistors gave 1.200 and 1.196 V and ``assign p2c = pad`` gave z.
     - high
     - The function is written with gate primitives, so a floating pad reaches
       ``p2c`` as x, which signoff does not compare. The two tool rows of the
       weak pull cover the Verilog items as well.
     - ``tests/test_verilog.py`` (``test_a_floating_pad_gives_p2c_as_x``) and
       the signoff run in CI.
   * - 37
     - check-views passed a model from which ``OutCap$pad`` and the ramps of
       c2p and c2p_en had been deleted, because it walked the written
       specparams only.
     - medium
     - Each Liberty arc other than a disable arc needs its ``OutCap``,
       ``R_Ramp`` and ``F_Ramp``, and a missing one is a miss.
     - ``tests/test_check_views.py``
       (``test_a_missing_fitted_specparam_fails``).
   * - 38
     - The release set has no ``[views]`` section, so ``make release`` writes
       no Verilog models, and the pending row of the Verilog view had gone.
     - medium
     - A pending row names the release's missing models.
     - ``signoff/pending`` (``project:view:verilog-release``).
   * - 39
     - The CI time with a third corner, the fits, the views' checks and the
       view faults was not measured, and doc/views.rst lacked the worst
       playback error.
     - medium
     - Both are measured and written down.
     - doc/ci_time.rst, doc/views.rst.
   * - 40
     - The fit's own files sat in the core, so ``PACKAGE`` made a change to
       ``outcap.py`` rebuild every library of every set.
     - low
     - ``PACKAGE`` lists the modules that the session, liberty and merge
       commands load, and nothing else.
     - ``tests/test_makefile.py``.
   * - 41
     - The fit's ramp comparison set the driver's state through the same
       function as the AC runs, so swapping the rise and fall states in it
       moved both and the two still agreed (-1.67 %).
     - low
     - The ramp deck sets the pulling driver itself.
     - ``tests/test_outcap.py``
       (``test_the_ramps_set_the_pulling_driver_apart_from_the_ac_states``).
   * - 42
     - The layout test gave an import of a layer package itself (``from .
       import checks`` in the core) the core's layer, so it passed.
     - low
     - A name's layer is that of its first part.
     - ``tests/test_layout.py`` (``test_an_import_of_a_layer_itself_is_seen``).
   * - 43
     - A reference slew between grid points passed the corner set, the writer
       and check-views, and only the fit refused it, after the libraries were
       built.
     - low
     - None in the code: the fit's message names the slew. The corner set and
       doc/views.rst say that the slew must be a slew index of every pad.
     - ``tests/test_fit.py`` (``test_the_reference_slew_must_be_an_index``).
   * - 44
     - The fitter had no test of scattered points with a known answer.
     - low
     - Added for the plain and the bounded fit.
     - ``tests/test_fit.py``
       (``test_scattered_points_give_the_least_squares_line``,
       ``test_noisy_points_come_back_near_their_line``).

The reviewer found sound: both view faults as signoff plants them (2 of 2
caught, the clean copy passing), the triad order and positions in check-views and
its independence from the writers, the turn-off positions in the deck, the
writer, check-views and playback alike, the reference points (the input rise at
0.24 ns positive at all three corners), check-playback (43 s on two cores, worst
23 % of the allowed error), the fit report and its driver-off comparison, the
rebuilds after a change to the writer, the fit or the corner set, and the kit and
release sets, on which the view targets fail with a plain message.

Review of the pad ring, its SDF and the timed paths
---------------------------------------------------

The pad ring, the SDF writer, the SDF part of check-views and check-tools,
check-paths and the ring rule of check-pending changed the plan. A reviewer who had
no part in them was given the specification, the plan and the change. It ran the new
tests, the writer, check-views, check-tools and check-paths on copies, OpenSTA with
and without the SDF and with planted writer faults, variants of the ring, and direct
ngspice runs of the input arc below its grid, and reported the faults below. Rows 45
and 46 were found while the change was built, before the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - ``report_dcalc`` prints the bidirectional pad's receiver arc twice, at the
       board port's slew and at the pad's own output slew, and the writer kept the
       second: 0.7870 ns for the typical fall where OpenSTA wrote 0.359434 ns.
     - high
     - The writer keeps the first block, the one that OpenSTA times, and the ring
       gives ``pad_bidir`` an input transition of 0.5 ns.
     - check-views' second method on the real build, and
       ``tests/test_check_views_sdf.py``
       (``test_a_receiver_point_at_the_pads_own_driver_fails_the_second_method``),
       ``tests/test_sdf.py``
       (``test_the_receiver_of_a_bidirectional_pad_is_read_at_the_boards_driver``).
   * - 46
     - The ring's clock is ideal, so OpenSTA timed the launching flops at a clock
       slew of 0 while the path decks ramp the clock over 0.1 ns. The loop-back
       read -8.4 % at typ, and its rise with the SDF at min -9.2 %.
     - high
     - ``ring.sdc`` sets the clock transition to the port's, and the ring reader
       refuses a ring where the two differ.
     - ``make check-paths`` of 2026-12-21 (worst -6.55 %), ``tests/test_ring.py``
       (``test_a_garbled_ring_fails``).
   * - 47
     - Every flop's ``RESET_B`` to ``Q`` IOPATH was written as zero, because
       OpenSTA leaves preset and clear arcs out of its timing by default and its
       ``write_sdf`` writes them as zero (``report_dcalc`` gives 0.2696 ns at
       typ). check-views passed, since its second method is the same
       ``write_sdf``.
     - high
     - Every Tcl of the ring sets ``sta_preset_clear_arcs_enabled``, and the
       writer fails on an IOPATH that is zero at every corner.
     - ``tests/test_sdf.py``
       (``test_an_arc_that_opensta_writes_as_zero_at_every_corner_fails``), and
       the committed sample (0.1851:0.2637:0.3891 ns on the launching flops).
   * - 48
     - The input arcs are read below their first load index at every p2c load of
       the ring (1.5 to 2.7 fF against 0.024 pF). At 2.4 fF the table reads
       IOPadIn's input rise 7.45 to 11.27 ps above direct runs at typ and slow,
       past the bound of 5 % or 2 ps, and the reviewer's run found InOut30mA's
       rise at slow 8.5 ps off at 1.7 fF. The falls stay within 5 %.
     - medium
     - Not fixed: the grids take added points only between the kit's. The miss
       stands on signoff/pending (``project:grid:receiver-load``) with its
       figures, the writer notes every value that it reads outside its grid,
       and doc/sdf.rst gives the table.
     - ``make study-receiver-load`` (doc/sdf.rst), and ``make check-paths``,
       whose loop-back passes through the receiver.
   * - 49
     - A second ring naming the same corner set was not checked: the two shared
       ``build/sdf/points.json``, check-tools read the second ring with the
       first ring's SDF and passed, and check-views read only one.
     - medium
     - A set holds one ring, and make stops when two name it. check-tools reads
       the SDF named by the ring's top and fails when its DESIGN is another.
     - ``tests/test_ring.py`` (``test_a_second_ring_of_one_set_fails``),
       ``tests/test_check_tools.py``
       (``test_read_sdf_of_another_design_fails``).
   * - 50
     - make's variables parsed ``ring.v`` and ``ring.sdc``, so one line of the
       constraints that the reader could not take stopped every target, ``make
       test`` included.
     - medium
     - make's variables read only the ring file's top, design and constraints.
     - ``tests/test_ring.py``
       (``test_make_variables_do_not_read_the_netlist_or_constraints``).
   * - 51
     - A precharged path timed on a fall was launched at the second clock edge,
       where the enable falls and the pad does not move.
     - low
     - A precharged path has the one edge away from its precharge, launched by
       the first clock edge, and the ring reader refuses any other.
     - ``tests/test_check_paths.py``
       (``test_a_pad_precharged_to_iovdd_falls_at_the_first_clock_edge``),
       ``tests/test_ring.py``.
   * - 52
     - The standard-cell helpers in the kit reader and the check-pending options
       are in session modules, so the change rebuilt every library, and the SDF
       did not depend on the lookup it uses.
     - low
     - The standard-cell helpers moved to the ring reader. The SDF depends on
       every module that its writer imports. The check-pending options stay in
       the command module, which rebuilt the libraries once.
     - ``tests/test_makefile.py``
       (``test_the_sdf_depends_on_every_module_that_writes_it``).
   * - 53
     - No time limit on an ngspice or OpenSTA run of the new checks, so a run
       that hangs holds CI until the runner's own limit.
     - low
     - Not changed: the project limits runs by count, not by seconds, as every
       other check does, and CI's 60 minutes bound the whole.
     - None.
   * - 54
     - signoff's entry for the turn-off fault says only the Verilog message, so
       it proved the Verilog side alone.
     - low
     - Each view fault has a second entry whose message names ``ring.sdf``.
     - signoff's faults check (4 of 4 caught on 2026-12-21).
   * - 55
     - check-pending's ring rule guards a merge that does not read the pending
       list yet, and a library without IOPadIn passed it.
     - low
     - The merge rule stands on signoff/pending
       (``project:view:left-out-merge``). Meanwhile a pad missing from a
       library stops the SDF writer and check-paths on OpenSTA's warning, which
       names the pad.
     - ``tests/test_check_views_sdf.py``
       (``test_a_cell_missing_from_our_library_fails_in_opensta``).
   * - 56
     - check-paths took the first triad corner as fast and the last as slow
       without checking, so a set listed slow first would fail with large
       errors instead of a reason.
     - low
     - check-paths refuses a triad set that does not run from ff to ss.
     - ``tests/test_check_paths.py``
       (``test_a_triad_set_that_does_not_run_from_fast_to_slow_fails``).

The reviewer found sound: the six-value form as OpenSTA reads it (0Z, Z1, 1Z and Z0
from positions 3 to 6, min paths on the triad's min and max paths on its max), the
COND on the bidirectional receiver, the slew conversion and the pad pin capacitance
in the loads, the pad values against OpenSTA's own ``write_sdf`` at the three
corners, check-views catching a slew scaled by 0.75, a load 0.1 pF short, an
inverted COND and the triad swap, check-paths failing all 18 SDF rows under the
swap, and the path decks against what OpenSTA times (clock ramp, thresholds,
board loads, precharge and the settle checks).

Review of the leakage grid, the leakage gmin and the left-out merge
--------------------------------------------------------------------

The leakage states at a gmin of 1e-15 on a temperature grid of their own, the new
input and energy points of the grid study, the merge that leaves out the pads
that the pending list names, and check-gmin changed the plan. A reviewer who had
no part in them was given the specification, the plan and commit 6194729. It ran
the unit tests of the change and the merge, check-tools and the signoff
configuration writer on copies, with pending lists of its own, and reported the
faults below. It ran no make, no signoff and no session.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 57
     - The committed samples still held the figures of the gmin of 1e-12 (IOPadIn
       ``!pad`` on iovdd, 98.01 pW) and the old input grid, so ``make test`` and
       signoff's ``[[rebuilt]]`` would fail.
     - high
     - Both CI sets were built again with the new decks, and their Liberty
       samples, the Verilog models and the ring's SDF written from that build.
     - ``tests/test_check_power.py``
       (``test_direct_run_at_a_grid_point_gives_the_library_entry``) and signoff's
       ``[[rebuilt]]`` in CI.
   * - 58
     - The merge copied the pending row's key into a Liberty comment, and a key
       with a glob beside a slash (``*/typ_1p2V_3p3V_25C/present``) ended the
       comment early, so neither liberty-parser nor OpenSTA read the library.
     - high
     - The comment names the pad and no key.
     - ``tests/test_leftout.py``
       (``test_a_row_with_a_glob_beside_a_slash_leaves_a_library_that_parses``).
   * - 59
     - Readers of the written library assumed every pad of the set: check-tools
       mapped a left-out pad in Yosys, the signoff configuration writer read a
       left-out three-state pad's capacitance from it, and a row that leaves a
       whole corner out wrote a library with no cell.
     - medium
     - check-tools maps the pads that the library holds, the configuration
       writer reads the built ``all/`` library (or the samples that hold the
       pad), the grid study reads ``all/``, and a whole-corner row stops the merge
       with a message that asks for a row per pad.
     - ``tests/test_leftout.py``
       (``test_readers_of_the_written_library_see_which_pads_it_holds``,
       ``test_patterns_and_a_whole_corner``).
   * - 60
     - A held-out temperature that fell on a node of the leakage grid stopped the
       corner set from loading (a sweep of -40, 25 and 125 C with 85 C held out).
     - medium
     - Such a gap is split into one part more until no node falls on a held-out
       temperature; the interpolation still refuses a temperature that is a node.
     - ``tests/test_temperature.py``
       (``test_a_held_out_temperature_is_kept_off_the_leakage_grid``,
       ``test_a_held_out_temperature_on_the_leakage_grid_fails``).
   * - 61
     - The release's list of rows that can go gave no answer whenever a check
       failed, because make's own error line ends the log, and it matched neither
       check-three-state's nor check-kit's form of a failing pad, so such a pad
       would have been reported as passing.
     - medium
     - make's lines are set aside, and a FAIL line counts against a pad when it
       names the pad and its corner as whole words, the corner and no pad, or the
       pad and no corner.
     - ``tests/test_leftout.py`` (one case per check's form, longer pad names,
       125C against 25C, and a log that ends in make's error).
   * - 62
     - The release rows of 2026-12-20 were taken off the pending list before the
       release run that judges them.
     - medium
     - They were taken off before ``make release`` started on 2026-12-21, so that
       the run builds and checks every pad of the new method; its results decide
       which rows stand again (doc/release.rst). That run's own checks passed at
       all 45 corners, and the four points that had missed passed in direct runs
       (``python -m ilpadcorner.studies.points``), so no row stands again.
     - the release run of 2026-12-21
   * - 63
     - signoff's own leakage runs set no gmin, so its comparison within a factor
       of 1.35 may read figures that now lack the gmin share.
     - medium
     - Measured, and nothing changed: signoff also runs each state at 1e-15 and
       passed every leakage item of both CI sets (IOPadIn ``!pad`` at
       slow_1p08V_2p25V_m40C, 8.772 pW against 8.772 pW at 1e-15 and 54.29 pW at
       its own gmin, doc/power.rst).
     - ``signoff run`` of both sets of 2026-12-21, and in CI
   * - 64
     - The low-I/O set's core transients rose from 528 to 832 and its leakage
       points from 32 to 80, and CI had 6.5 minutes to spare on its slowest run.
     - low
     - CI was timed again on a clean clone (doc/ci_time.rst).
     - the CI run of the closing note
   * - 65
     - The merge left an unchanged library untouched, so once the pending list
       was newer, every make call merged every corner again, 40 a call on the
       release set.
     - low
     - make follows a left-out list per set (``build/leftout/SET.txt``), which is
       rewritten only when what it leaves out changes, and the merge touches an
       unchanged library.
     - ``tests/test_leftout.py``
       (``test_the_left_out_list_changes_only_with_what_it_leaves_out``) and a
       second ``make libraries`` that merged nothing.
   * - 66
     - A set may hold out a temperature where the 20 C leakage grid is known to
       miss, such as 120 C (208 pW on the study's figures).
     - low
     - Not changed: no set holds out such a temperature, and check-power judges
       every held-out corner against direct runs.
     - ``make check-power`` on every set that holds a temperature out.

The reviewer found sound: the gmin set after each ``setcirc`` and set back
before the transients, the release grid (-23.75, -7.5, 8.75, 45, 65 and 105 C)
and the nodes of 55 C (25, 45, 65 and 85 C), the empty grid of a narrowed session
(rebuild, check-gmin and the direct runs), the four fault patches, the
whole-word matching of In against InOut and of 25C against 125C, and check-pending
keeping the ring's pads in the triad corners. The gmin share left in the energies
is about 3e-5 pJ.

Review of the per-pass cache
----------------------------

The cache that keys each pass by its own text, and the session that simulates
only the passes it lacks, changed the plan's caching. A reviewer who had no part
in it was given the specification, the plan and the change, ran passes of
IOPadInOut30mA and IOPadTriOut16mA alone and after the passes before them through
``run_plan``, computed the keys of a narrowed rebuild without simulating, and
reported the faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 67
     - A pass is cached under its own text, but ngspice keeps each circuit's
       temperature, gmin and altered sources from one pass to the next. With
       the hot-corner fault planted, IOPadIn's 125 C passes at tt, 1.2 V and
       3.3 V kept their keys yet read a vdd leakage of 268.3 pA alone and
       250.7 pA after the 25 C passes, and an input rise of 74.12 against
       73.83 ps. Nothing checked that every pass sets what it reads.
     - medium
     - Every pass sets its temperature and its group's trtol, every leakage pass
       sets gmin and sets it back, and every point alters every source and load
       that its circuit's points alter anywhere. A deck test checks this on all
       six pads, and an ngspice test runs each pass of IOPadInOut30mA at -40 and
       125 C alone and requires the figures of the whole session.
     - ``tests/test_decks.py``
       (``test_every_pass_sets_all_that_its_figures_read``) and
       ``tests/test_session_cache.py``
       (``test_each_pass_of_a_bidirectional_pad_at_two_temperatures_runs_alone_alike``)
   * - 68
     - A session that fails part way caches nothing, so the passes that had
       finished are simulated again on the next attempt.
     - low
     - The passes of a failed run that ended whole go into the cache before the
       error is raised, so the next run simulates only the others. Nothing is
       kept from a log with a failed operating point, because its warning can
       land outside the point that caused it.
     - ``tests/test_session_cache.py``
       (``test_a_failed_run_keeps_the_passes_that_ended_whole``)
   * - 69
     - Instance and point names count the pad's place in the set and the
       temperature's place in the sweep, so a narrowed rebuild of IOPadIn at
       125 C in the low-I/O set found none of its 2 passes in the full
       session's keys, and InOut30mA none of its 4. Putting a pad first in a
       set misses every pass after it in the same way.
     - low
     - Not changed. The figures stay right and only time is lost; a planted
       deck fault's rebuild changes its own passes anyway.
     - (none)
   * - 70
     - The hot-corner patch said that the corner runs at ngspice's nominal
       temperature, which holds only in its narrowed rebuild. In a whole
       session the 125 C passes keep the temperature their circuit was last
       set to.
     - low
     - The patch's comments say so.
     - ``tests/test_signoff_config.py``
       (``test_every_fault_patch_says_it_is_a_deliberate_test_bug_and_applies``)
   * - 71
     - The plan keys one entry by the whole deck text, and the pass key is
       sound only where every pass sets what it reads.
     - low
     - doc/method.rst states the pass key and the rule of finding 67.
     - finding 67's tests

The reviewer found sound: in the product's passes, ``alter``, the p2c load,
``option temp``, ``option gmin`` and ``save`` after each ``setcirc`` (137 figures
of IOPadInOut30mA at 25, -40 and 125 C and IOPadTriOut16mA at 125 C equal to the
seven printed digits alone and after the passes before them), the key's contents
(the netlist digest is taken from the text written into the run folder, and the
kit version hashes every model, OSDI and ``.spiceinit`` file), two jobs writing
one key (a temporary name and a rename), old whole-session entries (their keys
never equal a pass key) and both deck fault patches (their passes get new keys).

Review of the scaling report and the Liberty round trip
-------------------------------------------------------

The temperature sweep added passes to the release set's sessions, and the scaling
report and the round trip are new checks. A reviewer who had no part in them was
given the specification, the plan and the change, ran the report on the nine
release records and the round trip on both CI sets, ran single points of our
deck at other step limits, and reported the faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 72
     - The second simulation of a table fall ran the table's own transient again
       (TriOut4mA's disable fall at slow_1p08V_3p0V, 2.5 ns: 2154.311 and
       2139.487 ps at 85 and 125 C, both to the last digit), so it could not
       disagree with the tables.
     - medium
     - The second simulation runs with a step limit half the table's. The
       reviewer's runs of IOPadIn's input rise at 2.675 ns and 0.024 pF at the
       step rule, twice and four times as fine kept its 0.98 ps fall.
     - ``make scaling-report`` (doc/scaling.rst, Second simulation).
   * - 73
     - The sweep's turn of slope came from differences far below the noise: on a
       flat top at 0.54 ns with 20 fs wiggles the peak moved from 90 to 80 C,
       and "rising again" rested on 1 fs.
     - medium
     - A peak or trough is the run of temperatures within the noise of the
       largest fall's ends, and a rise after the trough counts only past the
       noise.
     - ``tests/test_scaling.py``
       (``test_a_flat_top_with_wiggles_below_the_noise_turns_over_its_whole_plateau``,
       ``test_a_rise_past_the_noise_after_the_trough_is_reported``).
   * - 74
     - The region of a table fall was printed as a bounding box: IOPadIn's
       input rise at slow_1p08V_3p0V named 2.675 to 3.5 ns and 0.024 to
       0.24 pF, 32 entries, of which 17 fall.
     - low
     - Each slew is printed with its falling loads, and each pair of
       temperatures with its number of entries.
     - doc/scaling.rst.
   * - 75
     - The noise threshold cited the step study's 0.1 %, which is the tolerance
       study's criterion; the step study halved until 0.2 %.
     - low
     - The threshold is argued from the step study's measured move at the
       next halving (0.080 %), so two figures can differ by about 0.16 %.
     - doc/scaling.rst.
   * - 76
     - Two second simulations at one corner and pad shared a run folder, so the
       input fall's run overwrote the input rise's log.
     - low
     - Each arc edge runs under a folder of its own.
     - ``build/scaling-confirm/ARC_EDGE/``.

The reviewer found sound: negative delays, falls between temperatures that are
not neighbours, ties and disable tables over slew alone in the finder; every
sweep corner point at a swept temperature has the transient lines of its table
point (256 at slow_1p08V_3p0V); table passes keep their keys and come first; no
library, check or interpolation reads a sweep point, so 55 C stays held out; and
the round trip caught swapped rise and fall tables, a wrong index order, a table
under the wrong timing group and a swapped pin capacitance, each planted in the
writer. The round trip shares ``pad_data``, the writer's maps of ``timing_type``
and ``timing_sense``, ``number()`` and the templates with the writer, so a fault
in those passes it; ``tests/test_liberty.py`` covers the disable sense and the
written precision.
