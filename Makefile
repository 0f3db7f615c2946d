# Oxscan build

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

.PHONY: all tech cdl gds lef study views report test signoff clean

all: tech cdl gds lef

# rule table views
tech:
	$(PYTHON) -m oxscan.tech $(BUILD)/tech

# schematics from the sizing table
cdl:
	$(PYTHON) -m oxscan.netlist $(BUILD)/cdl

# layouts from the PCells
gds:
	$(PYTHON) -m oxscan.layout

# abstracts from the layouts
lef: gds
	$(PYTHON) -m oxscan.lef

# gate-length leakage study
study:
	$(PYTHON) -m oxscan.gate_length $(BUILD)/reports/gate_length.md

# copy rebuilt views over the committed ones, after a change
views: all
	cp $(BUILD)/tech/oxscan_site.lef $(BUILD)/tech/tracks.tcl tech/
	cp $(BUILD)/cdl/*.cdl cells/
	cp $(BUILD)/lef/*.lef lef/

# copy a rerun study over the committed report
report: study
	cp $(BUILD)/reports/gate_length.md reports/

test:
	$(PYTHON) -m pytest -q

signoff: all study
	$(SIGNOFF) run signoff/oxscan.toml

clean:
	rm -rf $(BUILD)
