# SCARLO build, tests and benches
PYTHON ?= python3
CONFIG := signoff/scarlo.toml
CORNER ?= tt
BUILD := build

RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all cosim test logic logic-lint logic-reset logic-reset-figures logic-bench logic-bench-figures logic-check logic-figures logic-faults loop vco tdc divider regulator startup startup_chain output_buffer tune_dac tune_dac_mismatch nodesets check clean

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
LOGIC_TESTS := loop_filter_test mash_test lock_detect_test ramp_test
MODEL_SV := $(sort $(wildcard model/*.sv))

logic: logic-lint logic-check
	mkdir -p $(ICARUS)
	for test in $(LOGIC_TESTS); do \
	  iverilog -g2012 -o $(ICARUS)/$$test.vvp -s $$test $(RTL) tb/$$test.sv || exit 1; \
	  vvp -n $(ICARUS)/$$test.vvp || exit 1; \
	done

logic-lint:
	verilator --lint-only -Wall --top-module scarlo_core $(RTL)
	verilator --lint-only -Wall --top-module scarlo_cosim rtl/scarlo_cosim.v $(RTL)
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/yosys_synth.log -p "read_slang $(RTL); synth -top scarlo_core; stat" > /dev/null

# Icarus reset test; prints reset_unknowns and fails on any unknown output or other problem.
logic-reset: logic-reset-figures
	@grep -q '^reset_unknowns = 0$$' $(ICARUS)/reset_test.figures && ! grep -q 'reset_test failed' $(ICARUS)/reset_test.figures

# The reset test run for its figures: it prints reset_unknowns and fails when the test does not
# compile or ends without that line (a crash or a missing file), and when it failed on a problem other
# than unknown outputs, which the figure cannot show. Unknown outputs alone reach signoff as the figure.
logic-reset-figures:
	@mkdir -p $(ICARUS)
	@iverilog -g2012 -o $(ICARUS)/reset_test.vvp -s reset_test $(RTL) tb/reset_test.sv
	@vvp -n $(ICARUS)/reset_test.vvp > $(ICARUS)/reset_test.log 2>&1; \
	  grep -v '\$$finish' $(ICARUS)/reset_test.log | tee $(ICARUS)/reset_test.figures; \
	  grep -q '^reset_unknowns = [0-9][0-9]*$$' $(ICARUS)/reset_test.log || { echo "reset test: no reset_unknowns line"; exit 1; }; \
	  ! grep -Eq 'reset_test failed with [0-9]+ unknown outputs and [1-9][0-9]* other problems' $(ICARUS)/reset_test.log || \
	    { echo "reset test: failed on problems other than unknown outputs"; exit 1; }

# the reset test, then the logic bench; fails on any unknown output after reset or any failed case
logic-check: logic-reset
	@$(MAKE) -s logic-bench

# The sign-off bench logic: the reset test and the logic bench run for their figures (reset_unknowns,
# failures and cases), which signoff judges. It fails only when a test cannot run to its end, so that
# a failed case reaches signoff as a figure and not as a missing one.
logic-figures: logic-reset-figures
	@$(MAKE) -s logic-bench-figures

LOGIC_CASES := lock_28_8 lock_29_4 lock_29_92 search_phase_a search_phase_b failed_search \
  div_clk_stopped vreg_ok_late trim_gain_half trim_gain_double loss_of_lock_positive \
  loss_of_lock_negative channel_write chirps refused_30_8 integer_from_fraction closed_after_reset \
  refused_29_95 chirp_refused_29_9 chirp_apply_refused chirp_triangle chirp_down channel_write_in_chirp \
  lone_saturated_codes saturated_in_calibration failed_search_hole bypass_after_apply \
  bypass_after_failed_search
LOGIC_SEEDS := search_phase_a=2 search_phase_b=3

# One run a case, so that every case starts from a cold model. A case passes only if it says so,
# vvp ends normally and the model printed no error. The counts are printed at the end. This target
# fails only when the bench cannot run (a missing file, a compile error or a case that ended without
# its verdict line); logic-bench fails on any failed case as well.
logic-bench: logic-bench-figures
	@grep -q '^failures = 0$$' $(ICARUS)/logic_bench/failures

logic-bench-figures:
	@rm -f $(ICARUS)/logic_bench/failures
	@mkdir -p $(ICARUS)/logic_bench
	@test -f model/scarlo_analog_model.sv || { echo "logic bench: model/scarlo_analog_model.sv is missing"; exit 1; }
	@test -f tests/cases/model_typical.params || { echo "logic bench: tests/cases/model_typical.params is missing"; exit 1; }
	@iverilog -g2012 -o $(ICARUS)/logic_bench.vvp -s logic_bench $(RTL) $(MODEL_SV) tb/logic_bench.sv
	@failures=0; cases=0; broken=0; \
	for name in $(sort $(LOGIC_CASES)); do \
	  seed=1; for pair in $(LOGIC_SEEDS); do [ "$${pair%=*}" = "$$name" ] && seed=$${pair#*=}; done; \
	  log=$(ICARUS)/logic_bench/$$name.log; \
	  vvp -n $(ICARUS)/logic_bench.vvp +params=tests/cases/model_typical.params +case=$$name +seed=$$seed > $$log 2>&1; \
	  status=$$?; cases=$$((cases + 1)); \
	  if [ $$status -eq 0 ] && grep -q "^case $$name pass" $$log && ! grep -Eqi "^(error|fatal|%error|warning)|: error" $$log; then \
	    echo "case $$name pass"; \
	  else \
	    echo "case $$name fail"; grep -Ei "logic_bench: .* failed|error|fatal" $$log | head -n 5; failures=$$((failures + 1)); \
	    grep -q "^case $$name " $$log || broken=$$((broken + 1)); \
	  fi; \
	done; \
	echo "failures = $$failures" | tee $(ICARUS)/logic_bench/failures; echo "cases = $$cases"; \
	[ $$broken -eq 0 ] || { echo "logic bench: $$broken cases did not run to their end"; exit 1; }

# the deliberate logic bugs of tests/faults, each of which the tests must catch
logic-faults:
	$(PYTHON) -m pytest -q tests/test_logic_faults.py

# the closed loop at one corner, the main job
loop: cosim
	signoff sim $(CONFIG) loop --corner $(CORNER)

vco regulator startup_chain output_buffer tune_dac:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the stress include follows the circuits, so it is written again before every run
divider startup:
	$(PYTHON) benches/stress.py benches/$@.sp
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# 30 fixed-seed mismatch samples of the tuning DAC at tt, about 18 CPU minutes; no row reads it
tune_dac_mismatch:
	signoff sim $(CONFIG) tune_dac --corner tt --samples 30

# the TDC bench (gain, offset and overload recovery) takes about 7 CPU minutes a corner; no row reads it
tdc:
	signoff sim benches/tdc_sweep.toml tdc --corner $(CORNER)

# Node guesses of the regulator and divider benches at fast, each from its own deck's shunted operating
# point. NODESETS=check instead fails on a committed guess for a node that the deck no longer has.
NODESETS ?= write
nodesets:
	signoff sim benches/nodesets.toml regulator_$(NODESETS) --corner fast
	signoff sim benches/nodesets.toml divider_$(NODESETS) --corner fast

# everything CI runs
check: cosim test logic
	signoff run $(CONFIG) | tee $(BUILD)/signoff.log
	@echo "--- signoff/pending"
	@cat signoff/pending
	@tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

clean:
	rm -rf $(BUILD)
