# Sensor logic constraints

# Define the clocks
# The oscillator runs near 26 MHz at the fast corner with the trim code at 0,
# so it is constrained at 30 MHz. The periods are written out as numbers,
# since the platform hands the first one it finds here to synthesis.
create_clock -name osc_clk -period 33.33 [get_ports osc_clk]
create_clock -name sys_clk -period 81.38 [get_ports sys_clk]
create_clock -name tck -period 81.38 [get_ports tck]
set osc_period 33.33
set sys_period 81.38
set tck_period 81.38

# Separate the asynchronous clocks
# OpenSTA drops every path between asynchronous groups, set_max_delay
# included, unless -allow_paths keeps them timed. Each crossing below is
# bounded instead, and its hold check is cut.
set_clock_groups -asynchronous -allow_paths \
  -group [get_clocks osc_clk] \
  -group [get_clocks sys_clk] \
  -group [get_clocks tck]

# Bound the Gray buses to one oscillator period
# OpenSTA's -ignore_clock_latency stands for -datapath_only, which it lacks.
# The top Gray bit is the binary counter's top bit, since synthesis merges the
# two registers, so the buses are named by their launching clock.
set gray_first_stages [get_pins {
  counter.rise_meta*/D counter.fall_meta*/D
  test_logic.rise_meta*/D test_logic.fall_meta*/D
}]
set_max_delay -ignore_clock_latency $osc_period \
  -from [get_clocks osc_clk] -to $gray_first_stages
set_false_path -hold -from [get_clocks osc_clk] -to $gray_first_stages

# Bound the trim handshake to one system-clock period
# The held code and the request cross into the system clock, and the
# acknowledge and the trim read-back cross into the tester clock. In trim???$
# the three characters stand for a bit's index in brackets, which the Verilog
# and database readers escape differently.
set handshake_into_system [get_pins {
  test_logic.request_meta*/D test_logic.trim???$*/D
}]
set handshake_into_tester [get_pins {
  test_logic.acknowledge_meta*/D test_logic.trim_meta*/D
}]
set_max_delay -ignore_clock_latency $sys_period \
  -from [get_clocks tck] -to $handshake_into_system
set_max_delay -ignore_clock_latency $sys_period \
  -from [get_clocks sys_clk] -to $handshake_into_tester
set_false_path -hold -from [get_clocks tck] -to $handshake_into_system
set_false_path -hold -from [get_clocks sys_clk] -to $handshake_into_tester

# Bound the asynchronous inputs
# Each domain releases the reset through its own two-stage synchroniser.
# test_mode enters the tester clock and the system clock through one each,
# and dither_en enters the system clock through one. The input delays only
# name a reference clock, since the bounds replace their checks. The tester
# and system clocks have the same period, so test_mode's bound holds for both.
set reset_input [get_ports rst_n]
set test_input [get_ports test_mode]
set dither_input [get_ports dither_en]
set_input_delay -clock sys_clk 0.0 $reset_input
set_input_delay -clock tck 0.0 $test_input
set_input_delay -clock sys_clk 0.0 $dither_input
set_max_delay -ignore_clock_latency $osc_period -from $reset_input
set_max_delay -ignore_clock_latency $tck_period -from $test_input
set_max_delay -ignore_clock_latency $sys_period -from $dither_input
set_false_path -hold -from [list $reset_input $test_input $dither_input]

# Drive the inputs and load the outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the system-clock ports
# dith drives the oscillator's dither leg, and dither[*] carries the number of
# the window on count[*].
set system_inputs [get_ports {stored_code[*]}]
set system_outputs [get_ports {count[*] valid dither[*] dith trim[*]}]
set_input_delay -clock sys_clk -max [expr {0.2 * $sys_period}] $system_inputs
set_input_delay -clock sys_clk -min 0.0 $system_inputs
set_output_delay -clock sys_clk -max [expr {0.2 * $sys_period}] $system_outputs
set_output_delay -clock sys_clk -min 0.0 $system_outputs

# Budget the tester ports
set_input_delay -clock tck -max [expr {0.2 * $tck_period}] [get_ports tdi]
set_input_delay -clock tck -min 0.0 [get_ports tdi]
set_output_delay -clock tck -max [expr {0.2 * $tck_period}] [get_ports tdo]
set_output_delay -clock tck -min 0.0 [get_ports tdo]

# Derate early and late paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05
