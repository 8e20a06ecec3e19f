PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists test signoff check clean

all: netlists layout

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

test: all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the included limits files aside
signoff: all
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config; \
	done

check: test signoff

clean:
	rm -rf build
