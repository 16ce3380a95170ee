# Calibration logic constraints

current_design sar_cal

set period 1000.0

# Bench clock, 1 MHz
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Comparator decision
# The latch changes cmp at the falling edge, half a period after the edge
# that launched the trial, and holds it up to the next rising edge.
set_input_delay -clock clk -max [expr {$period / 2 + 5.0}] [get_ports cmp]
set_input_delay -clock clk -min [expr {$period / 2}] [get_ports cmp]

# Enable
# en is asynchronous and is synchronised inside, so its path is bounded
# to one period and has no hold check.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay -ignore_clock_latency $period -from [get_ports en]
set_false_path -hold -from [get_ports en]

# Analog outputs
# code, sense_en and done drive inverter inputs in the analog top. They must
# settle 50 ns after the rising edge, which leaves the DAC the rest of the
# half period before the comparator fires on the falling edge.
set analog_outputs [get_ports {code[*] sense_en done}]
set_output_delay -clock clk -clock_fall -max [expr {$period / 2 - 50.0}] $analog_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $analog_outputs
