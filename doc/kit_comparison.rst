Comparison with the kit's tables
================================

``make check-kit`` compares our delay and slew tables with the kit's at every
corner of the set that the kit ships. Each of our tables is looked up at each
point of the kit's grid, and the error is ours less the kit's, over the kit's
value. The specification's bound for plain netlists, a median of 25 %, gates CI
for each corner, taken over all delays and slews of the corner as signoff's own
reference check defines it. That check finds no kit cell for the pad library and
reports N/A, so this one stands in for it. The median of each arc class and
table is printed beside it, and a class above 25 % is named, but does not gate.

The run of 2026-12-20 (``make check-kit`` on the library of the six pads, built
with one circuit per pad and the held-source disable arcs) gave, at
typ_1p2V_3p3V_25C, a median of 7.41 % over 1848 entries:

.. list-table::
   :header-rows: 1

   * - Arc class
     - Table
     - Entries
     - Median of magnitude (%)
     - Signed median (%)
     - Worst (%)
   * - output
     - cell_rise / cell_fall
     - 210 / 210
     - 7.13 / 9.07
     - -7.13 / -9.07
     - -11.41 / -14.54
   * - output
     - rise_transition / fall_transition
     - 210 / 210
     - 4.47 / 3.28
     - -4.47 / -3.28
     - -8.58 / -7.42
   * - enable
     - cell_rise / cell_fall
     - 84 / 84
     - 9.12 / 11.55
     - -9.12 / -11.55
     - -11.04 / -14.53
   * - enable
     - rise_transition / fall_transition
     - 84 / 84
     - 3.82 / 6.88
     - -3.82 / -6.88
     - -7.06 / -12.42
   * - input
     - cell_rise / cell_fall
     - 84 / 84
     - 67.71 / 1.33
     - -67.71 / -1.33
     - -1051.15 / -4.41
   * - input
     - rise_transition / fall_transition
     - 84 / 84
     - 4.60 / 6.44
     - -4.60 / -6.44
     - -10.34 / -8.79
   * - disable
     - cell_rise / cell_fall
     - 84 / 84
     - 17.02 / 10.60
     - -17.02 / -10.60
     - -19.30 / -11.68
   * - disable
     - rise_transition / fall_transition
     - 84 / 84
     - 42.63 / 58.99
     - -33.58 / -58.13
     - +107.16 / -85.21

Output and enable delays lie consistently below the kit's, by most at light
loads: the Out4mA rise at 0.02 ns and 1 pF reads 1.315 ns against the kit's
1.485 ns. We did not find out how the kit's tables were made, so the cause of
that offset is not known.

Two classes differ by what they measure or copy, not by how well.

* The kit's input rise delay stays near 0.08 ns at every slew, as if it were
  measured from the pad's crossing of the receiver's own threshold. Ours runs
  from the pad's 50 % crossing, as the header's thresholds say, and turns
  negative at slow slews (doc/input.rst). The input fall delay, where both
  follow the same thresholds, agrees within 1.3 %.
* The kit's disable transition tables repeat its disable delay tables entry for
  entry (within 1 ps, for all six three-state pads at all six shipped corners),
  a convention of its own. Ours repeat the enable arc's transitions
  (doc/disable.rst), so the two differ by what each convention copies. Our
  disable delays, the driver turning off against a held pad, lie 11 and 17 %
  under the kit's, as the output and enable delays do. Before this definition
  they held the RC time of a pull and lay 2 to 9 times above the kit's
  (medians +226 % and +203 %).

The histograms are written to ``build/check-kit/CORNER_ARC.png``.
