# CLOCK
set clk_period 10000.0
create_clock -name clk -period $clk_period [get_ports clk]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
# One sg13g2_buf_1 input (2.1 to 2.4 fF) and its wire
set_load 0.005 [all_outputs]

# GAIN PINS
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {gain[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {gain[*]}]

# COMPARATOR DECISION
# dec is a latch output that changes only after strobe rises, so it gets half
# the period for the comparator and latch to settle.
set_input_delay -clock clk -max [expr {0.5 * $clk_period}] [get_ports dec]
set_input_delay -clock clk -min 0.0 [get_ports dec]

# ENABLE
# en is asynchronous to clk and is synchronised in the RTL, so its paths get a
# bound of half a period in place of a clocked budget, and no hold check. The
# zero input delay only gives it a launch edge.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay -ignore_clock_latency [expr {0.5 * $clk_period}] -from [get_ports en]
set_false_path -hold -from [get_ports en]

# OUTPUTS
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
