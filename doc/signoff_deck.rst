signoff's decks against ours
============================

signoff simulates every table again from what its configuration says, so its
decks must describe the circuit that our sessions simulated. We read the arc
deck that signoff wrote for sg13g2_IOPadOut16mA at typ_1p2V_3p3V_25C
(``build/signoff/ilpadcorner/models/sg13g2_IOPadOut16mA/typ_1p2V_3p3V_25C/arcs1-0.sp``,
signoff 1.6c, written by ``make signoff`` in the working tree on 2026-12-20)
together with its ``leakage.sp`` and ``logic.sp``, and compared them with our
session deck for ``typ_1p2V_3p3V``.

.. list-table::
   :header-rows: 1

   * - Item
     - signoff's deck
     - our deck
     - Equal
   * - MOS sections
     - ``cornerMOSlv.lib mos_tt``, ``cornerMOShv.lib mos_tt``
     - the same
     - yes
   * - diode, resistor and capacitor sections
     - ``dio_tt``, ``res_typ``, ``cap_typ``
     - the same
     - yes
   * - other sections
     - ``cornerHBT.lib hbt_typ`` and ``sg13g2_bondpad.lib``
     - none
     - the pads use no HBT and no bond pad model, so nothing changes
   * - pad netlist
     - ``build/netlist/sg13g2_io_ilpadcorner.spi``, included as it is
     - the same file, copied into the run folder
     - yes
   * - supplies
     - ``vdd`` 1.2 V, ``iovdd`` 3.3 V (from ``vddio``), ``vss`` and ``iovss`` 0 V
     - the same
     - yes
   * - temperature
     - ``.temp 25``
     - ``option temp=25``
     - yes
   * - load
     - ``cload_pad pad 0``, altered to the table index, outside the pad
     - ``C*_load`` on the pad net, altered to the table index, outside the pad
     - yes
   * - input edge
     - straight PWL ramp
     - straight pulse ramp of the same 10-90 % time
     - yes
   * - options
     - ``.option seed=1 reltol=1e-4 klu`` and then, in the arc decks,
       ``.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
       abstol=...``
     - ``.options reltol=1e-4 klu``
     - no
   * - ``p2c`` of the bidirectional pad while its pad-side arcs are measured
     - the pad's table load (``alter cload_p2c = 1e-12`` beside ``cload_pad``)
     - 1 fF
     - no, but the pad's delays and slews do not depend on it

The model sections, the netlist and the supplies are equal, which was the
purpose of the comparison. The options are not: signoff puts our
``[spice] options`` line first and then its own line, whose ``reltol=1e-3``
replaces ours in the arc decks. The leakage deck also sets its own
``abstol=1e-9``, and reports leakage both at the configured ``gmin`` and at
``gmin=1e-15``. This stands on the pending list as the row
``project:tool:spice-options``.

The effect on the arc figures was read from ``report.json`` of signoff's run of
2026-12-20 on the library of the six pads built with one circuit per pad
(``make`` then ``signoff run``), by comparing ``table_ps`` with ``ngspice_ps``
on every arcs item.

.. list-table::
   :header-rows: 1

   * - Pad
     - worst delay error, grid point
     - worst slew error, grid point
     - worst delay error, between points
     - worst slew error, between points
   * - sg13g2_IOPadIn
     - -0.20 % (-0.2 ps)
     - -0.48 % (-0.7 ps)
     - -1.65 % (-1.1 ps)
     - +0.22 % (+0.3 ps)
   * - sg13g2_IOPadOut4mA
     - -0.26 %
     - -0.39 %
     - -0.28 %
     - -0.44 %
   * - sg13g2_IOPadOut16mA
     - -0.05 %
     - -0.18 %
     - -0.05 %
     - -0.06 %
   * - sg13g2_IOPadOut30mA
     - -0.04 %
     - -0.02 %
     - -1.09 %
     - -1.78 %
   * - sg13g2_IOPadTriOut16mA
     - +0.57 % (enable)
     - -2.00 % (enable)
     - +0.54 % (enable)
     - -1.15 % (enable)
   * - sg13g2_IOPadInOut30mA
     - +0.01 %
     - -0.05 %
     - -0.17 %
     - +0.17 %

The grid-point errors, where no interpolation is involved, are the gap between
the two sides' integration settings. They stay within 0.6 % on delays and 2 %
on slews, the largest on the enable edges, which signoff starts from a pad held
at the other rail by its own pull. The largest errors between points are those
of Out30mA at 4 pF, where bilinear interpolation over the kit's load interval
from 2 to 6 pF adds to that gap. signoff simulates no disable table and none of
InOut30mA's enable and input arcs (doc/three_state.rst).
