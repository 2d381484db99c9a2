current_design gs_trim_hold

set period 31.25
create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Plain port budgets against clk at the port, not against the clock's arrival at the registers:
# a third of the period outside the block, and no hold margin asked of the outside.
set_input_delay -max 10.0 -clock clk [all_inputs -no_clocks]
set_input_delay -min 0.0 -clock clk [all_inputs -no_clocks]
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
