# ilpadcorner: characterise the sg13g2_io pads with ngspice and write their Liberty files.

CORNERS ?= corners/ci.toml
BUILD ?= build
PYTHON_BASE ?= $(firstword $(wildcard /root/.pyenv/versions/3.11*/bin/python3.11) $(shell command -v python3.11) python3)
VENV := .venv
PY := $(VENV)/bin/python
NETLIST := $(BUILD)/netlist/sg13g2_io_ilpadcorner.spi
# what the session, liberty and merge commands import (tests/test_makefile.py compares it with
# the modules they load), so that a change to a check or another view rebuilds no library
SESSION_MODULES := __main__ cache characterise corners decks grids kit leftout measure pads session spice tables temperature views/liberty
# the path decks of check-paths are no part of a session
PACKAGE := $(SESSION_MODULES:%=ilpadcorner/%.py) $(filter-out ilpadcorner/decks/path.sp,$(wildcard ilpadcorner/decks/*.sp)) $(wildcard grids/*.toml)
FITTER := ilpadcorner/views/fit.py ilpadcorner/outcap.py ilpadcorner/library.py ilpadcorner/decks/header.sp ilpadcorner/decks/supplies.sp $(CORNERS)
WRITER := ilpadcorner/views/verilog.py ilpadcorner/views/triads.py
# what the SDF writer imports (tests/test_makefile.py), and its Tcl
SDF_MODULES := corners kit library pads ring tables temperature views/sdf views/triads
SDF_WRITER := $(SDF_MODULES:%=ilpadcorner/%.py) sta/sdf_corner.tcl sta/ring.tcl

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# corners that the direct-run checks simulate side by side
CHECK_JOBS ?= 1
empty :=
space := $(empty) $(empty)
comma := ,
BIDIRECTIONAL = $(subst $(space),$(comma),$(filter sg13g2_IOPadInOut%,$(PADS)))

SET := $(basename $(notdir $(CORNERS)))
SETMK := $(BUILD)/$(SET).mk

.PHONY: all ci-libraries test kit-set release signoff-kit check-kit check-tools check-round-trip check-disable check-reach check-bidirectional check-three-state check-power check-gmin check-pending check-views check-playback check-paths fit fit-report verilog sdf sample verilog-sample sdf-sample report-load grid-study report-disable-slew disable-channel bench substrate-study study-receiver-load scaling-report signoff-config signoff study-step clean FORCE
.DELETE_ON_ERROR:

all: libraries $(VERILOG) $(SDF)

# CI's sample: the default set, and the hot set at a low I/O supply with its held-out
# temperature; make -j2 ci-libraries builds their sessions side by side
SAMPLE_SETS := ci lowio
ci-libraries: $(SAMPLE_SETS:%=libraries-%)
libraries-%: FORCE
	+$(MAKE) CORNERS=corners/$*.toml libraries

# corner set as make variables
$(SETMK): $(CORNERS) ilpadcorner/corners.py ilpadcorner/makevars.py ilpadcorner/ring.py $(wildcard rings/*.toml)
	@mkdir -p $(@D)
	$(PYTHON_BASE) -m ilpadcorner.makevars $(CORNERS) $(BUILD) > $@.tmp && mv $@.tmp $@

include $(SETMK)

$(VENV)/stamp: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(NETLIST): $(VENV)/stamp ilpadcorner/netlist.py
	$(PY) -m ilpadcorner netlist $@

# one ngspice session per supply corner; the cache makes a rerun cheap
$(BUILD)/sessions/%.json: $(NETLIST) FORCE
	$(PY) -m ilpadcorner --build $(BUILD) session $(CORNERS) $*

libraries: $(LIBRARIES)

test: $(VENV)/stamp $(NETLIST)
	$(PY) -m pytest -q tests

check-kit: $(LIBRARIES)
	$(PY) -m ilpadcorner --build $(BUILD) check-kit $(CORNERS) --report $(BUILD)/check-kit.txt

check-disable: $(LIBRARIES)
	$(PY) -m ilpadcorner.checks.disable $(CORNERS) --build $(BUILD) --arcs disable --jobs $(CHECK_JOBS)

# the input arcs where their index reaches past the kit's grid (grids/reach.toml)
check-reach: $(LIBRARIES)
	$(PY) -m ilpadcorner.checks.reach $(CORNERS) --build $(BUILD) --jobs $(CHECK_JOBS)

# the bidirectional pads' arcs that signoff does not simulate
check-bidirectional: $(LIBRARIES)
	$(PY) -m ilpadcorner.checks.disable $(CORNERS) --build $(BUILD) --arcs enable,input --pads $(BIDIRECTIONAL) --jobs $(CHECK_JOBS)

# internal energy and leakage against direct runs at points off the grid, to our own bounds
check-power: $(LIBRARIES)
	$(PY) -m ilpadcorner.checks.power $(CORNERS) --build $(BUILD) --jobs $(CHECK_JOBS)

# IOPadIn's iovdd leakage with the pad low, and a second run at a tenth of the leakage gmin
check-gmin: $(LIBRARIES)
	$(PY) -m ilpadcorner.checks.gmin $(CORNERS) --build $(BUILD)

check-three-state: $(LIBRARIES)
	$(PY) -m ilpadcorner.checks.three_state $(CORNERS) --build $(BUILD)

# Yosys maps each library; OpenSTA reads the set's pad ring with its SDF
check-tools: $(LIBRARIES) $(SDF)
	$(PY) -m ilpadcorner.checks.tools $(CORNERS) $(BUILD) $(RINGS)

# every written library read back with liberty-parser against its session record, and
# OpenSTA's lookups in it against those in liberty-parser's text of it
check-round-trip: $(LIBRARIES)
	$(PY) -m ilpadcorner.checks.round_trip $(CORNERS) --build $(BUILD)

# no accuracy check on the list, and no row that leaves a ring pad out of a triad corner
check-pending: $(VENV)/stamp
	$(PY) -m ilpadcorner check-pending signoff/pending --ring rings/ring.toml --name ilpadcorner

# views of the set's triad corners: the prop-ramp fit of each corner, then one Verilog
# model per pad with min:typ:max specify delays
fit: $(FITS)
	@test -n "$(FITS)" || { echo "$(CORNERS) has no [views] section, so nothing is fitted"; exit 1; }

fit-report: $(FITS)
	$(PY) -m ilpadcorner.views.fit $(CORNERS) --report --build $(BUILD)

verilog: $(VERILOG)
	@test -n "$(VERILOG)" || { echo "$(CORNERS) has no [views] section, so no Verilog is written"; exit 1; }

# the SDF of each pad ring whose triad set is this set's
sdf: $(SDF)
	@test -n "$(SDF)" || { echo "no ring under rings/ names $(CORNERS), so no SDF is written"; exit 1; }

# reads the models that make verilog wrote, and rebuilds nothing, so that a planted
# fault's copy checks exactly what its build step wrote
check-views: $(VENV)/stamp
	$(PY) -m ilpadcorner.checks.views $(CORNERS) --build $(BUILD) $(RINGS:%=--ring %)

# the Verilog models played in Icarus against direct ngspice runs at the reference points
check-playback: $(VERILOG) $(NETLIST)
	$(PY) -m ilpadcorner.checks.playback $(CORNERS) --build $(BUILD) --jobs $(CHECK_JOBS)

# whole paths through each pad ring: OpenSTA with our Liberty and with the SDF against one
# ngspice transient of the path at transistor level
check-paths: $(SDF) $(NETLIST)
	@test -n "$(RINGS)" || { echo "no ring under rings/ names $(CORNERS), so no path is timed"; exit 1; }
	for ring in $(RINGS); do $(PY) -m ilpadcorner.checks.paths $$ring --build $(BUILD) --jobs $(CHECK_JOBS) || exit 1; done

# committed samples that signoff's [[rebuilt]] compares with a fresh build
sample: $(LIBRARIES)
	for lib in $(LIBRARIES); do corner=$$(basename $$(dirname $$lib)); \
	  mkdir -p liberty/$$corner && cp $$lib liberty/$$corner/; done

verilog-sample: $(VERILOG)
	mkdir -p verilog && cp $(VERILOG) verilog/

sdf-sample: $(SDF)
	mkdir -p sdf && cp $(SDF) sdf/

signoff-config: $(VENV)/stamp
	$(PY) -m ilpadcorner signoff-config corners/ci.toml signoff/ilpadcorner.toml
	$(PY) -m ilpadcorner signoff-config corners/lowio.toml signoff/ilpadcorner-lowio.toml
	$(PY) -m ilpadcorner signoff-config corners/kit.toml signoff/ilpadcorner-kit.toml --sampled-only

signoff: $(LIBRARIES)
	signoff run signoff/ilpadcorner.toml

# every corner the kit ships: built, compared with the kit's tables and signed off whole
signoff-kit: $(VENV)/stamp
	$(MAKE) CORNERS=corners/kit.toml libraries
	$(MAKE) CORNERS=corners/kit.toml check-kit check-disable check-reach check-bidirectional check-three-state check-tools check-round-trip
	signoff run signoff/ilpadcorner-kit.toml; status=$$?; \
	  $(PY) -m ilpadcorner.checks.signoff_errors build/signoff/ilpadcorner-kit/report.json; exit $$status

# corners/kit.toml and corners/release.toml, from the kit's own Liberty folder
kit-set: $(VENV)/stamp
	$(PY) -m ilpadcorner.kitset corners/kit.toml
	$(PY) -m ilpadcorner.kitset --release corners/release.toml

# the release set built, signed off and checked; release/ is written only if all pass
# and signoff/pending is empty
RELEASE_BUILD ?= build/release
RELEASE_JOBS ?= 8
release: $(VENV)/stamp
	$(MAKE) -j$(RELEASE_JOBS) BUILD=$(RELEASE_BUILD) CORNERS=corners/release.toml libraries
	$(PY) -m ilpadcorner --build $(RELEASE_BUILD) signoff-config corners/release.toml signoff/ilpadcorner-release.toml --from-build
	$(PY) -m ilpadcorner.release corners/release.toml signoff/ilpadcorner-release.toml --build $(RELEASE_BUILD) \
	  --jobs $(RELEASE_JOBS); status=$$?; \
	  $(PY) -m ilpadcorner.checks.signoff_errors build/signoff/ilpadcorner-release/report.json; exit $$status

study-step: $(NETLIST)
	$(PY) -m ilpadcorner.studies.step $(CORNERS) typ_1p2V_3p3V --build $(BUILD)

# the load OpenSTA sees on a bidirectional pad at a board load of 1 pF
report-load: $(LIBRARIES)
	LIBERTY=$(firstword $(LIBRARIES)) sta -no_splash -exit sta/pad_load.tcl

# the three-state pads' slew at their largest load, which no disable arc may set
report-disable-slew: $(LIBRARIES)
	LIBERTY=$(firstword $(LIBRARIES)) sta -no_splash -exit sta/disable_slew.tcl

# midpoints where interpolation misses join grids/PAD.toml; each pass builds the study
# corners again with the grids so far and tests every midpoint, new intervals included
GRID_SET ?= corners/kit.toml
GRID_CORNERS ?= fast_1p65V_3p6V_m40C slow_1p08V_3p0V_125C
GRID_PASSES ?= 4
# a study cut off goes on from the pass after the one its grid files name
GRID_FIRST_PASS ?= 1
GRID_JOBS ?= 2
# more options of the study, such as --arcs, --fractions, --extra, --energy and --receiver-pads
GRID_ARGS ?=
grid-study: $(NETLIST)
	for pass in $$(seq $(GRID_FIRST_PASS) $(GRID_PASSES)); do \
	  $(MAKE) CORNERS=$(GRID_SET) $(foreach c,$(GRID_CORNERS),$(BUILD)/liberty/$(c)/ilpadcorner_$(c).lib) || exit 1; \
	  $(PY) -m ilpadcorner.studies.grid $(GRID_SET) --corners $(GRID_CORNERS) --pass $$pass --build $(BUILD) --jobs $(GRID_JOBS) $(GRID_ARGS); \
	  status=$$?; [ $$status -eq 0 ] && exit 0; [ $$status -eq 3 ] || exit 1; \
	done; \
	echo "grid-study: pass $(GRID_PASSES) still added points"; exit 1

# the disable delay found a second way, from the driver's channel current under a pull
disable-channel: $(NETLIST)
	$(PY) -m ilpadcorner.studies.channel $(CORNERS) sg13g2_IOPadTriOut16mA --slew 0.3 --load 10
	$(PY) -m ilpadcorner.studies.channel $(CORNERS) sg13g2_IOPadInOut30mA --slew 0.3 --load 10

# the release's sessions from an empty cache, then the typical session before and after,
# each pad alone and one-pad re-runs; writes doc/performance.rst
BENCH_BEFORE ?= e99805c
BENCH_SET ?= corners/bench.toml
BENCH_RELEASE ?= corners/release.toml
bench: $(NETLIST)
	$(PY) -m ilpadcorner.studies.bench $(BENCH_SET) --before $(BENCH_BEFORE) --build $(BUILD)/bench \
	  --release $(BENCH_RELEASE) --release-jobs $(RELEASE_JOBS)

# the input arc below its first load index, where a core gate loads p2c (doc/sdf.rst)
study-receiver-load: $(LIBRARIES) $(NETLIST)
	$(PY) -m ilpadcorner.studies.receiver_load $(CORNERS) --build $(BUILD)

# delay against temperature at each supply pair of the set, from its sessions, with the
# temperature sweep where the set asks for one; writes doc/scaling.rst and build/scaling/
SCALING_NOTE ?=
scaling-report: $(SUPPLIES:%=$(BUILD)/sessions/%.json)
	$(PY) -m ilpadcorner.studies.scaling $(CORNERS) --build $(BUILD) --out doc/scaling.rst --note "$(SCALING_NOTE)"
	mkdir -p doc/scaling && rm -f doc/scaling/*.png
	for plot in $(BUILD)/scaling/*.png; do if [ -f "$$plot" ]; then cp "$$plot" doc/scaling/; fi; done

substrate-study: $(VENV)/stamp
	$(PY) -m ilpadcorner.studies.substrate $(CORNERS) typ_1p2V_3p3V

clean:
	rm -rf $(BUILD)

FORCE:
