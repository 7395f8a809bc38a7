Liberty round trip
==================

``make check-round-trip`` reads every library that make writes for the set back
with liberty-parser and holds it against the session record it was written from.
Each corner has two written libraries, the library proper and the library of
every pad under ``all/``, and both are checked. The expected values come from
the record through the same functions that the writer calls: ``pad_data`` at a
swept temperature, ``interpolated_pad_data`` at a held-out one, the supply
corner's kit header, the grid templates, and the writer's maps of
``timing_type`` and ``timing_sense``. The check does not reuse the writer's text,
so a table written under the wrong arc or pin shows up as a mismatch.

What is compared
----------------

Every group of the library is matched by its key, and a group that the record
implies but the file lacks fails, as does a group that the file holds and the
record does not imply. A pad that a liberty presence row of the pending list
leaves out must be absent from the library proper and present in the library of
every pad.

.. list-table::
   :header-rows: 1

   * - group
     - key
     - compared
   * - library
     - its name
     - units, thresholds and derate, nominal process, temperature and voltage,
       ``voltage_map``, ``capacitive_load_unit``, operating conditions and the
       index and variables of every template
   * - cell
     - pad name
     - area, ``pad_cell``, ``dont_touch``, ``dont_use``,
       ``cell_leakage_power``, and the type and voltage name of the four
       ``pg_pin`` groups
   * - ``leakage_power``
     - ``when`` and ``related_pg_pin``
     - ``value``
   * - pin
     - pin name
     - direction, ``is_pad``, ``function``, ``three_state``, ``capacitance``,
       ``rise_capacitance``, ``fall_capacitance``, ``max_transition``,
       ``max_capacitance``, related power and ground pins
   * - ``timing``
     - ``related_pin`` and ``timing_type``
     - ``timing_sense``, ``when``, ``sdf_cond``, and each table's template,
       ``index_1``, ``index_2`` and values
   * - ``internal_power``
     - ``related_pin`` and ``related_pg_pin``
     - ``rise_power`` and ``fall_power`` tables as above

An attribute that is not in the table also fails, except the library's
``comment``.

Precision
---------

The writer prints every number with six significant digits (``%.6g``). A number
read back passes when its float equals exactly the float of the record's value
printed that way, ``float(text) == float(number(value))``. A change to the record
below half a unit of the sixth digit therefore still passes, while a file that
differs from the rounded value in any digit fails. For example, a delay of
1.3123549 ns in the record agrees with a written 1.31235, and 1.3123551 ns does
not.

OpenSTA's lookups
-----------------

liberty-parser writes the parsed library back as text with its own writer
(``str()`` of the library group). OpenSTA must read that text, and the library
itself, with no line of its output starting with Warning or Error. OpenSTA has no
command that prints a table, so we read its tables through its own lookups
instead. ``sta/round_trip.tcl`` instantiates every cell once, with each pin on a
port of its own, and for every arc at every index point of its delay table it
sets the input transition and the load and prints ``report_dcalc`` with twelve
digits. A table over slew alone, the disable arc's, is read at the first load of
its transition table. The same script runs once on the library and once on
liberty-parser's text, and every report must agree line for line.

``report_dcalc`` also prints the table entries around each lookup, with their
slew and load indexes, so OpenSTA's own copy of the tables can be read from the
log of liberty-parser's text. Every printed entry and index must equal the
record's value as written, within 3e-7 of it, because OpenSTA keeps its tables
in single precision and in seconds and farads (a change of one unit in the sixth
written digit is at least 1e-6 of the number). Every entry of every delay and
transition table must be printed at least once. OpenSTA's disable arcs ``0Z``
and ``1Z`` read the ``cell_rise`` and ``cell_fall`` tables, its enable arcs ``Z1``
and ``Z0`` likewise.

Note that OpenSTA adds the pad pin's own capacitance of a three-state or
bidirectional pad to the net's load, so those lookups sit that far past the load
index. The offset is the same in both reads. The written-back text, the netlist,
the list of lookups and both logs are kept under ``build/check-round-trip/``.

Results
-------

``make check-round-trip`` on the default set and
``make CORNERS=corners/lowio.toml check-round-trip`` both passed on 2026-12-22,
on the libraries of both CI sets built from commit ab599b3 with this check's
change, every session from the cache. CI runs both on every landing. The figures are the
same for the library proper and the library of every pad, since the pending list
leaves no pad out.

.. list-table::
   :header-rows: 1

   * - set
     - corners
     - values per library
     - lookups per library
     - delays and slews per library
     - printed entries per library
   * - ci
     - typ_1p2V_3p3V_25C, slow_1p08V_3p0V_125C, fast_1p32V_3p6V_m40C
     - 5703
     - 516
     - 1408 each
     - 10928
   * - lowio
     - slow_1p08V_2p25V at -40, 25, 55 (held out), 85 and 125 C
     - 3152
     - 292
     - 876 each
     - 6840

A lookup can print more than one delay, because ``report_dcalc`` gives every arc
between the two pins (the enable and disable arcs of ``c2p_en``) and every slew
that reaches the pin (a bidirectional pad's own driver and its port).
