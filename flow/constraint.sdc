# Sentank logic constraints

current_design sentank_cal

# 20 MHz calibration clock
create_clock -name clk -period 50 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The comparator's latch changes after the falling edge, within its 10 ns
# decision time and 2 ns for the wire.
set_input_delay -clock clk -clock_fall -max 12 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# The tail DAC needs its code 15 ns before the falling edge at which the
# comparator decides, so the outputs must settle 10 ns after the rising edge.
set_output_delay -clock clk -max 40 [get_ports {code[*] done low high}]
set_output_delay -clock clk -min 0 [get_ports {code[*] done low high}]

# EN clears the synchronizer asynchronously and its release is resynchronized,
# so its paths keep only a bound on wire and buffer delay.
set_max_delay -ignore_clock_latency 10 -from [get_ports en]
set_false_path -hold -from [get_ports en]
