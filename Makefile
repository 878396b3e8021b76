# ==============================================================================
# Makefile  --  build, test and sign off kilnwatch
# ==============================================================================

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG  := signoff/kilnwatch.toml
DRAWN   := $(wildcard signoff/kw_*.toml)
DRAWN_GDS := $(patsubst signoff/%.toml,build/gds/%.gds,$(DRAWN))
SPICE   := $(wildcard spice/*.spice)
RTL     := rtl/kw_ctrl.sv rtl/kw_ctrl_cosim.sv

.PHONY: all gmid rtl benches layout test check signoff startup logic compensation vth-ramp trim-lsb noise plots clean coefficients model-plots error-attempts comparator-sigma

all: gmid rtl benches layout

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

benches: build/startup_lv_check.inc build/startup_hbt_check.inc

# drawn blocks: kit device cells, then the placed and strapped top cells
layout: $(DRAWN_GDS)

build/layout/cells/npn13G2_nx1.gds: layout/cells.py $(SPICE)
	$(KLAYOUT_PYTHON) layout/cells.py build/layout/cells

$(DRAWN_GDS) &: $(filter-out layout/cells.py layout/plot.py,$(wildcard layout/*.py)) build/layout/cells/npn13G2_nx1.gds $(SPICE)
	$(PYTHON) layout/draw.py build/layout/cells build/gds

build/startup_lv_check.inc: benches/lv_nodes.py $(SPICE)
	$(PYTHON) benches/lv_nodes.py xdut build

build/startup_hbt_check.inc: benches/hbt_nodes.py benches/lv_nodes.py $(SPICE)
	$(PYTHON) benches/hbt_nodes.py xdut build

# ------------------------------------------------------------------------------
# Place and route of kw_ctrl
# ------------------------------------------------------------------------------

FLOW_GDS := build/flow/results/ihp-sg13g2/kw_ctrl/base/6_final.gds

.PHONY: flow flow-plot

# routed afresh on every call
flow:
	flow/run.sh build/flow

$(FLOW_GDS): rtl/kw_ctrl.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh)
	flow/run.sh build/flow

# layout view for the datasheet, generated into doc/plots and committed
flow-plot: $(FLOW_GDS)
	$(KLAYOUT_PYTHON) flow/plot.py $(FLOW_GDS) doc/plots/kw_ctrl.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

# every configuration whole: the drawn blocks, then the front end
signoff: all
	set -e; for config in $(DRAWN) $(CONFIG); do signoff run $$config; done

check: test signoff

# whole circuit from supply ramp at the typical corner
startup: all
	signoff sim $(CONFIG) startup --corner typical --at temp=27

# controller testbench and reset test in Icarus
logic:
	signoff sim $(CONFIG) logic --corner typical

# one slow threshold ramp through vbe1 after ready
vth-ramp: all
	signoff sim $(CONFIG) vth_ramp --corner typical

# datasheet curves, generated into doc/plots and committed
# signoff sim judges the function rows at temperatures that they do not name
# and exits 1, so its verdict is not used here; plots.py fails on any run
# that failed or printed no figure.
plots: all
	-signoff sim $(CONFIG) function --corner typical,slow_cold,fast_hot --at temp=-40,-15,10,35,60,85,110,125
	$(PYTHON) doc/plots.py build/signoff/kilnwatch.sim.function/spec doc/plots
	$(PYTHON) layout/plot.py build/gds doc/plots

# read-out coefficients from the typical-corner samples, plain, trimmed and
# trimmed with the compensation off, generated into model/ and committed
MODEL_RUNS := build/signoff/kilnwatch.sim.model/spec/model

coefficients: all
	signoff sim $(CONFIG) model --corner typical --samples 20
	$(PYTHON) -m model.fit $(MODEL_RUNS) model

# temperature error against temperature and comparator offsets, from the
# model's samples at the three corners and the comparator runs of the last
# whole signoff run (make signoff)
COMPARATOR_RUNS ?= build/signoff/kilnwatch/spec/comparator

model-plots: all
	signoff sim $(CONFIG) model --corner typical,slow_cold,fast_hot --samples 20
	$(PYTHON) doc/plot_model.py $(MODEL_RUNS) $(COMPARATOR_RUNS) doc/plots

# temperature error of design changes, by the model, from the same runs
error-attempts:
	$(PYTHON) characterization/error_attempts.py $(MODEL_RUNS)

# trim DAC step against temperature at the locked corners
trim-lsb:
	$(PYTHON) characterization/trim_lsb.py

# noise estimates from .noise at the locked corners
NOISE := characterization/noise.toml

noise: all
	set -e; for corner in typical slow_cold fast_hot; do \
	  signoff sim $(NOISE) noise_core --corner $$corner -j 2 --out build/noise/$$corner/core; \
	  signoff sim $(NOISE) noise_resistor noise_comparator --corner $$corner -j 2 --out build/noise/$$corner/blocks; \
	done
	$(PYTHON) characterization/noise.py build/noise

# comparator input offset spread, schematic and extracted, typical corner
comparator-sigma: layout
	signoff run signoff/kw_comparator.toml
	$(PYTHON) characterization/comparator_sigma.py spice/kw_comparator.spice \
	  build/signoff/kw_comparator/netlists/kw_comparator.spice

# compensation unit sweep over the HBT corner sets
compensation:
	$(PYTHON) characterization/compensation.py

clean:
	rm -rf build spec
