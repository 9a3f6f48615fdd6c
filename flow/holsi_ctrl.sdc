# holsi_ctrl: 50 MHz, a 5 % derate on every cell and net
current_design holsi_ctrl

create_clock -name clk -period 20.0 [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# SCK, SDI, SLOAD, TRIG and RST_N are asynchronous and each meets a synchroniser first
set_input_delay 4.0 -clock clk [get_ports {SCK SDI SLOAD TRIG RST_N}]
set_output_delay 4.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
