CI time
=======

``.ci/run`` was timed on a clean clone with an empty HOME, restricted to two
cores with ``taskset -c 0,1``, on 2026-12-20. Each figure is the wall time that
the script printed for its step.

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds
   * - virtual environment, package install and ``make test`` (102 tests)
     - 78
   * - characterisation of the default set (one session, three pads, 42 passes)
     - 156
   * - ``make check-kit``
     - 4
   * - ``make check-tools``
     - 3
   * - ``signoff run signoff/ilpadcorner.toml``
     - 17
   * - total
     - 258

The session runs on one core, one ngspice thread. A pass of its loop (one load
and slew index, with the three output pads in one transient and both edges)
took 3.6 s on average in that run. The tests themselves take about 7 s, and the
rest of their step is the package install.
