# Chopper clock logic constraints

set period 10000.0
set inputs [list [get_ports rst_n] [get_ports chop_en] [get_ports phase] [get_ports servo_hold]]
set input_side_lines [list [get_ports p1_in] [get_ports p1b_in] [get_ports p2_in] [get_ports p2b_in]]
set output_side_lines [list [get_ports p1_out] [get_ports p1b_out] [get_ports p2_out] [get_ports p2b_out]]
set gate_lines [concat $input_side_lines $output_side_lines]
set flag_lines [list [get_ports rst_vg] [get_ports rst_vg_b] [get_ports hold] [get_ports hold_b]]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
# Each line is loaded with the whole gate capacitance of its choppers as if every device
# were inverted at once (0.57 pF for CH_in and CH_hp, 0.44 pF for CH_out and CH_fb), which
# is more than the line takes at any point of its swing. The core's bus adds up to 76 fF
# (extracted) and the route to the core 60 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [list [get_ports clk]] $inputs]
set_load 0.71 $input_side_lines
set_load 0.57 $output_side_lines
set_load 0.1 $flag_lines

# Time the inputs
# The controller's pins change at most a fifth of a period after the clock. They are
# asynchronous to the registers' own clock tree, so no hold check applies to them.
set_input_delay -max [expr { 0.2 * $period }] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_false_path -hold -from $inputs

# Time the outputs
# The phase, reset and hold lines feed switches, not registers, so each only has to settle
# within the period. Their skew and dead time are checked on transistors.
set_output_delay 0 -clock clk [concat $gate_lines $flag_lines]
