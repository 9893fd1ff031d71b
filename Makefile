# ============================================================================
# Makefile -- build, calibrate and sign off bertrim
# ============================================================================

BUILD   := build
COSIM   := $(BUILD)/cosim/bertrim_ctrl_cosim.so
OSDI    := $(BUILD)/model/bertrim.osdi
RTL     := rtl/bertrim_ctrl_cosim.v rtl/bertrim_ctrl.sv rtl/sar_cal.sv rtl/mode_ctrl.sv
CONFIG  := signoff/bertrim.toml
CONFIGS := signoff/core.toml signoff/bertrim.toml
CROSSED := crossed/crossed.toml
VCM     := crossed/vcm.toml
GDS     := $(BUILD)/layout/core.gds
PYTHON_EXE ?= python3
PYTHON     ?= python3

.PHONY: all lint layout plots calibrate unit signoff crossed vcm test clean

all: lint $(COSIM) $(OSDI) $(GDS)

lint:
	verilator --lint-only -Wall --top-module bertrim_ctrl_cosim $(RTL)

# vlnggen quits with status 0 even when Verilator fails, so the library is
# checked. It names the library after the first .v file.
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice -b vlnggen -- --top-module bertrim_ctrl_cosim -Wall \
	    $(abspath $(RTL))
	test -s $(COSIM)

# behavioural model
$(OSDI): model/bertrim.va
	mkdir -p $(BUILD)/model
	openvaf $< -o $@

# core layout, drawn with the kit's PCells
layout: $(GDS)

# The kit's PCell library writes and deletes fixed file names in the temporary
# folder, so two layout builds at once (planted faults) need their own.
$(GDS): layout/core.py
	mkdir -p $(BUILD)/layout/tmp
	TMPDIR=$(abspath $(BUILD)/layout/tmp) $(PYTHON_EXE) layout/core.py $@

# pictures for the datasheet, not run by CI (needs matplotlib)
plots: $(COSIM) $(OSDI) $(GDS)
	$(PYTHON_EXE) layout/plot.py $(GDS) doc/core_layout.png
	$(PYTHON) doc/plot_curves.py

calibrate: $(COSIM) $(GDS)
	signoff sim $(CONFIG) calibrate --corner tt --samples 0

# tests of the measurement scripts
unit:
	$(PYTHON) -m pytest -q tests

# every configuration runs, and any that fails fails the target
signoff: $(COSIM) $(OSDI) $(GDS)
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# short benches at the crossed corners, kept out of CI
crossed: $(COSIM) $(GDS)
	signoff run $(CROSSED)

# ac, noise and calibration with VCM 50 mV either side of vdd/2, kept out of CI
vcm: $(COSIM) $(GDS)
	signoff run $(VCM)

test: all unit signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
