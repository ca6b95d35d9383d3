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
	@case "$(MODE)" in 1|2|3) ;; *) echo "make sim: MODE must be 1, 2 or 3 (got '$(MODE)')" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make sim: CORNER must be one of $(CORNERS) (got '$(CORNER)')" >&2; exit 2;; esac
	@mkdir -p build
	@for b in ac thd current; do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $(CORNER) > build/sim_$$b.log 2>&1 || { cat build/sim_$$b.log; exit 1; }; \
	done
	@$(PYTHON) -m forcel.simreport $(MODE) $(CORNER) build/signoff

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
	@set -o pipefail; for c in $(CORNERS); do for b in blk_gm blk_cmfb blk_bias blk_bank blk_ctrl; do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $$c --schematic | head -1 || exit 1; done; done

layout model datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build
