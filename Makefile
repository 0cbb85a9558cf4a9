# Suctrak build and checks. Run from the project's root.

PYTHON ?= python3
CONFIG := signoff/suctrak.toml
RTL := rtl/counter.sv rtl/tracker.sv rtl/wake.sv rtl/suctrak_logic.sv
COSIM := $(RTL) rtl/gated_logic.sv rtl/suctrak_cosim.sv

.PHONY: all logic leakage flow layout extracted crossings tables track hand test unit signoff pending clean tools deps

all: logic

tools:
	@for tool in iverilog vvp ngspice yosys openroad sta klayout signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/ihp-sg13g2" || { echo "missing kit: set PDK_ROOT to the folder that holds ihp-sg13g2" >&2; exit 1; }

# LOGIC FOR CO-SIMULATION
logic: build/suctrak_cosim.vvp

build/suctrak_cosim.vvp: $(COSIM) | tools
	mkdir -p build
	iverilog -g2012 -o $@ $(COSIM)

# LEAKAGE OF THE LOGIC
# A quick synthesis onto the kit's cells, with the Liberty leakage at typical, slow and fast. A
# design aid that gates nothing: the routed logic's figure comes from the flow.
leakage: | tools
	$(PYTHON) scripts/leakage.py

# ROUTED LOGIC
# The stock OpenROAD flow on the logic in build/flow, timed at the slow and fast Liberty corners.
flow: | tools
	$(PYTHON) flow/run.py --dir build/flow

# FINE CDAC LAYOUT
# Always redrawn, since a planted layout fault patches the script in a copy of the project.
layout:
	$(PYTHON) layout/cdac_fine.py

# Its extracted netlist, for hand runs (signoff extracts its own in every run)
extracted: layout
	signoff extract signoff/cdac_fine.toml cdac_fine

# SIZING TABLES
tables: | tools
	$(PYTHON) sizing/gmid.py --out build
	$(PYTHON) sizing/switch.py --out build
	$(PYTHON) sizing/leakage.py --out build
	$(PYTHON) sizing/op_comparator.py --out build
	$(PYTHON) sizing/width.py --out build
	$(PYTHON) sizing/delay.py --out build
	$(PYTHON) sizing/droop.py --out build

# MAIN JOB: the tracking sequence at typical, with its codes
track: logic
	signoff sim $(CONFIG) track --corner tt
	@cat build/signoff/suctrak.sim.track/spec/track/tt/post.log

# HAND RUN
# One converter bench at typical with plain ngspice, in build/hand/BENCH (make hand BENCH=step). The
# folder gets the kit's start-up file with the configuration's options, and a link named $$root to the
# project, because ngspice reads the d_cosim image path in the fixture literally.
BENCH ?= track
OPTIONS := $(shell sed -n 's/^options = "\(.*\)"/\1/p' $(CONFIG))

hand: logic extracted
	mkdir -p build/hand/$(BENCH)
	cp "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" build/hand/$(BENCH)/.spiceinit
	printf 'set num_threads=1\noption %s\n' "$(OPTIONS)" >> build/hand/$(BENCH)/.spiceinit
	ln -sfn ../../.. 'build/hand/$(BENCH)/$$root'
	cd build/hand/$(BENCH) && PDK=ihp-sg13g2 ngspice -b ../../../benches/$(BENCH).sp > run.log 2>&1
	@if [ "$(BENCH)" = power ]; then grep -E '^[a-z0-9_]+ = ' build/hand/power/run.log; \
	else $(PYTHON) scripts/conversion_report.py $(BENCH) --dir build/hand/$(BENCH) --deck benches/$(BENCH).sp --vdd 1.2 --vref 1.0; fi

# CROSSINGS
# Each block's shortest bench at the crossings of benches/blocks.toml, outside CI. The benches run
# side by side, each through its corners in turn, because a bench's run folder is emptied on every run.
CROSSINGS := x_ss_cold x_ff_low x_ff_wcs x_ss_bcs
CROSSING_BENCHES := comparator delay settling keep logic_power

crossings: logic
	rm -rf build/crossings && mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  ( for corner in $(CROSSINGS); do \
	      signoff sim benches/blocks.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1 \
	        || touch build/crossings/$$bench.$$corner.failed; \
	      cp build/signoff/blocks.sim.$$bench/spec/values.csv build/crossings/$$bench.$$corner.csv 2>/dev/null; \
	    done ) & \
	done; wait
	@for log in build/crossings/*.log; do head -n 1 $$log; done
	@! ls build/crossings/*.failed 2>/dev/null

# MODEL
# The real-number model around the logic: the track sequence at typical, and the linearity sweep's
# image for the linearity bench. The co-simulation wrapper stays out, since it is a second top.
.PHONY: model
MODEL_SOURCES := $(filter-out rtl/suctrak_cosim.sv,$(wildcard rtl/*.sv)) $(wildcard model/*.sv)

model:
	mkdir -p build/model
	iverilog -g2012 -s tb_track -o build/model/track.vvp $(MODEL_SOURCES)
	iverilog -g2012 -s tb_linearity -o build/model/linearity.vvp $(MODEL_SOURCES)
	vvp -n build/model/track.vvp +params=model/typical.params

# TESTS
deps:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest

unit: logic deps
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, each ending in its own verdict line. signoff starts its runs in
# the order of its rows, which puts the longest converter runs last, so it runs three times as many
# side by side as there are cores, and the long runs start with the rest.
SIGNOFF_JOBS ?= $(shell echo $$(( 3 * $$(nproc) )))

signoff: logic extracted
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run -j $(SIGNOFF_JOBS) $$config"; signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

# The project's own open items, which signoff does not print (its rows with keys of no colon), and
# the rows that stay unmet, each with its reason
pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# signoff first, so that the test runner's own summary is the last line
test: signoff pending unit

clean:
	rm -rf build
