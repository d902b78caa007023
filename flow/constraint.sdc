current_design pll_ctrl

# clocks
set clk_period 10.0
create_clock -name clk100 -period $clk_period [get_ports clk100]

# fbq is a quarter of the reference in lock and reaches 58 MHz at the top band 5 % over with N = 31
create_clock -name fbq -period 16.0 [get_ports fbq]

# the replica runs near 20 MHz at the 9 MHz code, so 50 MHz leaves room over wcode and corners
create_clock -name zclk -period 20.0 [get_ports zclk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# the sign-off derate, so that every repair sees it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register port and control outputs
set data_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_input_delay -max 2.0 -clock clk100 $data_inputs
set_input_delay -min 0.0 -clock clk100 $data_inputs
set_output_delay -max 2.0 -clock clk100 [all_outputs]
set_output_delay -min 0.0 -clock clk100 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# window comparators and reset are asynchronous, each through its own two-flop synchroniser
set_input_delay 0.0 -clock clk100 [get_ports {win_lo win_hi rst_n}]
set_false_path -from [get_ports {win_lo win_hi rst_n}]

# the counts cross as Gray codes into two-flop synchronisers, so only their skew is bounded, to one clk100 period
foreach source {fbq zclk} {
  set_max_delay $clk_period -from [get_clocks $source] -to [get_clocks clk100]
  set_false_path -hold -from [get_clocks $source] -to [get_clocks clk100]

  # the counters' reset is released through a synchroniser in their own domain
  set_false_path -from [get_clocks clk100] -to [get_clocks $source]
}
