CI time
=======

``.ci/run`` was timed on a clean clone of commit 7e2bad8 with an empty HOME,
restricted to two cores with ``taskset -c 6,7``, on 2026-12-20. The default set
then held the six pads at typ_1p2V_3p3V_25C and slow_1p08V_3p0V_125C, and make
ran the two supply corners' sessions side by side (``make -j2``). Each figure
is the wall time that the script printed for its step. The earlier runs, of the
typical corner alone on commit d311b0d and of the session with every pad in one
circuit before it, are in the last two columns.

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds, two corners
     - Seconds, typical alone
     - Seconds, one circuit for all pads
   * - virtual environment, package install and ``make test`` (179 tests; 160 and
       144 before)
     - 115
     - 94
     - 86
   * - characterisation of the default set (two sessions, six pads each)
     - 703
     - 505
     - 1060
   * - ``make check-kit``
     - 11
     - 5
     - 7
   * - ``make check-disable``
     - 51
     - 16
     - 11
   * - ``make check-bidirectional``
     - 96
     - 32
     - 21
   * - ``make check-three-state``
     - 8
     - 4
     - 5
   * - ``make check-tools``
     - 6
     - 4
     - 3
   * - ``signoff run signoff/ilpadcorner.toml``
     - 73
     - 33
     - 40
   * - total
     - 1064
     - 693
     - 1233

A second run in the same way, on commit ccca800 (the same code with three
more tests and this page), took 784 s in all: tests 88 s, characterisation
476 s, ``make check-disable`` 38 s, ``make check-bidirectional`` 90 s and
signoff 67 s. We did not find out why the characterisation took a third less
time in the second run; the table keeps the slower run as the budget's figure.

Each session runs on one core with one ngspice thread, so the slow corner's
session takes the second core that stood idle before. The characterisation
grew by more than the slow session's own share because the grid study at the
kit set's extreme corners added the input slews 1.5 and 1.8 ns (doc/method.rst),
and because the slow corner's transients are longer. ``make check-disable`` and
``make check-bidirectional`` run their corners one after the other, so they
take about twice as long as before.

The plan estimated 5 minutes for the characterisation of its two ``ci`` pads at
five corners. With the final grids the characterisation step, whose longer
session sets its length, took 703 s, so a third supply corner would share a core
with another session and must be measured when it is added. doc/performance.rst compares the
session's time with other ways of running it.
