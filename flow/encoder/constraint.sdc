# ============================================================================
# constraint.sdc: encoder clock, ports and derates at 200 MHz
# ============================================================================
current_design encoder

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set comparators [get_ports {fine[*] coarse[*]}]
set reset       [get_ports rst_n]
set outputs     [get_ports {d[*]}]

# Comparator outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2     -pin Y $comparators
# Host reset register
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2     -pin X $reset
# Clock driver
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4  -pin X [get_ports clk]

# About 300 um of wire and one register pin in the host's capture logic
set_load 0.015 $outputs

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Port delays
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# Every register takes clk through its own inverter, which at_mean_arrival
# can't refer to, so the mean arrival is added as a number. With both flow
# corners loaded it is the slow one's.
set scene   [expr {[llength [sta::scenes]] > 1 ? "slow" : ""}]
set arrival [mean_clock_arrival clk $scene]

# The SR latches change after the rising edge. The latch_decision bench gives
# 0.29 ns from clk_latch to q at ss_cold with 15 fF on q; 0.3 ns more covers the
# clock driver ahead of clk_latch and the slower Liberty corner. A large input
# at ff_hot gives the earliest change.
set_input_delay -clock clk -max [expr {$arrival + 0.60}] $comparators
set_input_delay -clock clk -min [expr {$arrival + 0.10}] $comparators

# rst_n comes from a rising-edge register of the host
set_input_delay -clock clk -max [expr {$arrival + 1.00}] $reset
set_input_delay -clock clk -min [expr {$arrival + 0.10}] $reset

# The host samples d on the rising edge, mid-way through the output's cycle.
# Of the 2.5 ns after the falling edge, 1.0 ns is kept for the host's wire and
# setup, and 0.1 ns of host hold is allowed.
set_output_delay -clock clk -max [expr {1.00 - $arrival}] $outputs
set_output_delay -clock clk -min [expr {-0.10 - $arrival}] $outputs
