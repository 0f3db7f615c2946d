# Oxscan test block synthesis

# abc is not called, so `check -assert -mapped` stops on any cell that is not in the project's Liberty.
yosys -import

read_liberty -lib $::env(BLOCK_LIB)
read_verilog -sv $::env(BLOCK_RTL)
hierarchy -check -top $::env(BLOCK_TOP)
yosys proc
flatten
opt_clean -purge
tee -o [file rootname $::env(BLOCK_NETLIST)].stat stat -liberty $::env(BLOCK_LIB)
check -assert -mapped
write_verilog -noattr -noexpr -nohex -nodec $::env(BLOCK_NETLIST)
