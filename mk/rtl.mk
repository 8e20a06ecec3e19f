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
