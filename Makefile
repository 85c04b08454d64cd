# Pewcap build and checks

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
BUILD := build
DRAWN := buffer steering mirrors comparator
LAYOUTS := $(DRAWN:%=$(BUILD)/layout/%.gds)
COSIM := $(BUILD)/cosim/pewcap_cal_cosim.so
RTL := rtl/pewcap_cal.sv rtl/pewcap_measure.sv rtl/pewcap_logic.sv rtl/pewcap_cal_cosim.v
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim layout rules plots extracted lint unit logic flow run crossings signoff test clean

all: cosim layout

# Build the calibration logic for d_cosim
cosim: $(COSIM)

$(COSIM): $(RTL)
	@echo "building $@ with Verilator"
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen $(abspath $(RTL)) > vlnggen.log 2>&1 || { tail -n 30 vlnggen.log; exit 1; }
	test -f $@

# Draw the core blocks
layout: $(LAYOUTS)

$(LAYOUTS) &: layout/pewcap_layout.py
	$(KLAYOUT_PYTHON) layout/pewcap_layout.py $(BUILD)/layout $(DRAWN)

# Measure LU.b and the wide-metal spacing on every drawn block
rules: $(LAYOUTS)
	@echo "checking the tie distance and wide-metal spacing"
	$(KLAYOUT_PYTHON) layout/rules.py $(LAYOUTS)

# Write the layout pictures for the datasheet
plots: $(LAYOUTS)
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(BUILD)/layout doc/plots $(DRAWN)

lint:
	@echo "linting the logic"
	verilator --lint-only -Wall rtl/pewcap_cal.sv rtl/pewcap_measure.sv rtl/pewcap_logic.sv --top-module pewcap_logic

unit:
	@echo "running the unit tests"
	$(PYTHON) -m unittest discover -s tests -v

# Run the logic testbench with the model, and the reset test
logic:
	tools/logic_bench.sh

# Harden the logic with OpenROAD at the slow and fast corners
flow:
	flow/run.sh

# Run the whole circuit at typical by hand: calibration, then a 12 pF sensor
run: $(COSIM)
	tools/run_bench.sh calibration tt 1.2 27

# Extract the drawn blocks for runs outside sign-off
extracted: $(LAYOUTS)
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

# Run the shortest benches at the crossings of the ranges, on the extracted
# core, outside CI (about an hour)
crossings: $(COSIM) extracted
	tools/run_bench.sh --extracted hysteresis ss 1.08 -20 bcs bcs
	tools/run_bench.sh --extracted hysteresis ff 1.08 85 wcs wcs
	tools/run_bench.sh --extracted power ss 1.08 -20 bcs bcs
	tools/run_bench.sh --extracted power ff 1.08 85 wcs wcs
	tools/run_bench.sh --extracted calibration ss 1.08 -20 bcs
	tools/run_bench.sh --extracted calibration ff 1.08 85 wcs
	tools/run_bench.sh --extracted calibration ss 1.08 85 wcs wcs
	tools/run_bench.sh --extracted linearity ff 1.08 85 wcs typ code=63

# Judge every configuration; only SIGNOFF PASS on the last line is signed off
signoff: $(COSIM) $(LAYOUTS)
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: lint cosim unit layout rules signoff

clean:
	rm -rf $(BUILD)
