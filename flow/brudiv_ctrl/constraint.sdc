create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]

# largest trim switch gate (16 units) with its wire
set_load 0.2 [all_outputs]

# serial port from the outside master, which is clocked by clk
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 [get_ports {csb sdi}]
set_input_delay {*}$outside -min 0.2 [get_ports {csb sdi}]

# rst_n is asynchronous, so its delay to every register is bounded to half a cycle and its hold check is dropped
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# en, inj_en and trim set the bias and the trim bank, which sample nothing, and change only
# when csb ends a frame, so they are left untimed
set_false_path -to [all_outputs]
