Characterisation method
=======================

We characterise the pads on the kit's own transistor netlist with ngspice. A
corner set (``corners/*.toml``) names the pads and the supply corners, and each
supply corner is one ngspice session that loads the models once and loops over
temperature, load and input slew. The session's results become one Liberty cell
per pad and operating corner, and make merges the cells of a corner into one
library, ``build/liberty/CORNER/ilpadcorner_CORNER.lib``.

Netlist
-------

The decks include ``build/netlist/sg13g2_io_ilpadcorner.spi``, which make
generates from the kit's ``sg13g2_io.spi``. With ngspice 45 the kit's
``dantenna`` diode stops a transient with "Timestep too small" as soon as a gate
node settles near its rail. The generated netlist therefore calls
``dantenna_notransit``, a copy of the kit's subcircuit whose ``darea`` and
``dperim`` models carry ``tt=0``. The copy is taken from the kit's
``diodes.lib`` at build time. The transit time only acts while the diode
conducts forward, which a load within the rails never causes. The
``sub!`` node of the protection resistor ``rppd`` is tied to ``iovss`` in the
subcircuits that have an ``iovss`` port.

The same file is given to signoff with its ``netlist`` key, so both sides
simulate one circuit. ``tests/test_netlist.py`` compares the two netlists by a
second simulation on the rising edge of Out16mA at typical and 1 pF, where the
kit's netlist still converges. In the run of 2026-12-20 the delays were
1331.026 ps (kit) and 1331.012 ps (generated), and the 10-90 % slews
471.553 ps and 471.538 ps.

Sessions and decks
------------------

The deck is built from the templates in ``ilpadcorner/decks/``. Each pad and arc
class gets its own instance with its own supply sources, so the current of each
supply can be integrated per pad. The ``.control`` script is generated in
Python and written out point by point: for every temperature it sets
``option temp``, runs an operating point for each static input state, and then
for every load and slew index it alters the load capacitors and the input
sources, runs one transient and makes its measurements. Each point is framed by
``echo ilpc-point ID`` and ``echo ilpc-end ID`` lines, and every plot is
destroyed once measured.

All pad-side edges of a pass share one transient. The input source is a pulse
that rises at 0.1 ns and falls once the rise has settled, so each transient
measures both edges. A window per edge is the input ramp plus 3 ns plus four
expected output transitions, where the expected transition is
``0.1 ns + iovdd * C / I``, with ``I`` the drive current in the pad's name. The
largest internal step is this expected transition divided by 25. The
convergence study in doc/convergence.rst chose that figure. The transient stops
at the next half nanosecond past the last window, because ngspice can fail to
place its very last point.

A transient that stops before its last window ends is run again with half the
step, twice at most. The script prints the time the transient reached, and the
measurement parser fails the session, naming the point, if that time lies before
the window end. ngspice exits with 1 after any failed analysis, also one that a
retry replaced, so completeness is judged from the log, point by point.

The ngspice options come from ``ilpadcorner.spice.OPTIONS`` (``reltol=1e-4``) and
are written both into our decks and into signoff's ``[spice] options``.

Measurement
-----------

Thresholds, slew derate and units are read from the kit's
``sg13g2_io_typ_1p2V_3p3V_25C.lib`` with liberty-parser. Each threshold is a
share of the pin's own supply: the pad swings to ``iovdd``, ``c2p`` to ``vdd``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
   * - delay
     - from the input's 50 % crossing to the output's 50 % crossing
   * - transition
     - 10 % to 90 % of the swing, divided by ``slew_derate_from_library``
   * - input ramp
     - a straight ramp whose 10-90 % time is the table slew times the derate,
       so the full ramp lasts slew / 0.8
   * - internal energy
     - the charge each supply gives over the edge's window times its voltage,
       less the leakage of the state after the edge over the window, and less
       ``C * iovdd^2`` for ``iovdd`` on a rising pad; written per supply with
       ``related_pg_pin``
   * - input capacitance
     - the charge the ``c2p`` source gives over the edge divided by ``vdd``,
       averaged over every point of the corner, per edge
   * - leakage
     - operating point current of each supply times its voltage, for each static
       input state, written with ``when`` and ``related_pg_pin``

A measurement that ngspice cannot make prints no value, and the parser raises an
error that names the measurement, the point and the session log. No point is
ever given a default. The characterisation also fails a point whose output
settles less than two measured transitions before its window ends, because the
energy integral would be cut short.

Results are cached in ``build/cache`` under the SHA-256 of the deck text. The
deck text holds the kit version (the changelog heading and a digest of every
model, OSDI and netlist file the decks read), the ngspice version and the digest
of the generated netlist, so a change in any of them runs the session again. An
entry is written under a temporary name and renamed when complete, and an entry
that does not parse is an error that names the file.

Liberty
-------

Tables are NLDM on the kit's template names and on each pad pin's own kit grid,
index_1 input slew and index_2 the load placed outside the pad, in pF. Each
input pin gets ``max_transition`` at its last slew index and each output pin
``max_capacitance`` at its last load index, so the kit header's defaults
(0.3 pF and 1.2 ns) do not flag every pad at board loads. Area comes from the
kit's LEF.

Interpolation is bilinear inside the grid and linear from the last interval
outside it. ``tests/test_tables.py`` checks it against values worked out in the
test, off the grid in both axes, in the last interval and beyond the grid, and
compares it with OpenSTA's ``report_dcalc`` at four such points on a table whose
corners all differ.
