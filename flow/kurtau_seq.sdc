# ==============================================================================
# kurtau_seq.sdc : constraints of the sequencer, 32 MHz clock
# ==============================================================================

source /opt/signoff/sdc.tcl

set clk_period 31.25

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# On-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.010 $outputs

# The inputs come from tester pins and from the analog module's comparator,
# none of them timed to clk. START and the comparator enter two-flop
# synchronisers, and the reset is released through one. The delays only bound
# the wiring inside the block, so a third of the period is left outside on
# inputs and outputs alike. Once the tree is built, the budgets count from the
# clock's mean arrival at the registers.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {$clk_period / 3}] $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period / 3}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
