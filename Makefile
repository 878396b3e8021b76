# ==============================================================================
# Makefile  --  build, test and sign off kilnwatch
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/kilnwatch.toml
SPICE   := $(wildcard spice/*.spice)
RTL     := rtl/kw_ctrl.sv rtl/kw_ctrl_cosim.sv

.PHONY: all gmid rtl benches test check signoff startup compensation vth-ramp clean

all: gmid rtl benches

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

gmid: build/gmid/sg13_hv_pmos.csv

build/gmid/sg13_hv_pmos.csv: characterization/gmid.py
	$(PYTHON) characterization/gmid.py

rtl: build/kw_ctrl_cosim

build/kw_ctrl_cosim: $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

benches: build/startup_lv_check.inc

build/startup_lv_check.inc: benches/lv_nodes.py $(SPICE)
	$(PYTHON) benches/lv_nodes.py xdut build

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

check: test signoff

# whole circuit from supply ramp at the typical corner
startup: all
	signoff sim $(CONFIG) startup --corner typical --at temp=27

clean:
	rm -rf build spec
