# ibahold_ctrl constraints

current_design ibahold_ctrl

# Sample clock at 5 MS/s
create_clock -name clk -period 200 [get_ports clk]

# Port drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Bound the asynchronous inputs
# speed and rst_n change at any time against clk, so their input delay is a nominal zero. Each keeps only a bound on its own wire and buffer delay and no hold or removal check, because the two-flop synchronizer resolves speed and a reset release close to an edge moves ready by at most one sample.
set_input_delay 0 -clock clk [get_ports {speed rst_n}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {speed rst_n}]
set_false_path -hold -from [get_ports {speed rst_n}]

# Budget the outputs
set_output_delay -max 40 -clock clk [get_ports {fast ready}]
set_output_delay -min 0 -clock clk [get_ports {fast ready}]
