# ratehalfclock: one target per step

PYTHON ?= $(shell test -x .venv/bin/python && echo .venv/bin/python || echo python3)
JOBS ?= $(shell nproc)
CONFIG = signoff/rhc.toml

.PHONY: all cells lef extract char lib verilog views block test signoff pending clean

all: cells extract char lib verilog block

cells:
	$(PYTHON) -m ratehalfclock.build -j $(JOBS)

# refresh the committed LEF from a fresh build
lef: cells
	cp build/lef/*.lef lef/

extract: cells
	signoff extract $(CONFIG)

# characterise the netlists that signoff extract wrote
char:
	$(PYTHON) -m ratehalfclock.char -j $(JOBS)

lib:
	$(PYTHON) -m ratehalfclock.liberty

verilog:
	$(PYTHON) -m ratehalfclock.verilog

# refresh every committed view from a fresh build
views: lef
	cp build/lib/*.lib lib/
	cp build/verilog/*.v cells/

# the proof block: netlist, ORFS, the every-cell check and a picture
FINAL = build/block/results/rhc/rhc_block/base/6_final
block:
	$(PYTHON) -m ratehalfclock.block.shiftreg --liberty build/lib/rhc__tt_025C_3v30.lib --out build/block/rhc_block.v
	$(PYTHON) -m ratehalfclock.block.flow -j $(JOBS)
	$(PYTHON) -m ratehalfclock.block.masters $(FINAL).odb
	klayout -zz -rd gds=$(FINAL).gds -rd png=build/block/rhc_block.png -r ratehalfclock/block/picture.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
