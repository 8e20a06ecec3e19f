PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Every Python step runs in the project's venv, made from requirements.txt. A make
# that signoff or a test starts, in the project or in a copy of it, is handed the
# venv in VENV and leaves it as it is.
ifneq ($(filter environment command line,$(origin VENV)),)
PYTHON := $(VENV)/bin/python3
else ifneq ($(wildcard requirements.txt),)
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python3
VENV_READY := $(VENV)/.installed
else
# a partial copy, as the tests make for synthesis, takes the python3 on PATH
PYTHON := python3
endif
# the benches that signoff starts call python3, so the venv goes first on PATH
WITH_VENV := PATH="$(VENV)/bin:$$PATH" VENV="$(VENV)"

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all help venv netlists test signoff check clean

all: netlists layout

help:
	@echo "make loop         settling run and transistor check at tt, lock plot in build/plots (the main job)"
	@echo "make check        builds everything, runs pytest and signoff run on every configuration (the tests)"
	@echo "make model        model bench at tt (MODEL_CORNER=slow or fast for another), its figures printed by signoff"
	@echo "make layout       draws the pfd_cp cell into build/gds/pfd_cp.gds"
	@echo "make flow         stock OpenROAD flow on the logic into build/flow"
	@echo "make loop-full    whole loop on transistors at tt, about 4 hours, and doc/plots/lock_whole_tt.png"
	@echo "make lock-plot    doc/plots/lock_tt.png from the last make loop"
	@echo "make model-plot   doc/plots/noise_tt.png from model/corner_tt.json"
	@echo "make spur-grid    doc/spur_grid.csv and doc/plots/spur_grid.png, the model's worst spur over 127 words"
	@echo "make layout-plot  doc/plots/layout_pfd_cp.png from the drawn cell"
	@echo "make venv         the Python venv (.venv) alone, which every other target makes when needed"

venv: $(VENV_READY)

# made again when requirements.txt is newer than the last install
ifdef VENV_READY
$(VENV_READY): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@
endif

-include mk/*.mk

netlists: $(NETLISTS)

# a failed xschem run can leave a netlist that would look up to date
.DELETE_ON_ERROR:

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@

# the drawn cell carries the pfd and pump subcircuits in its own netlist
build/netlist/pfd_cp.spice: cells/pfd.sch cells/pfd.sym cells/cp.sch cells/cp.sym

test: all $(VENV_READY)
	$(WITH_VENV) $(MAKE) --no-print-directory logic-view-bench
	$(WITH_VENV) $(PYTHON) -m pytest -q tests

# every configuration in signoff/, the included limits files aside
# one process a bench: signoff already fills every core, and runs on more
# processes than cores took up to 70% more CPU time each
signoff: all $(VENV_READY)
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  $(WITH_VENV) LOOP_WORKERS=1 MODEL_WORKERS=1 signoff run $$config; \
	done

check: test signoff

clean:
	rm -rf build
