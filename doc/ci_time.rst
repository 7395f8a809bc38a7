CI time
=======

``.ci/run`` was timed on a clean clone of commit 4547083 with an empty HOME,
restricted to two cores with ``taskset -c 0,1``, on 2026-12-21, while the other
six cores were mostly idle. The sample then held the default set (six pads at
typ_1p2V_3p3V_25C, slow_1p08V_3p0V_125C and fast_1p32V_3p6V_m40C, with the
Verilog models over those three corners) and the low-I/O set (sg13g2_IOPadIn and
sg13g2_IOPadInOut30mA at ss, 1.08 V and 2.25 V, swept over -40, 25, 85 and 125 C
with 55 C held out). make ran the four supply corners' sessions on the two cores
(``make -j2 ci-libraries``). Each figure is the wall time that the script
printed for its step. The run of commit aaf6652 of 2026-12-20, before the fast
corner and the Verilog views, is in the last column.

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds, 4547083
     - Seconds, aaf6652
   * - virtual environment, package install and ``make test``
     - 122
     - 109
   * - characterisation of both sets (four sessions)
     - 1439
     - 1268
   * - ``make check-kit`` (default set, three corners)
     - 14
     - 10
   * - ``make verilog``: output capacitance, prop-ramp fit and models
     - 54
     - (not built)
   * - ``make fit-report``
     - 12
     - (not built)
   * - ``make check-views``
     - 2
     - (not built)
   * - ``make check-playback``
     - 43
     - (not built)
   * - ``make check-disable``, default / low-I/O
     - 41 / 32
     - 24 / 31
   * - ``make check-bidirectional``, default / low-I/O
     - 86 / 124
     - 59 / 143
   * - ``make check-three-state``, default / low-I/O
     - 8 / 5
     - 9 / 6
   * - ``make check-tools``, default / low-I/O
     - 5 / 3
     - 5 / 6
   * - ``make check-power``, default / low-I/O
     - 147 / 144
     - 97 / 170
   * - ``signoff run signoff/ilpadcorner.toml``, with both view faults
     - 105
     - 67
   * - ``signoff run signoff/ilpadcorner-lowio.toml``, with both deck faults
     - 76
     - 118
   * - total
     - 2462
     - 2123

The low-I/O session sets the characterisation's length. Its progress lines put
its last pass at 1198 s after it started, while the typical, slow and fast
sessions of the default set ran one after another on the second core. The
characterisation took 171 s longer than in the run of aaf6652, which had the
release set's sessions on the other six cores, so the two figures do not isolate
the fast corner's share. The two view faults took 21 s of the first signoff run,
because each writes the six models again and runs ``make check-views``, which
takes about 2 s.

The run ended within 42 minutes of the 60 allowed. doc/performance.rst compares
the session's time with other ways of running it.
