IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

MASH_WORDS := 700 150
MASH_SOURCES := rtl/mash.sv

.PHONY: rtl mash-test mash-synth

all: rtl

rtl: $(MASH_WORDS:%=build/cosim/mash_%.vvp)

# one compiled model for each fractional word, integer part 27
build/cosim/mash_%.vvp: $(MASH_SOURCES) rtl/mash_cosim.sv
	@mkdir -p build/cosim
	$(IVERILOG) $(IVERILOG_FLAGS) -s mash_cosim -P mash_cosim.FRACTION=$* -o $@ $^

build/rtl/mash_tb.vvp: $(MASH_SOURCES) tests/rtl/mash_tb.sv
	@mkdir -p build/rtl
	$(IVERILOG) $(IVERILOG_FLAGS) -s mash_tb -o $@ $^

# The closing line is required as well, so a run that stops early fails.
mash-test: build/rtl/mash_tb.vvp
	@$(VVP) -n $< +dump=build/rtl/mash > build/rtl/mash_tb.log; status=$$?; \
	cat build/rtl/mash_tb.log; \
	test $$status -eq 0 && grep -q '^mash: [0-9]* passed, 0 failed$$' build/rtl/mash_tb.log

mash-synth: $(MASH_SOURCES)
	@mkdir -p build/rtl
	$(YOSYS) -q -l build/rtl/mash_synth.log -p "read_slang $(MASH_SOURCES); synth -top mash; check -assert"

LOGIC_SOURCES := rtl/reset_sync.sv rtl/sync_bits.sv rtl/gray_counter.sv rtl/ref_watchdog.sv \
	rtl/fdiv_meter.sv rtl/lock_detect.sv rtl/trim_counter.sv rtl/registers.sv rtl/sequencer.sv \
	rtl/mash.sv rtl/achillea_logic.sv
LOGIC_BENCH := tests/rtl/loop_model.sv tests/rtl/duty_model.sv tests/rtl/logic_tb.sv
LOGIC_CASES := cold_slow_low cold_slow_high cold_fast_low cold_fast_high word_change relock \
	missing_ref cal_fail_high cal_fail_low railed override trim_low_end trim_high_end trim_drift \
	trim_constant trim_recover registers lock_count word_writes acquire_drift acquire_fail restart_count \
	watchdog_railed range_slow_low range_slow_high range_fast_low range_fast_high power_down reset_pulse

# The same bench around the analog top's behavioural view. The other cases
# need a knob of the loop or duty model (logic notes).
VIEW_BENCH := tests/rtl/ref_source.sv views/achillea_analog.sv tests/rtl/logic_tb.sv
VIEW_CASES := cold_tt cold_slow_low cold_slow_high cold_fast_low cold_fast_high word_change missing_ref \
	cal_fail_high cal_fail_low override registers word_writes range_slow_low range_slow_high range_fast_low \
	range_fast_high power_down reset_pulse

TOP_SOURCES := $(LOGIC_SOURCES) rtl/achillea_analog.sv rtl/achillea.sv

.PHONY: logic-synth logic-bench logic-view-bench top-check

all: logic-synth top-check

# The IP's top elaborates in Icarus and in Yosys, with the analog top as a
# black box.
top-check: $(TOP_SOURCES)
	@mkdir -p build/rtl
	@$(IVERILOG) $(IVERILOG_FLAGS) -s achillea -o build/rtl/achillea.vvp $(TOP_SOURCES)
	@$(YOSYS) -q -l build/rtl/top_check.log -p "read_slang $(TOP_SOURCES); hierarchy -check -top achillea; \
	  select -assert-mod-count 1 =A:blackbox; select -assert-count 1 achillea/t:achillea_analog; proc; check -assert"
	@echo "top-check: achillea elaborates in Icarus and Yosys, achillea_analog a black box"

logic-synth: build/rtl/logic_synth.log

# The crossing check reads the netlist that synthesis writes. cmp comes from
# the duty detector with no clock, so it is checked as a domain of its own.
build/rtl/logic_synth.log: $(LOGIC_SOURCES) scripts/check_crossings.py | $(VENV_READY)
	@mkdir -p build/rtl
	$(YOSYS) -q -l $@.part -p "read_slang $(LOGIC_SOURCES); synth -top achillea_logic; check -assert; stat; \
	  write_json build/rtl/logic_netlist.json"
	@$(PYTHON) scripts/check_crossings.py build/rtl/logic_netlist.json --async cmp > build/rtl/logic_crossings.txt; \
	status=$$?; cat build/rtl/logic_crossings.txt; cat build/rtl/logic_crossings.txt >> $@.part; exit $$status
	@mv $@.part $@

# The benches are compiled on every run, so a patched copy is never judged on
# an old build. The bench files come first, so the logic takes their
# timescale.
logic-bench: $(LOGIC_BENCH) tests/rtl/logic_reset_tb.sv tests/rtl/vco_curves.svh tests/cases/vco_bands.txt \
		$(LOGIC_SOURCES)
	@mkdir -p build/rtl
	@$(IVERILOG) $(IVERILOG_FLAGS) -I tests/rtl -s logic_tb -o build/rtl/logic_tb.vvp $(LOGIC_BENCH) $(LOGIC_SOURCES)
	@$(IVERILOG) $(IVERILOG_FLAGS) -s logic_reset_tb -o build/rtl/logic_reset_tb.vvp tests/rtl/logic_reset_tb.sv $(LOGIC_SOURCES)
	@$(PYTHON) scripts/vco_curves.py --check
	@$(call run_logic_cases,build/rtl)

# The bench around the view runs once, from the tests, because signoff runs the
# logic bench again on every patched copy that names it.
logic-view-bench: $(VIEW_BENCH) tests/rtl/view_curves_tb.sv tests/rtl/achillea_tb.sv \
		views/achillea_analog_curves.svh tests/cases/vco_bands.txt $(LOGIC_SOURCES) | $(VENV_READY)
	@mkdir -p build/rtl
	@$(IVERILOG) $(IVERILOG_FLAGS) -DANALOG_VIEW -I views -s logic_tb -o build/rtl/logic_view_tb.vvp $(VIEW_BENCH) \
	  $(LOGIC_SOURCES)
	@$(IVERILOG) $(IVERILOG_FLAGS) -I tests/rtl -I views -s view_curves_tb -o build/rtl/view_curves_tb.vvp \
	  views/achillea_analog.sv tests/rtl/view_curves_tb.sv
	@$(IVERILOG) $(IVERILOG_FLAGS) -I views -s achillea_tb -o build/rtl/achillea_tb.vvp tests/rtl/achillea_tb.sv \
	  views/achillea_analog.sv $(LOGIC_SOURCES) rtl/achillea.sv
	@$(PYTHON) scripts/vco_curves.py --check
	@failures=0; \
	$(call run_case_list,build/rtl,logic_view,$(VIEW_CASES)) \
	$(call run_closing,build/rtl,view_curves_tb,view_curves) \
	$(call run_closing,build/rtl,achillea_tb,achillea) \
	echo "view failures = $$failures"; test $$failures -eq 0

# Runs the cases $(3) of $(1)/$(2)_tb.vvp, with their logs in $(1). Every case
# must end with its closing line, so a run that stops, or a missing tool, fails
# here and never prints a figure. With STOP_AT_FAILURE set, the first case that
# fails ends the list, and the cases left are printed as not run.
define run_case_list
left=""; \
for name in $(3); do \
  if [ -n "$$left" ]; then left="$$left $$name"; continue; fi; \
  log=$(1)/$(2)_$$name.log; \
  $(VVP) -n $(1)/$(2)_tb.vvp +case=$$name > $$log 2>&1; status=$$?; \
  closing=$$(grep -E '^logic: [0-9]+ passed, [0-9]+ failed$$' $$log | tail -n 1); \
  if [ $$status -ne 0 ] || [ -z "$$closing" ]; then \
    echo "case $(2) $$name did not finish (exit $$status), see $$log"; exit 1; \
  fi; \
  grep '^FAIL' $$log | sed "s/^/$(2) $$name: /"; \
  echo "case $(2) $$name: $${closing#logic: }"; \
  failures=$$((failures + $$(echo "$$closing" | sed -E 's/.*, ([0-9]+) failed/\1/'))); \
  if [ -n "$(STOP_AT_FAILURE)" ] && [ $$failures -gt 0 ]; then left="after $$name:"; fi; \
done; \
if [ -n "$$left" ]; then echo "cases not run, as a case failed (STOP_AT_FAILURE), $$left"; fi;
endef

# Runs $(1)/$(2).vvp, whose closing line starts with $(3), and adds its
# failed checks.
define run_closing
log=$(1)/$(2).log; \
$(VVP) -n $(1)/$(2).vvp > $$log 2>&1; status=$$?; \
closing=$$(grep -E '^$(3): [0-9]+ passed, [0-9]+ failed$$' $$log | tail -n 1); \
if [ $$status -ne 0 ] || [ -z "$$closing" ]; then \
  echo "$(2) did not finish (exit $$status), see $$log"; exit 1; \
fi; \
grep '^FAIL' $$log | sed "s/^/$(2): /"; \
echo "$(2): $${closing#$(3): }"; \
failures=$$((failures + $$(echo "$$closing" | sed -E 's/.*, ([0-9]+) failed/\1/')));
endef

# every case of $(1)/logic_tb.vvp and the reset test of $(1)/logic_reset_tb.vvp
define run_logic_cases
failures=0; \
$(call run_case_list,$(1),logic,$(LOGIC_CASES)) \
log=$(1)/logic_reset.log; \
$(VVP) -n $(1)/logic_reset_tb.vvp > $$log 2>&1; status=$$?; \
closing=$$(grep -E '^reset: [0-9]+ unknown outputs, [0-9]+ reset value errors$$' $$log | tail -n 1); \
if [ $$status -ne 0 ] || [ -z "$$closing" ]; then \
  echo "reset test did not finish (exit $$status), see $$log"; exit 1; \
fi; \
grep '^FAIL' $$log; \
unknown=$$(echo "$$closing" | sed -E 's/^reset: ([0-9]+) unknown.*/\1/'); \
errors=$$(echo "$$closing" | sed -E 's/.*, ([0-9]+) reset value errors/\1/'); \
echo "failures = $$((failures + errors))"; \
echo "unknown_outputs = $$unknown"
endef
