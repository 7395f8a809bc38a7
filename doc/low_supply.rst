The 2.5 V I/O supply
====================

The release set adds a 2.5 V I/O supply at each process: typ 1.2/2.5 V, slow
1.08/2.25 V and fast 1.32/2.75 V, swept over -40, 25, 85 and 125 C like the shipped
pairs. The kit ships no Liberty at these supplies, so their conventions and grids come
from the set's ``kit_header``. All six shipped corners have the same thresholds and
grids (doc/method.rst), so the choice does not matter.

Before the set was characterised, a study showed that every pad works at the weakest
of these corners, ss at 1.08 V and 2.25 V, at -40 and at 125 C::

    python -m ilpadcorner.studies.works corners/release.toml slow_1p08V_2p25V

A pad works when each static state settles within 10 % of its rail as its function
says, and when both edges of every arc class can be measured at the smallest and the
largest load of the arc's grid, each at the first and the last input slew. The static
states are the leakage states of the session deck, with every input driven. A driven
pad must follow ``c2p``, a disabled pad keeps the level that holds it, and ``p2c``
must follow the pad. The edges are measured with the session's own decks and judged
by the same checks as a characterisation, so a window that ends before an edge has
settled fails.

Result
------

The run of 2026-12-20 (log ``build/works/slow_1p08V_2p25V/session.log``) found that
all ten pads of the release set work at both temperatures. Every static level lay
within 0.005 % of its rail, because no state loads the pad. The slowest edges were
these.

.. list-table::
   :header-rows: 1

   * - Pad
     - States
     - Largest output rise delay, 125 C
     - Largest output rise transition, 125 C
   * - sg13g2_IOPadIn
     - 2
     - (input fall delay 2.557 ns)
     - (input transition 0.512 ns)
   * - sg13g2_IOPadOut4mA
     - 2
     - 12.38 ns
     - 18.77 ns
   * - sg13g2_IOPadOut16mA
     - 2
     - 7.41 ns
     - 7.18 ns
   * - sg13g2_IOPadOut30mA
     - 2
     - 8.58 ns
     - 7.82 ns
   * - sg13g2_IOPadTriOut4mA
     - 4
     - 11.49 ns
     - 18.76 ns
   * - sg13g2_IOPadTriOut16mA
     - 4
     - 5.36 ns
     - 4.90 ns
   * - sg13g2_IOPadTriOut30mA
     - 4
     - 5.13 ns
     - 3.11 ns
   * - sg13g2_IOPadInOut4mA
     - 6
     - 11.51 ns
     - 18.80 ns
   * - sg13g2_IOPadInOut16mA
     - 6
     - 5.36 ns
     - 4.91 ns
   * - sg13g2_IOPadInOut30mA
     - 6
     - 5.13 ns
     - 3.11 ns

So no pad is left out of a 2.5 V library.

The first run of the study failed five pads at 125 C, and not because the pads failed.
The Out4mA rise at 10 pF took 18.8 ns against 14.0 ns at 3.0 V, while the deck's rule
for the expected transition scales with iovdd and so read it shorter, and the edge
did not settle within its window. The driver's gate drive falls faster than the swing
it covers. Decks for an I/O supply below 3 V now scale their windows, and the step
limit of the pad-side transients, by (3.3 V / iovdd) squared, which left every deck
at 3.0 V and above unchanged, and the second run passed all ten pads. (The input
transients' step limit later went back to the process's factor alone, because
``p2c`` switches in the core domain; design review row 34.) The study was run only at the slow corner. The typical
and fast 2.5 V corners have more drive, and their own sessions check every window
again.
