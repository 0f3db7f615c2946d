# Oxscan build

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
MODELS ?= subset
CELLS ?=
CORNERS ?=
BUILD := build

.PHONY: all layout tech cdl gds lef extract char models verilog datasheet block block-report study views report pictures doc-pictures test signoff clean

# Each step reads what the one before it wrote, so the steps run in this order and never side by side.
.NOTPARALLEL:

all: layout extract char models block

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

# the test block: the netlist by Yosys against the project's Liberty, then OpenROAD-flow-scripts from
# $(FLOW_HOME) with the platform in flow/platform, then its report; reads the LEF and GDS that make layout wrote
FLOW_HOME ?= $(error FLOW_HOME is not set: it names the flow folder of OpenROAD-flow-scripts)
BLOCK := $(BUILD)/block
BLOCK_RESULTS := $(BLOCK)/orfs/results/oxscan/test_block/base
block:
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	BLOCK_LIB=lib/oxscan__tt_025C_3v30.lib BLOCK_RTL=flow/test_block.v BLOCK_TOP=oxscan_test_block \
		BLOCK_NETLIST=$(BLOCK)/synth.v yosys -q -l $(BLOCK)/synth.log -c flow/synth.tcl
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk OXSCAN_ROOT=$(CURDIR) \
		WORK_HOME=$(CURDIR)/$(BLOCK)/orfs > $(BLOCK)/orfs.log 2>&1 || { tail -40 $(BLOCK)/orfs.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.def \
		$(BLOCK_RESULTS)/6_final.v $(BLOCK_RESULTS)/6_final.sdc $(BLOCK_RESULTS)/6_final.spef $(BLOCK)/
	$(PYTHON) -m oxscan.studies.test_block $(BLOCK) $(BUILD)/reports/test_block.md

# studies: gate length, the sizing of sedff_1 and edff_1, the sleep leakage of a bit, the flip-flops' energy a
# cycle, and the input patterns of nand2_1
study:
	$(PYTHON) -m oxscan.studies.gate_length $(BUILD)/reports/gate_length.md
	$(PYTHON) -m oxscan.studies.cell_gate_length mux2_1 $(BUILD)/reports/mux2_1_gate_length.md
	$(PYTHON) -m oxscan.studies.cell_gate_length sdff_1 $(BUILD)/reports/sdff_1_gate_length.md
	$(PYTHON) -m oxscan.studies.cell_sizing sedff_1 $(BUILD)/reports/sedff_1_sizing.md
	$(PYTHON) -m oxscan.studies.cell_sizing edff_1 $(BUILD)/reports/edff_1_sizing.md
	$(PYTHON) -m oxscan.studies.sleep_leakage $(BUILD)/reports/sleep_leakage.md
	$(PYTHON) -m oxscan.studies.clock_energy $(BUILD)/reports/clock_energy.md
	$(PYTHON) -m oxscan.studies.input_pattern nand2_1 $(BUILD)/reports/nand2_1_input_pattern.md

# copy rebuilt views over the committed ones, after a change
views: all pictures
	cp $(BUILD)/tech/oxscan_site.lef $(BUILD)/tech/tracks.tcl tech/
	cp $(BUILD)/cdl/*.cdl cells/
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	$(PYTHON) -m oxscan.views.pictures publish $(BUILD)/pictures doc/cells/pictures
	$(PYTHON) -m oxscan.views.verilog verilog
	$(PYTHON) -m oxscan.views.datasheet doc/cells

# copy the test block's report over the committed one
block-report: block
	cp $(BUILD)/reports/test_block.md reports/

# copy the rerun studies over the committed reports
report: study
	cp $(BUILD)/reports/gate_length.md $(BUILD)/reports/mux2_1_gate_length.md $(BUILD)/reports/sdff_1_gate_length.md \
		$(BUILD)/reports/sedff_1_sizing.md $(BUILD)/reports/edff_1_sizing.md $(BUILD)/reports/sleep_leakage.md \
		$(BUILD)/reports/sleep_leakage.csv $(BUILD)/reports/clock_energy.md $(BUILD)/reports/nand2_1_input_pattern.md \
		reports/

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
