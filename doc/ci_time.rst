CI time
=======

``.ci/run`` was timed on a clean clone of commit aaf6652 with an empty HOME,
restricted to two cores with ``taskset -c 0,1``, on 2026-12-20, while the other six
cores ran the release set's sessions. The sample then held the default set (six
pads at typ_1p2V_3p3V_25C and slow_1p08V_3p0V_125C) and the low-I/O set
(sg13g2_IOPadIn and sg13g2_IOPadInOut30mA at ss, 1.08 V and 2.25 V, swept over -40,
25, 85 and 125 C with 55 C held out). make ran the three supply corners' sessions on
the two cores (``make -j2 ci-libraries``). Each figure is the wall time that the
script printed for its step. The run of commit 7e2bad8, with the default set alone,
is in the last column.

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds, both sets
     - Seconds, default set alone
   * - virtual environment, package install and ``make test``
     - 109
     - 115
   * - characterisation of both sets (three sessions)
     - 1268
     - 703
   * - ``make check-kit`` (default set)
     - 10
     - 11
   * - ``make check-disable``, default / low-I/O
     - 24 / 31
     - 51
   * - ``make check-bidirectional``, default / low-I/O
     - 59 / 143
     - 96
   * - ``make check-three-state``, default / low-I/O
     - 9 / 6
     - 8
   * - ``make check-tools``, default / low-I/O
     - 5 / 6
     - 6
   * - ``make check-power``, default / low-I/O
     - 97 / 170
     - (not built)
   * - ``signoff run signoff/ilpadcorner.toml``
     - 67
     - 73
   * - ``signoff run signoff/ilpadcorner-lowio.toml``, with both deck faults
     - 118
     - (not built)
   * - total
     - 2123
     - 1064

The low-I/O session sets the characterisation's length. Its progress lines put
its end at 1242 s after it started, while the typical and slow sessions of the
default set took 559 and 436 s one after the other on the second core. It sweeps
four temperatures, and its windows at 2.25 V are about twice as long as at 3.0 V
(doc/low_supply.rst). The two deck faults took 54 s of the second signoff run,
because each rebuilds sg13g2_IOPadIn at one corner and signoff then simulates only
that pad again.

The run ended within 36 minutes of the 60 allowed. doc/performance.rst compares the
session's time with other ways of running it.
