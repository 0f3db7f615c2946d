# Oxscan build

PYTHON ?= python3
SIGNOFF ?= signoff
MODELS ?= subset
BUILD := build

.PHONY: all layout tech cdl gds lef extract char models verilog datasheet study views report test signoff clean

# Each step reads what the one before it wrote, so the steps run in this order and never side by side.
.NOTPARALLEL:

all: layout extract char models

layout: tech cdl gds lef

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

# netlists with parasitics, as the sign-off simulates them
extract:
	$(SIGNOFF) extract signoff/oxscan.toml

# Liberty from the extracted netlists
char:
	$(PYTHON) -m oxscan.char $(BUILD)/lib --models $(MODELS)

# models and datasheets from the committed Liberty
models: verilog datasheet

verilog:
	$(PYTHON) -m oxscan.verilog $(BUILD)/verilog

datasheet:
	$(PYTHON) -m oxscan.datasheet $(BUILD)/doc/cells

# gate-length leakage study
study:
	$(PYTHON) -m oxscan.gate_length $(BUILD)/reports/gate_length.md

# copy rebuilt views over the committed ones, after a change
views: all
	cp $(BUILD)/tech/oxscan_site.lef $(BUILD)/tech/tracks.tcl tech/
	cp $(BUILD)/cdl/*.cdl cells/
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	$(PYTHON) -m oxscan.verilog verilog
	$(PYTHON) -m oxscan.datasheet doc/cells

# copy a rerun study over the committed report
report: study
	cp $(BUILD)/reports/gate_length.md reports/

test:
	$(PYTHON) -m pytest -q

signoff: all study
	$(SIGNOFF) run signoff/oxscan.toml

clean:
	rm -rf $(BUILD)
