# Oxscan wire parasitics

# Read the sky130hd platform's fits where they lie, because the wiring layers are the kit's whatever the cells.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
