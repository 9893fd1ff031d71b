# ============================================================================
# Makefile -- build, calibrate and sign off bertrim
# ============================================================================

BUILD   := build
COSIM   := $(BUILD)/cosim/sar_cal_cosim.so
RTL     := rtl/sar_cal.sv rtl/sar_cal_cosim.v
CONFIG  := signoff/bertrim.toml
CROSSED := crossed/crossed.toml

.PHONY: all lint calibrate signoff crossed test clean

all: lint $(COSIM)

lint:
	verilator --lint-only -Wall --top-module sar_cal_cosim $(RTL)

# vlnggen quits with status 0 even when Verilator fails, so the library is checked
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice -b vlnggen -- --top-module sar_cal_cosim -Wall \
	    $(abspath rtl/sar_cal_cosim.v) $(abspath rtl/sar_cal.sv)
	test -s $(COSIM)

calibrate: $(COSIM)
	signoff sim $(CONFIG) calibrate --corner tt --samples 0

signoff: $(COSIM)
	signoff run $(CONFIG)

# short benches at the crossed corners, kept out of CI
crossed: $(COSIM)
	signoff run $(CROSSED)

test: all signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
