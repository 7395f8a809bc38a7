CI time
=======

``.ci/run`` was timed on a clean clone of commit 33a48c2 on 2026-12-22, with an empty
HOME, restricted to two cores with ``taskset -c 0,1``, while the other six cores were
idle. It passed in 2805 s, within 47 minutes of the 60 allowed; its figures are in the
first column of seconds below. Its input tables hold the points that reach from 1 fF to
19 ns (doc/reach.rst), 240 input points against 104. The low-I/O session's last pass
came at 1800 s, against 1395 s in the run of a27c90c, and the typical, slow and fast
sessions of the default set at 539, 439 and 590 s, against 539, 494 and 471 s. So the
low-I/O session, whose two pads both have input arcs at four temperatures, set the
characterisation's length again, and it grew by 405 s. The new check-reach took 40 and
59 s. This host was faster than that of a27c90c on the steps without input points (the
tests 114 against 153 s, check-paths 26 against 41 s), so the cost of the new points on
one host is larger than these differences; it was not measured on one host side by side.
The CI run that landed commit a3a2ba7 reported 3782 s, on a host of its own.

The run of commit a27c90c, in the second column, was made in the same way on
2026-12-22. The sample holds
the default set (six pads at typ_1p2V_3p3V_25C, slow_1p08V_3p0V_125C and
fast_1p32V_3p6V_m40C, with the Verilog models and the pad ring's SDF over those
three corners) and the low-I/O set (sg13g2_IOPadIn and sg13g2_IOPadInOut30mA at
ss, 1.08 V and 2.25 V, swept over -40, 25, 85 and 125 C with 55 C held out, and
their leakage grid). make ran the four supply corners' sessions on the two cores
(``make -j2 ci-libraries``), from an empty cache. Each figure is the wall time
that the script printed for its step. During the run, the last session of
``make bench``'s release run was held on the other cores (``taskset -c 2-7``).
The run of commit f700179 of 2026-12-21, with the other six cores idle, is in
the third column and the run of commit 53c0bee in the last. A run of commit
9845cd7, while the release's sessions held the other six cores, took 2589 s,
1578 s of it the characterisation; its other steps were not written down.

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds, 33a48c2
     - Seconds, a27c90c
     - Seconds, f700179
     - Seconds, 53c0bee
   * - virtual environment, package install and ``make test``
     - 114
     - 153
     - 88
     - 102
   * - characterisation of both sets (four sessions)
     - 1807
     - 1540
     - 1112
     - 1366
   * - ``make check-kit`` (default set, three corners)
     - 6
     - 11
     - 9
     - 15
   * - ``make check-gmin`` (IOPadIn at typ_1p2V_3p3V_25C)
     - 4
     - 5
     - 5
     - (not built)
   * - ``make verilog``: output capacitance, prop-ramp fit and models
     - 25
     - 41
     - 33
     - 55
   * - ``make fit-report``
     - 6
     - 9
     - 9
     - 13
   * - ``make sdf``
     - 4
     - 5
     - 5
     - 9
   * - ``make check-views``, with the SDF and OpenSTA's own SDF at three corners
     - 1
     - 2
     - 1
     - 3
   * - ``make check-playback``
     - 21
     - 33
     - 34
     - 34
   * - ``make check-paths``: 15 ngspice runs of the ring's paths and 5 OpenSTA runs
     - 26
     - 41
     - 43
     - 49
   * - ``make check-disable``, default / low-I/O
     - 19 / 13
     - 41 / 32
     - 35 / 26
     - 34 / 33
   * - ``make check-bidirectional``, default / low-I/O
     - 76 / 120
     - 84 / 121
     - 75 / 95
     - 85 / 148
   * - ``make check-three-state``, default / low-I/O
     - 6 / 4
     - 11 / 6
     - 8 / 4
     - 11 / 6
   * - ``make check-tools``, default with ``read_sdf`` / low-I/O
     - 5 / 3
     - 7 / 4
     - 7 / 4
     - 9 / 5
   * - ``make check-power``, default / low-I/O
     - 119 / 141
     - 139 / 126
     - 136 / 99
     - 160 / 144
   * - ``signoff run signoff/ilpadcorner.toml``, with four view faults
     - 67
     - 111
     - 96
     - 141
   * - ``signoff run signoff/ilpadcorner-lowio.toml``, with both deck faults
     - 100
     - 110
     - 80
     - 82
   * - ``make check-reach``, default / low-I/O
     - 40 / 59
     - (not built)
     - (not built)
     - (not built)
   * - ``make check-round-trip``, default / low-I/O
     - 10 / 9
     - (not written down)
     - (not written down)
     - (not written down)
   * - total
     - 2805
     - 2632
     - 2004
     - 2505


The run of a27c90c ended within 44 minutes of the 60 allowed. Its sessions hold
the same points as those of f700179, and their libraries equal the committed
samples byte for byte, yet the characterisation took 428 s longer: the low-I/O
session's last pass came at 1395 s against 1041 s, and the typical, slow and
fast sessions at 539, 494 and 471 s against 353, 300 and 430 s. To tell the code
from the host, the typical session of ``corners/bench.toml`` was run twice with
the code of e671932 (before the per-pass cache) and of a27c90c side by side,
each from an empty cache and pinned to one core with ``taskset``, the cores
swapped for the second run (``python -m ilpadcorner --build B session
corners/bench.toml typ_1p2V_3p3V``, 2026-12-22, the machine otherwise idle). They
took 635 and 656 s, and 661 and 677 s, so the per-pass session is 2 to 3 %
slower on the same host. The rest of the difference was not traced; this host
is slower than the one of f700179 (on the same decks, the release's sessions
spent 4700 to 6400 s in their points alone here, against 3448 to 4722 s for
whole sessions there, doc/performance.rst and doc/release.rst), and
the release session ran on the other cores during the CI run. The tests took 65 s longer, of which
about 35 s are the ngspice runs of ``tests/test_session_cache.py``.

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
