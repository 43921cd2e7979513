# ==============================================================================
# constraint.sdc    timing constraints of the DWA logic
# ==============================================================================
# clk is phase P1 of the clock generator at 1.28 MHz. Every register takes its
# falling edge, so a register-to-register path has the whole period. Budgets
# at the ports count from the edges of clk at its pin.
set period 781.25

create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# The comparators' SR latches give THERM at most 30 ns after the rising edge of
# clk, and never before it.
set_input_delay -clock clk -max 30 [get_ports {therm[*]}]
set_input_delay -clock clk -min 0 [get_ports {therm[*]}]

# RST_N and DWA_EN are asynchronous to clk and reach only the two-register
# synchronisers (D and reset pins), so no path from them is timed.
set_false_path -from [get_ports {rst_n dwa_en}]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# SEL must be valid 5 ns after the falling edge of clk: it reaches the DAC gates
# 5 ns before the delayed phase 2 rises, at least 11 ns after P1 falls, less the
# buffer delay. DOUT has 100 ns. Both are registered on that falling edge and
# must not change before it.
set_output_delay -clock clk -clock_fall -max [expr {$period - 5.0}] [get_ports {sel[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {sel[*]}]
set_output_delay -clock clk -clock_fall -max [expr {$period - 100.0}] [get_ports {dout[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {dout[*]}]
