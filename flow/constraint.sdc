# CLOCK
set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVE AND LOAD
# Every output drives a level shifter or a kit buffer through a few tens of microns of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers once the tree is built, and from
# the clock port before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# COMPARATOR DECISIONS
# A decision is valid 12 ns after the falling edge at the latest, and the comparator resets
# 2 ns after the rising edge that captures it.
set comparators [get_ports {above1 above2}]
set_input_delay {*}$outside -max [expr {$clk_period / 2 + 12.0}] $comparators
set_input_delay {*}$outside -min 2.0 -add_delay $comparators

# RESET
# RSTN is released in the low half of a clock, 2 to 10 ns after the falling edge.
set_input_delay {*}$outside -clock_fall -max 10.0 [get_ports rst_n]
set_input_delay {*}$outside -clock_fall -min 2.0 -add_delay [get_ports rst_n]

# OUTPUTS
# Selects, holds and phases must settle within 2 ns of the clock edge at the registers that
# launches them, ahead of the strobe. Both edges are given, so each output is judged against the next edge of either
# sense, which is always half a period after its launch.
set outputs [all_outputs]
set_output_delay {*}$outside -max [expr {$clk_period / 2 - 2.0}] $outputs
set_output_delay {*}$outside -clock_fall -max [expr {$clk_period / 2 - 2.0}] -add_delay $outputs
set_output_delay {*}$outside -min 0.0 -add_delay $outputs
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay $outputs
