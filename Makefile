# ratehalfclock: one target per step

PYTHON ?= $(shell test -x .venv/bin/python && echo .venv/bin/python || echo python3)
JOBS ?= $(shell nproc)
CONFIG = signoff/rhc.toml

.PHONY: all cells lef extract test signoff pending clean

all: cells

cells:
	$(PYTHON) -m ratehalfclock.build -j $(JOBS)

# refresh the committed LEF from a fresh build
lef: cells
	cp build/lef/*.lef lef/

extract: cells
	signoff extract $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
