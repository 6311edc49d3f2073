PYTHON ?= .venv/bin/python
# Python 3.11, where the machine has it: its wheels install in seconds, while on 3.13
# a package builds from source and took 10 minutes of a CI run.
VENV_PYTHON ?= $(shell command -v python3.11 || command -v python3)
CONFIG := signoff/lna.toml
CORNER ?= tt
COUNT ?= 30
export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: all venv test budget lna trim floor signoff datasheet layout layout-plot rules units crossings mismatch temperature aux-off levels spot step-check model model-sweep block-map wake clean

all: budget test

venv: .venv/.installed

.venv/.installed: requirements.txt
	$(VENV_PYTHON) -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

budget: venv
	$(PYTHON) budget/sweep.py
	$(PYTHON) budget/cascade.py

# Whole LNA at typical, transistors
lna: venv
	signoff sim $(CONFIG) function --corner tt
	signoff sim $(CONFIG) sparam --corner tt
	signoff sim $(CONFIG) noise --corner tt
	signoff sim $(CONFIG) twotone --corner tt --samples 0

layout: venv
	$(PYTHON) layout/lna_core.py

layout-plot: layout
	$(PYTHON) layout/plot.py

rules: layout
	$(PYTHON) layout/rules.py

# Aux and replica fingers in Magic's netlist of the core
units: layout
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) layout/units.py

trim: venv
	$(PYTHON) scripts/trim.py

floor: venv
	{ echo "# make floor, $$(date -u +%F) on commit $$(git rev-parse --short HEAD)"; \
	  signoff sim $(CONFIG) floor --corner tt --samples 0 --out build/floor; } | tee runs/floor_tt.txt

# Records in runs/, made outside CI
crossings: venv
	$(PYTHON) scripts/crossings.py

# Mismatch samples of the two-tone at a corner of signoff/lna.toml or a crossing
mismatch: venv
	$(PYTHON) scripts/mismatch.py --corner $(CORNER) --count $(COUNT)

# Two-tone and operating point at ff, 1.08 V and wcs passives over -20 to 85 C
temperature: venv
	$(PYTHON) scripts/temperature.py

# Power-down and wake-up at every corner, and at ss_hot from discharged lines and after 50 us off
wake: venv
	$(PYTHON) scripts/wake.py

aux-off: venv
	$(PYTHON) scripts/aux_off.py

# Transistor two-tone at tt: IIP3 and IM3 slope at -35, -30 and -25 dBm a tone
levels: venv
	$(PYTHON) scripts/levels.py

# Transistor two-tone at tt at 3.1, 4.0 and 4.8 GHz
spot: venv
	$(PYTHON) scripts/spot.py

# Two-tone and ripple at tt and ss_hot, committed step beside the replaced one and a finer one
step-check: venv
	$(PYTHON) scripts/step_check.py

# Verilog-A model for ngspice (pre_osdi build/model/lna.osdi)
model:
	mkdir -p build/model
	openvaf model/lna.va -o build/model/lna.osdi

# Model fitted at every corner, IIP3 over the band and the 16 codes, and its columns
# beside the transistors' in the spot and level records
model-sweep: venv
	$(PYTHON) scripts/model_sweep.py

# Records in runs/: the residual cubic by block (CG, gain stage, buffer) at five corners,
# from block two-tones and from the inner nodes of the whole LNA's two-tone
block-map: venv
	$(PYTHON) scripts/block_map.py

signoff: venv
	signoff run $(CONFIG)

# Datasheet from the last sign-off run and the records
datasheet: venv
	$(PYTHON) scripts/datasheet.py --signoff build/signoff --out build/datasheet

clean:
	rm -rf build spec
