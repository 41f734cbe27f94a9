current_design cic

create_clock -name clk -period 15.625 [get_ports clk]

# the bitstreams settle within T/4 of the rising edge and may move right after it
set inputs [list [get_ports bi] [get_ports bq] [get_ports rst_n]]
set_input_delay -clock clk -max 3.906 $inputs
set_input_delay -clock clk -min 0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs

set outputs [all_outputs]
set_output_delay -clock clk -max 3.125 $outputs
set_output_delay -clock clk -min 0 $outputs
set_load 0.01 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
