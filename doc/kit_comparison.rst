Comparison with the kit's tables
================================

``make check-kit`` compares our delay and slew tables with the kit's at every
corner of the set that the kit ships. Each of our tables is looked up at each
point of the kit's grid, and the error is ours less the kit's, over the kit's
value. The specification's bound for plain netlists, a median of 25 %, gates CI
for each corner. signoff's own reference check finds no kit cell for the pad
library and reports N/A, so this check stands in for it.

The CI run of 2026-12-20 (``.ci/run`` on a clean clone) gave, at
typ_1p2V_3p3V_25C:

.. list-table::
   :header-rows: 1

   * - Arc class
     - Table
     - Entries
     - Median of magnitude
     - Signed median
     - Worst
   * - output
     - cell_rise
     - 126
     - 6.08 %
     - -6.08 %
     - -11.40 %
   * - output
     - cell_fall
     - 126
     - 8.72 %
     - -8.72 %
     - -14.54 %
   * - output
     - rise_transition
     - 126
     - 3.31 %
     - -3.31 %
     - -8.10 %
   * - output
     - fall_transition
     - 126
     - 2.66 %
     - -2.66 %
     - -6.27 %

The median over all 504 entries was 5.19 %. Our delays lie consistently below
the kit's, by most at light loads. The worst delay entry, Out4mA rise at 0.02 ns
and 1 pF, reads 1.315 ns against the kit's 1.485 ns. We did not find out how the
kit's tables were made, so the cause of the offset is not known. The histograms
are written to ``build/check-kit/CORNER_ARC.png``.
