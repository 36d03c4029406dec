# ft_controller constraints

create_clock -name clk -period 250 [get_ports clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
# The macro reaches the controller through sky130_fd_sc_hd__buf_2 cells and drives ft_core and its
# pins through buf_2 cells, clk_core through a buf_4. Loads are the highest pin capacitance over
# the tt, ss_n40C_1v60 and ff_100C_1v95 libraries.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.0019 [get_ports {pd_n first code[*] drdy}]
set_load 0.0026 [get_ports clk_core]

# inputs
# cmp is latched by ft_phases while clk is high and sampled on the falling edge.
set_input_delay -clock clk -max 50 [get_ports {cmp en rst_n}]
set_input_delay -clock clk -min 0 [get_ports {cmp en rst_n}]

# en and rst_n are asynchronous. Their release is synchronised by en_meta and awake, so they keep
# a setup and recovery bound but no hold or removal check.
set_false_path -hold -from [get_ports {en rst_n}]

# outputs
# clk_core is the gated clock itself and has no output delay. The first_timing bench checks it
# against first in ngspice.
set_output_delay -clock clk -max 50 [get_ports {pd_n first code[*] drdy}]
set_output_delay -clock clk -min 0 [get_ports {pd_n first code[*] drdy}]
