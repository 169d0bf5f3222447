# Build and test targets

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(ROOT)/build
NGSPICE_LIB := $(abspath $(dir $(shell command -v ngspice))/../lib/ngspice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard $(ROOT)/signoff/*.toml))

.PHONY: rtl logic test sim check conversion layout extracted rules

# Compile the counter for ngspice's d_cosim
# ivlng loads libvvp.so and ivlng.vpi from the ngspice library folder, and
# libvvp must come from the same Icarus release as iverilog.
rtl: $(BUILD)/rtl/thermo_counter.vvp

$(BUILD)/rtl/thermo_counter.vvp: $(ROOT)/rtl/thermo_counter.sv
	@for file in ivlng.so ivlng.vpi libvvp.so; do \
	  test -f "$(NGSPICE_LIB)/$$file" || { echo "missing $(NGSPICE_LIB)/$$file" >&2; exit 1; }; \
	done
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s thermo_counter -o $@.partial $<
	@version=$$(sed -n 's/^:ivl_version "\([^"]*\)".*/\1/p' $@.partial); \
	  test -n "$$version" && grep -aqF "$$version" "$(NGSPICE_LIB)/libvvp.so" || \
	  { echo "libvvp.so in $(NGSPICE_LIB) is not from Icarus $$version" >&2; rm -f $@.partial; exit 1; }
	mv $@.partial $@

# Draw the PTAT core
layout:
	cd $(ROOT) && KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout python3 layout/ptat_core.py build/layout/ptat_core.gds

# Extract the drawn core and write the netlist that the benches simulate
extracted: layout
	cd $(ROOT) && signoff extract layout/extract.toml ptat_core
	cd $(ROOT) && python3 layout/netlist.py build/extracted/ptat_core.spice build/layout/ptat_core_extracted.spice

# Measure the latch-up and wide-metal spacing rules on the drawn core
rules: layout
	cd $(ROOT) && python3 layout/check_rules.py build/layout/ptat_core.gds

# Run the counter testbench and reset test
logic:
	python3 $(ROOT)/bench/logic/run.py

# Run the Python tests
test:
	cd $(ROOT) && python3 -m pytest -q tests

# Simulate the whole sensor at typical and 27 C, and read its temperature
sim:
	cd $(ROOT) && python3 scripts/read_temperature.py --out build/sim

# Build everything, test, and run the sign-off on every configuration
# The configurations run side by side, each line marked with its name. A run
# that leaves no exit status counts as failed.
check: rtl test logic rules extracted
	cd $(ROOT) && mkdir -p build/check && \
	  for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    rm -f build/check/$$name.status; \
	    { signoff run signoff/$$name.toml; echo $$? > build/check/$$name.status; } 2>&1 | \
	      sed -u "s|^|$$name: |" & \
	  done; \
	  wait; \
	  status=0; \
	  for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    result=$$(cat build/check/$$name.status 2>/dev/null || echo none); \
	    echo "signoff run signoff/$$name.toml: exit status $$result"; \
	    test "$$result" = 0 || status=1; \
	    python3 scripts/bench_cpu.py build/signoff/$$name || status=1; \
	  done; \
	  exit $$status

.PHONY: crossings resistors trim-measurement comparator-mismatch

# Run the loop, startup and supply benches at the crossings of process and
# temperature, outside CI
crossings:
	cd $(ROOT) && python3 scripts/crossings.py --out build/crossings -j 2

# Print the kit's rppd and rsil against temperature
resistors:
	cd $(ROOT) && python3 scripts/run_deck.py bench/resistors.sp --corner tt --out build/resistors

# Compare the trim bench's frequency measurement with a run ten times longer
trim-measurement:
	cd $(ROOT) && python3 scripts/trim_measurement.py --corner tt --seed 1 --out build/trim_measurement

# Sweep the sensor on transistors and refit the conversion
conversion:
	cd $(ROOT) && python3 scripts/sweep_conversion.py && python3 scripts/fit_conversion.py

# Run the comparator bench with 20 mismatch samples at each corner
comparator-mismatch:
	cd $(ROOT) && for corner in tt slow fast; do \
	  signoff sim bench/comparator_mismatch.toml comparator --corner $$corner -j 4 \
	    --out build/comparator_mismatch/$$corner || exit 1; \
	done

.PHONY: model model-mismatch plots

# Run the model bench at one corner (CORNER=tt by default)
CORNER ?= tt
model:
	cd $(ROOT) && signoff sim signoff/thermo.toml model --corner $(CORNER) --out build/model/$(CORNER)

# Run the model bench on 8 mismatch samples at the slow corner, for its supply line by block
model-mismatch:
	cd $(ROOT) && signoff sim bench/model_mismatch.toml model --corner slow -j 3 \
	  --out build/model_mismatch

# Draw the datasheet's plots from a CI run's build folder, named by RUN
# The plots need matplotlib, which CI does not install.
RUN ?= local run
plots:
	cd $(ROOT) && python3 scripts/plot_datasheet.py $(BUILD) "$(RUN)"

.PHONY: tone-dither-off

# Sweep the tone rows with the dither off at each corner's model figures
# The model bench writes tone_inputs.json into its run folder at each corner,
# so run it first. The sweeps run with no jitter and with the estimate.
tone-dither-off:
	cd $(ROOT) && python3 scripts/tone_sweep.py --dither off \
	  --out build/tone_dither_off/summary.json build/signoff/thermo
