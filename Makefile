# Emmol build and checks

# The Python packages go into a virtual environment, because a system's python3 may refuse pip.
# Its bin is first on PATH, so that signoff's command benches (python3 ...) run in it too.
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# fail a piped recipe when its first command fails
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VVP := build/rtl/sar_cal_cosim.vvp

.PHONY: all rtl model logic flow whole test pytest signoff synth deps clean layout netlists plots kit snapshot

all: whole

# compile the logic for d_cosim
rtl: $(VVP)

$(VVP): rtl/sar_cal.sv rtl/sar_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sar_cal_cosim.sv rtl/sar_cal.sv

# compile the core model for ngspice
OSDI := build/model/emmol_core.osdi
model: $(OSDI)

$(OSDI): model/emmol_core.va
	mkdir -p build/model
	openvaf $< -o $@

# synthesise the logic once as a syntax and synthesis check
synth: rtl/sar_cal.sv
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang rtl/sar_cal.sv; synth -top sar_cal; stat"

# run the logic's self-checking testbench in Icarus
logic: deps
	$(PYTHON) benches/logic.py

# place and route the logic through the kit's stock OpenROAD flow, into build/flow
flow: deps
	$(PYTHON) benches/flow.py

# run the whole circuit at typical and print the results table
whole: rtl model netlists
	$(SIGNOFF) sim signoff/emmol.toml whole --corner tt
	@cat build/signoff/emmol.sim.whole/spec/table.md

# check that PDK_ROOT from the environment holds the kit
kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech" || { echo "make: PDK_ROOT is $(PDK_ROOT), which holds no ihp-sg13g2 kit" >&2; exit 1; }

# draw the leaf cells with the kit's PCells, one cell at a time
CELLS ?= lna_input_array lna_core lna_replica lna_bias_mirror lna_rppd_pair lna_dac lna_comparator lna_output_match lna_dc_block
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
layout: kit
	@for cell in $(CELLS); do klayout -zz -r layout/draw.py -rd cells=$$cell || exit 1; done

# join the schematic's devices of the largest drawn cells with their extracted wiring capacitance
# Magic extracts a device for every finger, which makes the whole-circuit runs several times longer, and
# renumbers the DAC's sink switch, whose current the command benches read.
WIRED ?= lna_input_array lna_core lna_replica lna_dac
netlists: layout deps
	@for cell in $(WIRED); do \
		$(SIGNOFF) extract signoff/$$cell.toml $$cell >/dev/null || exit 1; \
		$(PYTHON) scripts/wired_netlist.py $$cell --schematic spice/$$cell.sp \
			--extracted build/extracted/$$cell.spice --out build/netlists/$$cell.spice || exit 1; \
	done

# draw the datasheet's picture of every drawn cell into doc/layout.png
snapshot: layout
	klayout -zz -r layout/snapshot.py -rd cells="$(CELLS)" -rd out=doc/layout.png

# install the Python packages that the project imports into build/venv
deps: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest klayout matplotlib
	$(PYTHON) -c "import numpy, pytest, klayout.db, matplotlib"
	touch $@

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: rtl synth layout netlists model deps
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: pytest signoff plots

# draw the datasheet's plots into doc/ from the runs of signoff/emmol.toml
plots: deps
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build

# recorded runs outside CI, at tt unless named
.PHONY: target-steps tone-steps crossings trim-codes two-tone clock-rates compression
target-steps: rtl deps
	$(PYTHON) scripts/offline_runs.py target-steps | tee build/target_steps.txt

tone-steps: rtl deps
	$(PYTHON) scripts/offline_runs.py tone-steps | tee build/tone_steps.txt

crossings: rtl deps
	$(PYTHON) scripts/offline_runs.py crossings | tee build/crossings.txt

trim-codes: rtl deps
	$(PYTHON) scripts/offline_runs.py trim-codes | tee build/trim_codes.txt

two-tone: rtl model deps
	$(PYTHON) scripts/offline_runs.py two-tone | tee build/two_tone.txt

clock-rates: rtl deps
	$(PYTHON) scripts/offline_runs.py clock-rates | tee build/clock_rates.txt

# one 915 MHz tone from -35 to -10 dBm at tt, ss_hot and ff_cold, each corner on its own core
compression: rtl model deps
	$(PYTHON) scripts/offline_runs.py compression | tee build/compression.txt
