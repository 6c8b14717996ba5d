# ============================================================================
# Makefile    SAR logic testbench, reset test and synthesis check
# ============================================================================

ROOT  := ../..
BUILD := $(ROOT)/build/logic
RTL   := $(ROOT)/rtl/saflo_sar.sv

.PHONY: all bench reset synth

all: bench reset synth

bench:
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $(BUILD)/saflo_sar_tb.vvp saflo_sar_tb.sv $(RTL)
	vvp -n $(BUILD)/saflo_sar_tb.vvp

# The bench script exits 0 whenever it ran, since signoff judges its figure,
# so the figure is checked here.
reset:
	@mkdir -p $(BUILD)
	cd $(ROOT) && bash benches/logic_reset.sh > build/logic/logic_reset.out
	cat $(BUILD)/logic_reset.out
	grep -q '^unknown_outputs = 0$$' $(BUILD)/logic_reset.out

synth:
	yosys -q -p 'read_slang $(RTL); synth -top saflo_sar; select -assert-none t:$$_DLATCH* t:$$dlatch* t:$$_SR_* t:$$_DLATCHSR*'
	verilator --lint-only -Wall $(RTL)
