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
not parse, the SDF leaves a cell arc unannotated whose start pin the ring ties to no
constant, or an ngspice run does not end or a measurement fails. The table goes to ``build/check-paths/report.txt`` and the figures to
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
silently keep its Liberty delay. The one exception is an arc whose start pin the ring
ties to a constant, which never switches and which the SDF writer leaves empty
(doc/sdf.rst): the script prints the pins that OpenSTA holds, and each arc that
``-report_unannotated`` lists must start at one of them.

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

The run was ``make CHECK_JOBS=3 check-paths`` on 2026-12-22, with the libraries and the
SDF of that day (the input tables reaching from 1 fF to 19 ns). It passed, the worst row
being the loop-back's rise with the SDF at min, -7.16 %. Delays are in ns, and an error
is OpenSTA's against ngspice. The SDF column holds min at fast and max at slow.

============= ===== ====== ======= ====== ======= ============= =========
Path          Edge  Corner Liberty SDF    ngspice Liberty error SDF error
============= ===== ====== ======= ====== ======= ============= =========
loop-back     rise  fast   1.0813  1.0408 1.1211  -3.55 %       -7.16 %
loop-back     rise  typ    1.6305         1.6894  -3.49 %
loop-back     rise  slow   2.8394  2.8799 2.9389  -3.39 %       -2.01 %
loop-back     fall  fast   1.5774  1.5775 1.6858  -6.43 %       -6.42 %
loop-back     fall  typ    2.4469         2.6331  -7.07 %
loop-back     fall  slow   4.3115  4.3116 4.6098  -6.47 %       -6.47 %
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
out30         rise  fast   1.5999  1.5999 1.6291  -1.79 %       -1.79 %
out30         rise  typ    2.2526         2.3169  -2.78 %
out30         rise  slow   3.6374  3.6374 3.7830  -3.85 %       -3.85 %
out30         fall  fast   1.2599  1.2599 1.2452  +1.18 %       +1.18 %
out30         fall  typ    1.9201         1.8945  +1.35 %
out30         fall  slow   3.4503  3.4503 3.4092  +1.21 %       +1.21 %
============= ===== ====== ======= ====== ======= ============= =========


Where OpenSTA and ngspice part
------------------------------

The bidirectional, enable and output paths agree within 3.9 %, and OpenSTA reads low on
the loop-back by up to 6.6 % (run of 2026-12-21; 7.2 % in that of 2026-12-22). The figures below come from OpenSTA and ngspice runs of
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
- The receiver's p2c drives one buffer, 1.5 to 2.7 fF. Up to 2026-12-21 that lay below
  the first load index of its tables (0.024 pF), and its delay came from the first load
  interval extended, about 8 to 11 ps high at 2.4 fF (doc/sdf.rst). Since the input
  tables start at 1 fF (doc/reach.rst) it is read inside them, and the loop-back's
  errors grew by about 0.5 % (the run of 2026-12-22 below); the rest is the ramp
  against the real edge, as on the heavy loop-back.

The loop-back at the largest board load
---------------------------------------

``rings/ring.v`` also holds the loop-back at Out4mA's last load index:
``out4_heavy`` drives ``receiver_heavy`` over a board net of 9.8 pF (10 pF with the
pins), so the receiver reads a rounded pad edge of 13 to 14 ns at
slow_1p08V_3p0V_125C, inside the input tables since they reach 19 ns (doc/reach.rst).
The SDF, check-views and check-tools cover these instances. check-paths does not
time this path yet. It was timed on 2026-12-22 with the libraries and the SDF of CI's
default set, by ``python -m ilpadcorner.checks.paths`` on a copy of ``rings/ring.toml``
with the path below added and a copy of ``rings/ring.sdc`` with a period of 40 ns,
because the fall takes 17 ns at slow and each edge needs half a period:

.. code-block:: toml

   [[path]]
   name = "loop-back-heavy"
   launch = "launch_heavy"
   through = "receiver_heavy/p2c"
   endpoint = "capture_heavy/D"
   edges = ["rise", "fall"]
   cells = ["launch_heavy", "drive_heavy", "out4_heavy", "receiver_heavy", "receive_heavy", "capture_heavy"]

=============== ===== ====== ======= ====== ======= ============= =========
Path            Edge  Corner Liberty SDF    ngspice Liberty error SDF error
=============== ===== ====== ======= ====== ======= ============= =========
loop-back-heavy rise  fast   1.8562  0.2235 2.3360  -20.54 %      -90.43 %
loop-back-heavy rise  typ    3.0254         3.6492  -17.10 %
loop-back-heavy rise  slow   5.2596  6.8922 6.1945  -15.09 %      +11.26 %
loop-back-heavy fall  fast   6.8841  6.8842 7.1845  -4.18 %       -4.18 %
loop-back-heavy fall  typ    9.9985         10.5894 -5.58 %
loop-back-heavy fall  slow   16.0292 16.0293 16.9600 -5.49 %      -5.49 %
=============== ===== ====== ======= ====== ======= ============= =========

The rise misses the 10 % at every corner, as finding 17 of the review foresaw. It
misses at smaller board loads too, at 6 pF at every corner and at 4 pF at fast. The
input tables are measured with a straight ramp, while the receiver trips at about
0.9 V on the rounded foot of the pad's rising edge, so a real edge reaches that
level later than the ramp of the same 10 to 90 % slew: at slow the SDF's receiver
value is -3.6569 ns at the 13.9 ns slew that OpenSTA finds, and ngspice puts the
whole path 0.935 ns later than OpenSTA does. Halving the step moved none of these ngspice
delays by more than 0.08 % (``--step-study`` at each corner). The SDF's min and max
miss further, because the triad takes the least and the greatest receiver delay
over the corners (-3.6569 and -2.0243 ns, from slow and fast) and puts them beside
the other corners' Out4mA delays. The answer of the plan, every input characterised
with the measured, normalised pad edge, declared as ``normalized_driver_waveform``
and given to signoff as ``[models] waveform``, is not built; the row
``project:input:pad-edge-waveform`` of signoff/pending stands until it is and this
path joins ``rings/ring.toml``.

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
