PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
CONFIG := signoff/cccii_p.toml
SOURCES := $(shell find crocus -name '*.py')

.PHONY: all cells gds netlist lef veriloga extracted seeds test ringcheck signoff datasheet clean

all: cells lef veriloga extracted seeds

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

# the comparison of the two extractions needs both netlists with resistance, and the seeded
# benches the seeds and the netlist with capacitance only
test: $(VENV)/installed $(BUILD)/pex/cccii_p.rc.spice $(BUILD)/pex/cccii_p.c.spice $(BUILD)/seeds/cccii_p.seeds
	$(PY) -m pytest tests

ringcheck: $(BUILD)/cells.txt
	$(PY) -m crocus.checks.rings $(BUILD)/gds

lef: $(BUILD)/lef/cccii_p.lef

$(BUILD)/lef/cccii_p.lef: $(BUILD)/cells.txt
	$(PY) -m crocus.export.lef $(BUILD)/gds/cccii_p.gds $@

# Magic's netlists come from signoff extract on configurations of their own, since the sign-off's
# names the project's netlist as the conveyor's extraction. The reduction with resistance is
# compared with Magic's by the tests; the sign-off judges the extraction with capacitance only,
# fingers merged (Design of the CCCII+ conveyor, section Extraction).
extracted: $(BUILD)/pex/cccii_p.rc.spice $(BUILD)/pex/cccii_p.c.spice

$(BUILD)/pex/cccii_p.rc.spice: $(BUILD)/cells.txt
	mkdir -p $(@D)
	printf '%s\n' 'kind = "analog"' 'kit = "sky130"' '[library]' 'cells = ["cccii_p"]' \
		'layout = "$(BUILD)/gds/{cell}.gds"' 'schematic = "$(BUILD)/netlist/{cell}.spice"' 'parasitics = "rc"' \
		> $(@D)/magic_rc.toml
	signoff extract $(@D)/magic_rc.toml cccii_p
	cp $(BUILD)/extracted/cccii_p.spice $(@D)/cccii_p.magic.spice
	$(PY) -m crocus.extraction --keep-fingers vgn,vgp $(@D)/cccii_p.magic.spice $@

# after the one with resistance, because both pass through build/extracted
$(BUILD)/pex/cccii_p.c.spice: $(BUILD)/pex/cccii_p.rc.spice
	sed 's/"rc"/"c"/' $(@D)/magic_rc.toml > $(@D)/magic_c.toml
	signoff extract $(@D)/magic_c.toml cccii_p
	cp $(BUILD)/extracted/cccii_p.spice $(@D)/cccii_p.magic_c.spice
	$(PY) -m crocus.extraction --capacitance-only $(@D)/cccii_p.magic_c.spice $@

# operating points of the nominal schematic at every point of the specification, from which
# benches/seeded.py starts each bench's search
seeds: $(BUILD)/seeds/cccii_p.seeds

$(BUILD)/seeds/cccii_p.seeds: $(VENV)/installed $(SOURCES)
	$(PY) -m crocus.cccii.seeds $@

veriloga: $(BUILD)/veriloga/cccii_p.osdi

$(BUILD)/veriloga/cccii_p.osdi: veriloga/cccii_p.va
	mkdir -p $(@D)
	openvaf $< -o $@

# the ring check is the project's own, so it runs ahead of every sign-off
signoff: cells lef veriloga extracted seeds ringcheck
	signoff run $(CONFIG)

# written from the last whole sign-off run
datasheet: $(VENV)/installed
	$(PY) scripts/datasheet.py

clean:
	rm -rf $(BUILD) $(VENV) *.egg-info
