# ratehalfclock: one target per step

PYTHON ?= $(shell test -x .venv/bin/python && echo .venv/bin/python || echo python3)
JOBS ?= $(shell nproc)
CONFIG = signoff/rhc.toml

.PHONY: all cells lef extract char lib verilog views test signoff pending clean

all: cells extract char lib verilog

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

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
