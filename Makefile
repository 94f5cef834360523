# SCARLO build, tests and benches
PYTHON ?= python3
CONFIG := signoff/scarlo.toml
CORNER ?= tt
BUILD := build

RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all cosim test logic logic-lint logic-reset loop vco tdc divider regulator startup startup_chain output_buffer check clean

all: cosim

# co-simulation libraries for ngspice's d_cosim. Verilator starts every register at 0, so a reset
# held low from time zero would give asynchronous-reset flops no edge; --x-initial-edge gives them one.
VLNGGEN := ngspice vlnggen -- --x-initial-edge

cosim: $(BUILD)/cosim/scarlo_cosim.so $(BUILD)/cosim/settling_cosim.so

$(BUILD)/cosim/scarlo_cosim.so: rtl/scarlo_cosim.v $(RTL)
	rm -rf $(BUILD)/cosim/logic && mkdir -p $(BUILD)/cosim/logic
	cd $(BUILD)/cosim/logic && $(VLNGGEN) $(addprefix $(CURDIR)/,$^) > vlnggen.log
	cp $(BUILD)/cosim/logic/scarlo_cosim.so $@

$(BUILD)/cosim/settling_cosim.so: model/settling_cosim.v model/divider_model.v $(RTL)
	rm -rf $(BUILD)/cosim/settling && mkdir -p $(BUILD)/cosim/settling
	cd $(BUILD)/cosim/settling && $(VLNGGEN) $(addprefix $(CURDIR)/,$^) > vlnggen.log
	cp $(BUILD)/cosim/settling/settling_cosim.so $@

# measurement code
test:
	$(PYTHON) -m pytest -q tests

# logic: lint, synthesis check, Icarus tests
ICARUS := $(BUILD)/icarus

logic: logic-lint logic-reset
	mkdir -p $(ICARUS)
	iverilog -g2012 -o $(ICARUS)/loop_filter_test.vvp -s loop_filter_test $(RTL) tb/loop_filter_test.sv
	vvp -n $(ICARUS)/loop_filter_test.vvp
	iverilog -g2012 -o $(ICARUS)/mash_test.vvp -s mash_test $(RTL) tb/mash_test.sv
	vvp -n $(ICARUS)/mash_test.vvp

logic-lint:
	verilator --lint-only -Wall --top-module scarlo_core $(RTL)
	verilator --lint-only -Wall --top-module scarlo_cosim rtl/scarlo_cosim.v $(RTL)
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/yosys_synth.log -p "read_slang $(RTL); synth -top scarlo_core; stat" > /dev/null

# Icarus reset test; prints reset_unknowns
logic-reset:
	@mkdir -p $(ICARUS)
	@iverilog -g2012 -o $(ICARUS)/reset_test.vvp -s reset_test $(RTL) tb/reset_test.sv
	@vvp -n $(ICARUS)/reset_test.vvp | grep -v '\$$finish'

# the closed loop at one corner, the main job
loop: cosim
	signoff sim $(CONFIG) loop --corner $(CORNER)

vco divider regulator startup startup_chain output_buffer:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the TDC's offset sweep takes about 35 minutes a corner, so CI leaves it out
tdc:
	signoff sim benches/tdc_sweep.toml tdc --corner $(CORNER)

# everything CI runs
check: cosim test logic
	signoff run $(CONFIG) | tee $(BUILD)/signoff.log
	@echo "--- signoff/pending"
	@cat signoff/pending
	@tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

clean:
	rm -rf $(BUILD)
