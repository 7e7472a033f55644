# ---------------------------------------------------------------- block (issue 8), included by the Makefile
# A real design (blocks/$(BLOCK)/) through OpenROAD-flow-scripts (sky130hd) with the library's
# cells. FLOP is the block's flop cell (its scan pins and modes read from cells/$(FLOP)/cell.yaml):
# tos_sff_1 stands in until tos_ecff_1/_2 fit a sky130hd row (README status), then FLOP=tos_ecff_1.
FLOP        ?= tos_sff_1
REF_FLOP    ?= sky130_fd_sc_hd__sdfxtp_1
BLOCK       ?= lfsr_crc
BLOCK_CORES ?= 3      # NUM_CORES of each ORFS run
BLOCK_JOBS  ?= 2      # utilisation points run at a time by make block

BLOCK_ARGS = --design $(strip $(BLOCK)) --flop $(strip $(FLOP)) --cores $(strip $(BLOCK_CORES))

.PHONY: block block-check

block: $(STAMP) ## the utilisation sweep (blocks/$(BLOCK)/design.yaml): at each point ORFS to the final GDS (metal drawn under its top-level pins), route, Magic DRC, the kit's KLayout deck, netgen LVS, OpenSTA tt+ss; at the highest that closes, planted faults, gate-level sim, area vs REF_FLOP -> library/reports/block.md
	$(PY) -m tolerant_sizer.block all $(BLOCK_ARGS) --jobs $(strip $(BLOCK_JOBS)) --ref-flop $(strip $(REF_FLOP))

block-check: $(STAMP) ## the block at the highest closing utilisation that library/reports/block.md reports, every check of it (what tests/test_block.py runs in make test)
	$(PY) -m tolerant_sizer.block check $(BLOCK_ARGS)
