current_design gs_sar

set period 31.25
create_clock -name clk_ref -period $period [get_ports clk_ref]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Plain port budgets against clk_ref at the port, not against the clock's arrival at the
# registers: a third of the period outside the block, and no hold margin asked of the outside.
set inputs [get_ports {rst_n start}]
set_input_delay -max 10.0 -clock clk_ref $inputs
set_input_delay -min 0.0 -clock clk_ref $inputs
set_output_delay -max 10.0 -clock clk_ref [all_outputs]
set_output_delay -min 0.0 -clock clk_ref [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# osc comes from the oscillator, unrelated to clk_ref, and goes only to the first flop of the
# two-flop synchroniser. Its wire is still bounded to one period; a hold check means nothing here.
set_max_delay $period -ignore_clock_latency -from [get_ports osc]
set_false_path -hold -from [get_ports osc]
