# ============================================================================
# seq.sdc   sequencer clock, ports and derates
# ============================================================================
set period 100.0

# clock
create_clock -name clk -period $period [get_ports clk]

# ports
set inputs  [get_ports {rst_n en}]
set outputs [get_ports {bias_en run ready}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay  -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0 $outputs

# en and rst_n are asynchronous to clk, and their release is synchronised
# inside, so they keep a setup and recovery budget but no hold or removal check.
set_false_path -hold -from $inputs

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
