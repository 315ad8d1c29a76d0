# bobkey: netlists, tables, benches and sign-off

PYTHON ?= python3
CONFIG := signoff/bobkey.toml
BENCH ?= chain
CORNER ?= tt_1v80_27c
SAMPLES ?= 0

.PHONY: all netlists tables sizes test sim signoff clean

all: netlists

netlists: spice/bk_array.spice spice/bk_array_bench.spice

spice/bk_array.spice spice/bk_array_bench.spice: spice/gen_array.py
	$(PYTHON) spice/gen_array.py

tables:
	$(PYTHON) -m sizing.tables

sizes: tables
	$(PYTHON) -m sizing.size_cell

test: netlists
	$(PYTHON) -m pytest -q tests

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
