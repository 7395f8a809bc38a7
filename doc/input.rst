Input pads
==========

The input arc runs from ``pad`` to ``p2c``. The pad is forced through an ideal
drive (a 1 S behavioural source following a PWL ramp at the I/O swing), with no
pad load and, on the bidirectional pad, with ``c2p_en`` and ``c2p`` low. The
load index is the capacitance on ``p2c``. The same drive gives the pad pin's
capacitance, as the charge it delivers over the swing.

Since 2026-12-22 the input index reaches from 1 fF, the load of one core gate, to
19 ns, the slowest edge that a pad of the release drives, past the kit's 0.024 pF and
3.5 ns (doc/reach.rst). The tables below are of the library of 2026-12-20, on the
kit's grid.

Negative delays
---------------

The delay runs from the pad's 50 % crossing, 1.65 V, to ``p2c``'s 50 % crossing,
0.6 V. The receiver behind the protection resistor is an inverter on the core
supply, so it switches far below the middle of the pad's swing. From the change
of the delay with input slew, the rising pad switches ``p2c`` at about 0.88 V,
which the pad reaches well before 1.65 V on a slow ramp. The rise delay
therefore falls as the slew grows and turns negative. On the falling edge the
switching point lies below 1.65 V on the late side, so the fall delay grows with
slew instead.

In the library of 2026-12-20 (``make``, typical corner, both input pads give the
same tables within 0.1 ps), ``cell_rise`` is:

.. list-table::
   :header-rows: 1

   * - Slew (ns)
     - 0.024 pF
     - 0.048 pF
     - 0.096 pF
     - 0.144 pF
     - 0.192 pF
     - 0.24 pF
   * - 0.12
     - 0.0738
     - 0.0927
     - 0.1264
     - 0.1589
     - 0.1912
     - 0.2234
   * - 0.6
     - -0.0022
     - 0.0173
     - 0.0521
     - 0.0857
     - 0.1189
     - 0.1520
   * - 1.2
     - -0.1416
     - -0.1207
     - -0.0853
     - -0.0518
     - -0.0189
     - 0.0139
   * - 3.5
     - -0.7888
     - -0.7622
     - -0.7223
     - -0.6878
     - -0.6550
     - -0.6226

The rise delay turns negative from a slew of 0.6 ns at the lightest load and
from 1.2 ns up to 0.192 pF, and it is negative at every load from 2.4 ns. The
tables keep these values as measured. In signoff's run of the same day OpenSTA
and Yosys read them with no complaint, and its direct run of the rise delay at
1.8 ns and 72 fF gave -257.7 ps against the table's -263.3 ps.

A Verilog path delay cannot be negative, so the specify model, once written, will
take its reference point where the value is positive.

The node of the protection resistor
-----------------------------------

The protection resistor ``rppd`` has a third terminal on the node ``sub!``,
which no pad pin drives. ngspice treats it as a node of its own in each resistor,
so in the kit's text it floats, and the operating point does not converge (the
deck stops after gmin and source stepping fail). The generated netlist ties
``sub!`` to ``iovss``, the substrate's potential.

``make substrate-study`` (``python -m ilpadcorner.studies.substrate``) runs IOPadIn at
four index pairs with ``sub!`` on ``iovss``, as the kit leaves it, and on
``iovdd``, the far rail, as a second simulation of how much the choice matters.
The run of 2026-12-20 gave:

.. list-table::
   :header-rows: 1

   * - Slew (ns)
     - Load (pF)
     - Edge
     - ``iovss`` (ps)
     - ``iovdd`` (ps)
   * - 0.12
     - 0.024
     - rise
     - 73.85
     - 73.85
   * - 0.12
     - 0.024
     - fall
     - 431.16
     - 431.16
   * - 3.5
     - 0.024
     - rise
     - -788.81
     - -788.81
   * - 3.5
     - 0.024
     - fall
     - 2227.80
     - 2227.80
   * - 3.5
     - 0.24
     - rise
     - -622.51
     - -622.51
   * - 3.5
     - 0.24
     - fall
     - 2385.92
     - 2385.92
   * - 0.6
     - 0.144
     - rise
     - 85.77
     - 85.77
   * - 0.6
     - 0.144
     - fall
     - 758.89
     - 758.89

Moving ``sub!`` across the whole I/O swing changes no input delay by as much as
0.01 ps, so the choice does not matter for timing, and the kit's own text cannot
be simulated at all.
