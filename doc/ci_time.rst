CI time
=======

``.ci/run`` was timed on a clean clone of commit d311b0d with an empty HOME,
restricted to two cores with ``taskset -c 2,3``, on 2026-12-20, with the six
pads of the default set. Each figure is the wall time that the script printed
for its step. The earlier run, of the session with every pad in one circuit,
is in the last column.

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds
     - Seconds, one circuit for all pads
   * - virtual environment, package install and ``make test`` (160 tests; 144 before)
     - 94
     - 86
   * - characterisation of the default set (one session, six pads)
     - 505
     - 1060
   * - ``make check-kit``
     - 5
     - 7
   * - ``make check-disable``
     - 16
     - 11
   * - ``make check-bidirectional``
     - 32
     - 21
   * - ``make check-three-state``
     - 4
     - 5
   * - ``make check-tools``
     - 4
     - 3
   * - ``signoff run signoff/ilpadcorner.toml``
     - 33
     - 40
   * - total
     - 693
     - 1233

The session runs on one core with one ngspice thread, so the second core idles
while it runs. ``make check-disable`` and ``make check-bidirectional`` now draw
one point in every slew interval instead of three points in all, so they run
more transients than before. doc/performance.rst compares the session's time
with other ways of running it.

The plan estimated 5 minutes for the characterisation of its two ``ci`` pads at
five corners. The session of this run took about 10.5 s a pass for all six
pads; the corner work must measure its own budget with the final grids.
