# 200 MHz from the bench; the host is registered on the same clock
current_design rk_ctrl

set period 5.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# HOST AND MACRO
# Host outputs leave its registers about 1 ns after the edge. DO comes from the
# macro's latch, settled well before the window ends, so the same budget holds.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  -max 1.0 -clock clk $inputs
set_input_delay  -min 0.2 -clock clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_transition 0.2 [get_ports clk]

# Outputs drive kit buffers into the macro and the host's registers
set_output_delay -max 1.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]   ;# kit buffer input and wire, 20 fF

# DERATE, 5% on cell and wire delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05
