current_design hebilock_ctrl

# times in ps, capacitances in fF
set reference_period 4000
set count_period 222
set uncertainty 20
set input_delay 800
set output_delay 1000
set output_load 2

# clocks
create_clock -name clk -period $reference_period [get_ports clk]
create_clock -name fcnt -period $count_period [get_ports fcnt]

# The upper counts run at a quarter of fcnt on the upper_clock flops, one for each edge of fcnt. Their
# clocks are made only once the tree is built, because the tree builder crashes on a generated clock
# at a divider's own output.
set count_clocks [get_clocks fcnt]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name count_rising -source [get_ports fcnt] -edges {1 5 9} \
    [get_pins {counter.rising_counter.upper_clock*/QN}]
  create_generated_clock -name count_falling -source [get_ports fcnt] -edges {2 6 10} \
    [get_pins {counter.falling_counter.upper_clock*/QN}]
  set count_clocks [get_clocks {fcnt count_rising count_falling}]
}
set_clock_uncertainty $uncertainty [all_clocks]

# The counts are read only when their gate has been closed for two reference cycles, and the gate,
# clear and reset reach the count domain through synchronisers or while it cannot move, so the two
# domains are not timed against each other. The group is named so that reading this file again
# replaces it.
set_clock_groups -name reference_and_count -asynchronous -group [get_clocks clk] -group $count_clocks

# ports
set data_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay $input_delay -clock clk $data_inputs
set_output_delay $output_delay -clock clk [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $data_inputs [get_ports rst_n]]
set_load $output_load [all_outputs]

# the reset's release is synchronised inside
set_false_path -from [get_ports rst_n]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
