# PIGRAM

VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all setup lock test pytest signoff logic flow tables plots phase-noise crossings drift layout layout-plot clean

all: lock

# Set up the Python environment
$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/.ready

# Run the typical-corner lock, both signs, and plot it, even when a row is open
lock: setup layout
	@status=0; signoff sim signoff/pigram.toml loop --corner tt || status=$$?; \
	$(PYTHON) -m pigram.plots lock build/signoff/pigram.sim.loop/spec/loop/tt doc/plots/lock_tt.png && exit $$status

# Run every test: measurement code, then each sign-off configuration whole
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -v tests

signoff: setup layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# Run the controller's reset test and closed-loop bench
logic: setup
	$(PYTHON) -m dv.logic

# Run the controller through the stock OpenROAD flow
flow: setup
	$(PYTHON) -m flow.bench

# Regenerate the sizing tables
tables: setup
	$(PYTHON) -m pigram.tables

# Plot the tuning curves at the typical corner
plots: setup layout
	@status=0; signoff sim signoff/pigram.toml bands --corner tt || status=$$?; \
	$(PYTHON) -m pigram.bands --plot build/signoff/pigram.sim.bands/spec/bands/tt doc/plots/tuning_tt.png && exit $$status

# Estimate the output phase noise at the slow corner and plot it by source
phase-noise: setup layout
	@status=0; signoff sim signoff/pigram.toml model --corner ss_hot || status=$$?; \
	$(PYTHON) -m pigram.plots phase_noise build/signoff/pigram.sim.model/spec/model/ss_hot doc/plots/phase_noise_ss_hot.png && exit $$status

# Run each block's shortest bench at the crossing corners, outside CI
crossings: setup layout
	$(PYTHON) -m pigram.crossings --cores 1

# Measure the tuning at both ends of the temperature range and hold each searched band at the other, outside CI
drift: setup layout
	$(PYTHON) -m pigram.drift

# Draw the four-stage ring core in Magic
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ring_core.tcl

# Plot the drawn ring core from its GDS
layout-plot: layout
	$(or $(PYTHON_EXE),python3) layout/plot.py build/layout/ring_core.gds doc/plots/layout_ring_core.png

clean:
	rm -rf build
