current_design hebilock_ctrl

# times in ps, capacitances in fF
set reference_period 4000
set count_period 222
set uncertainty 20
set input_delay 800
set output_delay 1000
set output_load 2
set divided_period 3750
set sign_delay 1000
set divided_output_delay 2000

# clocks
create_clock -name clk -period $reference_period [get_ports clk]
create_clock -name fcnt -period $count_period [get_ports fcnt]

# fdiv averages the reference's 4000 ps, and its shortest cycle is 45 sixths of a 2 GHz ILFD period
# (M = 8 with the modulator's correction of -3), 3750 ps.
create_clock -name fdiv -period $divided_period [get_ports fdiv]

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
# domains are not timed against each other. The fdiv domain takes its settings, the window gate and
# the lock state through synchronisers, with a request held until it is acknowledged, and hands back
# the window sums and the trims as data held still behind a synchronised toggle. The group is named so
# that reading this file again replaces it.
set_clock_groups -name reference_and_count -asynchronous -group [get_clocks clk] -group $count_clocks \
  -group [get_clocks fdiv]

# ports
set data_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set divided_outputs [get_ports {value[*] phase_step[*] trims[*]}]
set reference_outputs [get_ports {prdata[*] pready pslverr en cal pfd_en band[*] icp[*] force_lo force_mid \
  force_hi locked lock_lost}]
set_input_delay $input_delay -clock clk $data_inputs
set_output_delay $output_delay -clock clk $reference_outputs

# The sign flop beside the detector is clocked by fdiv, and the divider takes value and phase_step at
# its next output edge, which they reach half a reference period early.
set_input_delay $sign_delay -clock fdiv [get_ports sign]
set_output_delay $divided_output_delay -clock fdiv $divided_outputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $data_inputs [get_ports {rst_n sign}]]
set_load $output_load [all_outputs]

# the reset's release is synchronised inside
set_false_path -from [get_ports rst_n]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
