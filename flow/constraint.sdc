# ---------------------------------------------------------------------------
# constraint.sdc   clock, ports and derates of sar_trim
# ---------------------------------------------------------------------------

current_design sar_trim

# Clock
set clk_period 244140.625
create_clock -name clk -period $clk_period [get_ports clk]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets
set inputs [all_inputs -no_clocks]
set_input_delay  -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay  -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The comparator output is asynchronous and enters through a two-stage
# synchroniser, so its hold check at the first stage is dropped.
set_false_path -hold -from [get_ports out]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
