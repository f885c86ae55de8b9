current_design sequencer

create_clock -name CLK -period 10.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# array logic and level shifters
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets from the registers' mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set array_inputs [get_ports {READ STEP SHUTTER TRIM_WR TRIM_IN[*]}]
set_input_delay {*}$outside -max 3.0 $array_inputs
set_input_delay {*}$outside -min 0.1 $array_inputs
set_output_delay {*}$outside -max 3.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# COMP_LV and both resets are asynchronous, and each enters a two-flop
# synchroniser. Their paths are bounded to half a period, so that the first
# stage keeps most of a clock to resolve, and have no hold check.
set asynchronous_inputs [get_ports {COMP_LV RST_N DIV_RST_N}]
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
