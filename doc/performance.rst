Session speed
=============

This file is written by ``make bench`` (``python -m ilpadcorner.studies.bench``); do not edit.

The run of 2026-12-20 timed the session of ``corners/ci.toml`` at typ_1p2V_3p3V,
6 pads and 48 passes (load and slew index pairs), on 2 cores in one
job, two runs at a time, each ngspice on one thread. A session's time runs from the
start of its ngspice process to its end; (a) and (d) add up their processes.

.. list-table::
   :header-rows: 1

   * - Way
     - Seconds per session
     - Seconds per pass
     - Note
   * - (a) one ngspice process per pad and index pair
     - 571
     - 11.90
     - 264 processes
   * - (b) the session before this change, every pad in one circuit
     - 954
     - 19.88
     - commit e99805c
   * - (c) the session after it, one circuit per pad and group
     - 519
     - 10.81
     - the step rule's factor of 100
   * - (d) the limit, each pad in a session of its own
     - 494
     - 10.30
     - 6 sessions
   * - (e) as (c), with the earlier factor of 50
     - 353
     - 7.36
     - 

The ratio (b)/(c) is 1.84, against a target of 2.5, and (c)/(d) is 1.05, against a
target of at most 1.5. With the earlier factor of 50, (b)/(e) is 2.70, but its delays and
slews then differ from the session before by up to 0.243 %, where (c) differs by up to
0.097 % (tables below).

Figures of (c) that differ from (b) by more than 0.1 %: capacitance, internal_power. The core
group, which measures the input arcs and the pad capacitances, kept the same step rule, and only
the other pads left its transients; its figures differ by up to this much, the scatter of the
time grid itself: capacitance 0.043 %, delay 0.030 %, internal_power 1.244 %, transition 0.026 %.

Before and after were compared on every figure of the two libraries but the
three_state_disable arcs, whose definition changed with the same commit, and the
c2p_en fall capacitance, which is taken on their edges. An entry
close to zero (an energy of a supply that hardly takes part in an edge) can show a
large share from a small change, so energies are compared with the largest entry of
their table, and each row names its entry and both values.

(c) against (b):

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
     - 1.472
     - sg13g2_IOPadOut4mA internal_power c2p>pad/vdd rise_power (3, 5)
     - -0.0072698
     - -0.00644241
   * - leakage
     - 0.007
     - sg13g2_IOPadInOut30mA leakage !c2p_en&!c2p&pad iovdd
     - 5.81849
     - 5.81887
   * - transition
     - 0.064
     - sg13g2_IOPadInOut30mA three_state_enable c2p_en>pad fall_transition (3, 0)
     - 0.330197
     - 0.329987

(e) against (b):

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest difference (%)
     - Where
     - Before
     - After
   * - capacitance
     - 0.600
     - sg13g2_IOPadOut4mA capacitance c2p fall_capacitance
     - 0.0403082
     - 0.0400664
   * - delay
     - 0.243
     - sg13g2_IOPadOut4mA combinational c2p>pad cell_rise (5, 5)
     - 5.80216
     - 5.78805
   * - internal_power
     - 6.822
     - sg13g2_IOPadOut4mA internal_power c2p>pad/vdd rise_power (4, 5)
     - 0.00061473
     - 0.00444833
   * - leakage
     - 0.007
     - sg13g2_IOPadInOut30mA leakage !c2p_en&!c2p&pad iovdd
     - 5.81849
     - 5.81887
   * - transition
     - 0.048
     - sg13g2_IOPadInOut30mA three_state_enable c2p_en>pad fall_transition (4, 0)
     - 0.330414
     - 0.330573
