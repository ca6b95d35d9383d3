# Forcel: the complex gm-C channel filter. `make help` lists the targets.
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/forcel.toml
CORNERS := tt_1v80_27 ss_1v62_m40 ff_1v98_125
MODE ?= 1
CORNER ?= tt_1v80_27

.PHONY: help sim test pytest signoff pending blocks layout model datasheet clean

help:
	@echo "make sim MODE=1|2|3 CORNER=$(subst $() ,|,$(CORNERS))  the whole I/Q filter on transistors: fo, fc, image rejection, THD, current"
	@echo "make test     pytest, then signoff run $(CONFIG), then signoff/pending"
	@echo "make blocks   the block benches at the three corners (the design's own evidence)"
	@echo "make layout | model | datasheet   not built yet"

sim:
	@$(PYTHON) -m forcel.simreport "$(MODE)" "$(CORNER)" build/sim

test: pytest
	@rc=0; $(SIGNOFF) run $(CONFIG) || rc=$$?; $(MAKE) --no-print-directory pending; exit $$rc

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

blocks:
	@for c in $(CORNERS); do for b in blk_gm blk_cmfb blk_bias blk_bank blk_ctrl; do \
	  out=$$($(SIGNOFF) sim $(CONFIG) $$b --corner $$c --schematic --out build/blocks/$$b.$$c 2>&1) || { echo "$$out"; exit 1; }; \
	  echo "$$out" | head -1; done; done

layout model datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build
