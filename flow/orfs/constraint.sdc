# Controller at 125 MHz
current_design jured_ctrl

set period 8.0
create_clock -name clk -period $period [get_ports clk]

# ports against clk
set_input_delay -clock clk -max 2.0 [get_ports {q rst_n}]
set_input_delay -clock clk -min 0.2 [get_ports {q rst_n}]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# recal comes from another clock domain into a two-stage synchroniser, so it keeps only a one-period
# bound on its way to the first stage and has no hold check
set_max_delay $period -ignore_clock_latency -from [get_ports recal]
set_false_path -hold -from [get_ports recal]

# 5% on-chip variation on every cell and net delay, clock and data
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
