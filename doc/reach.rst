Input arcs past the kit's grid
==============================

The input arc (``pad`` to ``p2c``) of IOPadIn and of the bidirectional pads has
an index that reaches past the kit's grid, because a real ring loads ``p2c``
with less than the kit's first load and drives ``pad`` with slower edges than
the kit's last slew. ``grids/reach.toml`` sets the first load and the last slew,
and the grid study may add points between those ends and the kit's. ``make
check-reach`` compares the tables in these added intervals with ngspice runs of
our own decks at points that no table holds.

The ends
--------

The load index starts at 1 fF: a ``p2c`` net that drives one core gate sees about
1.5 to 3 fF (``rings/ring.v``), where the kit's first input load is 0.024 pF. The
slew index ends at 19 ns. A pad's input slew is set by what drives the board
net, which may be a pad of this library, so ``python -m
ilpadcorner.studies.reach corners/release.toml`` runs every pad with an output
arc at its last load index and at its first and last slew index, at each supply
pair's coldest and hottest temperature. In its run of 2026-12-22 the largest
output transition was 18.797 ns, sg13g2_IOPadInOut4mA's rise at 10 pF at
slow_1p08V_2p25V_125C, and every pair's hottest temperature gave its largest.
It is rounded up to the next ns. The first load and last slew become index
points, every kit point stays, and the pad pin's ``max_transition`` follows the
new last slew (``p2c``'s ``max_capacitance`` stays the kit's last load).

How the points are drawn
------------------------

At every operating corner of the set, held-out temperatures included, each pad
of the set with an input arc gets its points from the grid that the library is
written with (the kit's points, the ends of the reach and the points that the
grid study added). The check holds no interval of its own, so a point that
the grid study adds splits an interval here as well. Every slew interval above
the kit's last slew gets one point, at a load drawn over the whole load range.
Every load interval below the kit's first load gets one point, at a slew drawn
over the whole slew range. Both coordinates are uniform in their logarithm and
rounded to four significant digits, and a value that rounds onto the end of its
interval is drawn again. The generator has the fixed seed 20261222, and every
corner's points are drawn in order before any run, so ``CHECK_JOBS`` does not
change them.

How the points are judged
-------------------------

The points of a corner are run in one session of our decks at that corner's own
temperature, with the core circuits alone, as ``make check-disable`` runs its
points. The library read is the one of every pad, under ``all/`` in the corner's
folder. Its ``cell_rise``, ``cell_fall``, ``rise_transition`` and
``fall_transition`` tables of the input arc are looked up bilinearly at the same
points and held against ngspice's figures. A figure fails when it differs from
ngspice's by more than the specification's bound of 5 % or 2 ps, whichever is
larger.

The check also fails on a missing library or table, a table that does not
parse, an index that stops short of the reach's last slew or first load, a
grid that reaches no further than the kit's, a run that does not complete and
a figure that is missing or not a number.

It prints one line per corner with the worst figure's share of the bound, the
pad, table and point it was found at, and the table's and ngspice's values. A
FAIL line is printed for each figure outside the bound, and the last line is
the verdict. The command exits with 1 on any miss or error.

.. code-block:: sh

   make check-reach CORNERS=corners/ci.toml CHECK_JOBS=2

CI runs it for the ci and lowio sets, right after the disable check.
``tests/test_check_reach.py`` covers the drawing, the bound at both of its
regimes, the choice of the worst and the failures on a missing or garbled
library, on hand-made tables and Liberty files without ngspice.

Results
-------

``make check-reach CHECK_JOBS=3`` on the default set and ``CHECK_JOBS=4`` on the
low-I/O set, 2026-12-22, with the libraries of that day (the grid of the grid study
of 2026-12-22, doc/method.rst), passed at every corner. The worst figure of each corner,
as a share of the bound:

====================== ====== ===================================================================
corner                 share  where (table and ngspice)
====================== ====== ===================================================================
typ_1p2V_3p3V_25C      0.29   IOPadIn cell_rise at 0.3133 ns, 8.002 fF: 35.3 against 35.9 ps
slow_1p08V_3p0V_125C   0.35   IOPadIn cell_rise at 0.1434 ns, 15.95 fF: 106.7 against 108.6 ps
fast_1p32V_3p6V_m40C   0.16   IOPadIn cell_rise at 0.7929 ns, 17.87 fF: -124.7 against -123.8 ps
slow_1p08V_2p25V_m40C  0.40   IOPadIn fall_transition at 9.552 ns, 67.28 fF: 312.3 against 306.2 ps
slow_1p08V_2p25V_25C   0.68   IOPadIn cell_rise at 2.134 ns, 5.905 fF: 20.0 against 21.3 ps
slow_1p08V_2p25V_55C   0.35   InOut30mA cell_rise at 0.1525 ns, 2.318 fF: 106.6 against 108.6 ps
slow_1p08V_2p25V_85C   0.70   IOPadIn cell_rise at 2.188 ns, 5.438 fF: 17.7 against 19.1 ps
slow_1p08V_2p25V_125C  0.91   InOut30mA cell_rise at 2.199 ns, 14.76 fF: 34.7 against 36.5 ps
====================== ====== ===================================================================

The largest shares lie where the input rise delay is a few ps at the 2.25 V I/O
supply, in the 2 ps regime of the bound; 55 C is the held-out temperature, read
from the tables of its neighbours.
