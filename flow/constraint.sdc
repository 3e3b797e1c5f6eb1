# Controller timing: clk_pump at 100 kHz. The inputs other than clk are asynchronous to it
# (comparators through level shifters, en, the bridge clock) and enter through synchronisers or
# combinational handshake gates; they are given half a period of input delay so that every path
# is bounded. Outputs drive level shifters: half a period of output delay.
current_design ctrl_top
set clk_period 10000.0
create_clock -name clk_pump -period $clk_period [get_ports clk]
set_input_delay  [expr $clk_period * 0.25] -clock clk_pump [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr $clk_period * 0.25] -clock clk_pump [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]
