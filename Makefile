# Forcel: the complex gm-C channel filter. `make help` lists the targets.
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/forcel.toml
# the crossings of passives against transistors
CROSS := signoff/forcel_cross.toml
CORNERS := tt_1v80_27 ss_1v62_m40 ff_1v98_125
MODE ?= 1
CORNER ?= tt_1v80_27
TRIM ?= 29
# ---- parallel runs from memory and cores
# a whole-filter run's peak: 1663 MB (the ac bench's ngspice_peak_mb, rusage)
RUN_MB := 1700
MEM_MB := $(shell awk '/^MemTotal/ {print int($$2 / 1024)}' /proc/meminfo)
CORES := $(shell nproc)
# runs that fit, 2 GB kept for the rest
RUNS := $(shell echo $$(( ($(MEM_MB) - 2048) / $(RUN_MB) )))
# signoff's jobs: one a core
JOBS ?= $(shell r=$(RUNS); c=$(CORES); echo $$(( r - 1 < c ? r - 1 : c )))
# the command benches' own ngspice runs (forcel/slots.py): a command bench holds
# a job while its runs hold slots, so JOBS - 1 + SLOTS runs at most
SLOTS ?= $(shell r=$(RUNS); j=$(JOBS); c=$(CORES); s=$$(( r - j + 1 )); echo $$(( s < c ? s : c )))
export FORCEL_NGSPICE_SLOTS := $(SLOTS)
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# the drawn pole: its GDS is built here, never committed
POLE_GDS := build/layout/forcel_pole.gds
POLE_NET := build/extracted/forcel_pole.spice
LAYOUT_SRC := layout/forcel_pole.tcl layout/forcel_pole_gm.tcl layout/forcel_pole_bank.tcl
POLE_SCH := spice/forcel_pole.spice spice/forcel_gm.spice spice/forcel_gmx.spice spice/forcel_bank.spice

.PHONY: help sim test pytest signoff pending blocks layout model trim trim-table datasheet ctrl clean

help:
	@echo "make sim MODE=1|2|3 CORNER=$(subst $() ,|,$(CORNERS)) [TRIM=0..63]  the whole I/Q filter on transistors: fo, fc, image rejection, THD (mode 1), supply current"
	@echo "make test     pytest, then signoff run of signoff/forcel_pole.toml, $(CONFIG) and $(CROSS), then signoff/pending"
	@echo "make layout   draw the pole (Magic), its drawn checks (drc, lvs, pex) and its extraction"
	@echo "make blocks   the block benches at the three corners (the design's own evidence)"
	@echo "make model CORNER=...   the behavioural model's fit at one corner, beside the transistors"
	@echo "make trim CORNER=...    the trim codes at 27 C and 1.8 V, trimmed fo and ratios, the temperature table's worst error"
	@echo "make trim-table   the temperature table's code offsets, designed at tt"
	@echo "make ctrl     the mode and trim decode: its RTL bench, its OpenROAD flow on sky130hd, its netlist checked (CTRL_WRITE=1 writes it)"
	@echo "make datasheet   doc/datasheet.md, its plots and the README's results table from the last make test"

sim: layout
	@$(PYTHON) -m forcel.simreport "$(MODE)" "$(CORNER)" build/sim "$(TRIM)"

test: pytest layout
	@echo "make test: $(JOBS) signoff jobs and $(SLOTS) command-bench slots ($(MEM_MB) MB, $(CORES) cores, $(RUN_MB) MB a run)"
	@rc=0; $(SIGNOFF) run signoff/forcel_pole.toml || rc=$$?; \
	  $(SIGNOFF) run -j $(JOBS) $(CONFIG) || rc=$$?; \
	  $(SIGNOFF) run -j $(JOBS) $(CROSS) || rc=$$?; $(MAKE) --no-print-directory pending; exit $$rc

# ---- the drawn pole (built once, then reused while its sources are unchanged)
layout: $(POLE_NET)

$(POLE_GDS): $(LAYOUT_SRC)
	@rm -f $@; mkdir -p build/layout
	@echo "make layout: drawing forcel_pole (Magic, the kit's device generators)"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/forcel_pole.tcl </dev/null >build/layout/magic.log 2>&1; \
	  grep '^forcel_pole:' build/layout/magic.log; \
	  [ -s $@ ] || { tail -20 build/layout/magic.log; echo "make layout: Magic wrote no GDS" >&2; exit 1; }
	@$(PYTHON_EXE) layout/render_png.py $@ doc/forcel_pole_layout.png

$(POLE_NET): $(POLE_GDS) $(POLE_SCH) signoff/forcel_pole.toml
	@rm -f $@
	@out=$$($(SIGNOFF) run signoff/forcel_pole.toml --only drc,lvs,pex --out build/layout/checks 2>&1); \
	  echo "$$out" | grep -E '^(PASS|FAIL|ERROR) +(drc|lvs|pex)'; \
	  for c in drc lvs pex; do echo "$$out" | grep -qE "^PASS +$$c " || { echo "$$out"; echo "make layout: $$c did not pass" >&2; exit 1; }; done
	@$(PYTHON) -c 'import json; f = json.load(open("build/layout/checks/report.json"))["figures"]; \
	  print("forcel_pole: area %.0f um2, wiring %.0f fF (signoff drc, lvs, pex)" % (f["forcel_pole.area_um2"], f["forcel_pole.wiring_fF"]))' 
	@$(SIGNOFF) extract signoff/forcel_pole.toml forcel_pole >build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	@[ -s $@ ] || { echo "make layout: signoff extract wrote no $@" >&2; exit 1; }
	@echo "make layout: $@ (C-only extraction; every filter bench simulates it)"

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

blocks:
	@for c in $(CORNERS); do for b in blk_gm blk_gms blk_cmfb blk_bias blk_bias_loops blk_bank blk_ctrl; do \
	  out=$$($(SIGNOFF) sim $(CONFIG) $$b --corner $$c --schematic --out build/blocks/$$b.$$c 2>&1) || { echo "$$out"; exit 1; }; \
	  echo "$$out" | head -1; done; done

# the behavioural model at one corner: signoff runs the model bench (block decks, the
# fit and the whole filter, forcel.modelbench), then its table and parameter file;
# then the trim over a spread of parts on the model, from the three corners'
# parameter files in build/model (it fails while one is missing)
model: layout
	@rm -rf build/model/$(CORNER)
	@out=$$($(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model/$(CORNER) 2>&1); \
	  echo "$$out" | grep -E '^(model|row .*missed|Not a sign-off)' | cut -c1-400
	@$(PYTHON) -m forcel.modelbench --report build/model/$(CORNER) $(CORNER)
	@$(PYTHON) -m forcel.spread build/model

# the trim search at one process corner (27 C, 1.8 V), then the codes held over
# temperature and supply, with and without the temperature table; a missed row is
# printed, and only a run that left no figures fails
trim: layout
	@rm -rf build/trim/$(CORNER)
	@out=$$($(SIGNOFF) sim $(CONFIG) trim --corner $(CORNER) --samples 0 --out build/trim/$(CORNER) 2>&1); \
	  echo "$$out" | grep -E '^(trim|row|Not a sign-off)' | cut -c1-400
	@$(PYTHON) -m forcel.trimbench --report build/trim/$(CORNER) $(CORNER)

# the temperature table's offsets, designed at tt (1.8 V, each 15 C band); the
# result goes into forcel/trim.py's TABLE by hand, with its run
trim-table: layout
	@$(SIGNOFF) sim $(CONFIG) trim_table --corner tt_1v80_27 --samples 0 --out build/trim/table 2>&1 \
	  | grep -E '^(trim_table|Not a sign-off)' | cut -c1-300
	@grep -E '^table ' build/trim/table/spec/trim_table/tt_1v80_27/command.log

# doc/datasheet.md, its plots and the README's results table, from the last
# signoff run of both configurations (make test); it runs no simulation
datasheet:
	@$(PYTHON) -m forcel.datasheet --runs build/signoff --out doc --readme README.md

# ---- the mode decode's logic: its RTL bench, then its flow on sky130hd, the
# flow's figures and its netlist compared with spice/forcel_ctrl.spice
# (make ctrl CTRL_WRITE=1 writes that file from the run)
ctrl:
	@rtl/run_tb.sh build/rtl
	@flow/run_flow.sh $(if $(CTRL_WRITE),--write) build/flow

clean:
	rm -rf build
