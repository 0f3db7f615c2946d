# Oxscan hook for a library with no buffer

# repair_design and clock_tree_synthesis stop on "no buffers found" until buf_2 is drawn. Replace both with
# commands that only say they were not run, so the netlist is placed as written and the clock stays a net.
foreach command {repair_design clock_tree_synthesis} {
  rename $command {}
  proc $command {args} [list puts "oxscan: $command not run, the library has no buffer"]
}
