# bobkey: netlists, tables, benches and sign-off

PYTHON ?= python3
CONFIG := signoff/bobkey.toml
BENCH ?= chain
CORNER ?= tt_1v80_27c
SAMPLES ?= 0

.PHONY: all netlists layout stimulus tables sizes test sim signoff crossings plots ctrl flow clean

all: netlists layout stimulus

netlists: spice/bk_array.spice spice/bk_array_bench.spice bench/read.sp bench/read_array.sp bench/wake_steps.spice spice/bk_tile4.spice

spice/bk_array.spice spice/bk_array_bench.spice: spice/gen_array.py spice/bk_port.spice
	$(PYTHON) spice/gen_array.py

bench/read.sp: bench/gen_read.py
	$(PYTHON) bench/gen_read.py

bench/read_array.sp: bench/gen_read_array.py bench/gen_read.py spice/gen_array.py
	$(PYTHON) bench/gen_read_array.py

bench/wake_steps.spice: bench/gen_steps.py
	$(PYTHON) bench/gen_steps.py

spice/bk_tile4.spice: spice/gen_tile.py spice/bk_cell.spice spice/bk_port.spice
	$(PYTHON) spice/gen_tile.py

layout:
	$(PYTHON) layout/bk_tile4.py build/gds/bk_tile4.gds

# the read controller's clk, en, re and ra for the macro testbench, from its RTL in Icarus
stimulus: build/ctrl/macro_stimulus.spice

build/ctrl/macro_stimulus.spice: rtl/bk_ctrl.sv bench/ctrl_stimulus.sv
	mkdir -p build/ctrl
	iverilog -g2012 -o build/ctrl/ctrl_stimulus.vvp $^
	cd build/ctrl && vvp -n ctrl_stimulus.vvp > ctrl_stimulus.log
	test -s $@

tables:
	$(PYTHON) -m sizing.tables
	$(PYTHON) -m sizing.read_tables

sizes: tables
	$(PYTHON) -m sizing.size_cell
	$(PYTHON) -m sizing.size_read
	$(PYTHON) -m sizing.size_header

test: netlists
	$(PYTHON) -m pytest -q tests

sim: netlists stimulus
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

signoff: netlists layout stimulus
	signoff run signoff/bobkey.toml
	signoff run signoff/bobkey_tile.toml

# each block's shortest bench once at the crossings beside the locked corners (doc/crossings.rst); the wake
# bench takes two mismatch samples, since without mismatch the cells sit at balance and no row comes right
CROSSINGS := ss_1v95_0c ff_1v40_70c tt_1v80_27c_rc_high tt_1v80_27c_rc_low
crossings: netlists stimulus
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim -j 4 $(CONFIG) chain --corner $$corner --samples 20 > build/crossings/chain_$$corner.log 2>&1; \
	  for bench in read sleep; do \
	    signoff sim -j 4 $(CONFIG) $$bench --corner $$corner --samples 0 > build/crossings/$${bench}_$$corner.log 2>&1; \
	  done; \
	  signoff sim -j 4 $(CONFIG) wake --corner $$corner --samples 2 > build/crossings/wake_$$corner.log 2>&1; \
	done

# datasheet plots (doc/plots) from signoff output folders, a signoff run's by default. The read bench writes
# no waveforms, so READ_OPTIONS=--rerun runs a copy of its deck that does, once, in the read run's folder.
PLOT_RUN ?= build/signoff/bobkey
CHAIN_RUN ?= $(PLOT_RUN)
WAKE_RUN ?= $(PLOT_RUN)
READ_RUN ?= $(PLOT_RUN)
WAKE_SAMPLE ?= 1
READ_SAMPLE ?= 1
READ_OPTIONS ?=
plots:
	$(PYTHON) doc/plots/offsets.py --run $(CHAIN_RUN)
	$(PYTHON) doc/plots/wake.py --run $(WAKE_RUN) --sample $(WAKE_SAMPLE)
	$(PYTHON) doc/plots/read.py --run $(READ_RUN) --sample $(READ_SAMPLE) $(READ_OPTIONS)

# read controller: Icarus testbench and reset test, then the stock OpenROAD flow in build/flow
ctrl:
	tests/ctrl/run_ctrl.sh

flow:
	flow/run_flow.sh

clean:
	rm -rf build
