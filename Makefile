# unasteer: build the controller for ngspice, run the benches and the tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/unasteer.toml
RTL := rtl/unasteer_sync.sv rtl/unasteer_clock_gate.sv rtl/unasteer_adder.sv rtl/unasteer_ctrl.sv
COSIM := rtl/unasteer_ctrl_cosim.sv
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= $(PYTHON)

.PHONY: all ctrl ctrl-product layout layout-png stimulus noise-table convert dac dac-05 dac-product dac-crossed power logic test pytest signoff signoff-msb clean

all: ctrl convert dac

# controller in Icarus, as d_cosim loads it
# The benches load this build, with one decision per bit (FINAL_REPEATS = 0): a transient run is noiseless,
# so a repeated decision would return the same DECIDE.
ctrl: build/ctrl/unasteer_ctrl.vvp

build/ctrl/unasteer_ctrl.vvp: $(RTL) $(COSIM)
	mkdir -p build/ctrl
	iverilog -g2012 -s unasteer_ctrl_cosim -o $@ $(RTL) $(COSIM)

# The same wrapper with the product's 32 final decisions per MSB phase, for the recorded dac run at that
# count. Its calibration is 128 decisions longer, so READY comes 1,280 clocks later than with the bench build,
# and the bench scripts load it with that schedule when UNASTEER_FINAL_REPEATS is 16.
PRODUCT_REPEATS := 32

ctrl-product: build/ctrl/unasteer_ctrl_product.vvp

build/ctrl/unasteer_ctrl_product.vvp: $(RTL) $(COSIM)
	mkdir -p build/ctrl
	iverilog -g2012 -s unasteer_ctrl_cosim -P unasteer_ctrl_cosim.FINAL_REPEATS=$(PRODUCT_REPEATS) -o $@ $(RTL) $(COSIM)

# drawn MSB array, from its Magic script, and its extracted netlist with the fingers merged
layout: build/layout/unasteer_msb_array.gds build/layout/unasteer_msb_array.spice

build/layout/unasteer_msb_array.gds: layout/unasteer_msb_array.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/unasteer_msb_array.tcl > magic.log 2>&1
	test -s $@

build/layout/unasteer_msb_array.spice: build/layout/unasteer_msb_array.gds analog/unasteer_msb_array.spice scripts/merge_fingers.py
	$(SIGNOFF) extract -D merged= signoff/msb_array.toml unasteer_msb_array
	$(PYTHON) scripts/merge_fingers.py build/extracted/unasteer_msb_array.spice $@

# picture of the array for the documentation
layout-png: build/layout/unasteer_msb_array.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/msb_array.png 800

# generated stimulus of the convert, power and comparator benches, and the stability bench's opened blocks
stimulus:
	$(PYTHON) scripts/make_benches.py
	$(PYTHON) scripts/comparator_stimulus.py
	$(PYTHON) scripts/stability_netlist.py

# rms of delta against the decision noise, with and without the final decisions, for the decks
noise-table:
	$(PYTHON) scripts/final_decisions.py

# typical-corner conversion and the major-carry figures, without mismatch
convert: ctrl layout
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

dac: ctrl layout
	$(SIGNOFF) sim $(CONFIG) dac --corner tt --at full_scale_ma=2 --samples 0

dac-05: ctrl layout
	$(SIGNOFF) sim $(CONFIG) dac --corner tt --at full_scale_ma=0.5 --samples 0

# Long dac runs, recorded in the README: the 0.5 mA range at the product's count of final decisions, and
# both ranges at the crossed process corners sf and fs (1.2 V, 27 C), without mismatch
LONG := benches/long_runs.toml

dac-product: ctrl-product layout
	UNASTEER_FINAL_REPEATS=$(PRODUCT_REPEATS) $(SIGNOFF) sim $(LONG) dac --corner tt --at full_scale_ma=0.5 --out build/signoff/dac_product

dac-crossed: ctrl layout
	$(SIGNOFF) sim $(LONG) dac --corner sf,fs --out build/signoff/dac_crossed

power: ctrl layout
	$(SIGNOFF) sim $(CONFIG) power --corner tt

long: convert dac dac-05 power

# controller testbench in Icarus
logic: build/ctrl/tb.vvp
	vvp -n build/ctrl/tb.vvp

build/ctrl/tb.vvp: $(RTL) tb/unasteer_ctrl_tb.sv
	mkdir -p build/ctrl
	iverilog -g2012 -s unasteer_ctrl_tb -o $@ $(RTL) tb/unasteer_ctrl_tb.sv

pytest:
	$(PYTHON) -m pytest -q tests

signoff: ctrl layout
	$(SIGNOFF) run $(CONFIG)

signoff-msb: layout
	$(SIGNOFF) run signoff/msb_array.toml

# what CI runs
test: pytest logic signoff-msb signoff

clean:
	rm -rf build spec
