# ============================================================================
# Makefile  Build, study, sign-off and tests of kabcellkit
# ============================================================================

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all study netlists layout check-rings check-mim signoff crossings bias-temperature supply-resistance figures floorplan test clean

all: signoff

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
study: $(VENV)/ready
	$(PY) -m kabcellkit.sizing.pseudo_exp
	$(PY) -m kabcellkit.sizing.mobility
	$(PY) -m kabcellkit.sizing.vgu
	$(PY) -m kabcellkit.sizing.fgu

netlists: $(VENV)/ready
	$(PY) -m kabcellkit.build netlists

layout: netlists
	$(PY) -m kabcellkit.build layout

# The kit's KLayout comes from PyPI into the venv, at the version of $PYTHON_EXE.
# The layout step lists every built cell with its pairs and PNP arrays in build/gds/rings.json.
check-rings: layout
	$(PY) -m kabcellkit.checks.guard_rings --manifest build/gds/rings.json

# Rule capm.10 on every layout that the build wrote, because signoff's deck lacks it
check-mim: layout
	$(PY) -m kabcellkit.checks.capm10 build/gds

signoff: check-rings check-mim
	$(SIGNOFF) run signoff/vga.toml

# Passives crossed against the transistors, on the extracted units and the
# whole block; outside CI
crossings: layout
	$(SIGNOFF) sim signoff/crossings.toml vgu_ac fgu_op fgu_ac bias_ptat sequencer bias_pd ac --samples 0 --out build/crossings

# Tail current and VBL from -40 to 85 C at three corners, on the extracted cells
TEMPERATURES := -40,-25,-10,5,20,35,50,65,85
bias-temperature: layout
	for corner in tt ss_hot ff_hot; do \
	  $(SIGNOFF) sim signoff/vga.toml bias_ptat --corner $$corner --at temp=$(TEMPERATURES) --samples 0 \
	    --out build/figures/bias_temperature/$$corner || exit 1; \
	done
	$(PY) doc/figures/bias_temperature.py

# Resistance from the supply pins of vga to the units' tails and follower
# drains, from Magic's resistance extraction of VDD and VSS alone; outside CI.
# Every unit draws the largest tail current of the corners (ff_hot) at once.
SUPPLY    := build/supply
UNITS     := (xfgu1|xfgu2|xvgu1|xvgu2)
TAIL_AMPS := 490e-6
supply-resistance: layout
	$(PY) -m kabcellkit.supply_extraction build/gds/vga.gds --out $(SUPPLY)
	$(PY) -m kabcellkit.measure.supply_resistance $(SUPPLY)/vga.spice --net VSS --terminal diffusion \
	  --name '$(UNITS)/(fgu|vgu)_tail_TAIL_[0-9]+' --group instance --amps $(TAIL_AMPS)
	$(PY) -m kabcellkit.measure.supply_resistance $(SUPPLY)/vga.spice --net VDD --terminal diffusion \
	  --name '$(UNITS)/(fgu|vgu)_f[np]' --group instance --amps $(TAIL_AMPS)

figures: $(VENV)/ready
	$(PY) doc/figures/vgu_gain.py
	$(PY) doc/figures/ac_chain.py --unit-runs build/signoff/vga/spec/vgu_ac

# Top-level instances and MiM plates of vga, from its GDS
floorplan: layout
	$(PY) doc/figures/floorplan.py

# The ac bench's tests run signoff on the extracted vga, so the layout comes first.
test: layout
	$(PY) -m pytest -q tests

clean:
	rm -rf build spec
