# nand2_1 cases for the NAND generator

# MNB next to VGND and MNA next to Y
[swapped]
sites = 7
inputs = ["A", "B"]
outputs = ["Y"]
nets = ["n0"]
function = { Y = "!(A&B)" }

[[swapped.devices]]
name = "MNA"
kind = "n"
drain = "Y"
gate = "A"
source = "n0"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[swapped.devices]]
name = "MNB"
kind = "n"
drain = "n0"
gate = "B"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[swapped.devices]]
name = "MPA"
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

[[swapped.devices]]
name = "MPB"
kind = "p"
drain = "Y"
gate = "B"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

# the longest gates that 7 sites hold
[longest]
sites = 7
inputs = ["A", "B"]
outputs = ["Y"]
nets = ["n0"]
function = { Y = "!(A&B)" }

[[longest.devices]]
name = "MNA"
kind = "n"
drain = "n0"
gate = "A"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.105
fingers = 1

[[longest.devices]]
name = "MNB"
kind = "n"
drain = "Y"
gate = "B"
source = "n0"
body = "VNB"
w = 0.42
l = 1.105
fingers = 1

[[longest.devices]]
name = "MPA"
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.105
fingers = 1

[[longest.devices]]
name = "MPB"
kind = "p"
drain = "Y"
gate = "B"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.105
fingers = 1

# 5 nm longer, which needs 8 sites
[too_long]
sites = 7
inputs = ["A", "B"]
outputs = ["Y"]
nets = ["n0"]
function = { Y = "!(A&B)" }

[[too_long.devices]]
name = "MNA"
kind = "n"
drain = "n0"
gate = "A"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.11
fingers = 1

[[too_long.devices]]
name = "MNB"
kind = "n"
drain = "Y"
gate = "B"
source = "n0"
body = "VNB"
w = 0.42
l = 1.11
fingers = 1

[[too_long.devices]]
name = "MPA"
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.11
fingers = 1

[[too_long.devices]]
name = "MPB"
kind = "p"
drain = "Y"
gate = "B"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.11
fingers = 1

# one site short
[narrow]
sites = 6
inputs = ["A", "B"]
outputs = ["Y"]
nets = ["n0"]
function = { Y = "!(A&B)" }

[[narrow.devices]]
name = "MNA"
kind = "n"
drain = "n0"
gate = "A"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[narrow.devices]]
name = "MNB"
kind = "n"
drain = "Y"
gate = "B"
source = "n0"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[narrow.devices]]
name = "MPA"
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

[[narrow.devices]]
name = "MPB"
kind = "p"
drain = "Y"
gate = "B"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

# the column next to Y at the kit's least length, in 6 sites
[short_output_column]
sites = 6
inputs = ["A", "B"]
outputs = ["Y"]
nets = ["n0"]
function = { Y = "!(A&B)" }

[[short_output_column.devices]]
name = "MNA"
kind = "n"
drain = "n0"
gate = "A"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[short_output_column.devices]]
name = "MNB"
kind = "n"
drain = "Y"
gate = "B"
source = "n0"
body = "VNB"
w = 0.42
l = 0.5
fingers = 1

[[short_output_column.devices]]
name = "MPA"
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

[[short_output_column.devices]]
name = "MPB"
kind = "p"
drain = "Y"
gate = "B"
source = "VPWR"
body = "VPB"
w = 0.42
l = 0.5
fingers = 1

# the widest pfets whose VPWR column keeps li.3 to the output band
[widest_p]
sites = 7
inputs = ["A", "B"]
outputs = ["Y"]
nets = ["n0"]
function = { Y = "!(A&B)" }

[[widest_p.devices]]
name = "MNA"
kind = "n"
drain = "n0"
gate = "A"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[widest_p.devices]]
name = "MNB"
kind = "n"
drain = "Y"
gate = "B"
source = "n0"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[widest_p.devices]]
name = "MPA"
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 0.925
l = 1.05
fingers = 1

[[widest_p.devices]]
name = "MPB"
kind = "p"
drain = "Y"
gate = "B"
source = "VPWR"
body = "VPB"
w = 0.925
l = 1.05
fingers = 1

# 5 nm wider
[too_wide_p]
sites = 7
inputs = ["A", "B"]
outputs = ["Y"]
nets = ["n0"]
function = { Y = "!(A&B)" }

[[too_wide_p.devices]]
name = "MNA"
kind = "n"
drain = "n0"
gate = "A"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[too_wide_p.devices]]
name = "MNB"
kind = "n"
drain = "Y"
gate = "B"
source = "n0"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[too_wide_p.devices]]
name = "MPA"
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 0.93
l = 1.05
fingers = 1

[[too_wide_p.devices]]
name = "MPB"
kind = "p"
drain = "Y"
gate = "B"
source = "VPWR"
body = "VPB"
w = 0.93
l = 1.05
fingers = 1

# both nfets from VGND to Y
[parallel_n]
sites = 7
inputs = ["A", "B"]
outputs = ["Y"]
nets = ["n0"]
function = { Y = "!(A&B)" }

[[parallel_n.devices]]
name = "MNA"
kind = "n"
drain = "Y"
gate = "A"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[parallel_n.devices]]
name = "MNB"
kind = "n"
drain = "Y"
gate = "B"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[parallel_n.devices]]
name = "MPA"
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

[[parallel_n.devices]]
name = "MPB"
kind = "p"
drain = "Y"
gate = "B"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

# both nfets gated by A
[both_on_a]
sites = 7
inputs = ["A", "B"]
outputs = ["Y"]
nets = ["n0"]
function = { Y = "!(A&B)" }

[[both_on_a.devices]]
name = "MNA"
kind = "n"
drain = "n0"
gate = "A"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[both_on_a.devices]]
name = "MNB"
kind = "n"
drain = "Y"
gate = "A"
source = "n0"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[both_on_a.devices]]
name = "MPA"
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

[[both_on_a.devices]]
name = "MPB"
kind = "p"
drain = "Y"
gate = "B"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

# MPB gated by A, so A has two pfets and B none
[pfets_crossed]
sites = 7
inputs = ["A", "B"]
outputs = ["Y"]
nets = ["n0"]
function = { Y = "!(A&B)" }

[[pfets_crossed.devices]]
name = "MNA"
kind = "n"
drain = "n0"
gate = "A"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[pfets_crossed.devices]]
name = "MNB"
kind = "n"
drain = "Y"
gate = "B"
source = "n0"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[pfets_crossed.devices]]
name = "MPA"
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

[[pfets_crossed.devices]]
name = "MPB"
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

# MPB from VPWR to the inner node
[pfet_to_inner]
sites = 7
inputs = ["A", "B"]
outputs = ["Y"]
nets = ["n0"]
function = { Y = "!(A&B)" }

[[pfet_to_inner.devices]]
name = "MNA"
kind = "n"
drain = "n0"
gate = "A"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[pfet_to_inner.devices]]
name = "MNB"
kind = "n"
drain = "Y"
gate = "B"
source = "n0"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[pfet_to_inner.devices]]
name = "MPA"
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

[[pfet_to_inner.devices]]
name = "MPB"
kind = "p"
drain = "n0"
gate = "B"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

# MPA 5 nm longer than MNA under the same gate
[column_lengths_differ]
sites = 7
inputs = ["A", "B"]
outputs = ["Y"]
nets = ["n0"]
function = { Y = "!(A&B)" }

[[column_lengths_differ.devices]]
name = "MNA"
kind = "n"
drain = "n0"
gate = "A"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[column_lengths_differ.devices]]
name = "MNB"
kind = "n"
drain = "Y"
gate = "B"
source = "n0"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[column_lengths_differ.devices]]
name = "MPA"
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.055
fingers = 1

[[column_lengths_differ.devices]]
name = "MPB"
kind = "p"
drain = "Y"
gate = "B"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

# MNB wider than MNA on the same strip
[widths_differ]
sites = 7
inputs = ["A", "B"]
outputs = ["Y"]
nets = ["n0"]
function = { Y = "!(A&B)" }

[[widths_differ.devices]]
name = "MNA"
kind = "n"
drain = "n0"
gate = "A"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[widths_differ.devices]]
name = "MNB"
kind = "n"
drain = "Y"
gate = "B"
source = "n0"
body = "VNB"
w = 0.63
l = 1.05
fingers = 1

[[widths_differ.devices]]
name = "MPA"
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

[[widths_differ.devices]]
name = "MPB"
kind = "p"
drain = "Y"
gate = "B"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

# MNA in two fingers
[two_fingers]
sites = 7
inputs = ["A", "B"]
outputs = ["Y"]
nets = ["n0"]
function = { Y = "!(A&B)" }

[[two_fingers.devices]]
name = "MNA"
kind = "n"
drain = "n0"
gate = "A"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.05
fingers = 2

[[two_fingers.devices]]
name = "MNB"
kind = "n"
drain = "Y"
gate = "B"
source = "n0"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[two_fingers.devices]]
name = "MPA"
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

[[two_fingers.devices]]
name = "MPB"
kind = "p"
drain = "Y"
gate = "B"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

# a keeper on Y
[extra_device]
sites = 7
inputs = ["A", "B"]
outputs = ["Y"]
nets = ["n0"]
function = { Y = "!(A&B)" }

[[extra_device.devices]]
name = "MNA"
kind = "n"
drain = "n0"
gate = "A"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[extra_device.devices]]
name = "MNB"
kind = "n"
drain = "Y"
gate = "B"
source = "n0"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[extra_device.devices]]
name = "MPA"
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

[[extra_device.devices]]
name = "MPB"
kind = "p"
drain = "Y"
gate = "B"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

[[extra_device.devices]]
name = "MNK"
kind = "n"
drain = "Y"
gate = "Y"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

# the devices left out
[no_devices]
sites = 7
inputs = ["A", "B"]
outputs = ["Y"]
nets = ["n0"]
function = { Y = "!(A&B)" }

# a third input
[three_inputs]
sites = 7
inputs = ["A", "B", "C"]
outputs = ["Y"]
nets = ["n0"]
function = { Y = "!(A&B&C)" }

[[three_inputs.devices]]
name = "MNA"
kind = "n"
drain = "n0"
gate = "A"
source = "VGND"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[three_inputs.devices]]
name = "MNB"
kind = "n"
drain = "Y"
gate = "B"
source = "n0"
body = "VNB"
w = 0.42
l = 1.05
fingers = 1

[[three_inputs.devices]]
name = "MPA"
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1

[[three_inputs.devices]]
name = "MPB"
kind = "p"
drain = "Y"
gate = "B"
source = "VPWR"
body = "VPB"
w = 0.42
l = 1.05
fingers = 1
