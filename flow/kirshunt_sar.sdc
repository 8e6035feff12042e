current_design kirshunt_sar

# CLOCK
set clk_period 12.5
create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# HALF-CYCLE SHARES
# The half cycle after each falling edge is shared by the logic, the DAC switches and the
# comparator, so the logic is held to 2.5 ns of it by output delays and the analog side gets the
# rest. Delays count from the edge at the clk pin, which the comparator's clock gate also sees, so
# the logic's own tree latency is spent from its share.
set logic_share 2.5
set analog_share [expr {$clk_period / 2 - $logic_share}]

# INPUTS
# comp settles after the rising edge that fires the comparator and is taken on the falling edge.
# rst_n must be released from a register on the rising edge outside the macro, so it is timed like comp.
set inputs [get_ports {comp rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max $analog_share $inputs
set_input_delay -clock clk -min 0 $inputs

# OUTPUTS
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max $analog_share [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
