Step limit study
================

The largest internal step of a transient is the expected output transition
divided by a factor, and this study chose the factor. The expected transition is
``0.1 ns + iovdd * C / I`` (doc/method.rst). We halved the step, starting from a
factor of 12.5, until no delay or slew moved by more than 0.2 % from one halving
to the next. The run was ``make study-step`` (``python -m ilpadcorner.study
corners/ci.toml typ_1p2V_3p3V --jobs 2``) under ``taskset -c 0,1`` on
2026-12-20, at typ_1p2V_3p3V_25C. Each row is one single-pad session of one
point, so its seconds include loading the models (about 0.5 s).

The points are the ones where the step matters most: the fastest pad at its
lightest load with the fastest and the slowest input, and the lightest and
heaviest loads of the other pads. "own" is ngspice's own step control, whose
limit is a fiftieth of the transient.

.. list-table::
   :header-rows: 1

   * - Pad, load, slew
     - Factor
     - Delay rise (ps)
     - Delay fall (ps)
     - Slew rise (ps)
     - Slew fall (ps)
     - Largest move (%)
     - Seconds
   * - Out30mA, 2 pF, 0.02 ns
     - own / 12.5 / 25 / 50 / 100
     - 1666.4 / 1664.4 / 1664.3 / 1664.3 / 1664.7
     - 1460.8 / 1468.8 / 1469.2 / 1469.4 / 1469.6
     - 628.9 / 618.6 / 617.9 / 617.7 / 617.7
     - 967.5 / 964.7 / 964.4 / 964.4 / 964.4
     - 25: 0.123, 50: 0.024
     - 1.08 / 0.98 / 1.65 / 3.68 / 5.58
   * - Out30mA, 2 pF, 2.5 ns
     - own / 12.5 / 25 / 50 / 100
     - 2841.1 / 2864.0 / 2864.1 / 2864.1 / 2864.1
     - 1616.5 / 1619.4 / 1619.4 / 1619.3 / 1619.3
     - 626.4 / 618.8 / 617.9 / 617.7 / 617.7
     - 972.4 / 968.9 / 968.7 / 968.6 / 968.6
     - 25: 0.137, 50: 0.034
     - 1.11 / 1.83 / 2.90 / 4.17 / 7.87
   * - Out30mA, 30 pF, 0.02 ns
     - own / 12.5 / 25 / 50 / 100
     - 3548.5 / 3545.8 / 3543.2 / 3541.8 / 3539.5
     - 3041.8 / 3040.9 / 3038.4 / 3041.0 / 3042.4
     - 3848.2 / 3815.3 / 3808.7 / 3807.2 / 3806.4
     - 3600.1 / 3577.6 / 3570.8 / 3569.0 / 3568.6
     - 25: 0.190, 50: 0.086
     - 1.09 / 1.09 / 1.26 / 1.63 / 2.47
   * - Out16mA, 1 pF, 0.02 ns
     - own / 12.5 / 25 / 50 / 100
     - 1326.6 / 1324.2 / 1324.3 / 1324.4 / 1324.7
     - 1116.4 / 1122.7 / 1123.2 / 1123.3 / 1123.5
     - 475.9 / 470.0 / 469.6 / 469.4 / 469.4
     - 585.8 / 581.0 / 581.0 / 580.9 / 580.9
     - 25: 0.080, 50: 0.035
     - 0.90 / 1.14 / 1.36 / 2.58 / 3.88
   * - Out4mA, 1 pF, 0.02 ns
     - own / 12.5 / 25 / 50 / 100
     - 1317.9 / 1317.9 / 1316.0 / 1315.2 / 1315.2
     - 1137.9 / 1139.6 / 1141.6 / 1142.5 / 1142.7
     - 1049.4 / 1034.7 / 1033.8 / 1033.1 / 1032.9
     - 948.1 / 944.6 / 942.6 / 942.1 / 941.8
     - 25: 0.206, 50: 0.080
     - 0.55 / 0.73 / 0.83 / 0.82 / 1.35
   * - Out4mA, 10 pF, 0.02 ns
     - own / 12.5 / 25 / 50 / 100
     - 5226.9 / 5205.5 / 5203.3 / 5202.1 / 5201.9
     - 4982.9 / 4968.9 / 4965.9 / 4966.9 / 4965.8
     - 9095.8 / 9079.6 / 9062.8 / 9061.8 / 9061.0
     - 8457.0 / 8379.9 / 8373.9 / 8368.5 / 8368.2
     - 25: 0.185, 50: 0.065
     - 0.64 / 0.67 / 0.81 / 0.88 / 1.14

"Largest move" is the largest change of the four figures from the previous
halving. The run also went on to factors of 200 and 400, where the figures
moved by at most 0.054 %, which is the noise of the step control itself.

Going from 25 to 50 moved no figure by more than 0.086 %, while going from 12.5
to 25 moved the Out4mA fall slew at 1 pF by 0.206 %. So 25 is the coarsest
factor that meets the 0.2 % rule, and ``decks.STEPS_PER_TRANSITION`` is 25.
ngspice's own step control missed by up to 1.8 % (the Out30mA rise slew at
2 pF), so a limit is needed. Halving the step from 25 to 50 costs up to twice the
time at light loads.

In the default session the three output pads share one transient per pass, and
a pass took 3.6 s on average in the CI run of the same day (doc/ci_time.rst).
