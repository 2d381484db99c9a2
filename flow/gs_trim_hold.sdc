current_design gs_trim_hold

# clk_ref is the 32 MHz reference and clk is gumsleep's CLK at 32.768 kHz
set period 31.25
create_clock -name clk_ref -period $period [get_ports clk_ref]
create_clock -name clk -period 30517.578 [get_ports clk]

# The flag and the stored pair reach the CLK side through two flops and a copy made two CLK
# periods after they settled, and TRIM's select changes with that copy.
set_clock_groups -asynchronous -group clk_ref -group clk

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Plain port budgets against clk_ref at the port, not against the clock's arrival at the
# registers: a third of its period outside the block, and no hold margin asked of the outside.
# TRIM leaves from registers of both clocks, so it gets the same budget against each. The stored
# pair leaves from clk_ref registers alone.
set_input_delay -max 10.0 -clock clk_ref [all_inputs -no_clocks]
set_input_delay -min 0.0 -clock clk_ref [all_inputs -no_clocks]
set_output_delay -max 10.0 -clock clk_ref [all_outputs]
set_output_delay -min 0.0 -clock clk_ref [all_outputs]
set_output_delay -max 10.0 -clock clk -add_delay [get_ports trim*]
set_output_delay -min 0.0 -clock clk -add_delay [get_ports trim*]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
