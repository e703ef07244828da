# ------------------------------------------------------------------------------
# Makefile  Build, tests, sign-off and the main runs of BATON
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/baton.toml
VVP     := build/rtl/baton_cosim.vvp
RTL     := rtl/baton_cosim.sv rtl/baton_ctrl.sv rtl/baton_loop_filter.sv rtl/baton_fine_encoder.sv
SIM_DIR := build/signoff/baton.sim.loop/spec/loop/typical

.PHONY: all build python unit signoff test lock tuning clean

all: build

# ---------------------------------------------------------------- build
build: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s baton_cosim -o $@ $(RTL)

python:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# ---------------------------------------------------------------- tests
unit: build
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	bash tests/rtl/run.sh

signoff: build
	signoff run $(CONFIG)

test: python unit signoff

# ---------------------------------------------------------------- main runs
lock: python build
	signoff sim $(CONFIG) loop --corner typical
	$(PYTHON) scripts/plot_lock.py $(SIM_DIR) doc/lock_typical.png \
	  "BATON transistor loop, typical corner, N = 16, 800 MHz (schematic)"

DCO_DIR := build/signoff/baton.sim.dco/spec/dco

tuning: python build
	signoff sim $(CONFIG) dco
	$(PYTHON) scripts/plot_tuning.py doc/dco_tuning.png \
	  $(foreach corner,typical slow fast,$(corner)=$(DCO_DIR)/$(corner)/coarse_curve.csv)

clean:
	rm -rf build
