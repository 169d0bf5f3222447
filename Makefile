# Build and test targets

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(ROOT)/build
NGSPICE_LIB := $(abspath $(dir $(shell command -v ngspice))/../lib/ngspice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard $(ROOT)/signoff/*.toml))

.PHONY: rtl logic test sim check conversion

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

# Run the counter testbench and reset test
logic:
	python3 $(ROOT)/bench/logic/run.py

# Run the Python tests
test:
	cd $(ROOT) && python3 -m pytest -q tests

# Simulate the whole sensor at typical and read its count
sim: rtl
	cd $(ROOT) && signoff sim signoff/thermo.toml top --corner tt
	cd $(ROOT) && python3 scripts/read_count.py build/signoff/thermo.sim.top/spec/top/tt/post.log

# Build everything, test, and run the sign-off on every configuration
check: rtl test logic
	cd $(ROOT) && status=0; \
	  for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run signoff/$$name.toml || status=1; \
	    python3 scripts/bench_cpu.py build/signoff/$$name || status=1; \
	  done; \
	  exit $$status
