# Pewcap build and checks

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
BUILD := build
DRAWN := buffer steering mirrors comparator
LAYOUTS := $(DRAWN:%=$(BUILD)/layout/%.gds)
COSIM := $(BUILD)/cosim/pewcap_cal_cosim.so
RTL := rtl/pewcap_cal.sv rtl/pewcap_measure.sv rtl/pewcap_logic.sv rtl/pewcap_cal_cosim.v
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
comma := ,

.PHONY: all cosim layout rules plots extracted lint unit logic flow model-runs records budget datasheet-plots run crossings signoff test clean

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

# Run the model bench at the three corners and at typical at -20 and 85 C,
# outside CI (about 40 minutes)
MODEL_RUNS := $(BUILD)/signoff/pewcap.sim.model/spec/model
TEMPERATURE_RUNS := $(BUILD)/signoff/model_temperature/spec/model
CORNERS := tt_1p20V_27C ss_1p08V_m20C ff_1p32V_85C
TEMPERATURES := -20 85
CORNER_PARAMETERS := $(foreach corner,$(CORNERS),$(MODEL_RUNS)/$(corner)/model_parameters.txt:$(corner))
TEMPERATURE_PARAMETERS := $(MODEL_RUNS)/tt_1p20V_27C/model_parameters.txt:tt:27 \
	$(foreach temp,$(TEMPERATURES),$(TEMPERATURE_RUNS)/tt_1p20V_27C_temp_$(temp).0/model_parameters.txt:tt:$(temp))
VENV := $(BUILD)/venv

model-runs:
	MODEL_CODES=all signoff sim signoff/pewcap.toml model
	MODEL_CODES=all signoff sim signoff/pewcap.toml model --corner tt_1p20V_27C --at temp=$(subst $(eval) ,$(comma),$(TEMPERATURES)) --out $(BUILD)/signoff/model_temperature

# Write the model's records into doc/records from those runs
records:
	$(PYTHON) model/records.py linearity $(CORNER_PARAMETERS)
	$(PYTHON) model/records.py calibration --trace tt_1p20V_27C $(CORNER_PARAMETERS)
	$(PYTHON) model/records.py temperature $(TEMPERATURE_PARAMETERS)
	$(PYTHON) model/records.py hysteresis $(foreach corner,$(CORNERS),$(MODEL_RUNS)/$(corner):$(corner))

# Split the model's 11-point bow at ss and ff into the ladder, the reversal
# charge and the comparator delay, from the model bench's runs
budget:
	$(PYTHON) model/budget.py $(foreach corner,ss_1p08V_m20C ff_1p32V_85C,$(MODEL_RUNS)/$(corner)/model_parameters.txt:$(corner))

# Install matplotlib on its own, since the machine has none
$(VENV)/matplotlib.stamp:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install matplotlib
	touch $@

# Draw the datasheet's curves from doc/records into doc/plots
datasheet-plots: $(VENV)/matplotlib.stamp
	$(VENV)/bin/python doc/plots.py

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

# Judge every configuration side by side; only SIGNOFF PASS on the last line
# of each log is signed off
signoff: $(COSIM) $(LAYOUTS)
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	tools/signoff_all.sh $(CONFIGS)

test: lint cosim unit layout rules signoff

clean:
	rm -rf $(BUILD)
