# ==============================================================================
# gopiq_cal.sdc  Constraints of the calibration logic at 8 MHz
# ==============================================================================
current_design gopiq_cal

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set period 125.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Port loads and drivers
# ------------------------------------------------------------------------------
set inputs    [all_inputs]
set decisions [get_ports {si sq ssum sdiff}]
set static    [get_ports {start period[*] rst_n}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.05 [all_outputs]

# ------------------------------------------------------------------------------
# Input budgets
# ------------------------------------------------------------------------------
# The comparators latch on the rising edge of the same clk, so a decision
# changes only after their clock buffer, StrongARM and SR latch have acted.
# The 20 ns budget leaves room for a slow resolution at the slow corner.
set_input_delay -clock clk -max 20.0 $decisions
set_input_delay -clock clk -min 0.3  $decisions

# start, period and the release of rst_n are static while the logic counts.
# They get half a period, so that a driver on either clock edge meets it.
set_input_delay -clock clk -max [expr {$period / 2}] $static
set_input_delay -clock clk -min 0.0                  $static

# ------------------------------------------------------------------------------
# Output budgets
# ------------------------------------------------------------------------------
# Codes and controls drive switch gates in the trims and T-switches, which
# get a fifth of the period before the next edge.
set_output_delay -clock clk -max [expr {$period / 5}] [all_outputs]
set_output_delay -clock clk -min 0.0                  [all_outputs]
