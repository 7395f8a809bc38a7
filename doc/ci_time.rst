CI time
=======

``.ci/run`` was timed on a clean clone of commit 53c0bee with an empty HOME,
restricted to two cores with ``taskset -c 0,1``, on 2026-12-21, while the other
six cores were mostly idle. The sample then held the default set (six pads at
typ_1p2V_3p3V_25C, slow_1p08V_3p0V_125C and fast_1p32V_3p6V_m40C, with the
Verilog models and the pad ring's SDF over those three corners) and the low-I/O
set (sg13g2_IOPadIn and sg13g2_IOPadInOut30mA at ss, 1.08 V and 2.25 V, swept over
-40, 25, 85 and 125 C with 55 C held out). make ran the four supply corners'
sessions on the two cores (``make -j2 ci-libraries``). Each figure is the wall time
that the script printed for its step. The run of commit 4547083, before the ring,
is in the last column.

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds, 53c0bee
     - Seconds, 4547083
   * - virtual environment, package install and ``make test``
     - 102
     - 122
   * - characterisation of both sets (four sessions)
     - 1366
     - 1439
   * - ``make check-kit`` (default set, three corners)
     - 15
     - 14
   * - ``make verilog``: output capacitance, prop-ramp fit and models
     - 55
     - 54
   * - ``make fit-report``
     - 13
     - 12
   * - ``make sdf``
     - 9
     - (not built)
   * - ``make check-views``, with the SDF and OpenSTA's own SDF at three corners
     - 3
     - 2
   * - ``make check-playback``
     - 34
     - 43
   * - ``make check-paths``: 15 ngspice runs of the ring's paths and 5 OpenSTA runs
     - 49
     - (not built)
   * - ``make check-disable``, default / low-I/O
     - 34 / 33
     - 41 / 32
   * - ``make check-bidirectional``, default / low-I/O
     - 85 / 148
     - 86 / 124
   * - ``make check-three-state``, default / low-I/O
     - 11 / 6
     - 8 / 5
   * - ``make check-tools``, default with ``read_sdf`` / low-I/O
     - 9 / 5
     - 5 / 3
   * - ``make check-power``, default / low-I/O
     - 160 / 144
     - 147 / 144
   * - ``signoff run signoff/ilpadcorner.toml``, with four view faults
     - 141
     - 105
   * - ``signoff run signoff/ilpadcorner-lowio.toml``, with both deck faults
     - 82
     - 76
   * - total
     - 2505
     - 2462

The low-I/O session sets the characterisation's length. Its progress lines put
its last pass at 1113 s after it started, while the typical, slow and fast
sessions of the default set ran one after another on the second core. The ring
added about 60 s of its own (``make sdf``, the SDF part of check-views and
check-tools, and check-paths). The four view faults took 51 s of the first signoff run, because
each writes the six models and the ring's SDF again and runs ``make check-views``,
which now also runs OpenSTA three times.

The run ended within 42 minutes of the 60 allowed. A second run, of commit d6e74a2
(the same code with this page's first version), took 3211 s in the same way, with
the machine otherwise idle (load average about 1.5). Every step was slower: the
tests 152 s, the characterisation 1873 s, check-paths 67 s and the two signoff runs
170 and 117 s. So the host's speed moves CI's time by about a quarter, and the margin
to the 60 minutes was 6.5 minutes in the slower run. doc/performance.rst compares the
session's time with other ways of running it.
