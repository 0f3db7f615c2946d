# Oxscan platform for OpenROAD-flow-scripts

# OXSCAN_ROOT is the project's root, set by its Makefile. The cells' LEF and GDS are this build's.
export PROCESS = 130

export TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
# ORFS reads one SC_LEF, so the site comes first there and the cells follow as ADDITIONAL_LEFS
export SC_LEF = $(OXSCAN_ROOT)/tech/oxscan_site.lef
export ADDITIONAL_LEFS = $(sort $(wildcard $(OXSCAN_ROOT)/build/lef/oxscan__*.lef))
# The resizer and CTS work at the slow corner, where every slew is greatest, because at tt_025C_3v30 a sedff_1 Q
# left at 2.47 ns came to 3.62 ns at ss_100C_3v00, over the max_transition of 3.2 ns
export LIB_FILES = $(OXSCAN_ROOT)/lib/oxscan__ss_100C_3v00.lib
export GDS_FILES = $(sort $(wildcard $(OXSCAN_ROOT)/build/gds/oxscan__*.gds))

export DONT_USE_CELLS =
export FILL_CELLS = oxscan__fill_4 oxscan__fill_1
# ORFS erases FILL_CELLS outside its fill step, so the count after CTS reads this copy
export OXSCAN_FILL_CELLS = $(FILL_CELLS)

# Ties and clock buffers
export TIEHI_CELL_AND_PORT = oxscan__conb_1 HI
export TIELO_CELL_AND_PORT = oxscan__conb_1 LO
export CTS_BUF_LIST = oxscan__buf_2

# Floorplan
export PLACE_SITE = oxscan_core
export MAKE_TRACKS = $(OXSCAN_ROOT)/tech/tracks.tcl
export IO_PLACER_H = met3
export IO_PLACER_V = met2
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = oxscan__tap
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl

# Place
export PLACE_DENSITY ?= 0.60

# Route
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met1
export MAX_ROUTING_LAYER = met4
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl
# OpenRCX's fits of the kit's wiring layers, read where they lie, for the routed block's SPEF
export RCX_RULES = $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules

# GDS from the cells' own GDS, streamed by KLayout
export KLAYOUT_TECH_FILE = $(OXSCAN_ROOT)/tech/oxscan.lyt

export PWR_NETS_VOLTAGES = VPWR 3.3
export GND_NETS_VOLTAGES = VGND 0.0
export IR_DROP_LAYER = met1
