PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
CONFIG := signoff/cccii_p.toml
SOURCES := $(shell find crocus -name '*.py')

.PHONY: all cells gds netlist lef veriloga test ringcheck signoff datasheet clean

all: cells lef veriloga

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e '.[test]'
	touch $@

# only the cells of the previous run are removed, so that other cells in build/ stay
$(BUILD)/cells.txt: $(VENV)/installed $(SOURCES)
	mkdir -p $(BUILD)
	if [ -f $@ ]; then \
		while read -r cell; do \
			rm -f $(BUILD)/gds/$$cell.gds $(BUILD)/gds/$$cell.place.json $(BUILD)/netlist/$$cell.spice \
				$(BUILD)/netlist/$$cell.layout.spice; \
		done < $@; \
	fi
	$(PY) -m crocus.cells $(BUILD) > $@.tmp
	$(PY) -m crocus.cccii.layout $(BUILD) >> $@.tmp
	mv $@.tmp $@

cells gds netlist: $(BUILD)/cells.txt

test: $(VENV)/installed
	$(PY) -m pytest tests

ringcheck: $(BUILD)/cells.txt
	$(PY) -m crocus.checks.rings $(BUILD)/gds

lef: $(BUILD)/lef/cccii_p.lef

$(BUILD)/lef/cccii_p.lef: $(BUILD)/cells.txt
	$(PY) -m crocus.export.lef $(BUILD)/gds/cccii_p.gds $@

veriloga: $(BUILD)/veriloga/cccii_p.osdi

$(BUILD)/veriloga/cccii_p.osdi: veriloga/cccii_p.va
	mkdir -p $(@D)
	openvaf $< -o $@

# the ring check is the project's own, so it runs ahead of every sign-off
signoff: cells lef veriloga ringcheck
	signoff run $(CONFIG)

# written from the last whole sign-off run
datasheet: $(VENV)/installed
	$(PY) scripts/datasheet.py

clean:
	rm -rf $(BUILD) $(VENV) *.egg-info
