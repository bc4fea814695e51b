# sram64x4 build and checks

CONFIG := signoff/sram64x4.toml
SIGNOFF := signoff
PYTHON ?= python3

ARRAY := netlist/sram_array.sp
LAYOUT := build/layout/sram_array.gds
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
COSIM := build/cosim/sequencer.vvp
COSIM_SOURCES := rtl/sram_sequencer.sv bench/cosim/sequencer_cosim.sv
LAUNCH_TABLE := bench/cosim/launch_table.svh
ROUTED := build/flow/results/ihp-sg13g2/sram_sequencer/base/6_final.spef
FLOW_SOURCES := rtl/sram_sequencer.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/run.sh flow/timing.tcl

.PHONY: all pattern build layout rules pictures benches flow launch cycle crossings sequencer model-table check-model plots lock test unit signoff sim clean

# Default: the typical functional pattern on the whole macro
all: pattern

pattern: build
	$(SIGNOFF) sim $(CONFIG) pattern_fast --corner tt

build: $(ARRAY) $(COSIM) $(LAYOUT)

$(ARRAY): scripts/gen_array.py netlist/bitcell.sp
	$(PYTHON) scripts/gen_array.py netlist

# Bit cell, replica cells and array, drawn by Magic from the kit's device generators
layout: $(LAYOUT)

$(LAYOUT): layout/sram_array.tcl
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/sram_array.tcl

# Latch-up and wide-line spacing figures of the drawn array
rules: $(LAYOUT)
	$(PYTHON) layout/measure_rules.py $(LAYOUT) sram_array

# Layout pictures for the README (not run in CI)
pictures: $(LAYOUT)
	$(PYTHON) layout/pictures.py $(LAYOUT) doc

# Minimum clock period of each range, bisected at ss_cold (not run in CI)
cycle: build
	$(PYTHON) scripts/cycle.py

# Block benches at the crossings of the ranges outside the corners (not run in CI)
crossings: build
	$(PYTHON) scripts/crossings.py

# Datasheet plots from tt runs of the benches (not run in CI)
plots: build
	$(PYTHON) scripts/plots.py

# Retype the whole-macro decks after a change to their generator
benches:
	$(PYTHON) scripts/gen_benches.py bench

# Sequencer through the kit's ORFS flow, as the sequencer_flow bench runs it
flow:
	sh flow/run.sh

$(ROUTED): $(FLOW_SOURCES)
	sh flow/run.sh

# Launch table and DONE window of the d_cosim wrapper and the model (routed sequencer, and ngspice at each corner)
launch: $(ROUTED)
	$(PYTHON) scripts/launch/launch.py build/launch $(LAUNCH_TABLE)

$(COSIM): $(COSIM_SOURCES) $(LAUNCH_TABLE)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -I $(dir $(LAUNCH_TABLE)) -s sequencer_cosim -o $@ $(COSIM_SOURCES)

# Sequencer bench and reset test on the timed model, in Icarus
sequencer:
	$(SIGNOFF) sim $(CONFIG) sequencer_bench --corner tt
	$(SIGNOFF) sim $(CONFIG) sequencer_reset --corner tt

# Stage table of the timed model at every corner and temperature (not run in CI)
model-table: build
	$(PYTHON) scripts/model/characterise.py table

# The committed stage table against a fresh characterisation at tt, 27 C
check-model: build
	$(PYTHON) scripts/model/characterise.py check

# Refresh the project's copy of the locked limits (not run in CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# The CI check: unit tests, the layout figures, then the whole sign-off
test: build unit rules check-model signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/sram_array.toml
	$(SIGNOFF) run $(CONFIG)

# One bench at one corner while working: make sim BENCH=snm CORNER=tt
BENCH ?= pattern_fast
CORNER ?= tt
sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
