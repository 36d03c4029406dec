# ft_controller timing at one Liberty corner

read_liberty $::env(FT_LIBERTY)
read_verilog $::env(FT_RESULTS)/6_final.v
link_design ft_controller
read_spef $::env(FT_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(FT_SDC_FILE)

# load first and clk_core with their core buffers at this corner
set_load [get_property [get_lib_pins */sky130_fd_sc_hd__buf_2/A] capacitance] [get_ports first]
set_load [get_property [get_lib_pins */sky130_fd_sc_hd__buf_4/A] capacitance] [get_ports clk_core]

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# edges of first and clk_core from the clock source
set first [sta::get_port_pin [get_ports first]]
set clock [sta::get_port_pin [get_ports clk_core]]
puts "first rise arrival max [get_property $first arrival_max_rise] slew [get_property $first slew_max_rise]"
puts "first fall arrival max [get_property $first arrival_max_fall] slew [get_property $first slew_max_fall]"
puts "clk_core rise arrival min [get_property $clock arrival_min_rise] slew [get_property $clock slew_min_rise]"
