# tolerant-sizer: BISER error-correcting flip-flop cells for sky130_fd_sc_hd.
# `make` builds everything (venv, layout sources, GDS, LEF, sign-off report); `make test` runs the tests.

# ---------------------------------------------------------------- facts
PYTHON_SYS   = python3
VENV         = .venv
PY           = $(VENV)/bin/python
STAMP        = $(VENV)/.installed
BUILD        = build
LIBRARY      = library
CELLS        = $(notdir $(patsubst %/placement.yaml,%,$(wildcard cells/*/placement.yaml)))
SRC          = $(shell find src tech -name '*.py' -o -name '*.yaml' -o -name '*.tcl')

# ---------------------------------------------------------------- user knobs
CELL   ?=             # one cell (make signoff CELL=tos_maj3_1); empty: every cell
CORNER ?= tt          # characterization corner (tt ss ff sf fs, see tech/corners.yaml)
JOBS   ?= $(shell nproc)
# pytest workers: the tests are tool runs (Magic, netgen, ngspice, OpenROAD), one core each
TEST_JOBS ?= $(JOBS)

CELL_ARGS = $(if $(strip $(CELL)),--cell $(strip $(CELL)))

.PHONY: all venv layout gds lef signoff test faults clean distclean help

all: signoff ## venv, layout sources, GDS, LEF and the sign-off report

help:
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/'

# ---------------------------------------------------------------- install
$(STAMP): pyproject.toml
	$(PYTHON_SYS) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

venv: $(STAMP) ## create .venv and install the pinned Python deps

# ---------------------------------------------------------------- views
layout: $(STAMP) ## regenerate library/layout/<cell>.py from cells/ (the generator)
	$(PY) -m tolerant_sizer layout $(CELL_ARGS) -j $(JOBS)

gds: $(STAMP) ## build/gds/<cell>.gds from the committed layout source
	$(PY) -m tolerant_sizer gds $(CELL_ARGS) -j $(JOBS)

lef: gds ## build/lef/<cell>.lef and library/lef/tos.lef
	$(PY) -m tolerant_sizer lef $(CELL_ARGS) -j $(JOBS)

# ---------------------------------------------------------------- sign-off
signoff: layout lef ## DRC, LVS, pin access (ours + OpenROAD), abutment, extracted function -> library/reports/signoff.md
	$(PY) -m tolerant_sizer signoff $(CELL_ARGS) -j $(JOBS)

# ---------------------------------------------------------------- fault campaign
faults: $(STAMP) ## plant the faults of cells/faults.yaml in copies under build/faults/ and show the checks catch them
	$(PY) -m tolerant_sizer.faults -j $(JOBS)

# ---------------------------------------------------------------- tests
test: $(STAMP) ## every check on every cell, plus tests of the checks themselves
	$(PY) -m pytest -q -n $(TEST_JOBS) tests

clean:
	rm -rf $(BUILD)

distclean: clean
	rm -rf $(VENV)
