# ratehalfclock: one target per step

BASE_PYTHON ?= python3
VENV = .venv
PYTHON = $(VENV)/bin/python
INSTALLED = $(VENV)/installed
JOBS ?= $(shell nproc)
CONFIG = signoff/rhc.toml

.PHONY: all cells lef extract char lib verilog datasheet constraints study views block proof test signoff pending clean

# tools, kit and flow first, so that a missing one stops the run in one line
ifneq ($(filter-out pending clean,$(or $(MAKECMDGOALS),all)),)
PREFLIGHT := $(shell $(BASE_PYTHON) ratehalfclock/preflight.py 2>&1)
ifneq ($(PREFLIGHT),ready)
$(error $(PREFLIGHT))
endif
endif

# every stage in CI's order, so that make test finds what block and proof write
all: cells extract char lib verilog datasheet constraints study block proof

# the venv, made once from pyproject.toml
$(INSTALLED): pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

cells: $(INSTALLED)
	$(PYTHON) -m ratehalfclock.build -j $(JOBS)

# refresh the committed LEF from a fresh build
lef: cells
	cp build/lef/*.lef lef/

extract: cells
	signoff extract $(CONFIG)

# characterise the netlists that signoff extract wrote
char: $(INSTALLED)
	$(PYTHON) -m ratehalfclock.char -j $(JOBS)

lib: $(INSTALLED)
	$(PYTHON) -m ratehalfclock.liberty

verilog: $(INSTALLED)
	$(PYTHON) -m ratehalfclock.verilog

datasheet: $(INSTALLED)
	$(PYTHON) -m ratehalfclock.datasheet

# setup and hold of the dual-edge cells by a 2 ps sweep, against their Liberty tables
constraints: $(INSTALLED)
	$(PYTHON) -m ratehalfclock.char.constraints -j $(JOBS)

# the flip-flop study: benches on the extracted netlists, build/study/study.md and its chart
study: $(INSTALLED)
	$(PYTHON) -m ratehalfclock.study -j $(JOBS)

# refresh every committed view from a fresh build
views: lef
	cp build/lib/*.lib lib/
	cp build/verilog/*.v cells/
	cp build/doc/datasheet.md doc/

# the proof block: netlist, ORFS, the every-cell check and a picture
FINAL = build/block/results/rhc/rhc_block/base/6_final
block: $(INSTALLED)
	$(PYTHON) -m ratehalfclock.block.shiftreg --out build/block/rhc_block.v
	$(PYTHON) -m ratehalfclock.block.flow -j $(JOBS)
	$(PYTHON) -m ratehalfclock.block.masters $(FINAL).odb
	klayout -zz -rd gds=$(FINAL).gds -rd png=build/block/rhc_block.png -r ratehalfclock/block/picture.py

# the dual-edge checker against OpenSTA on the routed block and the tightest-condition run,
# which fail when a register pair misses the 2 ps bar
PROOF_CORNERS = tt_025C_3v30 ss_100C_3v00
PROOF_DUTIES = 0.4 0.5 0.6
proof: $(INSTALLED)
	set -e; for corner in $(PROOF_CORNERS); do \
	  for mode in F C; do $(PYTHON) -m ratehalfclock.proof.dump --mode $$mode --corner $$corner; done; \
	  for duty in $(PROOF_DUTIES); do \
	    $(PYTHON) -m ratehalfclock.proof.reference --corner $$corner --duty $$duty; \
	    $(PYTHON) -m ratehalfclock.proof.tightest --corner $$corner --duty $$duty; \
	    $(PYTHON) -m ratehalfclock.checker --corner $$corner --duty $$duty; \
	  done; \
	done
	$(PYTHON) -m ratehalfclock.proof.report --corners $(PROOF_CORNERS) --duties $(PROOF_DUTIES)

# one xdist worker per core of the affinity mask, and each file on one worker so that its
# simulating fixtures run once
test: $(INSTALLED)
	$(PYTHON) -m pytest -q -n auto --dist loadfile tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
