SDF of the pad ring
===================

The integrators time a pad ring, so we write the ring's SDF as well as each pad's
models. ``rings/ring.v`` is a small ring of that kind: one pad of each of the six kinds
of the default set and a second loop-back at the 4 mA pad's largest board load,
driven and read by the kit's sg13g2_stdcell flip-flops
(``sg13g2_dfrbpq_1``) and buffers, with a tie cell for the pins that stay high.
``rings/ring.sdc`` gives the board loads and the slews at the core's ports.

============== ====================== ========================================== ===========
instance       pad                    connected to                               board load
============== ====================== ========================================== ===========
out4           sg13g2_IOPadOut4mA     flop and buffer, pad on the board net      1 pF
receiver       sg13g2_IOPadIn         the board net, p2c through a buffer to a   (same net)
                                      capturing flop
bidir          sg13g2_IOPadInOut30mA  flop and buffer on c2p, c2p_en tied high,  1 pF
                                      p2c to a flop
three          sg13g2_IOPadTriOut16mA c2p tied high, c2p_en from a flop and      2 pF
                                      buffer
out16          sg13g2_IOPadOut16mA    flop                                       3 pF
out30          sg13g2_IOPadOut30mA    flop                                       4 pF
out4_heavy     sg13g2_IOPadOut4mA     flop and buffer, pad on a second board     9.8 pF
                                      net
receiver_heavy sg13g2_IOPadIn         that net, p2c through a buffer to a        (same net)
                                      capturing flop
============== ====================== ========================================== ===========

``make sdf`` runs ``python -m ilpadcorner.views.sdf rings/ring.toml`` and writes
``build/sdf/ring.sdf``. It took about 2 s on 2026-12-21. The committed sample is ``sdf/ring.sdf``,
and signoff's ``[[rebuilt]]`` compares it with the fresh one.

How the values are found
------------------------

Every value is a min:typ:max triad over the triad set of the Verilog views
(fast_1p32V_3p6V_m40C, typ_1p2V_3p3V_25C and slow_1p08V_3p0V_125C), built by the same
triad builder and slot map as the Verilog models. Min is the least of the three corners'
values and max the greatest, with typ from the typical corner.

For each corner we run OpenSTA once on the ring (``sta/sdf_corner.tcl``), with the kit's
standard-cell Liberty of that corner beside ours. For each pad instance and arc,
``report_dcalc -digits 6`` gives the input slew and the total load of each edge, and we
look our table of that corner up there by the bilinear rule; a point outside the table's
range stops the writer (below). The slew must be taken at the pad pin, not at the driving cell's
output. The standard cells measure slew at 20 to 80 % and the pads at 10 to 90 %, and
OpenSTA converts between them. In ``make sdf`` of 2026-12-21, at typ, the buffer ``drive_loop`` rises with a slew of
0.0913 ns, which reaches ``out4/c2p`` as 0.1217 ns (0.8 / 0.6 of it). At slow the
buffer's 0.1343 ns becomes 0.1790 ns, and the pad's rise delay there is 2.4402 ns where
the unconverted slew would give 2.4213 ns. A test drives ``out4`` from the buffer and
checks the conversion.

The same OpenSTA run writes its own SDF of the ring at that corner. The standard cells'
IOPATH values come from there, and the pad instances in it serve check-views as the
second method. OpenSTA writes each value as ``early::late``, which differ by up to
1.1 ps at typ (0.1992 against 0.2003 ns on the launching flops' clock to Q). We take the late value
at every corner, for the pads as for the standard cells.

Format
------

The header carries SDFVERSION 3.0, DESIGN, VENDOR, PROGRAM (the generator), DIVIDER and
TIMESCALE 1ns, with a comment line naming the generator. Values have four decimals. A
path whose output never goes to Z has rise and fall. The path from ``c2p_en`` to ``pad``
has the six-transition form (0-1, 1-0, 0-z, z-1, 1-z, z-0), where 0-1 and 1-0 repeat z-1
and z-0. The receiver of the bidirectional pad is written as
``(COND c2p_en == 1'b0 (IOPATH pad p2c ...))``, from its Liberty ``when``. Negative
input delays are written as measured. IOPadIn's input rise is -0.1305, -0.1435 and
-0.1624 ns at fast, typ and slow, so its triad's min comes from the slow corner and its
max from the fast one.

OpenSTA leaves the flops' reset to Q arcs out of its timing by default and writes them
as zero. Our Tcl sets ``sta_preset_clear_arcs_enabled``, so those IOPATHs carry their
delays (0.1851:0.2637:0.3891 ns on the launching flops), and the writer fails on any
IOPATH that is zero at every corner.

The file has no INTERCONNECT and no TIMINGCHECK entries. The ring has no parasitics, so
every wire delay is zero, and the writer fails if OpenSTA's SDF holds a non-zero one.
Setup and hold stay with the standard cells' Liberty. A set has one ring at most,
because the writer and the checks keep one ring's files under ``build/sdf`` and
``build/check-paths``, and make stops when two rings name the same corner set.

Values outside the grid
-----------------------

No written view holds a value read outside the simulated grid (the plan, Tables and
interpolation). Where OpenSTA puts a pad arc's slew or load outside the index range of
the table that the writer would read, the writer stops with the instance, the arc, the
corner, the value and the range, for instance ``receiver pad to p2c cell_rise at
typ_1p2V_3p3V_25C: OpenSTA reads the table outside its range, slew 19.2 ns against 0.12
to 19``. The answer is a grid that reaches what the ring reads, not a value extrapolated
into the SDF. ``tests/test_sdf.py`` writes a value at each end of a table and refuses one
just past each end.

Two kinds of pad value used to lie outside the grid. The ``p2c`` pins drive one gate,
1.5 to 2.7 fF, below the kit's first input load of 0.024 pF; the input tables now start
at 1 fF (doc/reach.rst). The pins tied high by the tie cell (``bidir/c2p_en`` and
``three/c2p``) never switch: OpenSTA holds them at their logic value
(``sta::pin_sim_logic_value``, printed by ``sta/sdf_corner.tcl``) and reports their arcs at
a slew of 0, below every table. The writer reads no table for such an arc. It writes
its values empty, ``()``, which leaves the arc unannotated, and ``points.json`` gives the
level in place of the point. check-views accepts an empty value only where its own
OpenSTA run holds the pin at the same level at all three corners, and check-tools
accepts an unannotated arc only from a pin that OpenSTA holds at a constant.

``make study-receiver-load`` runs IOPadIn's input arc directly at 1.5, 2, 2.5 and 3 fF
and at 0.24, 0.9 and 1.2 ns at each triad corner and reads the table there. In its run
of 2026-12-22, with the tables that start at 1 fF, all 144 figures lay within the bound
of 5 % or 2 ps; the worst was 0.08 of it (a rise 0.15 ps off at slow_1p08V_3p0V_125C,
0.9 ns, 2.5 fF), and 0.04 and 0.03 of it at typ and fast. On 2026-12-21, when the tables
began at 0.024 pF and those loads were read from the first interval extended, the rise
lay 7.45 to 11.27 ps above the direct runs at typ and slow, past the bound.

Checks
------

=================== ==============================================================
command             what it checks on the SDF
=================== ==============================================================
make check-views    each pad triad equals our Liberty at OpenSTA's slew and load,
                    is ordered and sits in its position, and OpenSTA's own SDF at
                    each triad corner gives the same values (doc/views.rst)
make check-tools    OpenSTA reads the ring with our library and the SDF with
                    ``read_sdf`` at each triad corner with no warning, and every
                    cell arc is annotated but those from tied pins
make check-paths    whole paths timed with the SDF against ngspice (doc/paths.rst)
make check-pending  no pending row leaves a ring pad out of a triad corner's
                    library, where it would link as a black box
=================== ==============================================================
