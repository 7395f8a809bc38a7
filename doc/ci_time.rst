CI time
=======

``.ci/run`` was timed on a clean clone of commit f700179 with an empty HOME,
restricted to two cores with ``taskset -c 0,1``, on 2026-12-21, while the other
six cores were idle. The sample holds the default set (six pads at
typ_1p2V_3p3V_25C, slow_1p08V_3p0V_125C and fast_1p32V_3p6V_m40C, with the
Verilog models and the pad ring's SDF over those three corners) and the low-I/O
set (sg13g2_IOPadIn and sg13g2_IOPadInOut30mA at ss, 1.08 V and 2.25 V, swept over
-40, 25, 85 and 125 C with 55 C held out, and their leakage grid). make ran the
four supply corners' sessions on the two cores (``make -j2 ci-libraries``). Each
figure is the wall time that the script printed for its step. The run of commit
53c0bee, before the leakage grid, the leakage gmin and the added input and
energy points, is in the last column. A run of commit 9845cd7, while the
release's sessions held the other six cores, took 2589 s, 1578 s of it the
characterisation; its other steps were not written down.

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds, f700179
     - Seconds, 53c0bee
   * - virtual environment, package install and ``make test``
     - 88
     - 102
   * - characterisation of both sets (four sessions)
     - 1112
     - 1366
   * - ``make check-kit`` (default set, three corners)
     - 9
     - 15
   * - ``make check-gmin`` (IOPadIn at typ_1p2V_3p3V_25C)
     - 5
     - (not built)
   * - ``make verilog``: output capacitance, prop-ramp fit and models
     - 33
     - 55
   * - ``make fit-report``
     - 9
     - 13
   * - ``make sdf``
     - 5
     - 9
   * - ``make check-views``, with the SDF and OpenSTA's own SDF at three corners
     - 1
     - 3
   * - ``make check-playback``
     - 34
     - 34
   * - ``make check-paths``: 15 ngspice runs of the ring's paths and 5 OpenSTA runs
     - 43
     - 49
   * - ``make check-disable``, default / low-I/O
     - 35 / 26
     - 34 / 33
   * - ``make check-bidirectional``, default / low-I/O
     - 75 / 95
     - 85 / 148
   * - ``make check-three-state``, default / low-I/O
     - 8 / 4
     - 11 / 6
   * - ``make check-tools``, default with ``read_sdf`` / low-I/O
     - 7 / 4
     - 9 / 5
   * - ``make check-power``, default / low-I/O
     - 136 / 99
     - 160 / 144
   * - ``signoff run signoff/ilpadcorner.toml``, with four view faults
     - 96
     - 141
   * - ``signoff run signoff/ilpadcorner-lowio.toml``, with both deck faults
     - 80
     - 82
   * - total
     - 2004
     - 2505

The run of f700179 ended within 34 minutes of the 60 allowed. The low-I/O
session set its characterisation's length: its progress lines put its last pass
at 1041 s after it started, while the typical, slow and fast sessions of the
default set ran one after another on the second core (353, 300 and 430 s). Its
steps were faster than those of 53c0bee or as fast, but for check-disable on the
default set (35 against 34 s), though its sessions hold more input and energy
points and the leakage grid; so most of the difference is the host's speed, as
the two runs of d6e74a2 below show. The cost of the added points in session time
was measured on its own (doc/method.rst).

In the run of 53c0bee the low-I/O session's last pass came at 1113 s. The ring
added about 60 s of its own (``make sdf``, the SDF part of check-views and
check-tools, and check-paths). The four view faults took 51 s of the first signoff run, because
each writes the six models and the ring's SDF again and runs ``make check-views``,
which now also runs OpenSTA three times.

The run of 53c0bee ended within 42 minutes of the 60 allowed. A second run, of commit d6e74a2
(the same code with this page's first version), took 3211 s in the same way, with
the machine otherwise idle (load average about 1.5). Every step was slower: the
tests 152 s, the characterisation 1873 s, check-paths 67 s and the two signoff runs
170 and 117 s. So the host's speed moves CI's time by about a quarter, and the margin
to the 60 minutes was 6.5 minutes in the slower run. doc/performance.rst compares the
session's time with other ways of running it.
