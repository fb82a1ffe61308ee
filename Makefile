# ============================================================================
# Makefile  Build, study, sign-off and tests of kabcellkit
# ============================================================================

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all study netlists layout signoff figures test clean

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

netlists: $(VENV)/ready
	$(PY) -m kabcellkit.build netlists

layout: netlists
	$(PY) -m kabcellkit.build layout

signoff: layout
	$(SIGNOFF) run signoff/vga.toml

figures: $(VENV)/ready
	$(PY) doc/figures/vgu_gain.py

test: $(VENV)/ready
	$(PY) -m pytest -q tests

clean:
	rm -rf build spec
