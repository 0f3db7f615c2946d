# Oxscan test block

# Run by `make block` from the project's root, which sets OXSCAN_ROOT.
export DESIGN_NAME = oxscan_test_block
export DESIGN_NICKNAME = test_block
export PLATFORM = oxscan
export PLATFORM_DIR = $(OXSCAN_ROOT)/flow/platform

# Take the netlist that flow/synth.tcl wrote, because ORFS's own synthesis would call abc.
export SYNTH_NETLIST_FILES = $(OXSCAN_ROOT)/build/block/synth.v
export SDC_FILE = $(OXSCAN_ROOT)/flow/test_block.sdc

export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# Place the netlist as written, with no port buffers and no repair that would add or swap cells.
# Antennas are not repaired, because the library has no diode cell.
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export GPL_TIMING_DRIVEN = 0
export REMOVE_ABC_BUFFERS = 1
export SKIP_ANTENNA_REPAIR = 1
export PRE_RESIZE_TCL = $(OXSCAN_ROOT)/flow/no_buffer.tcl
export PRE_CTS_TCL = $(OXSCAN_ROOT)/flow/no_buffer.tcl
