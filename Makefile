# unasteer: build the controller for ngspice, run the benches and the tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/unasteer.toml
RTL := rtl/unasteer_sync.sv rtl/unasteer_adder.sv rtl/unasteer_ctrl.sv
COSIM := rtl/unasteer_ctrl_cosim.sv

# The whole-circuit benches run for an hour or more each, past the time-out that CI gives them.
# These targets run them from a copy of the configuration whose time-outs are 40 times longer.
LONG := build/long/unasteer.toml

.PHONY: all ctrl decks convert dac dac-05 power long logic test pytest signoff clean

all: ctrl convert dac

# controller in Icarus, as d_cosim loads it
ctrl: build/ctrl/unasteer_ctrl.vvp

build/ctrl/unasteer_ctrl.vvp: $(RTL) $(COSIM)
	mkdir -p build/ctrl
	iverilog -g2012 -s unasteer_ctrl_cosim -o $@ $(RTL) $(COSIM)

$(LONG): $(CONFIG)
	mkdir -p build/long
	{ echo "patience = 40"; cat $(CONFIG); } > $@

# generated decks
decks:
	$(PYTHON) scripts/make_benches.py
	$(PYTHON) scripts/comparator_stimulus.py

# typical-corner conversion and the major-carry figures
convert: ctrl $(LONG)
	$(SIGNOFF) sim $(LONG) convert --corner tt

dac: ctrl $(LONG)
	$(SIGNOFF) sim $(LONG) dac --corner tt --at full_scale_ma=2 --samples 0

dac-05: ctrl $(LONG)
	$(SIGNOFF) sim $(LONG) dac --corner tt --at full_scale_ma=0.5 --samples 0

power: ctrl $(LONG)
	$(SIGNOFF) sim $(LONG) power --corner tt

long: convert dac dac-05 power

# controller testbench in Icarus
logic: build/ctrl/tb.vvp
	vvp -n build/ctrl/tb.vvp

build/ctrl/tb.vvp: $(RTL) tb/unasteer_ctrl_tb.sv
	mkdir -p build/ctrl
	iverilog -g2012 -s unasteer_ctrl_tb -o $@ $(RTL) tb/unasteer_ctrl_tb.sv

pytest:
	$(PYTHON) -m pytest -q tests

signoff: ctrl
	$(SIGNOFF) run $(CONFIG)

# what CI runs
test: pytest logic signoff

clean:
	rm -rf build spec
