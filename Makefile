# tolerant-sizer: BISER error-correcting flip-flop cells for sky130_fd_sc_hd.
# `make` builds everything (venv, layout sources, GDS, LEF, sign-off report, Liberty at tt and ss,
# Verilog, datasheets); `make test` runs the tests.

# ---------------------------------------------------------------- facts
PYTHON_SYS   = python3
VENV         = .venv
PY           = $(VENV)/bin/python
STAMP        = $(VENV)/.installed
BUILD        = build
LIBRARY      = library
CELLS        = $(notdir $(patsubst %/placement.yaml,%,$(wildcard cells/*/placement.yaml)))
SRC          = $(shell find src tech -name '*.py' -o -name '*.yaml' -o -name '*.tcl')
LIB_CORNERS  = tt ss                  # the corners the library ships (tech/corners.yaml names them)
LIB_FILES    = $(LIBRARY)/liberty/tos__tt_025C_1v80.lib $(LIBRARY)/liberty/tos__ss_100C_1v60.lib
VERILOG      = $(LIBRARY)/verilog/tos.v
DATASHEETS   = $(CELLS:%=$(LIBRARY)/datasheets/%.pdf)
# what the Liberty depends on: cells, layouts, the code (sim, extraction, writer), corners, and the
# shipped files themselves (a hand-edited Liberty or record is written anew from the records)
RECORDS      = $(wildcard $(LIBRARY)/liberty/records/*/*.json)
LIB_DEPS     = $(wildcard cells/*/cell.yaml cells/*/*.cdl cells/*/placement.yaml $(LIBRARY)/layout/*.py) \
               $(SRC) $(wildcard $(LIB_FILES)) $(RECORDS)
# the writers leave a file that would not change untouched (its time too), so make goes by stamps
STAMPS       = $(BUILD)/stamps

# ---------------------------------------------------------------- user knobs
CELL   ?=             # one cell (make signoff CELL=tos_maj3_1); empty: every cell
CORNER ?= tt          # corner of `make lib CORNER=..` (tt ss ff sf fs, see tech/corners.yaml)
JOBS   ?= $(shell nproc)
# pytest workers: the tests are tool runs (Magic, netgen, ngspice, OpenROAD), one core each
TEST_JOBS ?= $(JOBS)

CELL_ARGS = $(if $(strip $(CELL)),--cell $(strip $(CELL)))

.PHONY: all venv layout order density gds lef signoff lib libs verilog datasheets bench-lib test faults harden unmet release clean distclean help

all: signoff libs verilog datasheets ## venv, layout sources, GDS, LEF, sign-off report, Liberty (tt, ss), Verilog, datasheets

help:
	@grep -hE '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/'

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

# the order search proposes; the designer reads the overflow line and commits it as placement.yaml
SEED ?= 11            # chain-order search seed (make order CELL=.. SEED=..)
order: $(STAMP) ## chain order of cells/<cell>/chains.yaml -> build/order/<cell>.placement.yaml (CELL=.. needed)
	@test -n "$(strip $(CELL))" || { echo "make order needs CELL=<cell>"; exit 2; }
	@mkdir -p $(BUILD)/order
	$(PY) -m tolerant_sizer.gen.order $(strip $(CELL)) --from cells/$(strip $(CELL))/chains.yaml \
	    --seed $(strip $(SEED)) --out $(BUILD)/order/$(strip $(CELL)).placement.yaml

# the floor no routing can beat, and the free run between taps (from ORFS's sky130hd tapcell.tcl)
density: $(STAMP) ## width of each cell as drawn, without li1 spacing, and its device floor -> library/reports/density.md
	$(PY) -m tolerant_sizer.gen.density

gds: $(STAMP) ## build/gds/<cell>.gds from the committed layout source
	$(PY) -m tolerant_sizer gds $(CELL_ARGS) -j $(JOBS)

lef: gds ## build/lef/<cell>.lef and library/lef/tos.lef
	$(PY) -m tolerant_sizer lef $(CELL_ARGS) -j $(JOBS)

# ---------------------------------------------------------------- library views: Liberty, Verilog, datasheets
# `make lib` characterizes at LIB_CORNERS, or at CORNER when it is given (make lib CORNER=ff)
LIB_AT = $(if $(filter command line environment,$(origin CORNER)),$(strip $(CORNER)),$(LIB_CORNERS))

lib: $(STAMP) ## Liberty from ngspice on the extracted R+C netlists -> library/liberty/tos__<corner>.lib (tt and ss; CORNER=ff for one)
	$(PY) -m tolerant_sizer.libflow lib $(addprefix --corner ,$(LIB_AT)) -j $(JOBS)

# one run for both shipped corners: one process pool packs the cores better than two runs; a
# (cell, corner) whose committed record has the current inputs' key is kept, not re-measured
$(STAMPS)/lib: $(LIB_DEPS) | $(STAMP)
	$(PY) -m tolerant_sizer.libflow lib $(addprefix --corner ,$(LIB_CORNERS)) -j $(JOBS)
	@mkdir -p $(@D) && touch $@

libs: $(STAMPS)/lib ## the shipped Liberty files and their records, only when a cell, layout or the code changed

$(STAMPS)/verilog: $(STAMPS)/lib $(wildcard $(VERILOG) cells/*/cell.yaml) src/tolerant_sizer/views/verilog.py | $(STAMP)
	$(PY) -m tolerant_sizer.libflow verilog
	@mkdir -p $(@D) && touch $@

verilog: $(STAMPS)/verilog ## library/verilog/tos.v: models (USE_POWER_PINS variant), specify from the tt Liberty

# every page from one process (matplotlib and klayout load once)
$(STAMPS)/datasheets: $(STAMPS)/lib $(wildcard $(DATASHEETS) $(LIBRARY)/layout/*.py $(LIBRARY)/reports/hardening.md) \
                      src/tolerant_sizer/views/datasheet.py | $(STAMP)
	$(PY) -m tolerant_sizer.libflow datasheets
	@mkdir -p $(@D) && touch $@

datasheets: $(STAMPS)/datasheets ## library/datasheets/<cell>.pdf, one page per cell (tt and ss)

bench-lib: $(STAMP) ## wall time and ngspice sessions of a full tt + ss characterization -> library/reports/bench_lib.md
	$(PY) -m tolerant_sizer.libflow --bench -j $(JOBS)

# ---------------------------------------------------------------- sign-off
signoff: layout lef ## DRC, LVS, pin access (ours + OpenROAD), abutment, extracted function -> library/reports/signoff.md
	$(PY) -m tolerant_sizer signoff $(CELL_ARGS) -j $(JOBS)

# ---------------------------------------------------------------- sizing
SIZE_CELLS = $(filter $(CELLS),$(notdir $(patsubst %/spec.yaml,%,$(wildcard cells/*/spec.yaml))))
SIZE_LIST  = $(or $(strip $(CELL)),$(SIZE_CELLS))
SIZE_ARGS ?=          # e.g. SIZE_ARGS="--max-steps 10"

.PHONY: size bench-sizer

# the sizer's own make fragment orders the cells (tos_ecff_* wait for tos_sff_1's target)
size: $(STAMP) ## extraction-in-the-loop sizer -> library/sizes, library/layout, library/reports/sizing (CELL=.. for one)
	@mkdir -p $(BUILD)/sizing
	$(PY) -m tolerant_sizer.sizer --deps > $(BUILD)/sizing/deps.mk.tmp && mv $(BUILD)/sizing/deps.mk.tmp $(BUILD)/sizing/deps.mk
	$(MAKE) --no-print-directory --output-sync=line -f $(firstword $(MAKEFILE_LIST)) -f $(BUILD)/sizing/deps.mk \
	    -j $(JOBS) $(addprefix size-,$(SIZE_LIST)) SIZE_LIST="$(SIZE_LIST)"

size-%: $(STAMP)
	$(PY) -m tolerant_sizer.sizer $* $(SIZE_ARGS)

bench-sizer: $(STAMP) ## seconds per sizing step by stage -> library/reports/bench_sizer.md (CELL=.., default tos_cel2i_1)
	$(PY) -m tolerant_sizer.sizer --bench $(or $(strip $(CELL)),tos_cel2i_1) $(SIZE_ARGS)

# ---------------------------------------------------------------- hardening
harden: $(STAMP) ## charge injection (Qcrit of tos_sff_1, tos_ecff_1 at 1-20 x Q0, C-element Qcrit) and economy-mode energy -> library/reports/hardening.md
	$(PY) -m tolerant_sizer.harden -j $(JOBS)

# ---------------------------------------------------------------- comparison with the kit
# at most two ngspice processes (the benches share the machine)
.PHONY: compare
compare: $(STAMP) ## tos_ecff_1, tos_sff_1 against the kit's sdfxtp_1, maj3_1 and TMR (3 x sdfxtp_1 + maj3_1): D-to-Q, energy, leakage, area at tt and ss -> library/reports/comparison.md
	$(PY) -m tolerant_sizer.compare -j 2

# ---------------------------------------------------------------- the EC flops' circuit (issue 15)
# on the hand-written CDL, tt and ss, against tos_sff_1; targets in brief.yaml's `circuit` section
.PHONY: circuit
circuit: $(STAMP) ## tos_ecff_1/_2 on their CDL against tos_sff_1 (tt, ss): D-to-Q, energy, hold, mode benches, transistors, each with its target and verdict -> library/reports/circuit.md
	$(PY) -m tolerant_sizer.circuit -j $(JOBS)

# ---------------------------------------------------------------- fault campaign
faults: $(STAMP) ## plant the faults of cells/faults.yaml in copies under build/faults/ and show the checks catch them
	$(PY) -m tolerant_sizer.faults -j $(JOBS)

include blocks/block.mk

# ---------------------------------------------------------------- tests
test: $(STAMP) ## every check on every cell, plus tests of the checks themselves
	$(PY) -m pytest -q -n $(TEST_JOBS) tests

# ---------------------------------------------------------------- the brief: what is not met yet
# brief.yaml lists every cell, view, figure and CI check the library promises; each row is decided
# by a check (src/tolerant_sizer/unmet.py) from the tree and its measured reports. An unmet row
# does not fail `make unmet` (CI prints the list after the tests); it stops `make release`.
unmet: $(STAMP) ## the brief's rows not yet met, one line each (what, why, the deciding check), then the count
	$(PY) -m tolerant_sizer.unmet --root $(CURDIR)

VERSION  = $(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)
RELEASE  = $(BUILD)/release/tolerant-sizer-$(VERSION).tar.gz
# refused while the unmet list holds a row, then every test, then library/ packed reproducibly
# (sorted names, fixed owner and time, gzip without a name or time stamp)
release: $(STAMP) ## cut a release (build/release/): refused while `make unmet` lists a row
	$(PY) -m tolerant_sizer.unmet --root $(CURDIR) --strict
	$(MAKE) --no-print-directory test
	@mkdir -p $(dir $(RELEASE))
	tar --sort=name --owner=0 --group=0 --numeric-owner --mtime=@0 -cf - $(LIBRARY) README.md brief.yaml \
	    | gzip -n > $(RELEASE).tmp && mv $(RELEASE).tmp $(RELEASE)
	@echo "release: $(RELEASE)"

clean:
	rm -rf $(BUILD)

distclean: clean
	rm -rf $(VENV)
