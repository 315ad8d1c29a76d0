# bk_ctrl at 50 MHz
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
}

# system side
set_input_delay 4 -clock clk [get_ports {rst_n start raw wake_cycles[*] gap_cycles[*]}]
set_output_delay 4 -clock clk [get_ports {en id_word[*] id_row[*] id_valid busy done}]

# macro side
# Q is valid about 11 ns after the rising edge that latched the read (the extracted tile's slowest read cycle),
# and is taken on the following rising edge.
set_input_delay 12 -clock clk [get_ports {q[*]}]

# re and ra leave on the falling edge and cross the macro's input buffers before the next rising edge
set_output_delay 4 -clock clk [get_ports {re ra[*]}]
