Session speed
=============

This file is written by ``make bench`` (``python -m ilpadcorner.studies.bench``); do not edit.

The run of 2026-12-22 timed the session of ``corners/bench.toml`` at typ_1p2V_3p3V,
6 pads and 104 load and slew index pairs, on 8 cores in one
job, 2 runs at a time, each ngspice on one thread, every session from an empty cache.
A session's time runs from the start of its command to its end; (d) adds up its processes.
The session before, (b), ran the code of commit e99805c with today's grid files, so both sides
simulate the same points.

.. list-table::
   :header-rows: 1

   * - Way
     - Seconds per session
     - Note
   * - (b) the session before the per-pad circuits, every pad in one circuit
     - 1434
     - commit e99805c
   * - (c) the session today, one circuit per pad, a cache entry per pass
     - 694
     - options ``reltol=1e-4 klu``, steps pad 100, core 50, disable 50
   * - (d) the limit, each pad in a session of its own
     - 642
     - 6 sessions

The ratio (b)/(c) is 2.06, against a target of at least 2.5, and (c)/(d) is 1.08.

Re-runs after a grid change
---------------------------

Each pad's grid of one arc class gained one slew, the midpoint of its first interval,
and the session ran again on a copy of (c)'s cache. Only the passes of that pad whose
text changed ran; the others came from the cache.

.. list-table::
   :header-rows: 1

   * - Pad
     - Arc class changed
     - Passes simulated
     - Seconds
     - (c) over the re-run
   * - sg13g2_IOPadIn
     - input
     - 1 of 16
     - 28.9
     - 24.0
   * - sg13g2_IOPadOut4mA
     - output
     - 1 of 16
     - 19.6
     - 35.5
   * - sg13g2_IOPadOut16mA
     - output
     - 1 of 16
     - 25.6
     - 27.2
   * - sg13g2_IOPadOut30mA
     - output
     - 1 of 16
     - 36.9
     - 18.8
   * - sg13g2_IOPadTriOut16mA
     - output
     - 2 of 16
     - 111.2
     - 6.2
   * - sg13g2_IOPadInOut30mA
     - input
     - 1 of 16
     - 158.1
     - 4.4

The slowest re-run was 4.4 times faster than the cold session, against a target of at least 5.

The release
-----------

``make -j8 libraries`` of ``corners/release.toml`` from an empty cache took 10122 s
(168.7 minutes) on 8 cores, against a target of 60 minutes. It ran in the
same job after the sessions above. Its sessions' points took the seconds below, summed
over every session; each session's overhead (loading the models of each circuit and
writing the record) is not in them.

By part of a pass:

.. list-table::
   :header-rows: 1

   * - Part
     - Seconds
     - Share (%)
   * - pad edges (output, and enable on three-state pads)
     - 26050
     - 51.4
   * - input edges and pad capacitance
     - 22720
     - 44.8
   * - disable edges
     - 1888
     - 3.7
   * - operating points (leakage)
     - 67
     - 0.1

By temperature:

.. list-table::
   :header-rows: 1

   * - Temperature
     - Seconds
     - Share (%)
   * - 25 C
     - 12945
     - 25.5
   * - 125 C
     - 12867
     - 25.4
   * - -40 C
     - 12475
     - 24.6
   * - 85 C
     - 12396
     - 24.4
   * - 45 C
     - 8
     - 0.0
   * - -7.5 C
     - 8
     - 0.0
   * - 65 C
     - 7
     - 0.0
   * - -23.75 C
     - 7
     - 0.0
   * - 8.75 C
     - 6
     - 0.0
   * - 105 C
     - 6
     - 0.0

By supply corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Seconds
     - Share (%)
   * - typ_1p2V_2p5V
     - 6411
     - 12.6
   * - fast_1p32V_2p75V
     - 6210
     - 12.2
   * - typ_1p5V_3p3V
     - 5825
     - 11.5
   * - typ_1p2V_3p3V
     - 5808
     - 11.5
   * - fast_1p32V_3p6V
     - 5765
     - 11.4
   * - slow_1p08V_2p25V
     - 5729
     - 11.3
   * - fast_1p65V_3p6V
     - 5367
     - 10.6
   * - slow_1p08V_3p0V
     - 4889
     - 9.6
   * - slow_1p35V_3p0V
     - 4719
     - 9.3

By pad:

.. list-table::
   :header-rows: 1

   * - Pad
     - Seconds
     - Share (%)
   * - sg13g2_IOPadInOut30mA
     - 12548
     - 24.7
   * - sg13g2_IOPadInOut16mA
     - 11703
     - 23.1
   * - sg13g2_IOPadInOut4mA
     - 10573
     - 20.8
   * - sg13g2_IOPadTriOut30mA
     - 4804
     - 9.5
   * - sg13g2_IOPadTriOut16mA
     - 3967
     - 7.8
   * - sg13g2_IOPadTriOut4mA
     - 3112
     - 6.1
   * - sg13g2_IOPadIn
     - 1289
     - 2.5
   * - sg13g2_IOPadOut30mA
     - 1154
     - 2.3
   * - sg13g2_IOPadOut16mA
     - 840
     - 1.7
   * - sg13g2_IOPadOut4mA
     - 734
     - 1.4

Agreement
---------

Every figure of (c)'s library was compared with (b)'s. The largest difference of a delay or
slew is 0.097 %, against 0.1 %. Figures that differ by more than 0.1 %:
capacitance, internal_power, leakage. The core group's figures alone differ by up to: capacitance 0.043 %, delay 0.030 %, internal_power 1.243 %, transition 0.026 %.

The three_state_disable arcs, whose definition changed after the commit before, and the
c2p_en fall capacitance, which is taken on their edges, are not compared. An entry
close to zero (an energy of a supply that hardly takes part in an edge) can show a
large share from a small change, so energies are compared with the largest entry of
their table, and each row names its entry and both values. Leakage changed its gmin
after the commit before (doc/power.rst), so its rows compare two methods.

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest difference (%)
     - Where
     - Before
     - After
   * - capacitance
     - 0.337
     - sg13g2_IOPadOut4mA capacitance c2p fall_capacitance
     - 0.0403082
     - 0.0401723
   * - delay
     - 0.097
     - sg13g2_IOPadOut4mA combinational c2p>pad cell_rise (5, 5)
     - 5.80216
     - 5.79654
   * - internal_power
     - 1.483
     - sg13g2_IOPadOut4mA internal_power c2p>pad/vdd rise_power (3, 5)
     - -0.00727566
     - -0.00644241
   * - leakage
     - 99.900
     - sg13g2_IOPadIn leakage !pad iovdd
     - 98.01
     - 0.0980291
   * - transition
     - 0.064
     - sg13g2_IOPadInOut30mA three_state_enable c2p_en>pad fall_transition (3, 0)
     - 0.330197
     - 0.329987
