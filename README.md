# ilpadcorner

ilpadcorner re-characterises the IHP SG13G2 I/O pads (`sg13g2_io`) with ngspice at operating corners that the shipped Liberty does not cover. It simulates the kit's pad netlists with the kit's models and writes a Liberty file per pad and corner, merged into one library per corner. Every number in those files comes from our own ngspice runs. The shipped Liberty is read only for its header conventions (thresholds, slew derate, units and index grids) and as a reference to compare against.

## Quick start

On a fresh machine, from the project's root:

    make          # characterise the default corner set and write its Liberty, Verilog and ring SDF
    make test     # run the tests

Both commands create the Python environment in `.venv` on first use, from the pinned `requirements.txt` (numpy, scipy, matplotlib, liberty-parser, pytest). The default corner set is `corners/ci.toml`: sg13g2_IOPadIn, sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA, sg13g2_IOPadOut30mA, sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA at typ_1p2V_3p3V_25C, at slow_1p08V_3p0V_125C (the slowest corner that the kit ships) and at fast_1p32V_3p6V_m40C, the three corners of the Verilog models' triads. Each supply corner is one ngspice session on one core, so `make -j3` runs the three side by side. The libraries are written to `build/liberty/CORNER/ilpadcorner_CORNER.lib`. One session of the six pads at the typical corner took about 12 minutes on one core in `make bench` of 2026-12-22 (doc/performance.rst).

The default set also gets a Verilog model per pad, `build/verilog/PAD.v`, whose specify block gives each path's delay as a min:typ:max triad over fast_1p32V_3p6V_m40C, typ_1p2V_3p3V_25C and slow_1p08V_3p0V_125C at one reference point per arc class, with the specparams InCap, OutCap, R_Ramp and F_Ramp of the prop-ramp model. `make verilog` writes them after fitting each of the three corners (`make fit`, doc/fit.rst); doc/views.rst describes the models.

`rings/ring.v` is a small pad ring: the kit's sg13g2_stdcell flip-flops and buffers between one pad of each of the six kinds, with board loads and input slews in `rings/ring.sdc`. `make sdf` writes its SDF, `build/sdf/ring.sdf`, with IOPATH triads over the same three corners for every instance. Each pad value is our table looked up at the input slew and load that OpenSTA finds for that instance at that corner, and the standard cells' values come from OpenSTA's own SDF at each corner (doc/sdf.rst). `make check-paths` times the ring's paths with our Liberty and with the SDF against ngspice runs of the same paths at transistor level (doc/paths.rst).

Another set is chosen with `make CORNERS=corners/NAME.toml`. `corners/kit.toml` holds every corner that the kit's sg13g2_io Liberty ships, written from the kit's Liberty folder by `make kit-set`. `make -j6 signoff-kit` builds that set, compares it with the kit's tables and runs signoff on it whole (doc/kit_corners.rst).

A supply corner's session sweeps every temperature that its set lists, on the same grids, and writes one library per operating corner. A temperature listed under `held_out` is never simulated for its tables: its library is interpolated from the sweep, quadratically through the three nearest temperatures and leakage in its logarithm (doc/temperature.rst). `corners/lowio.toml` is CI's second set: sg13g2_IOPadIn and sg13g2_IOPadInOut30mA at ss, 1.08 V and an I/O supply of 2.25 V, which the kit does not ship, swept over -40, 25, 85 and 125 C with 55 C held out. `make -j2 ci-libraries` builds both CI sets. Results are cached per pass, one circuit at one temperature (its operating points or one group of transients), so a session after a narrow change, such as one pad's grid, simulates only the passes whose text changed (doc/method.rst). A session prints how many of its passes come from the cache, and a line as each simulated pass starts (corner, temperature, pass of passes, pad and part, elapsed time).

`corners/release.toml` (written by `make kit-set` too) holds the six pads and the kit's other variants (sg13g2_IOPadTriOut4mA, sg13g2_IOPadTriOut30mA, sg13g2_IOPadInOut4mA, sg13g2_IOPadInOut16mA) at every supply pair that the kit ships and at an I/O supply of 2.5 V at each process, over -40, 25, 85 and 125 C with 55 C held out. `make release` builds it in `build/release`, runs every own check and `signoff run --release` on it, and writes `release/` only when all pass and `signoff/pending` holds no row; otherwise it names what failed (doc/release.rst). The 2.5 V supply is described in doc/low_supply.rst. The release set also asks for a temperature sweep (its `[scaling]` section): each session then runs a further loop every 5 C from -40 to 125 C at the corner points of each arc class's grid and at the default set's reference points, cached like the other passes. No table reads these points, so 55 C stays held out, and `make CORNERS=corners/release.toml BUILD=build/release scaling-report` reports from them (doc/scaling.rst).

`python -m ilpadcorner rebuild SET CORNER PAD` simulates one pad at one swept corner again, in a session of its own, and merges that corner's library. A planted deck fault is rebuilt this way.

## Loads on three-state and bidirectional pads

A table's load is the capacitance placed outside the pad, as signoff places it when it simulates a table entry again. The pad's own capacitance is already inside the characterised netlist. OpenSTA adds the Liberty capacitance of a three-state or bidirectional pad pin to the net's load, so it looks the tables up at a slightly larger load than the board's. With our library of 2026-12-20, `make report-load` (`sta/pad_load.tcl`) gives a total of 1.236 pF on an sg13g2_IOPadInOut30mA net at `set_load 1.0`, the pad pin's 0.236 pF measured with the driver off added to the board's 1 pF, and a c2p to pad rise delay of 1.631 ns at 0.1 ns input slew against the table's 1.597 ns at 1 pF. Delays through these pads are therefore a little pessimistic in OpenSTA. The ring's bidirectional path at 1 pF is timed against ngspice by `make check-paths`, with the pad slew beside the delay (doc/paths.rst).

## Tools

The project needs these tools on PATH, and `.ci/run` fails if one is missing:

| tool | used for |
|---|---|
| ngspice (45) | every characterisation run, with `PDK=ihp-sg13g2` so that the kit's `.spiceinit` finds its models |
| OpenSTA (`sta`) | reading the libraries, the ring's loads and slews for the SDF, `read_sdf`, and timing the ring's paths |
| Yosys | mapping a small design with each written library (`make check-tools`) |
| Icarus Verilog (`iverilog`) | playing the Verilog models back with their specify delays (`make check-playback`) |
| signoff | the project's sign-off |

The kit is read where it lies, under `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`).

## Sign-off

The project is signed off by `signoff run signoff/ilpadcorner.toml`, run whole after `make`, and the kit set by `signoff run signoff/ilpadcorner-kit.toml` in `make signoff-kit`. Only a last line of `SIGNOFF PASS` is signed off. Both configurations are generated from their corner sets by `make signoff-config`, so their corners describe exactly the circuits we simulated. What is not met or not built yet stands in `signoff/pending`, one row each, and no release is cut while it holds a row.

Our own checks cover what signoff does not judge:

| command | what it checks |
|---|---|
| `make check-kit` | median error of our delay and slew tables against the kit's at each corner of the set that the kit ships, at most 25 %, with a histogram per arc class and corner in `build/check-kit/` |
| `make check-disable` | disable delays, which signoff does not simulate, against direct ngspice runs at a point off the grid in every slew interval, within 5 % or 2 ps |
| `make check-reach` | the input arcs where their index reaches past the kit's grid, against direct ngspice runs at a point drawn in every slew interval above the kit's last slew and every load interval below its first load, within 5 % or 2 ps (doc/reach.rst) |
| `make check-bidirectional` | the bidirectional pad's enable and input tables, which signoff reports as not simulated, against direct runs in the same way |
| `make check-three-state` | three-state and bidirectional pads settle within 10 % of a rail in every static state, as their function and `three_state` say |
| `make check-tools` | Yosys maps a small design with each written library, and OpenSTA reads the pad ring with our libraries and its SDF with every cell arc annotated but those from pins that the ring ties to a constant, each with no error or warning |
| `make check-round-trip` | liberty-parser reads back both written libraries of every corner, and every table, index, capacitance, leakage figure and arc attribute equals the session record's value as written to six digits; OpenSTA reads liberty-parser's text of each with no warning, its delay and slew at every index point of every arc equal those it reads from the library itself, and every table entry that it prints there equals the record's (doc/round_trip.rst) |
| `make check-power` | internal energy per arc and leakage per state against direct runs at seeded points off the grid, to the absolute bounds of doc/power.rst |
| `make check-gmin` | IOPadIn's iovdd leakage with the pad low at typ_1p2V_3p3V_25C lies below 1 pW, and a second run at a tenth of the leakage gmin agrees with every figure of the pad within 131 pW (doc/power.rst) |
| `make check-pending` | no accuracy check stands on the pending list, and no row leaves a pad of the ring out of a triad corner's library |
| `make check-views` | each specify triad of the Verilog models equals the Liberty's at the reference point, and each IOPATH triad of the ring's SDF the Liberty's at OpenSTA's slew and load, is ordered and sits in its position; OpenSTA's own SDF of the ring gives the same values (doc/views.rst) |
| `make check-paths` | every path of the pad ring timed by OpenSTA with our Liberty at each triad corner and with the SDF, against one ngspice transient of the path, within 10 % (doc/paths.rst) |
| `make check-playback` | Icarus plays every path of every Verilog model at `-Tmin`, `-Ttyp` and `-Tmax`, against our own ngspice runs at the reference point, within 5 % or 2 ps |
| `make fit-report` | the prop-ramp fit error against every table entry, per pad, arc and corner, with a histogram per arc class in `build/fit/` (doc/fit.rst) |
| `make study-step` | the convergence study of the transient step limit (doc/convergence.rst) |
| `make grid-study` | points inside each interval where interpolation misses, by default the midpoints at the kit set's fastest and slowest corners, add the interval's midpoint to `grids/PAD.toml`, in passes until every point meets the share; `GRID_ARGS` takes the study's `--fractions`, `--extra`, `--arcs`, `--energy` and `--receiver-pads` (doc/method.rst) |
| `python -m ilpadcorner.studies.leakage SET` | every leakage state every 5 C, the leakage grid's error at the held-out temperatures and between nodes, and each figure at a tenth of the leakage gmin (doc/temperature.rst) |
| `make report-disable-slew` | OpenSTA's slew of the three-state pads at their largest load, which no disable arc may set (doc/disable.rst) |
| `make disable-channel` | the disable delay found a second way, from the driver's channel current under a 1 kOhm pull (doc/disable.rst) |
| `make bench` | the release's sessions from an empty cache on eight cores with a profile of where their time goes, the typical session of `corners/bench.toml` before the per-pad circuits, today and with each pad alone, and re-runs after a one-pad grid change, written to doc/performance.rst |
| `python -m ilpadcorner.studies.tolerance SET SUPPLY... --variant NAME=OPTIONS/STEPS/TRTOL` | whole sessions, or with `--points` the step study's points with their iteration counts, under other ngspice options, step factors and trtol per group, each delay and slew per arc class against the first variant (doc/convergence.rst) |
| `make study-receiver-load` | IOPadIn's input arc at a one-gate p2c load, below the first load index, against the table read there (doc/sdf.rst) |
| `make scaling-report` | delay against temperature at each supply pair of the set: where each pad's arc edge falls as temperature rises, from every table entry at the swept temperatures and from the set's 5 C sweep, with a second simulation of the largest fall of each arc edge; writes doc/scaling.rst and a plot per supply pair in `build/scaling/` |
| `make substrate-study` | how much the node of the protection resistor's `sub!` moves the input delay (doc/input.rst) |
| `python -m ilpadcorner.studies.works SET SUPPLY` | whether every pad works at a supply corner: static levels and both edges of every arc at the grid's extremes (doc/low_supply.rst) |
| `python -m ilpadcorner.studies.heldout SET CORNER PAD` | a held-out corner's interpolated figures against a direct session of our deck at that temperature (doc/temperature.rst) |
| `python -m ilpadcorner.studies.points SET --build B --point PAD/CORNER/ARC@SLEW:LOAD` | a build's tables against direct runs at named points, judged as check-disable or, with `--energy`, check-power judges them; it re-runs earlier misses (doc/release.rst) |

## Continuous integration

`.ci/run` installs the Python packages, runs `make test`, prints `signoff/pending`, builds both CI sets, fits the default set's triad corners and writes its Verilog models and the ring's SDF, runs check-gmin, check-views, check-playback and check-paths on them and our own checks on each set, and ends with `signoff run signoff/ilpadcorner.toml` and `signoff run signoff/ilpadcorner-lowio.toml`, failing when any of them fails. Its check-kit and signoff runs gate the three corners of the default set on every landing, and the second configuration gates the low-I/O corner at four swept temperatures and the held-out 55 C. It also plants the specification's two deck faults (temperature left at nominal in the hot corner's deck, and iovdd left at nominal in a low-supply corner): each is a `[[fault]]` entry whose patch in `tests/faults/` is applied to a copy, rebuilds sg13g2_IOPadIn at one corner and must fail signoff's arcs check there. The specification's two view faults (turn-off delay written into the fall slot, and triad min and max exchanged) are patches of the slot map and triad builder that the Verilog and SDF writers share, and each must fail `make check-views`. The other three shipped corners are built and signed off by `make signoff-kit` outside CI (doc/ci_time.rst, doc/kit_corners.rst). It picks its Python interpreter itself, because with an empty HOME `python3` can be another version.

## Layout

| path | contents |
|---|---|
| `ilpadcorner/` | the characterisation core: kit reading, corners, decks, sessions, measurement, tables, temperature interpolation, pad rings, the pending list |
| `ilpadcorner/views/` | writers of what the integrators and signoff read: Liberty, the prop-ramp fit, the Verilog models and their triads, the ring's SDF, signoff's configuration |
| `ilpadcorner/checks/` | our own checks against direct ngspice runs, the kit's tables and the tools |
| `ilpadcorner/studies/` | studies that set the method: step, grid, substrate, works, held-out corners, bench, channel, receiver load, leakage, named points |
| `ilpadcorner/decks/` | SPICE deck templates |
| `corners/` | corner sets |
| `rings/` | pad-ring netlists with their loads, slews and timed paths |
| `signoff/` | `ilpadcorner.toml`, `ilpadcorner-lowio.toml`, `ilpadcorner-kit.toml` and `ilpadcorner-release.toml` (generated) and `pending` |
| `sta/` | Tcl for OpenSTA |
| `liberty/` | committed Liberty samples, compared with a fresh build by signoff's `[[rebuilt]]` |
| `verilog/` | the committed Verilog models of the default set, compared with a fresh build by signoff's `[[rebuilt]]` |
| `sdf/` | the committed SDF of the ring, compared with a fresh build by signoff's `[[rebuilt]]` |
| `grids/` | grid points that the grid study added to the kit's, per pad |
| `doc/` | method, studies, measured reports and the design review table |
| `tests/` | pytest, with our own inputs in `tests/cases/` and the planted fault patches in `tests/faults/` |

A pad that a `NAME:liberty:PAD/CORNER/present` row of `signoff/pending` names is left out of that corner's written library of configuration NAME; the merge still writes every pad into `build/liberty/CORNER/all/`, which our own checks read, so the row can go once the pad passes, and `make release` names such rows.

Waveforms, caches and full libraries stay in `build/`, which is never committed. The method is described in doc/method.rst, the disable arcs in doc/disable.rst, the input pads in doc/input.rst and the three-state pads against signoff in doc/three_state.rst.
