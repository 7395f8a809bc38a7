CI time
=======

``.ci/run`` was timed on a clean clone with an empty HOME, restricted to two
cores with ``taskset -c 0,1``, on 2026-12-20, with the six pads of the default
set. Each figure is the wall time that the script printed for its step.

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds
   * - virtual environment, package install and ``make test`` (144 tests)
     - 86
   * - characterisation of the default set (one session, six pads, 48 passes)
     - 1060
   * - ``make check-kit``
     - 7
   * - ``make check-disable``
     - 11
   * - ``make check-bidirectional``
     - 21
   * - ``make check-three-state``
     - 5
   * - ``make check-tools``
     - 3
   * - ``signoff run signoff/ilpadcorner.toml``
     - 40
   * - total
     - 1233

The session runs on one core with one ngspice thread, so the second core idles
while it runs. A pass of its loop (one load and slew index: up to three
transients, the pad, disable and core groups, with every pad in the circuit)
took 22 s on average in that run. The six passes of the input pads' eighth slew
run the core group only.

The plan estimated 5 minutes for the characterisation of its two ``ci`` pads at
five corners. In the step study of the same day one pass took 7.3 s for the
bidirectional pad alone and 0.9 s for the input pad, so that set will need about
29 minutes for its 210 passes, and its budget must be measured again when the
corners come.
