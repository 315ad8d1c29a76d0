# bobkey: netlists, tables, benches and sign-off

PYTHON ?= python3
CONFIG := signoff/bobkey.toml
BENCH ?= chain
CORNER ?= tt_1v80_27c
SAMPLES ?= 0

.PHONY: all netlists tables sizes test sim signoff clean

all: netlists

netlists: spice/bk_array.spice spice/bk_array_bench.spice bench/read.sp spice/bk_tile4.spice

spice/bk_array.spice spice/bk_array_bench.spice: spice/gen_array.py
	$(PYTHON) spice/gen_array.py

bench/read.sp: bench/gen_read.py
	$(PYTHON) bench/gen_read.py

spice/bk_tile4.spice: spice/gen_tile.py spice/bk_cell.spice spice/bk_port.spice
	$(PYTHON) spice/gen_tile.py

.PHONY: layout
layout:
	$(PYTHON) layout/bk_tile4.py build/gds/bk_tile4.gds

tables:
	$(PYTHON) -m sizing.tables
	$(PYTHON) -m sizing.read_tables

sizes: tables
	$(PYTHON) -m sizing.size_cell
	$(PYTHON) -m sizing.size_read
	$(PYTHON) -m sizing.size_header

test: netlists
	$(PYTHON) -m pytest -q tests

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
