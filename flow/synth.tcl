# Oxscan test block synthesis

yosys -import

read_liberty -lib $::env(BLOCK_LIB)
read_verilog -sv $::env(BLOCK_RTL)
hierarchy -check -top $::env(BLOCK_TOP)
yosys proc
flatten
opt
memory
opt
techmap
opt

# map every flip-flop onto the library, whose only one without scan is edff_1, so a flip-flop without an enable
# gets DE tied high
dfflibmap -liberty $::env(BLOCK_LIB)
opt
abc -liberty $::env(BLOCK_LIB)
opt_clean -purge

# tie every constant to conb_1
hilomap -singleton -hicell oxscan__conb_1 HI -locell oxscan__conb_1 LO
opt_clean -purge

# stop on any cell left outside the library, a flip-flop that dfflibmap left among them
tee -q -o [file rootname $::env(BLOCK_NETLIST)].json stat -json -liberty $::env(BLOCK_LIB)
check -assert -mapped
write_verilog -noattr -noexpr -nohex -nodec $::env(BLOCK_NETLIST)

# stop on a constant left in the netlist, because conb_1 must drive every one
set netlist [open $::env(BLOCK_NETLIST)]
set text [read $netlist]
close $netlist
if { [regexp -line {^.*1'b[01xz].*$} $text line] } {
  error "oxscan: a constant is left in $::env(BLOCK_NETLIST): [string trim $line]"
}
