# Control logic checks

MAKEFLAGS += --no-print-directory

TOP := seiquad_ctrl
SOURCES := $(wildcard seiquad_*.sv)
BUILD := ../build/rtl
TESTBENCH := tb/ip_standin.sv tb/seiquad_tb.sv

.PHONY: all lint tb reset synth clean

all: lint tb reset

# Lint with every warning on
lint:
	@echo "lint: verilator -Wall on $(TOP)"
	verilator --lint-only -Wall --top-module $(TOP) $(SOURCES)

# Directed testbench against the IP stand-in (TRACE=1 prints each state change)
tb: $(BUILD)/seiquad_tb.vvp
	@echo "tb: directed testbench, log in $(BUILD)/seiquad_tb.log"
	vvp -n $< $(if $(TRACE),+trace) > $(BUILD)/seiquad_tb.log 2>&1; status=$$?; \
	    grep -v '^    cycle' $(BUILD)/seiquad_tb.log; exit $$status

$(BUILD)/seiquad_tb.vvp: $(SOURCES) $(TESTBENCH)
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(SOURCES) $(TESTBENCH)

# Reset test, as signoff runs it
reset:
	cd .. && bash benches/reset.sh

# Generic synthesis; fails on a latch, a logic loop or a cell that is not a plain gate or flop
SYNTH_SCRIPT := read_slang $(SOURCES:%=rtl/%); synth -top $(TOP); \
    select -assert-none t:$$_DLATCH* t:$$dlatch* t:$$_SR* t:$$sr*; \
    select -assert-none t:* t:$$_* %d; check -assert; tee -q -o build/rtl/synth_stat.txt stat

synth:
	@mkdir -p $(BUILD)
	cd .. && yosys -q -l build/rtl/synth.log -p '$(SYNTH_SCRIPT)'
	@grep -E '^ +[0-9]+ cells$$' $(BUILD)/synth_stat.txt | head -n 1

clean:
	rm -rf $(BUILD) ../build/reset
