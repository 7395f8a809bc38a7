Step limit study
================

The largest internal step of a transient is an expected transition divided by a
factor, and this study measures how the figures move with that factor. The
expected pad transition is ``0.35 ns + iovdd * C / I``, the expected ``p2c``
transition ``0.03 ns + 1.4 ns/pF * C + 0.025 * slew``, and a disable edge takes
0.5 ns, the driver's turn-off (doc/method.rst). We halved the step until no
delay or slew moved by more than 0.2 % from one halving to the next.

The run was ``make study-step`` (``python -m ilpadcorner.studies.step corners/ci.toml
typ_1p2V_3p3V --jobs 2``) on 2026-12-20, at typ_1p2V_3p3V_25C, with the
generated netlist of that day and the sessions of one circuit per pad. Each
case is a session of one pad at one index pair, run with factors of 12.5, 25,
50, 100 and 200 and with ngspice's own step control ("own", whose limit is a
fiftieth of the transient). The points are those where the step matters most:
the lightest and heaviest loads with the fastest and the slowest input. A
disable edge is simulated at the first load only, so it appears at the first
index pair.

.. list-table::
   :header-rows: 1

   * - Halving
     - Largest move (%)
     - Where
   * - 12.5 to 25
     - 1.342
     - TriOut16mA enable, lightest load, fastest input
   * - 25 to 50
     - 0.291
     - InOut30mA enable, lightest load, fastest input
   * - 50 to 100
     - 0.080
     - Out30mA output, heaviest load, fastest input
   * - 100 to 200
     - 0.035
     - Out4mA output, heaviest load, fastest input

So 50 is the coarsest factor whose next halving moves no figure by more than
0.2 %. ngspice's own step control missed by up to 5.4 % against the 100
row, so a limit is needed.

``decks.STEPS_PER_TRANSITION`` is 50 for the core and disable groups and 100
for the pad group. Before each pad had a circuit of its own, every transient
solved all pads with the step of the fastest, so a slow pad's edges ran with a
step up to six times finer than its own rule gave. With every group at 50, the
session of the six pads reproduced the input arcs of the session before within
0.03 %, but the output delays moved by up to 0.24 % (Out4mA at 1.26 ns and
10 pF: 5.802 ns before, 5.788 ns after). With every group at 100 the output and
enable figures stayed within 0.1 %, but the input delays, whose step had been
their own rule at 50 before as well, moved by up to 0.17 % (0.2 ps). Both runs
were made on 2026-12-20 and compared with the library of the session before;
``make bench`` repeats the comparison (doc/performance.rst).

.. list-table::
   :header-rows: 1

   * - Pad, arc, load, slew index
     - Factor
     - Delay rise / fall (ps)
     - Slew rise / fall (ps)
     - Move from the previous factor (%)
   * - Out30mA output, 0, 0
     - own
     - 1666.2 / 1460.0
     - 623.3 / 964.4
     -
   * - Out30mA output, 0, 0
     - 50
     - 1664.3 / 1469.4
     - 617.8 / 964.4
     - 0.060
   * - Out30mA output, 0, 0
     - 100
     - 1664.4 / 1469.5
     - 617.7 / 964.4
     - 0.011
   * - Out30mA output, 0, 0
     - 200
     - 1664.8 / 1469.6
     - 617.7 / 964.4
     - 0.023
   * - Out30mA output, 0, last
     - own
     - 2840.6 / 1617.5
     - 623.6 / 970.6
     -
   * - Out30mA output, 0, last
     - 50
     - 2864.1 / 1619.3
     - 617.8 / 968.7
     - 0.105
   * - Out30mA output, 0, last
     - 100
     - 2864.1 / 1619.3
     - 617.7 / 968.6
     - 0.010
   * - Out30mA output, 0, last
     - 200
     - 2864.1 / 1619.3
     - 617.7 / 968.6
     - 0.005
   * - Out30mA output, last, 0
     - own
     - 3546.3 / 3038.9
     - 3811.3 / 3577.7
     -
   * - Out30mA output, last, 0
     - 50
     - 3541.2 / 3039.6
     - 3807.4 / 3568.6
     - 0.087
   * - Out30mA output, last, 0
     - 100
     - 3539.5 / 3042.0
     - 3806.4 / 3568.5
     - 0.080
   * - Out30mA output, last, 0
     - 200
     - 3538.9 / 3043.1
     - 3806.2 / 3568.5
     - 0.034
   * - Out16mA output, 0, 0
     - own
     - 1326.1 / 1118.9
     - 471.7 / 584.1
     -
   * - Out16mA output, 0, 0
     - 50
     - 1324.1 / 1123.2
     - 469.6 / 581.0
     - 0.185
   * - Out16mA output, 0, 0
     - 100
     - 1324.4 / 1123.3
     - 469.4 / 580.9
     - 0.035
   * - Out16mA output, 0, 0
     - 200
     - 1324.7 / 1123.5
     - 469.4 / 580.9
     - 0.028
   * - Out4mA output, 0, 0
     - own
     - 1317.6 / 1139.9
     - 1047.0 / 954.2
     -
   * - Out4mA output, 0, 0
     - 50
     - 1315.5 / 1142.3
     - 1033.0 / 942.1
     - 0.103
   * - Out4mA output, 0, 0
     - 100
     - 1315.2 / 1142.7
     - 1032.9 / 941.9
     - 0.032
   * - Out4mA output, 0, 0
     - 200
     - 1315.3 / 1142.7
     - 1032.9 / 941.8
     - 0.007
   * - Out4mA output, last, 0
     - own
     - 5219.3 / 4986.3
     - 9092.8 / 8441.9
     -
   * - Out4mA output, last, 0
     - 50
     - 5202.1 / 4966.9
     - 9062.0 / 8369.5
     - 0.017
   * - Out4mA output, last, 0
     - 100
     - 5202.2 / 4966.8
     - 9061.1 / 8368.3
     - 0.014
   * - Out4mA output, last, 0
     - 200
     - 5200.9 / 4968.6
     - 9060.8 / 8367.9
     - 0.035
   * - In input, 0, 0
     - own
     - 73.9 / 430.4
     - 57.6 / 129.7
     -
   * - In input, 0, 0
     - 50
     - 73.8 / 431.2
     - 56.5 / 123.1
     - 0.111
   * - In input, 0, 0
     - 100
     - 73.8 / 431.2
     - 56.5 / 123.1
     - 0.009
   * - In input, 0, 0
     - 200
     - 73.8 / 431.2
     - 56.5 / 123.1
     - 0.008
   * - In input, 0, last
     - own
     - -792.2 / 2220.3
     - 126.9 / 138.8
     -
   * - In input, 0, last
     - 50
     - -788.8 / 2227.8
     - 121.2 / 132.4
     - 0.201
   * - In input, 0, last
     - 100
     - -788.8 / 2227.8
     - 121.1 / 132.4
     - 0.057
   * - In input, 0, last
     - 200
     - -788.8 / 2227.8
     - 121.1 / 132.3
     - 0.014
   * - In input, last, last
     - own
     - -624.4 / 2378.6
     - 403.5 / 327.5
     -
   * - In input, last, last
     - 50
     - -622.6 / 2385.9
     - 388.6 / 320.2
     - 0.251
   * - In input, last, last
     - 100
     - -622.6 / 2385.9
     - 388.5 / 320.0
     - 0.063
   * - In input, last, last
     - 200
     - -622.6 / 2385.9
     - 388.4 / 320.0
     - 0.015
   * - TriOut16mA output, 0, 0
     - own
     - 1383.8 / 1195.8
     - 474.4 / 546.7
     -
   * - TriOut16mA output, 0, 0
     - 50
     - 1382.0 / 1200.7
     - 470.9 / 546.1
     - 0.158
   * - TriOut16mA output, 0, 0
     - 100
     - 1382.1 / 1200.8
     - 470.8 / 546.0
     - 0.023
   * - TriOut16mA output, 0, 0
     - 200
     - 1382.2 / 1201.0
     - 470.7 / 546.0
     - 0.016
   * - TriOut16mA enable, 0, 0
     - own
     - 1377.3 / 1046.5
     - 482.3 / 358.2
     -
   * - TriOut16mA enable, 0, 0
     - 50
     - 1375.0 / 1048.9
     - 475.8 / 351.6
     - 0.175
   * - TriOut16mA enable, 0, 0
     - 100
     - 1375.0 / 1048.9
     - 475.7 / 351.4
     - 0.067
   * - TriOut16mA enable, 0, 0
     - 200
     - 1375.2 / 1049.1
     - 475.6 / 351.4
     - 0.017
   * - TriOut16mA disable, 0, 0
     - own
     - 929.7 / 1189.2
     - (not simulated)
     -
   * - TriOut16mA disable, 0, 0
     - 50
     - 926.6 / 1200.4
     - (not simulated)
     - 0.030
   * - TriOut16mA disable, 0, 0
     - 100
     - 926.7 / 1200.5
     - (not simulated)
     - 0.010
   * - TriOut16mA disable, 0, 0
     - 200
     - 926.8 / 1200.7
     - (not simulated)
     - 0.013
   * - TriOut16mA output, last, last
     - own
     - 2610.1 / 2492.9
     - 2397.0 / 2214.1
     -
   * - TriOut16mA output, last, last
     - 50
     - 2608.6 / 2494.4
     - 2379.1 / 2199.2
     - 0.090
   * - TriOut16mA output, last, last
     - 100
     - 2608.3 / 2495.2
     - 2378.6 / 2199.3
     - 0.033
   * - TriOut16mA output, last, last
     - 200
     - 2607.7 / 2495.3
     - 2378.5 / 2199.4
     - 0.022
   * - TriOut16mA enable, last, last
     - own
     - 2609.9 / 2186.5
     - 2385.6 / 2175.1
     -
   * - TriOut16mA enable, last, last
     - 50
     - 2605.9 / 2185.1
     - 2379.3 / 2149.5
     - 0.089
   * - TriOut16mA enable, last, last
     - 100
     - 2604.7 / 2186.0
     - 2378.6 / 2149.1
     - 0.044
   * - TriOut16mA enable, last, last
     - 200
     - 2604.3 / 2186.3
     - 2378.5 / 2149.0
     - 0.017
   * - InOut30mA output, 0, 0
     - own
     - 1579.5 / 1453.7
     - 463.0 / 873.8
     -
   * - InOut30mA output, 0, 0
     - 50
     - 1577.4 / 1461.6
     - 459.7 / 872.3
     - 0.090
   * - InOut30mA output, 0, 0
     - 100
     - 1577.5 / 1461.8
     - 459.5 / 872.2
     - 0.037
   * - InOut30mA output, 0, 0
     - 200
     - 1577.6 / 1461.9
     - 459.5 / 872.3
     - 0.010
   * - InOut30mA enable, 0, 0
     - own
     - 1558.4 / 1112.4
     - 492.9 / 334.7
     -
   * - InOut30mA enable, 0, 0
     - 50
     - 1556.7 / 1115.0
     - 487.2 / 330.1
     - 0.291
   * - InOut30mA enable, 0, 0
     - 100
     - 1556.7 / 1115.0
     - 487.1 / 330.0
     - 0.048
   * - InOut30mA enable, 0, 0
     - 200
     - 1556.9 / 1115.2
     - 487.1 / 329.9
     - 0.013
   * - InOut30mA disable, 0, 0
     - own
     - 1093.6 / 1692.1
     - (not simulated)
     -
   * - InOut30mA disable, 0, 0
     - 50
     - 1089.5 / 1700.3
     - (not simulated)
     - 0.021
   * - InOut30mA disable, 0, 0
     - 100
     - 1089.6 / 1700.4
     - (not simulated)
     - 0.008
   * - InOut30mA disable, 0, 0
     - 200
     - 1089.7 / 1700.5
     - (not simulated)
     - 0.009
   * - InOut30mA input, 0, 0
     - own
     - 74.0 / 430.8
     - 57.3 / 128.6
     -
   * - InOut30mA input, 0, 0
     - 50
     - 73.8 / 431.2
     - 56.5 / 123.2
     - 0.114
   * - InOut30mA input, 0, 0
     - 100
     - 73.8 / 431.2
     - 56.5 / 123.1
     - 0.026
   * - InOut30mA input, 0, 0
     - 200
     - 73.8 / 431.2
     - 56.5 / 123.1
     - 0.006

Tolerance and step rule
-----------------------

A session spends its time on the step limit. The pad and input edges run at a
fiftieth to a hundredth of their expected transition over windows that hold the
input ramp, the path allowance and four transitions, so most steps fall outside
the edge itself. We studied three ways to take fewer of them: ngspice's
``reltol`` at 1e-3 (signoff's arc decks use it) instead of 1e-4, coarser step
factors per group, and ``trtol=1`` instead of ngspice's 7, which lets the
truncation-error control refine an edge by itself so that the step limit can be
coarser. A setting is kept for a group when no delay or slew of any arc class
that the group measures moves by more than 0.1 % from today's figure (the step
study's criterion). A value below 2 ps is judged against 2 ps, so a delay near
zero may move by 2 fs.

The study is ``python -m ilpadcorner.studies.tolerance``. With ``--points`` it
runs the step study's twelve points above, each pad alone, and counts ngspice's
iterations, which do not depend on the machine's load. Without it, it runs whole
sessions and compares every delay and slew. The variants name the step factors
and the trtol of the pad, core and disable groups.

Points, ``--points`` at the three corners of ``corners/ci.toml`` on 2026-12-22
(``build/tolerance/points.json``). The largest move of each arc class in %, and
the iterations of the reference over the variant's:

.. list-table::
   :header-rows: 1

   * - Variant (steps pad, core, disable; trtol)
     - Corner
     - Output
     - Enable
     - Disable
     - Input
     - Speed
   * - ``reltol=1e-3`` (100, 50, 50; 7)
     - typ / slow / fast
     - 0.059 / 0.100 / 0.075
     - 0.016 / 0.037 / 0.041
     - 0.041 / 0.055 / 0.181
     - 0.021 / 0.040 / 0.022
     - 1.07 / 1.06 / 1.07
   * - pad at 50 (50, 50, 50; 7)
     - typ / slow / fast
     - 0.080 / 0.133 / 0.105
     - 0.067 / 0.153 / 0.138
     - 0
     - 0
     - 1.45 / 1.48 / 1.43
   * - trtol 1 everywhere (70, 50, 25; 1)
     - typ / slow / fast
     - 0.047 / 0.105 / 0.045
     - 0.032 / 0.058 / 0.054
     - 0.007 / 0.047 / 0.042
     - 0.028 / 0.018 / 0.025
     - 1.20 / 1.20 / 1.17
   * - as above, input at 35 (70, 35, 25; 1)
     - typ / slow / fast
     - 0.047 / 0.105 / 0.045
     - 0.032 / 0.058 / 0.054
     - 0.007 / 0.047 / 0.042
     - 0.098 / 0.138 / 0.129
     - 1.31 / 1.29 / 1.27
   * - trtol 1 on pad and disable edges (70, 50, 25; 1, 7, 1)
     - typ / slow / fast
     - 0.047 / 0.105 / 0.045
     - 0.032 / 0.058 / 0.054
     - 0.007 / 0.047 / 0.042
     - 0
     - 1.20 / 1.20 / 1.17
   * - disable edges alone (100, 50, 25; 7, 7, 1)
     - typ / slow / fast
     - 0
     - 0
     - 0.007 / 0.047 / 0.042
     - 0
     - 1.02 / 1.02 / 1.02
   * - four times finer (400, 200, 200; 7)
     - typ / slow / fast
     - 0.058 / 0.144 / 0.055
     - 0.023 / 0.030 / 0.074
     - 0.023 / 0.045 / 0.022
     - 0.077 / 0.138 / 0.099
     - 0.27 / 0.27 / 0.27

Whole sessions of the six pads at the same three corners, three runs of the
study on 2026-12-22, each against a session of today's rule run beside it,
largest move in %:

.. list-table::
   :header-rows: 1

   * - Variant
     - Corner
     - Output
     - Enable
     - Disable
     - Input
     - Session time against today's
   * - ``reltol=1e-3`` (100, 50, 50; 7)
     - typ / slow
     - 0.240 / 0.322
     - 0.099 / 0.171
     - 0.041 / 0.055
     - 0.291 / 0.059
     - 1.06 / 1.05 (seconds of the points alone)
   * - trtol 1 everywhere (60, 50, 25; 1)
     - typ / slow / fast
     - 0.069 / 0.108 / 0.080
     - 0.063 / 0.078 / 0.094
     - 0.029 / 0.061 / 0.055
     - 0.085 / 0.248 / 0.157
     - 1.13 / 1.18 / 1.18
   * - trtol 1 on pad and disable edges (70, 50, 25; 1, 7, 1)
     - typ / slow / fast
     - 0.067 / 0.105 / 0.101
     - 0.042 / 0.065 / 0.064
     - 0.029 / 0.061 / 0.055
     - 0
     - 1.15 / 1.17 / 1.05
   * - the same, ``corners/lowio.toml`` at slow_1p08V_2p25V over four temperatures
     - slow, 2.25 V
     - 0.323
     - 0.240
     - 0.556
     - 0
     - 1.08

Session times come from six sessions running at once on eight cores, so they
scatter by several percent; the iteration counts above are the firmer measure.

What held and what did not:

- ``reltol=1e-3`` saved 6 % of the iterations and moved the output delays by up
  to 0.32 % and the input delays by 0.29 % over whole sessions. Not kept.
- A coarser step on the pad edges at ngspice's trtol moved the output and enable
  figures by up to 0.15 % at 50. Not kept.
- ``trtol=1`` with the pad edges at 70 saved 17 to 20 % of the iterations and
  kept the enable figures within 0.065 % at the three corners of the default
  set, but moved Out4mA's output delay at its largest load by 0.105 % at
  slow_1p08V_3p0V_125C (8.1886 to 8.1972 ns) and an output delay by 0.101 % at
  fast_1p32V_3p6V_m40C. That move goes towards the figure at four times finer
  steps (8.2004 ns), so today's figure is the one further from convergence, but
  the criterion judges the move. At the low I/O supply the same setting moved an
  output slew by 0.32 % and an enable delay by 0.24 %. Not kept.
- The input edges at 35 moved input slews by up to 0.138 %, and ``trtol=1`` on
  them moved delays near zero by up to 0.25 % (10 fs on 3.85 ps). Not kept.
- The disable edges at 25 with ``trtol=1`` stayed within 0.061 % at the three
  corners of the default set, but moved a disable delay of IOPadInOut30mA by
  0.556 % at the low I/O supply (2.3351 to 2.3481 ns), where the low-supply
  factor makes their expected transition 2.15 ns and the step 86 ps. Not kept.

So no setting was kept: ``decks.STEPS_PER_TRANSITION`` stays 100 for the pad
group and 50 for the core and disable groups, the options stay ``reltol=1e-4
klu``, and ``decks.TRUNCATION`` writes ngspice's own trtol of 7 into every
transient pass, so that a pass does not depend on what a study set before it.
With that, the libraries of both CI sets built pass by pass (``make
ci-libraries`` on 2026-12-22) equal the committed samples byte for byte. The session's speed-up over the session before
the per-pad circuits comes from the circuits themselves, and doc/performance.rst
gives it with the other figures of ``make bench``.
