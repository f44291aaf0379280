# test_ctrl at the tester's 10 MHz
current_design test_ctrl

# Clock
set clk_period 100.0
create_clock -name test_sck -period $clk_period [get_ports test_sck]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
# Tester edge placement and jitter, far above what the tree adds
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# Derate of cells and nets, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Pads
# Every test pin, TEST_SCK too, comes in through a chip pad whose input
# buffer and route to the IP we estimate at 1 to 4 ns. Data against the clock
# at our ports can then move by the difference, 3 ns either way.
set pad_skew 3.0
# The pad's input buffer drives each of our inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# Tester inputs
# The tester changes TEST_SDI, TEST_CS_N and TEST_RST_N on the falling
# TEST_SCK, half a period before the rising edge that samples them.
set tester_inputs [get_ports {test_sdi test_cs_n test_rst_n}]
set_input_delay -clock test_sck -max [expr {$clk_period / 2 + $pad_skew}] $tester_inputs
set_input_delay -clock test_sck -min [expr {$clk_period / 2 - $pad_skew}] $tester_inputs
# Note that test_cs_n and test_rst_n also reach asynchronous clears. Their
# release is held to recovery and removal by the same delays, which OpenSTA
# checks by default.

# Selects into test_mux
# sel_ptat and sel_ctat each drive one inv_1-sized gate in test_mux (about
# 2.4 fF) over a short wire inside the IP.
set_load 0.005 [all_outputs]
# The mux is static and the tester reads ITEST microseconds after the frame,
# so settling within the same period is a loose bound.
set_output_delay -clock test_sck -max 0.0 [all_outputs]
# A zero minimum keeps a hold check on each select
set_output_delay -clock test_sck -min 0.0 [all_outputs]
