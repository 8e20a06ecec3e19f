FLOW_HOME ?= /opt/orfs/flow
OPENROAD ?= openroad

FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/achillea_logic/base
FLOW_REPORTS := $(FLOW_WORK)/reports/ihp-sg13g2/achillea_logic/base
FLOW_ODB := $(FLOW_RESULTS)/6_final.odb
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
FLOW_SIM := $(FLOW_WORK)/sim

FLOW_INPUTS = $(LOGIC_SOURCES) flow/config.mk flow/achillea_logic.sdc flow/post_cts.tcl \
	flow/make_tracks.tcl flow/fastroute.tcl

.PHONY: flow flow-bench flow-power flow-pins logic-bench-routed

# LOGIC_SOURCES comes from rtl.mk, which may be read after this file, so the
# prerequisites below are expanded a second time.
.SECONDEXPANSION:

all: flow

flow: $(FLOW_ODB)

# The stock flow does not notice a changed setting, so every run starts from an
# empty work folder. Its log goes to a file and its time to time.txt.
$(FLOW_ODB): $$(FLOW_INPUTS)
	rm -rf $(FLOW_WORK)/results $(FLOW_WORK)/logs $(FLOW_WORK)/reports $(FLOW_WORK)/objects
	@mkdir -p $(FLOW_WORK)
	@echo "stock flow on achillea_logic, log in $(FLOW_WORK)/flow.log"
	@/usr/bin/time -v -o $(FLOW_WORK)/time.txt $(MAKE) --no-print-directory -C $(FLOW_HOME) \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) \
	  LOGIC_SOURCES="$(LOGIC_SOURCES)" finish > $(FLOW_WORK)/flow.log 2>&1; status=$$?; \
	if [ $$status -ne 0 ]; then tail -n 30 $(FLOW_WORK)/flow.log; exit $$status; fi
	@grep -E 'Elapsed|User time|System time' $(FLOW_WORK)/time.txt
	@test -s $@ && test -s $(FLOW_RESULTS)/6_final.gds && test -s $(FLOW_RESULTS)/6_final.v

flow-bench: $(FLOW_ODB) flow/bench.py flow/corner.tcl
	@$(PYTHON) flow/bench.py --openroad $(OPENROAD) --results $(FLOW_RESULTS) --reports $(FLOW_REPORTS) \
	  --sdc flow/achillea_logic.sdc --out $(FLOW_WORK)/bench

# Register-port setup and hold at ref_in, clock to output and the load on
# ref_in at both corners, on the parasitics that the flow bench extracts.
PIN_CORNERS := slow:sg13g2_stdcell_slow_1p08V_125C.lib fast:sg13g2_stdcell_fast_1p32V_m40C.lib

flow-pins: flow-bench flow/pin_timing.tcl
	@mkdir -p $(FLOW_WORK)/pins
	@for corner in $(PIN_CORNERS); do \
	  name=$${corner%%:*}; log=$(FLOW_WORK)/pins/$$name.log; \
	  CORNER_LIB=$(FLOW_HOME)/platforms/ihp-sg13g2/lib/$${corner#*:} ODB=$(FLOW_ODB) \
	    SPEF=$(FLOW_WORK)/bench/$$name.spef LOGIC_SDC=flow/achillea_logic.sdc \
	    $(OPENROAD) -exit -no_init -threads 1 flow/pin_timing.tcl > $$log 2>&1 || { tail -n 20 $$log; exit 1; }; \
	  if grep -qE '^(\[ERROR|error)' $$log; then tail -n 20 $$log; exit 1; fi; \
	  grep '^figure' $$log | sed "s/^figure/$$name/"; \
	  grep -iE 'capacitance' $$log | sed "s/^/$$name ref_in: /"; \
	  grep '^reset pin' $$log | sed "s/^/$$name /"; \
	done

# Power at the typical view with nominal parasitics and an input activity of
# 0.1, with fdiv at its shortest period of 5 ns.
flow-power: $(FLOW_ODB) flow/corner.tcl $(VENV_READY)
	@mkdir -p $(FLOW_WORK)/power
	@CORNER_LIB=$(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib ODB=$(FLOW_ODB) \
	  RCX_RULES=$(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules RC_SCALE=1.0 \
	  SPEF=$(FLOW_WORK)/power/typ.spef LOGIC_SDC=flow/achillea_logic.sdc REPORT=$(FLOW_WORK)/power/typ.rpt \
	  POWER_REPORT=$(FLOW_WORK)/power/power.rpt $(OPENROAD) -exit -no_init -threads 1 flow/corner.tcl \
	  > $(FLOW_WORK)/power/typ.log 2>&1 || { tail -n 20 $(FLOW_WORK)/power/typ.log; exit 1; }
	@grep '^figure' $(FLOW_WORK)/power/typ.log
	@cat $(FLOW_WORK)/power/power.rpt

# The logic testbench on the routed netlist with the kit's cell models, with no
# delays. A wrapper named achillea_logic gives the testbench the internal
# signals it reads from the routed registers. Icarus prints a "sorry" for each
# edge-sensitive ifnone path in the models, so the compile logs go to files.
logic-bench-routed: $(VENV_READY) $(FLOW_ODB) scripts/routed_probes.py $$(LOGIC_BENCH) tests/rtl/logic_reset_tb.sv \
		tests/rtl/vco_curves.svh
	@mkdir -p $(FLOW_SIM)
	@$(PYTHON) scripts/routed_probes.py $(FLOW_RESULTS)/6_final.v \
	  --renamed $(FLOW_SIM)/achillea_logic_routed.v --wrapper $(FLOW_SIM)/achillea_logic_probes.sv
	@$(IVERILOG) $(IVERILOG_FLAGS) -I tests/rtl -s logic_tb -o $(FLOW_SIM)/logic_tb.vvp $(LOGIC_BENCH) \
	  $(FLOW_SIM)/achillea_logic_probes.sv $(FLOW_SIM)/achillea_logic_routed.v \
	  $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v > $(FLOW_SIM)/compile.log 2>&1 \
	  || { cat $(FLOW_SIM)/compile.log; exit 1; }
	@$(IVERILOG) $(IVERILOG_FLAGS) -s logic_reset_tb -o $(FLOW_SIM)/logic_reset_tb.vvp tests/rtl/logic_reset_tb.sv \
	  $(FLOW_SIM)/achillea_logic_probes.sv $(FLOW_SIM)/achillea_logic_routed.v $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v \
	  > $(FLOW_SIM)/compile_reset.log 2>&1 || { cat $(FLOW_SIM)/compile_reset.log; exit 1; }
	@$(call run_logic_cases,$(FLOW_SIM))
