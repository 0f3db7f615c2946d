# Oxscan taps

# Place oxscan__tap at both ends of every row and inside it. tapcell's -distance is the checkerboard step,
# so taps in one row stand twice that apart, and half of tap_distance is given.
source $::env(OXSCAN_ROOT)/tech/template.tcl
tapcell \
  -distance [expr {$oxscan_tap_distance / 2.0}] \
  -tapcell_master $::env(TAP_CELL_NAME) \
  -endcap_master $::env(TAP_CELL_NAME)
