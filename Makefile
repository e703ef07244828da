# ------------------------------------------------------------------------------
# Makefile  Build, tests, sign-off and the main runs of BATON
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/baton.toml
VVP     := build/rtl/baton_cosim.vvp
RTL     := $(wildcard rtl/*.sv)
LOOP    := build/signoff/baton.sim.loop/spec/loop
CORNERS := typical slow fast

.PHONY: all build python unit signoff test lock lock-corners lock-fitted lock-bridges timestep handover-lock \
        layout extracted layout-png flow flow-png ring-extraction tuning noise crossings clean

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

# Every configuration under signoff/ is run whole, and a failure of any fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build extracted
	status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; exit $$status

test: python unit signoff

# ---------------------------------------------------------------- main runs
# The loop bench as CI runs it: the whole transistor loop from a 200 ps step
lock: python build
	signoff sim $(CONFIG) loop --corner typical
	mkdir -p build/lock && cp -r $(LOOP)/typical build/lock/
	$(PYTHON) scripts/plot_lock.py build/lock/typical doc/lock_typical.png \
	  "BATON loop, typical, N = 16, 800 MHz (extracted core)"

lock-corners: python build
	signoff sim $(CONFIG) loop -j 3 --out build/lock-corners \
	  2>&1 | tee build/lock-corners.log

# The earlier pair of runs: fitted oscillator and divider to lock, and 64 cycles in lock on transistors
lock-fitted: python build
	BATON_LOOP=two signoff sim $(CONFIG) loop --corner typical --out build/lock-fitted \
	  2>&1 | tee build/lock-fitted.log

# The whole run with the static control lines bridged and on their kit cells, from one probe
lock-bridges: python build
	BATON_LOOP=bridges signoff sim $(CONFIG) loop --corner typical --out build/lock-bridges \
	  2>&1 | tee build/lock-bridges.log

# The in-lock run's step ceiling against 200 steps a DCO cycle, ten cycles each
timestep: python build
	BATON_LOOP=timestep signoff sim $(CONFIG) loop --corner typical --out build/timestep \
	  2>&1 | tee build/timestep.log

# The whole run preset within a few LSB of a fine cell boundary, at the corner of the largest hand-over
HANDOVER_CORNER ?= typical

handover-lock: python build
	BATON_LOOP=handover signoff sim $(CONFIG) loop --corner $(HANDOVER_CORNER) --out build/handover \
	  2>&1 | tee build/handover.log

# The drawn core: .mag files and GDS in build/layout/baton_dco_core
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/layout/baton_dco_core
	rm -f build/layout/baton_dco_core/baton_dco_core.gds
	cd build/layout/baton_dco_core && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/baton_dco_core.tcl < /dev/null > draw.log 2>&1
	test -s build/layout/baton_dco_core/baton_dco_core.gds

# Magic's extraction of the core (taken with merged set empty), then its fingers
# merged so that the benches run the core's 150 devices, not 1,400
MERGED := build/layout/baton_dco_core/baton_dco_core.spice

extracted: layout
	signoff extract -D merged= signoff/baton_dco_core.toml baton_dco_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/baton_dco_core.spice $(MERGED)

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/baton_dco_core/baton_dco_core.gds baton_dco_core \
	  doc/layout_dco_core.png 900

# The logic through OpenROAD-flow-scripts into build/flow, and its routed figures
flow:
	$(PYTHON) bench/flow.py

flow-png: flow
	$(PYTHON_EXE) scripts/layout_png.py build/flow/orfs/results/sky130hd/baton_ctrl/base/6_final.gds baton_ctrl \
	  doc/flow_baton_ctrl.png 800 routed

# The drawn ring and its supply source against the schematic (first step of the layout)
ring-extraction:
	bench/ring_extraction.sh | tee build/ring_extraction.log

# Each block's shortest bench at the crossings of process, supply, temperature and passives
crossings: python build extracted
	$(PYTHON) scripts/crossings.py

DCO_DIR := build/signoff/baton.sim.dco/spec/dco

tuning: python build
	signoff sim $(CONFIG) dco
	$(PYTHON) scripts/plot_tuning.py doc/dco_tuning.png \
	  $(foreach corner,$(CORNERS),$(corner)=$(DCO_DIR)/$(corner)/coarse_curve.csv)

# The random-jitter budget at the slow corner and its plot of phase noise by source
NOISE_DIR := build/signoff/baton.sim.noise/spec/noise/slow

noise: python build
	signoff sim $(CONFIG) noise --corner slow
	$(PYTHON) scripts/plot_phase_noise.py $(NOISE_DIR)/phase_noise.csv doc/phase_noise_slow.png \
	  "BATON phase noise by source, slow corner, N = 16, 800 MHz (extracted core, noise bench, commit $$(git rev-parse --short HEAD))"

clean:
	rm -rf build
