Timed paths through the pad ring
================================

Our other checks take the pads one arc at a time. Here we time whole paths of the pad
ring (doc/sdf.rst), from a launching flip-flop's clock pin through the standard cells
and the pads to the endpoint, and compare what OpenSTA makes of our views with ngspice
running the same path at transistor level. ``make check-paths`` runs
``python -m ilpadcorner.checks.paths rings/ring.toml --build build --jobs N``.

Each path of ``rings/ring.toml`` is timed at each of its endpoint edges three ways:

- OpenSTA with our Liberty beside the kit's standard-cell Liberty, at each corner of the
  triad set, as a max path.
- OpenSTA with the ring's SDF read as well. Min paths are read with the fast corner's
  libraries and max paths with the slow corner's, because OpenSTA annotates a triad's
  min value on min paths and its max value on max paths.
- One ngspice transient of the path at each corner.

Every OpenSTA delay must agree with ngspice within 10 % (``|sta - spice| / spice``): the
Liberty run of a corner against ngspice at that corner, SDF min against ngspice at the
fast corner and SDF max against ngspice at the slow corner. The command prints a row per
comparison and exits 1 on any miss. It also fails, naming what is missing, when ``sta`` or
``ngspice`` is not on PATH, a library, the SDF or the pad netlist is missing, OpenSTA
prints a warning or an error, a report has no ``data arrival time`` line or one that does
not parse, the SDF leaves a cell arc unannotated, or an ngspice run does not end or a
measurement fails. The table goes to ``build/check-paths/report.txt`` and the figures to
``build/check-paths/report.json``.

============= ============= ============== =============== ============== ============
Path          Launch        Through        Endpoint        Edges          Swing
============= ============= ============== =============== ============== ============
loop-back     launch_loop   receiver/p2c   capture_loop/D  rise, fall     vdd
bidirectional launch_bidir  bidir/pad      pad_bidir       rise, fall     iovdd
enable        launch_enable three/c2p_en   pad_tri         rise           iovdd
out16         launch_out16  out16/pad      pad_out16       rise, fall     iovdd
out30         launch_out30  out30/pad      pad_out30       rise, fall     iovdd
============= ============= ============== =============== ============== ============

OpenSTA
-------

``sta/paths.tcl`` reads the libraries, ``rings/ring.v`` and ``rings/ring.sdc`` as they
are, and for each path and edge runs ``report_checks -from LAUNCH/CLK`` through the
path's pin to its endpoint edge. Its ``data arrival time`` is the delay. The enable path
is timed through the rising ``c2p_en``. When the SDF is read, ``report_annotated_delay``
must count every cell arc as annotated, because an instance that the SDF misses would
silently keep its Liberty delay.

The deck
--------

``ilpadcorner/decks/path.sp`` holds one path at one corner:

- The cells that the path's ``cells`` name, which include every load on its nets (the
  capturing flop behind ``bidir/p2c``, for example). The flops, buffers and the tie cell
  are the kit's standard-cell SPICE netlist, the pads our pad netlist.
- The header of our sessions, with the model sections of the corner, the corner's vdd
  and iovdd as ideal sources, vss and iovss on ground, and ``option temp`` of the corner.
- Each ``set_load`` of ``ring.sdc`` on a net of the deck, as a capacitor.
- A source on each input port of the ring, chosen by the launching flop's pin that it
  reaches. ``reset_b`` is low at the operating point, so every flop starts at 0, and is
  released at 0.2 ns together with ``data`` rising. The clock rises at 2 ns and again one
  period (20 ns) later. The first edge launches the rise, ``data`` falls as the clock
  falls, and the second edge launches the fall. A path timed on its rise alone gets one
  edge. Every ramp runs over 0.1 / 0.6 ns of full swing, so that its 20 to 80 % time is the
  0.1 ns of ``set_input_transition`` and ``set_clock_transition``, because the standard
  cells' Liberty measures slew at 20 and 80 %.

The delay runs from the clock crossing 50 % of vdd to the endpoint's first crossing of 50 %
of its own swing after the edge. As each edge is launched, the endpoint must sit within
10 % of its swing from the old rail, and half a period later within 10 % from the new one,
so a glitch, a pad that lost its level or an edge that never ended fails the run. On the
bidirectional path the pad's slew is measured at our Liberty's thresholds (10 and 90 %).
Each run has a folder of its own (``build/check-paths/runs/PATH_CORNER``), one thread,
and at most ``--jobs`` run at once.

The enable path's pad is disabled until ``c2p_en`` rises, and a disabled pad on a
capacitor only holds the level it had. The deck sets ``.ic v(pad_tri)=0``, which holds the
pad at iovss while ngspice finds the operating point and releases it for the transient.
From there the 2 pF board load keeps it: the pad sat at 0.2 uV at fast and 1.4 uV at slow
as the edge was launched. Without the ``.ic`` the operating point of the floating pad does
not converge and ngspice stops at the first time point. For the same reason the disable
arc is not timed here, because a disabled pad on a capacitor holds its level and no edge
follows. ``make check-disable`` covers that arc against direct runs with the pad held by
an ideal source.

The largest step of the transient is 10 ps (``STEP_PS``). We halved it at the loop-back
and at the bidirectional path, at fast_1p32V_3p6V_m40C, whose delays are the shortest and
edges the fastest, with ``python -m ilpadcorner.checks.paths rings/ring.toml --build build
--step-study PATH fast_1p32V_3p6V_m40C`` on 2026-12-21:

============= ===== ============== ============= ==========
Path          Edge  10 ps (ns)     5 ps (ns)     Move (%)
============= ===== ============== ============= ==========
loop-back     rise  1.12108        1.11946       +0.145
loop-back     fall  1.68581        1.68468       +0.067
bidirectional rise  1.33604        1.33531       +0.055
bidirectional fall  1.13540        1.13444       +0.084
============= ===== ============== ============= ==========

Results
-------

The run was ``make CHECK_JOBS=2 check-paths`` on 2026-12-21, with the libraries and the
SDF of that day. It took 46 s and passed, the worst row being the loop-back's fall with
our Liberty at typ, -6.55 %. Delays are in ns, and an error is OpenSTA's against ngspice.
The SDF column holds min at fast and max at slow.

============= ===== ====== ======= ====== ======= ============= =========
Path          Edge  Corner Liberty SDF    ngspice Liberty error SDF error
============= ===== ====== ======= ====== ======= ============= =========
loop-back     rise  fast   1.0869  1.0550 1.1211  -3.05 %       -5.89 %
loop-back     rise  typ    1.6392         1.6894  -2.97 %
loop-back     rise  slow   2.8542  2.8861 2.9389  -2.88 %       -1.80 %
loop-back     fall  fast   1.5843  1.5844 1.6858  -6.02 %       -6.02 %
loop-back     fall  typ    2.4607         2.6331  -6.55 %
loop-back     fall  slow   4.3357  4.3357 4.6098  -5.95 %       -5.95 %
bidirectional rise  fast   1.3736  1.3736 1.3360  +2.81 %       +2.81 %
bidirectional rise  typ    1.9410         1.8867  +2.88 %
bidirectional rise  slow   3.1977  3.1977 3.1143  +2.68 %       +2.68 %
bidirectional fall  fast   1.1642  1.1643 1.1354  +2.54 %       +2.55 %
bidirectional fall  typ    1.8015         1.7591  +2.41 %
bidirectional fall  slow   3.2908  3.2908 3.2177  +2.27 %       +2.27 %
enable        rise  fast   1.3129  1.3130 1.2855  +2.13 %       +2.14 %
enable        rise  typ    1.8772         1.8369  +2.19 %
enable        rise  slow   3.1240  3.1239 3.0609  +2.06 %       +2.06 %
out16         rise  fast   1.4040  1.4041 1.4167  -0.90 %       -0.89 %
out16         rise  typ    2.0094         2.0521  -2.08 %
out16         rise  slow   3.3042  3.3043 3.4189  -3.35 %       -3.35 %
out16         fall  fast   1.0736  1.0735 1.0534  +1.92 %       +1.91 %
out16         fall  typ    1.6649         1.6314  +2.05 %
out16         fall  slow   3.0653  3.0653 3.0126  +1.75 %       +1.75 %
out30         rise  fast   1.5998  1.5997 1.6291  -1.80 %       -1.81 %
out30         rise  typ    2.2526         2.3169  -2.78 %
out30         rise  slow   3.6374  3.6374 3.7830  -3.85 %       -3.85 %
out30         fall  fast   1.2599  1.2599 1.2452  +1.18 %       +1.18 %
out30         fall  typ    1.9201         1.8945  +1.35 %
out30         fall  slow   3.4502  3.4502 3.4092  +1.20 %       +1.20 %
============= ===== ====== ======= ====== ======= ============= =========

Where OpenSTA and ngspice part
------------------------------

The bidirectional, enable and output paths agree within 3.9 %, and OpenSTA reads low on
the loop-back by up to 6.6 %. The figures below come from OpenSTA and ngspice runs of
copies of the check's script and decks at typ, on 2026-12-21.

- The clock of ``ring.sdc`` is ideal, so OpenSTA took the launching flops' clock slew
  from ``set_clock_transition``, which was missing at first, and timed them at a clock
  slew of 0 where the decks ramp the clock over 0.1 ns. The loop-back then read -5.8 and
  -8.4 % at typ, and its rise with the SDF at min -9.2 %. ``ring.sdc`` now sets the clock
  transition to the port's 0.1 ns, and ``ilpadcorner.ring`` refuses a ring whose two
  differ. In the loop-back deck a clock ramp of 1.7 ps brings both arrivals 41 ps
  earlier, which is the same effect from the other side.
- A table entry is measured with a linear input ramp, while in the ring each stage is
  driven by a waveform with a slow tail. The receiver's fall switches late, with the board
  net at 0.07 V, so its delay follows the tail. Behind Out4mA it takes 1.0766 ns, against
  0.8522 ns with a linear ramp of the same 1.0329 ns slew and the table's 0.8653 ns. Out30
  rises 2.0588 ns after its c2p behind the flop, against 1.9660 ns with a linear ramp of the
  same 0.2278 ns slew and the table's 1.9447 ns.
- The SDF's triad takes the least of the three corners, and the receiver's input rise is
  least at slow (-0.1624 ns against -0.1305 ns at fast, doc/sdf.rst). So the SDF's min
  loop-back rise is 32 ps shorter than the fast Liberty path, -5.89 % against -3.05 %.
- The receiver's p2c drives one buffer, 1.5 to 2.7 fF, below the first load index of its
  tables (0.024 pF), so its delay comes from the first load interval extended (doc/sdf.rst).
  Its share of the loop-back's error was not measured on its own.

Pad slew
--------

The slew at ``bidir/pad`` is reported beside the delays and is not gated.

===== ====== ======= ======= ========
Edge  Corner OpenSTA ngspice Error
===== ====== ======= ======= ========
rise  fast   0.3948  0.3361  +17.48 %
rise  typ    0.5225  0.4599  +13.62 %
rise  slow   0.7719  0.6876  +12.25 %
fall  fast   0.6721  0.6670  +0.77 %
fall  typ    0.8886  0.8839  +0.53 %
fall  slow   1.3168  1.2993  +1.35 %
===== ====== ======= ======= ========

The rise has two parts at typ. OpenSTA adds the pad pin's own 0.236 pF to the board's
1 pF (design review finding 8), and at 1.236 pF the c2p arc's rise transition is 0.4975 ns
against 0.4589 ns at 1 pF. OpenSTA also keeps at a pin the largest slew of any arc into
it, and at ``bidir/pad`` that is the enable arc's 0.5225 ns, although ``c2p_en`` is tied
high. ngspice gives 0.4599 ns, and the pad alone on 1 pF with a linear c2p ramp of the
same slew 0.4590 ns. The fall is set by the c2p arc and agrees within 1.4 %.
