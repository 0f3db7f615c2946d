# Oxscan test block constraints

# Use a 40 ns clock, because the write path takes more than 20 ns at ss_100C_3v00. Inputs arrive and outputs
# are taken a fifth of the period from the edge, and inputs are driven by the library's weakest output (inv_1).
# The clock enters with a 0.5 ns transition, and CTS builds its tree from buf_2.
current_design oxscan_test_block

create_clock -name clk -period 40.0 [get_ports CLK]

set data_inputs [get_ports {SE SI WEN ADDR[*] D[*] RF_WE RF_WADDR[*] RF_RADDR[*] RF_D[*]}]
set_input_delay 8.0 -clock clk $data_inputs
set_output_delay 8.0 -clock clk [get_ports {Q[*] SO RF_Q[*]}]
set_driving_cell -lib_cell oxscan__inv_1 -pin Y $data_inputs
set_input_transition 0.5 [get_ports CLK]
set_load 0.010 [get_ports {Q[*] SO RF_Q[*]}]
