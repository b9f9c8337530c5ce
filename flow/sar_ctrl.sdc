# ============================================================================
# sar_ctrl.sdc  Conversion control at 16 MHz
# ============================================================================

current_design sar_ctrl

# ---------------------------------------------------------------- clock
set period_ns 62.5
create_clock -name clk -period $period_ns [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ---------------------------------------------------------------- derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ---------------------------------------------------------------- inputs
# DOUT comes from the comparator's latch, which decides on the strobe in
# the low half of a compare clock. It is given the falling edge plus
# 12.5 ns, so it arrives at 70 % of the period.
set inputs [list [get_ports dout] [get_ports en] [get_ports rst_n]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max [expr {0.7 * $period_ns}] [get_ports dout]
set_input_delay -clock clk -max [expr {0.2 * $period_ns}] [list [get_ports en] [get_ports rst_n]]
set_input_delay -clock clk -min 0.0 $inputs

# ---------------------------------------------------------------- outputs
# Every output drives the input buffer of an analog cell or the word bus.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period_ns}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
