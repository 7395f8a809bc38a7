Prop-ramp fit
=============

The Verilog models carry the specparams of the prop-ramp model of Digital
Circuits, Delay Modelling (section Specparam), so that a delay calculator can
scale a path delay with its load::

    delay = R (OutCap + Cload) + t_fixed
    ramp  = R_Ramp (OutCap + Cload) + constant

We fit each pad at each corner of the triad set from our own Liberty tables.
For every arc edge we take the table row at the arc class's reference slew
(``[views.reference]`` in the corner set) and fit a straight line over the
load by least squares. The slope is R for ``cell_rise`` and ``cell_fall``, and
R_Ramp and F_Ramp for ``rise_transition`` and ``fall_transition``. The slope is
held at zero or above with scipy's bounded solver, because a resistance cannot
be negative. No fit of the triad set reached the bound. t_fixed and the ramp
constant are the intercept less the slope times OutCap. The disable arc is not
fitted, because its held pad never charges its load and its tables have a slew
axis alone.

.. list-table::
   :header-rows: 1

   * - Specparam
     - Source
   * - ``InCap$PIN``
     - the Liberty ``capacitance`` of c2p, c2p_en, and of pad on the input and
       bidirectional pads
   * - ``OutCap$PIN``
     - the measured capacitance of pad or p2c with the driver on (below)
   * - ``R_Ramp$FROM$TO``, ``F_Ramp$FROM$TO``
     - the slope of the rise and fall transition over load, in ns/pF

Before anything is fitted, ``python -m ilpadcorner.views.fit`` puts the worked
delay-calculator example of that reference (section Delay Modelling, ``noty``,
a to g, rising) through the model and stops unless it gives
0.2 (8 + (6 + 6)) + 4 = 8. The first tests of ``tests/test_fit.py`` do the same,
and fit the example's own line back from three loads.

Output capacitance
------------------

OutCap is the capacitance that the driver charges inside the pad along with the
load. The Liberty pad capacitance does not serve, because a three-state pad pin
is measured with the driver off and an output-only pad has none. We therefore
measure it with the driver on, in a small ngspice session of our own per supply
corner (``ilpadcorner/outcap.py``). The output pin is forced by a DC source with
an AC part, at 34 levels from 0 V to the pin's swing, and the imaginary part of
its admittance gives the capacitance at each level. The mean over the swing
(trapezoid rule) is the charge that the pin takes per volt.

The driver pulls towards the end rail of the edge, so the rise state has c2p
(and c2p_en) high and the fall state c2p low. The pad is forced against the
pulling driver, which puts each transistor in the state it passes through
during that edge. For p2c, the pad is held at the rail that drives p2c towards
the edge's end, with the driver off on the bidirectional pad. The specparam
OutCap is the mean of the rise and fall states, as the Liberty ``capacitance``
is the mean of its rise and fall figures.

Each level runs at 1 MHz and 10 MHz. A capacitance that is not positive stops
the run with the pin and level named, and so does a mean over the swing that
differs by more than 1 % between the two frequencies. On the triad set the two
means agreed within 0.10 %, and the least capacitance of any level was 6.5 fF
(p2c, rise state). Taking every third level moved no mean by more than 0.46 %. The session takes 15 to 37 s on
one core, and its results are cached in ``build/fit/cache`` under the SHA-256 of
the deck and netlist.

The driver-on figure is far larger than the driver-off one on the strong pads,
because the conducting driver's channel couples the pad to its gate node.
Measured on 2026-12-21 (``python -m ilpadcorner.views.fit corners/ci.toml
CORNER --build build`` at each corner of the triad set), in pF:

.. list-table::
   :header-rows: 1

   * - Pin
     - fast_1p32V_3p6V_m40C (rise, fall)
     - typ_1p2V_3p3V_25C (rise, fall)
     - slow_1p08V_3p0V_125C (rise, fall)
   * - sg13g2_IOPadOut4mA pad
     - 0.1245 (0.1332, 0.1158)
     - 0.1293 (0.1362, 0.1225)
     - 0.1346 (0.1395, 0.1296)
   * - sg13g2_IOPadOut16mA and sg13g2_IOPadTriOut16mA pad
     - 0.3639 (0.4424, 0.2854)
     - 0.3710 (0.4259, 0.3160)
     - 0.3805 (0.4096, 0.3514)
   * - sg13g2_IOPadOut30mA pad
     - 0.8937 (1.1366, 0.6509)
     - 0.9064 (1.0696, 0.7432)
     - 0.9251 (0.9999, 0.8502)
   * - sg13g2_IOPadInOut30mA pad
     - 0.9119 (1.1547, 0.6691)
     - 0.9243 (1.0875, 0.7611)
     - 0.9423 (1.0172, 0.8675)
   * - sg13g2_IOPadIn and sg13g2_IOPadInOut30mA p2c
     - 0.0193 (0.0098, 0.0287)
     - 0.0211 (0.0097, 0.0326)
     - 0.0213 (0.0100, 0.0326)

Second methods
--------------

Two comparisons with other simulations judge the measurement, and each is set
tightly enough to catch a factor of 2 or a swapped edge.

On a three-state pad pin the same AC runs are repeated with the driver off, and
the mean must lie within 2 % of the pad capacitance in our Liberty, which the
characterisation session integrates from the charge of a 0.5 ns ramp. The fit
of a corner fails otherwise. On 2026-12-21 the two agreed within 0.27 %:

.. list-table::
   :header-rows: 1

   * - Pad pin, driver off
     - fast_1p32V_3p6V_m40C
     - typ_1p2V_3p3V_25C
     - slow_1p08V_3p0V_125C
   * - sg13g2_IOPadTriOut16mA pad (AC against Liberty, pF)
     - 0.15206 against 0.15196
     - 0.15979 against 0.15966
     - 0.16843 against 0.16819
   * - sg13g2_IOPadInOut30mA pad
     - 0.22563 against 0.22625
     - 0.23586 against 0.23601
     - 0.24740 against 0.24772

The driver-on state is checked by a transient at the typical corner. The
strongest output pad of the set (sg13g2_IOPadOut30mA) is ramped from 0 to 0.2 V
in 16 ns and back in 16 ns while its driver pulls low. The driver's own current
is the same at each level on both ramps, so it cancels in the difference of the
two charges, and what is left is the capacitance over that interval. It must lie
within 5 % of the AC figure over the same levels. The report of 2026-12-21 read
0.36075 pF against 0.36468 pF by AC (-1.08 %). The ramps lag a little: 2 ns
ramps read 7.6 % low in a trial deck of the same day. The rise state over the
same interval reads 0.826 pF by AC, so a swapped edge would miss by a factor of
2.3.

A hand calculation turns the ramp slopes into currents. Over 10 to 90 % of
3.3 V, R_Ramp of 0.892 ns/pF on sg13g2_IOPadOut4mA at typ_1p2V_3p3V_25C is a mean
current of 2.64 V / 0.892 ns/pF = 3.0 mA, and 0.113 ns/pF on
sg13g2_IOPadOut30mA is 23 mA, of the order of the drive that each pad is named
after.

Fit error
---------

The model has no input slew, so its error is taken over every entry of the NLDM
table, as the model less the table over the table's entry. Entries within 1 ps
of zero get no relative error. The error is reported and compared between pads
and corners, and it is not gated. ``make fit-report`` writes
``build/fit/report.txt``, with each fit's slope, intercept, the worst error on
the fitted row and over the table, the median error and the worst error in ps,
and a histogram per arc class and corner (``build/fit/CORNER_ARC.png``). Its
last column gives the worst error of a fit weighted to relative error, for
comparison.

The report of 2026-12-21 (``python -m ilpadcorner.views.fit corners/ci.toml
--report --build build``) gave the median magnitude and the worst signed error,
in %, over every pad of each arc class:

.. list-table::
   :header-rows: 1

   * - Arc class and quantity
     - fast_1p32V_3p6V_m40C
     - typ_1p2V_3p3V_25C
     - slow_1p08V_3p0V_125C
   * - output delay
     - 2.61, -48.47
     - 2.50, -46.34
     - 1.66, -35.26
   * - output ramp
     - 0.75, +11.19
     - 0.66, +8.81
     - 0.62, -8.51
   * - enable delay
     - 2.68, -8.38
     - 2.49, -8.42
     - 1.94, -7.33
   * - enable ramp
     - 0.65, +7.29
     - 0.59, +6.22
     - 0.56, +5.29
   * - input delay
     - 76.39, +4551
     - 63.41, +3022
     - 45.67, +6488
   * - input ramp
     - 2.25, -58.73
     - 1.35, -51.28
     - 0.85, -44.34

On the fitted row the lines stay within 11 % (sg13g2_IOPadInOut30mA's output
rise ramp at the fast corner), and within 5.3 % for every delay. Away from it,
input slew dominates. The worst output delay is sg13g2_IOPadOut4mA's rise at
2.5 ns and 1 pF at typ_1p2V_3p3V_25C, where the table gives 2.515 ns and the
line 1.349 ns. On the three-state pads the fall moves more with input slew than
the rise (sg13g2_IOPadTriOut16mA -20.5 % against -8.2 % at typical). The output
and enable ramps stay within 11 % over the whole table.

The prop-ramp model does not describe the input arc. The receiver switches near
half of vdd, so the input delay falls as the pad slew grows to 3.5 ns, and at
slow slews the table's delay is near zero or negative (sg13g2_IOPadIn rise at
0.6 ns and 0.024 pF is -2.2 ps, where the line gives 63 ps). That makes the
relative error run to thousands of %. In time, the worst input delay error is
1.72 to 1.76 ns at the three corners. The input specparams describe the arc at
the reference slew only.

Records and commands
--------------------

``make fit`` writes ``build/fit/CORNER.json`` for each corner of the triad set
(``python -m ilpadcorner.views.fit SET CORNER``), which ``make verilog`` reads.
The record holds, per pad, the pin capacitances (``in_cap``, ``out_cap`` and
its rise and fall states in ``out_cap_edges``, and the driver-off comparison in
``out_cap_off``) and, per arc class, quantity and edge, the slope, intercept,
t_fixed or constant, and the error figures. The output capacitances of a supply
corner are kept in ``build/fit/outcap/SUPPLY.json``, with the capacitance at
every level. A held-out temperature gets its output capacitance interpolated
quadratically from the three nearest swept ones, as its tables are.
``make fit-report`` reads the records of the triad set, runs the ramps, and fails
only when a record is missing or does not parse, when the worked example does
not give 8, or when the ramps miss their bound.
