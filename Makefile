# sram64x4 build and checks

CONFIG := signoff/sram64x4.toml
SIGNOFF := signoff
PYTHON ?= python3

ARRAY := netlist/sram_array.sp
COSIM := build/cosim/sequencer.vvp
COSIM_SOURCES := rtl/sram_sequencer.sv bench/cosim/sequencer_cosim.sv

.PHONY: all pattern build benches launch lock test unit signoff sim clean

# Default: the typical functional pattern on the whole macro
all: pattern

pattern: build
	$(SIGNOFF) sim $(CONFIG) pattern_fast --corner tt

build: $(ARRAY) $(COSIM)

$(ARRAY): scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py $@

# Retype the whole-macro decks after a change to their generator
benches:
	$(PYTHON) scripts/gen_benches.py bench

# Sequencer launch delays for the d_cosim wrapper (slow Liberty, and ngspice at 0.85 V)
launch:
	$(PYTHON) scripts/launch/launch.py build/launch

$(COSIM): $(COSIM_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $(COSIM_SOURCES)

# Refresh the project's copy of the locked limits (not run in CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# The CI check: unit tests, then the whole sign-off
test: build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# One bench at one corner while working: make sim BENCH=snm CORNER=tt
BENCH ?= pattern_fast
CORNER ?= tt
sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
