# Oxscan build

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
MODELS ?= subset
CELLS ?=
CORNERS ?=
BUILD := build

.PHONY: all layout tech cdl gds lef extract char models verilog datasheet study views report pictures doc-pictures test signoff clean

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
	$(PYTHON) -m oxscan.views.lef

# netlists with parasitics, as the sign-off simulates them
extract:
	$(SIGNOFF) extract signoff/oxscan.toml

# Liberty from the extracted netlists, of every cell and corner unless CELLS or CORNERS names some
char:
	$(PYTHON) -m oxscan.char $(CELLS) $(foreach corner,$(CORNERS),--corner $(corner)) --out $(BUILD)/lib --models $(MODELS)

# models and datasheets from the committed Liberty
models: verilog datasheet

verilog:
	$(PYTHON) -m oxscan.views.verilog $(BUILD)/verilog

datasheet:
	$(PYTHON) -m oxscan.views.datasheet $(BUILD)/doc/cells

# gate-length leakage studies
study:
	$(PYTHON) -m oxscan.studies.gate_length $(BUILD)/reports/gate_length.md
	$(PYTHON) -m oxscan.studies.cell_gate_length mux2_1 $(BUILD)/reports/mux2_1_gate_length.md
	$(PYTHON) -m oxscan.studies.cell_gate_length sdff_1 $(BUILD)/reports/sdff_1_gate_length.md

# copy rebuilt views over the committed ones, after a change
views: all pictures
	cp $(BUILD)/tech/oxscan_site.lef $(BUILD)/tech/tracks.tcl tech/
	cp $(BUILD)/cdl/*.cdl cells/
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	$(PYTHON) -m oxscan.views.pictures publish $(BUILD)/pictures doc/cells/pictures
	$(PYTHON) -m oxscan.views.verilog verilog
	$(PYTHON) -m oxscan.views.datasheet doc/cells

# copy the rerun studies over the committed reports
report: study
	cp $(BUILD)/reports/gate_length.md $(BUILD)/reports/mux2_1_gate_length.md $(BUILD)/reports/sdff_1_gate_length.md reports/

# layout pictures from the GDS that make gds wrote
pictures:
	$(KLAYOUT) -zz -r oxscan/views/pictures.py -rd gds=$(BUILD)/gds -rd out=$(BUILD)/pictures

# copy the pictures for the datasheets, refusing any over the size limit
doc-pictures: pictures
	$(PYTHON) -m oxscan.views.pictures publish $(BUILD)/pictures doc/cells/pictures

test:
	$(PYTHON) -m pytest -q

signoff: all study pictures
	$(SIGNOFF) run signoff/oxscan.toml

clean:
	rm -rf $(BUILD)
