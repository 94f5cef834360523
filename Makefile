# SCARLO build, tests and benches
PYTHON ?= python3
CONFIG := signoff/scarlo.toml
CORNER ?= tt
BUILD := build

RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all cosim test logic loop vco tdc divider regulator startup check clean

all: cosim

# co-simulation libraries for ngspice's d_cosim
cosim: $(BUILD)/cosim/scarlo_cosim.so $(BUILD)/cosim/divider_model.so

$(BUILD)/cosim/divider_model.so: model/divider_model.v
	mkdir -p $(@D)
	cp $< $(@D)/
	cd $(@D) && ngspice vlnggen divider_model.v

$(BUILD)/cosim/scarlo_cosim.so: $(RTL)
	mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen $(addprefix $(CURDIR)/,$(RTL))

# measurement code
test:
	$(PYTHON) -m pytest -q tests

# logic bench and reset test
logic:
	$(PYTHON) tb/run_logic.py

# the closed loop at one corner, the main job
loop: cosim
	signoff sim $(CONFIG) loop --corner $(CORNER)

vco tdc divider regulator startup:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# everything CI runs
check: cosim test logic
	signoff run $(CONFIG) | tee $(BUILD)/signoff.log
	@echo "--- signoff/pending"
	@cat signoff/pending
	@tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

clean:
	rm -rf $(BUILD)
