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

The run of 2026-12-20 (``make check-kit`` in ``make -j6 signoff-kit``, on the
libraries of the kit set built with the grids of the three-pass grid study)
compared 1848 entries at each of the six shipped corners. The table gives the
median of the error's magnitude and, in brackets, the signed median, in %,
for each arc class and table. The corners are named by process and vdd (typ
1.2 is typ_1p2V_3p3V_25C, fast 1.65 is fast_1p65V_3p6V_m40C).

.. list-table::
   :header-rows: 1

   * - Arc class and table
     - typ 1.2
     - typ 1.5
     - slow 1.08
     - slow 1.35
     - fast 1.32
     - fast 1.65
   * - all (gated)
     - 7.41
     - 7.16
     - 7.64
     - 6.95
     - 7.40
     - 7.51
   * - output cell_rise
     - 7.13 (-7.13)
     - 6.63 (-6.63)
     - 7.71 (-7.71)
     - 6.41 (-6.41)
     - 7.02 (-7.02)
     - 7.09 (-7.09)
   * - output cell_fall
     - 9.07 (-9.07)
     - 9.55 (-9.55)
     - 8.91 (-8.91)
     - 9.16 (-9.16)
     - 9.61 (-9.61)
     - 9.76 (-9.76)
   * - output rise_transition
     - 4.47 (-4.47)
     - 4.46 (-4.46)
     - 3.68 (-3.68)
     - 3.76 (-3.76)
     - 5.26 (-5.26)
     - 5.24 (-5.24)
   * - output fall_transition
     - 3.28 (-3.28)
     - 3.11 (-3.11)
     - 2.59 (-2.59)
     - 2.43 (-2.43)
     - 3.98 (-3.98)
     - 3.98 (-3.98)
   * - enable cell_rise
     - 9.12 (-9.12)
     - 8.54 (-8.54)
     - 8.59 (-8.59)
     - 7.24 (-7.24)
     - 8.78 (-8.78)
     - 8.50 (-8.50)
   * - enable cell_fall
     - 11.55 (-11.55)
     - 13.68 (-13.68)
     - 9.65 (-9.65)
     - 11.58 (-11.58)
     - 13.18 (-13.18)
     - 15.22 (-15.22)
   * - enable rise_transition
     - 3.82 (-3.82)
     - 3.68 (-3.68)
     - 5.90 (-5.90)
     - 5.91 (-5.91)
     - 4.43 (-4.43)
     - 4.51 (-4.51)
   * - enable fall_transition
     - 6.88 (-6.88)
     - 6.90 (-6.90)
     - 8.88 (-8.88)
     - 8.78 (-8.78)
     - 6.91 (-6.91)
     - 6.87 (-6.87)
   * - disable cell_rise
     - 17.02 (-17.02)
     - 16.88 (-16.88)
     - 16.50 (-16.50)
     - 16.87 (-16.87)
     - 17.00 (-17.00)
     - 17.10 (-17.10)
   * - disable cell_fall
     - 10.60 (-10.60)
     - 11.51 (-11.51)
     - 10.00 (-10.00)
     - 10.95 (-10.95)
     - 11.47 (-11.47)
     - 12.26 (-12.26)
   * - disable rise_transition
     - 42.63 (-33.58)
     - 38.39 (-27.26)
     - 49.36 (-42.29)
     - 39.33 (-27.67)
     - 41.02 (-31.30)
     - 38.85 (-27.96)
   * - disable fall_transition
     - 58.99 (-58.13)
     - 58.26 (-46.84)
     - 64.23 (-64.23)
     - 56.60 (-45.76)
     - 60.02 (-55.60)
     - 59.01 (-48.27)
   * - input cell_rise
     - 67.71 (-67.71)
     - 72.25 (-72.25)
     - 23.30 (-23.30)
     - 24.20 (-24.20)
     - 149.26 (-149.26)
     - 155.14 (-155.14)
   * - input cell_fall
     - 1.33 (-1.33)
     - 2.31 (-2.31)
     - 2.10 (-2.10)
     - 1.96 (-1.96)
     - 1.63 (-1.63)
     - 1.79 (-1.79)
   * - input rise_transition
     - 4.60 (-4.60)
     - 4.54 (-4.54)
     - 4.03 (-4.03)
     - 4.36 (-4.36)
     - 5.32 (-5.32)
     - 5.03 (-5.03)
   * - input fall_transition
     - 6.44 (-6.44)
     - 6.40 (-6.40)
     - 5.68 (-5.68)
     - 5.41 (-5.41)
     - 6.79 (-6.79)
     - 6.80 (-6.80)

Output and enable delays lie consistently below the kit's, by most at light
loads: the Out4mA rise at 0.02 ns and 1 pF reads 1.315 ns against the kit's
1.485 ns at typ_1p2V_3p3V_25C. We did not find out how the kit's tables were
made, so the cause of that offset is not known. It is of the same size at every
corner, so it does not come from one corner's models.

Three tables lie above 25 % at some corners. They differ by what they measure
or copy, not by how well.

* The input rise delay (above 25 % at the typical and fast corners, 23 and 24 %
  at the slow ones). The kit's stays the same at every slew, as if it were
  measured from the pad's crossing of the receiver's own threshold. Ours runs
  from the pad's 50 % crossing, as the header's thresholds say, and turns
  negative at slow slews (doc/input.rst). At 0.024 pF the kit gives 82.9 ps at
  every slew at typ_1p2V_3p3V_25C, 129.9 ps at slow_1p08V_3p0V_125C and
  49.3 ps at fast_1p65V_3p6V_m40C, while ours goes from 73.8, 117.1 and
  42.4 ps at 0.12 ns to -788.8, -545.6 and -960.5 ps at 3.5 ns. The smaller the
  kit's delay, the larger the relative error, so the fast corners read highest
  (149 and 155 %). The input fall delay, where both follow the same thresholds,
  has a median error of 2.3 % or less at every corner, and 4.8 % at worst.
* The disable transitions (38 to 64 %). The kit's disable transition tables
  repeat its disable delay tables entry for entry (within 1 ps, for all six
  three-state pads at all six shipped corners), a convention of its own. Ours
  repeat the enable arc's transitions (doc/disable.rst), so the two differ by
  what each convention copies. Our disable delays, the driver turning off
  against a held pad, lie 10 to 17 % under the kit's at every corner, as the
  output and enable delays do.

The histograms are written to ``build/check-kit/CORNER_ARC.png``, one for each
arc class and corner.
