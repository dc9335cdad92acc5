# AURIC comparator flow

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/comparator.toml

.PHONY: all setup netlist layout rules signoff datasheet devices test clean

all: signoff

# set up the virtual environment
setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

# simulate the per-um device figures of the hand model at every corner
DEVICE_TABLE := build/devices/device-table.json

devices: $(DEVICE_TABLE)

$(DEVICE_TABLE): auric/devices.py signoff/comparator.limits.toml | setup
	$(PY) -m auric.devices --table

# render the cell netlist, the bench decks and the symbol
netlist: setup
	$(PY) -m auric.netlist
	$(PY) -m auric.views

# write the layout with Magic
layout: setup
	$(PY) -m auric.layout

# run the project's own layout rules
rules: layout
	$(PY) -m auric.rules build/gds/comparator.gds

# sign off the comparator; only a last line of SIGNOFF PASS is signed off
signoff: netlist layout rules
	signoff run $(CONFIG)

# write the datasheet, its two plots and the report from the last sign-off run
datasheet: setup
	$(PY) -m auric.views --datasheet
	$(PY) -m auric.report

test: netlist layout devices
	$(PY) -m pytest -q

clean:
	rm -rf build

# search the sizing with seeds 1, 2 and 3; each seed's best trial, or its nearest while none is feasible,
# is laid out and measured with the noise bench
.PHONY: study
study: devices
	$(PY) -m auric.search --seed 1 --finalists 1 --noise --workers 2 --fresh
	$(PY) -m auric.search --seed 2 --finalists 1 --noise --workers 2 --fresh
	$(PY) -m auric.search --seed 3 --finalists 1 --noise --workers 2 --fresh
