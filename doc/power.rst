Energy and leakage check
========================

``make check-power`` compares the internal energy tables and the leakage figures
of every built library with ngspice runs of our own decks at points that no
table holds. It covers every corner of the set, held-out temperatures included,
and fails on any figure outside its bound, on any figure it cannot compare and
on any run that does not complete.

How the check works
-------------------

For each corner and pad we draw one point in every slew interval of the arc's
grid, the last included, at a load drawn over the whole load range, both uniform
in their logarithm, from a generator with the fixed seed 20261220. This is the
drawing of "Disable delay" (section "Check against direct runs"). The output and
enable arcs of a pad share their transients and so their points, and the input
arc has points of its own. The points of one transient group are run in one
session of our decks at the corner's own temperature, with the disable circuits
left out. At a held-out temperature this is a direct simulation, so it also
checks the library's interpolation over temperature.

Each drawn point becomes a session record of its own, as if the pad's grid held
that point alone, and goes through ``characterise.pad_data``, the function that
writes the library. The direct energy therefore follows the library's own
definition ("Characterisation method", section "Stimulus and measurement"). It
is the charge of each supply over the edge's window times its voltage, less the
end state's leakage over the window, and less C V^2 of the load on the supply
that charges it. The leakage of every state and supply comes from the operating
points that open each session.

On the library side, every ``rise_power`` and ``fall_power`` table of the output
and enable arcs (pin ``pad``) and of the input arc (pin ``p2c``) is read for
``related_pg_pin`` iovdd and vdd and looked up bilinearly at the drawn point.
Every ``leakage_power`` group is taken by its ``when`` and ``related_pg_pin``. A
table or state missing on either side, a value that does not parse, a missing
library and a failed run all fail the check.

The check prints one line per compared figure with the library's value,
ngspice's value and the difference, a FAIL line for each figure outside its
bound, the worst energy and leakage figure of each corner, and PASS or FAIL at
the end. It exits with 1 on any failure. ``--pads`` narrows the check to some
pads of the set, and ``--jobs`` runs corners side by side without changing the
drawn points.

Bounds
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - Set by
   * - internal energy, every entry
     - 1.2 pJ
     - interpolation of the output arcs' fall iovdd energy over load (0.963 pJ
       on the kit's grid, 0.81 pJ since Out30mA gained 10 pF and 1.88 ns), the
       step rule's own spread (0.042 pJ) and interpolation over temperature
       (0.077 pJ at most, section "Held-out temperature")
   * - leakage, every state and supply
     - 131 pW
     - set on 2026-12-20 from the largest share of ngspice's default gmin in a
       leakage figure of the ci set; the figures no longer carry that share
       (section "gmin in the leakage figures"), and the bound now holds the
       interpolation over temperature, 23.3 pW at worst at 55 C on the leakage
       grid (doc/temperature.rst)

The energy figures themselves are good to about 0.042 pJ. The session records of
the typical corner at 50 and at 100 steps per transition (``build/sessions_f50``
and ``build/sessions``, both of 2026-12-20) were read through
``characterise.pad_data`` and compared at every grid point that both hold. The
largest move was 0.042 pJ (InOut30mA, output fall on iovdd, 1.26 ns and 10 pF),
and no vdd entry moved by more than 0.0045 pJ. The input arcs run at 50 in both,
so they did not move. "Step limit study" gives the factors.

Interpolation over load sets most of the bound. The iovdd energy of a falling
output is mostly current through the output stage while the pad falls, so it
drops as the load grows (on Out30mA at typical from 55 pJ at 2 pF to 26 pJ at 30
pF) and is convex in load. Bilinear interpolation therefore reads high between
load points, most of all between 6 and 14 pF on Out30mA. To measure this, a
one-off script of 2026-12-20 ran the middle of every load interval at grid slews
through the check's own direct runs (``direct_runs`` and ``direct_figures``) and
compared them with the libraries in ``build/``. The script is not kept in the
project. It gave these errors (library less ngspice):

.. list-table::
   :header-rows: 1

   * - Table
     - typ_1p2V_3p3V_25C (pJ)
     - slow_1p08V_3p0V_125C (pJ)
   * - Out30mA output fall iovdd, 10 pF, at 0.02, 0.33 and 2.5 ns
     - +0.948 to +0.953
     - +0.724 to +0.726
   * - Out16mA output fall iovdd, at 0.33 ns
     - +0.307
     - +0.235
   * - InOut30mA output fall iovdd, at 0.33 ns
     - +0.259
     - +0.207
   * - TriOut16mA output fall iovdd, at 0.33 ns
     - +0.126
     - +0.084
   * - every other table, at 0.33 ns
     - 0.030 at most
     - 0.017 at most

The drawn points of ``make check-power`` agree. In its first run the worst was +0.963 pJ on
Out30mA at 0.9336 ns and 9.603 pF, and no table other than an output fall on
iovdd missed by more than 0.013 pJ. Temperature adds little (section "Held-out
temperature"). The sum, about 1.08 pJ, is rounded up to 1.2 pJ, so that points
drawn for another set of pads may land anywhere in the 6 to 14 pF interval.

The release run of 2026-12-20 found the sum short there: Out30mA's output fall
on iovdd at fast_1p32V_3p6V_m40C, 2.2322 ns and 9.497 pF, missed by 1.218 pJ.
The bound stayed, and the grid study now judges energy tables too (doc/method.rst,
"Energy"). At the two fast 3.6 V corners it added the load 10 pF and the slew
1.88 ns to Out30mA's output grid, after which the worst energy error at its
test points was 0.81 pJ (at 1.88 ns and 4 pF), 0.68 of the bound. On the CI
sets' build of 2026-12-21 the worst drawn energy error was 0.673 pJ. The release
run of 2026-12-21 read +0.815 pJ at worst over its 45 corners (Out30mA at
fast_1p32V_3p6V_m40C, 0.6197 ns and 3.8932 pF), and the point that had missed
read +0.162 pJ (52.82 against 52.65 pJ, doc/release.rst).

The energy bound is what the load grid supports, and it is loose for the smaller
entries. Doubled, every output and enable iovdd entry of both committed samples
(1.62 pJ at least) fails, which ``tests/test_check_power.py`` checks. Halved, an
entry fails only above 2.4 pJ, which excludes Out4mA's output iovdd entries
(1.62 to 2.31 pJ) and TriOut16mA's enable fall at the slow corner (2.12 pJ). The
input arcs' iovdd entries (0.44 to 1.43 pJ) and every vdd entry (0.23 pJ at
most) lie below the bound, so this check catches no factor of 2 there. The hand
calculations below pin the input iovdd energy of IOPadIn and the load term of
the output, enable and input arcs. Every other table stayed within 0.031 pJ of
the direct runs, so more load points on the output fall tables could bring the
bound near 0.1 pJ. Only the two points above were added, where the release
missed, and the bound was not tightened.

Leakage is not interpolated at a swept corner, and the direct operating points
reproduce the library to its printed precision. The worst difference on the ci
set was 0.037 pW on a 13.7 nW figure, and no difference exceeded 5e-6 of its
figure, which is the rounding of six significant digits. At a swept corner the
check therefore compares the writer and the units, not the physics.

A first bound of 1 pW, taken from that rounding, failed at the held-out 55 C of
CI's low-I/O set, where leakage is interpolated (section "Held-out temperature"
below). At the time the decks ran their leakage states at ngspice's default gmin,
and signoff's runs at gmin 1e-12 and 1e-15 differed by 97 to 131 pW in every
state of the ci set, so the bound was set to 131 pW, the largest such share. That
reason no longer holds: the leakage states now run at a gmin of 1e-15, and the
share is at most 0.16 pW (section "gmin in the leakage figures"). The bound was
kept as set before the release run that tests it. What it covers now is the
interpolation of leakage over temperature at a held-out corner, 23.3 pW at worst
at 55 C on the leakage grid in the study of 2026-12-21 (doc/temperature.rst), 0.18
of it; at a swept corner the figures are direct. A factor of 2 fails on every
figure above 262 pW, such as the three-state pads' states with the driver on at
125 C (10 to 20 nW), but not on the smallest states.

Results
-------

``make check-power`` on the ci set (``python -m ilpadcorner.checks.power
corners/ci.toml --build build``) first ran on 2026-12-20. Its run of 2026-12-21,
on the build with the leakage grid, the gmin of 1e-15, the input grid of the
low-I/O study and Out30mA's added slew and load, passed:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst energy
     - Worst leakage
   * - typ_1p2V_3p3V_25C
     - +0.305 pJ, Out30mA output fall iovdd at 1.9409 ns, 8.2244 pF
     - -0.00498 pW, Out4mA ``!c2p`` iovdd
   * - slow_1p08V_3p0V_125C
     - +0.453 pJ, Out30mA output fall iovdd at 1.9086 ns, 3.114 pF
     - -0.0264 pW, InOut30mA ``c2p_en&!c2p`` vdd
   * - fast_1p32V_3p6V_m40C
     - +0.673 pJ, Out30mA output fall iovdd at 1.2625 ns, 3.0392 pF
     - +0.00488 pW, InOut30mA ``c2p_en&!c2p`` vdd

Held-out temperature
--------------------

CI's second set, ``corners/lowio.toml``, holds IOPadIn and InOut30mA at ss, 1.08
and 2.25 V. On its first build it swept -40, 25 and 125 C and interpolated 55 C
from all three. In a scratch build with decks of the same SHA-256, the swept
corners passed (energy 0.088 pJ and leakage 0.03 pW at most), and the held-out
corner passed on energy (0.107 pJ) but missed 12 of its 16 leakage figures by 2
to 47 % against direct runs, up to 114.5 pW (InOut30mA ``c2p_en&!c2p`` on iovdd,
1111 against 996.4 pW). Between 25 and 125 C some of these figures grow by three
decades, and the -40 C node sits on the gmin floor, so the logarithm is not
quadratic over that span.

The set now sweeps -40, 25, 85 and 125 C like the release set. On the build of
2026-12-20, with 55 C from the quadratic through 25, 85 and 125 C, ``make
check-power CORNERS=corners/lowio.toml`` passed at all five corners with the
worst leakage error -83.4 pW, 0.64 of the bound (InOut30mA ``c2p_en&!c2p`` on
iovdd, 913.1 against 996.4 pW). The release run of the same day then missed the
bound at eight of nine 55 C corners, which led to the leakage grid
(doc/temperature.rst). On the build of 2026-12-21, with the leakage grid and the
gmin of 1e-15, the check passed at all five corners again:

.. list-table::
   :header-rows: 1

   * - Figure at slow_1p08V_2p25V_55C
     - Library (pW)
     - ngspice (pW)
   * - InOut30mA ``c2p_en&!c2p`` iovdd
     - 935.057
     - 935.741
   * - InOut30mA ``!c2p_en&!c2p&!pad`` vdd
     - 393.631
     - 393.078
   * - InOut30mA ``!c2p_en&!c2p&!pad`` iovdd
     - 44.0159
     - 44.0312
   * - IOPadIn ``!pad`` vdd
     - 69.2122
     - 69.2653

The worst leakage error was -0.684 pW (InOut30mA ``c2p_en&!c2p`` on iovdd), 0.005
of the bound. The InOut30mA ``!c2p_en&!c2p&!pad`` iovdd figure fell from 89.55 to
44.03 pW with the gmin, the share that finding 11 describes. The worst energy
error at 55 C was 0.106 pJ, and at the swept corners 0.144 pJ.

Hand calculations
-----------------

The input arc's iovdd energy can be found by hand. As the pad of IOPadIn rises
from 0 to 3.3 V, the p+ to n-well junctions between the pad and iovdd lose their
reverse bias and return their depletion charge to iovdd. These are the two
fingers of DCPDiode (1.26 by 27.78 um each) and the secondary protection's DP
(0.64 by 4.98 um) behind the rppd resistor. For a junction of zero-bias
capacitance C0, grading m and built-in voltage vj, the charge from a reverse
bias V to zero is C0 vj / (1 - m) ((1 + V / vj)^(1 - m) - 1). With the kit's
``dparea`` (0.8252 fF/um2, m 0.3171, vj 0.6628 V) and ``dpperim`` (0.03657
fF/um, m 0.1512, vj 0.5241 V) the three junctions give 0.1528 pC, and 3.3 V
times that is 0.5044 pJ.

.. list-table::
   :header-rows: 1

   * - IOPadIn at typ_1p2V_3p3V_25C
     - By hand (pJ)
     - Library, whole table (pJ)
   * - input ``rise_power`` iovdd
     - -0.5044
     - -0.5036 to -0.5039
   * - input ``fall_power`` iovdd
     - +0.5044
     - +0.5038 to +0.5040
   * - input ``rise_power`` vdd
     -
     - -0.0061 to -0.0020

The library lies within 0.2 % of the hand figure. A factor of 2 would give 1.01
or 0.25 pJ, and swapped supplies would put 0.006 pJ or less in the iovdd table.
``tests/test_check_power.py`` repeats the calculation from the kit's model file
and the generated netlist and requires 1 %.

The load term was checked the same way. The load's charge C times iovdd all
comes from iovdd, so the total iovdd energy of a rising output, internal energy
plus C iovdd^2, must grow by iovdd^2 per unit of load while the internal energy
hardly moves. On Out4mA at typical and 0.02 ns the library gives 2.0739 pJ at 1
pF and 2.1040 pJ at 10 pF, so the total grows by 10.893 pJ/pF against 10.89 by
hand. Every output and enable arc of both samples lies within 0.5 % at the
fastest and the slowest slew, and the vdd tables move by less than 0.001 of
that. Half of C V^2 taken off would put the slope at 5.4 pJ/pF, and swapped
supplies near zero. The input arcs, whose ``p2c`` load is charged from vdd, give
1.438 to 1.448 pJ/pF against 1.44 at typical. Both cases are tests.

Leakage of IOPadIn with the pad high
------------------------------------

signoff's report of its run on the ci set gives, for IOPadIn at
typ_1p2V_3p3V_25C with the pad high, "Liberty gives 203.9 pW; all sources in
ngspice give 4777 pW at the configured gmin and 4679 pW at 1e-15". Its leakage
deck holds the pad with an ideal source at 3.3 V and sums the power of every
source, the pad's source included. Our leakage state holds the pad with the 1 S
drive and sums vdd and iovdd only.

To see where the current goes, our own circuit of that state was solved with
``op`` on 2026-12-20. It is ``p0_pad.sp`` as written by ``python -m ilpadcorner
deck corners/ci.toml typ_1p2V_3p3V``, with the drive at 3.3 V and with 0 V
sources placed between iovss and the anodes of DCNDiode and of the secondary
protection's DN, and between iovss and the rppd resistor's substrate terminal.
It gave:

.. list-table::
   :header-rows: 1

   * - Source or device
     - Current
     - Power
   * - vdd source
     - 169.9 pA
     - 203.9 pW
   * - iovdd source
     - below 1 aA
     - 0
   * - drive holding the pad at 3.3 V
     - 1.3859 nA
     - 4573.4 pW
   * - DCNDiode, two n+ to p-well fingers from the pad to iovss
     - 0.9239 nA
     -
   * - DN of the secondary protection, from behind rppd to iovss
     - 0.4620 nA
     -
   * - substrate terminal of rppd
     - 0
     -

The drive's current flows through the three reverse-biased n+ to p-well
junctions into iovss, so it comes from whatever holds the pad and no supply pin
of the pad delivers it. Liberty's ``leakage_power`` with ``related_pg_pin``
counts the power drawn from the cell's own supply pins, so 203.9 pW is the pad's
figure, and the other 4573 pW belongs to the driver of the net. The sum, 4777.3
pW, is signoff's figure, and with ``option gmin=1e-15`` the drive falls to
1.3562 nA and the sum to 4679.4 pW, also signoff's. The 29.7 pA between the two
runs is gmin, 1e-12 S across each of the nine diode elements (area, perimeter
and corner of each junction) at 3.3 V.

The three junctions take nearly the same current although each DCNDiode finger
has 35 um2 and DN 2 um2. The current is the soft breakdown term of the kit's
``darea`` model (bv 11.64 V, ibv 0.3458 uA, nbv 48.9), ibv exp(-(bv - V) / (nbv
Vt)) = 0.453 nA at 3.3 V and 25 C, which ngspice does not scale with the area.
``tests/test_check_power.py`` repeats this run and checks each current.

gmin in the leakage figures
---------------------------

ngspice puts gmin, 1e-12 S by default, across every pn junction. With the pad low,
the pad reverse-biases the p+ to n-well junctions to iovdd, whose breakdown term is
negligible, and at the default gmin the library's ``!pad`` iovdd figure of IOPadIn
at typ_1p2V_3p3V_25C, 98.01 pW, was exactly nine diode elements times 1e-12 S times
(3.3 V)^2: gmin alone. The study behind design review finding 11 found the same
share, 6, 9 or 12 times gmin times iovdd squared, on every iovdd figure with a
reverse-biased pad junction (zero on vdd figures), constant within 0.03 pW from
-40 to 125 C. So it did not limit the interpolation over temperature, which is the
same on both sides of the check, but it set what a figure said about the pad:
IOPadIn's cell_leakage_power of 301 pW was about a quarter solver artifact.

The leakage states now run at ``option gmin=1e-15`` (``decks.LEAKAGE_GMIN``), set
before each block of operating points and set back to the default before the
transients, which keep it. The energies take the end state's leakage off over
their window from the same figures. At 1e-15 the share is at most 12 x 1e-15 x
(3.6 V)^2 = 0.16 pW.

The runs that show it:

* ``python -m ilpadcorner.studies.leakage corners/release.toml --jobs 8 --grid-steps
  20,12`` (2026-12-21) ran every state of the ten release pads at the nine supply
  pairs every 5 C at gmin 1e-15, and at -40, 25, 55, 85 and 125 C at 1e-16. Every
  operating point converged at both. The largest change between the two gmins was
  0.144 pW (InOut30mA ``c2p_en&!c2p`` on iovdd, fast_1p65V_3p6V at 125 C, 71129.4
  against 71129.3 pW). IOPadIn's ``!pad`` iovdd figure at typ_1p2V_3p3V_25C read
  0.0980 pW at 1e-15 and 0.0098 pW at 1e-16, still nine times gmin times iovdd
  squared, so the pad's own current there lies below 0.01 pW. With the pad high,
  the iovdd figure is 4e-9 pW; the smallest figure of the study was 1e-10 pW, all
  positive, so every figure has a logarithm.
* ``make check-gmin`` (``ilpadcorner/checks/gmin.py``) runs in CI on the ci set.
  It reads that figure from the written library, which must lie below 1 pW, and
  runs IOPadIn's states again at 1e-16: every figure must agree with the library
  within this check's bound of 131 pW. Its run on the ci set of 2026-12-21
  read 0.0980 pW at 1e-15 and 0.0098 pW at 1e-16 on that figure, and no other
  figure of the pad moved by more than 0.0002 pW.

signoff's own leakage runs sum every source of a state and report it at its
configured gmin and at 1e-15, and its arcs check passed on both CI sets after the
change (264 of 264 and 135 of 135 items, runs of 2026-12-21), so no ``tool:`` row
is needed. Three of its items:

.. list-table::
   :header-rows: 1

   * - signoff item
     - Liberty
     - ngspice at the configured gmin
     - ngspice at 1e-15
   * - IOPadIn ``!pad`` at typ_1p2V_3p3V_25C
     - 300.9 pW
     - 398.8 pW
     - 300.9 pW
   * - IOPadIn ``!pad`` at slow_1p08V_2p25V_m40C
     - 8.772 pW
     - 54.29 pW
     - 8.772 pW
   * - IOPadIn ``!pad`` at slow_1p08V_2p25V_55C (held out)
     - 69.26 pW
     - 114.8 pW
     - 69.31 pW

Not run
-------

The check was not run on the kit set. Its run on the release set of 2026-12-21
passed at all 45 corners, with the worst leakage at each 55 C corner in
doc/release.rst. No energy is written for the disable arcs, so none is compared.
