# Timing constraints of rietra_ctrl: the 3-wire serial port and the parallel code of the radio's controller

source /opt/signoff/sdc.tcl

# clocks
# SCLK runs at up to 50 MHz. LE is a strobe that rises while SCLK is still; we time it as a clock of SCLK's
# period whose rising edge comes half a period after SCLK's.
set sclk_period 20.0
set le_rise [expr {$sclk_period / 2}]
create_clock -name sclk -period $sclk_period [get_ports sclk]
create_clock -name le -period $sclk_period -waveform [list $le_rise $sclk_period] [get_ports le]

# The path from the shift register (SCLK) to the latch (LE) is timed as a single-cycle path, not cut, because the
# protocol keeps SCLK still while LE rises and the datasheet gives 10 ns as the least time from the last SCLK edge
# to LE and from LE to the next SCLK edge.

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# port budgets from the mean clock arrival
set sclk_budget [at_mean_arrival sclk]
set le_budget [at_mean_arrival le]

# SDI: the controller changes it on the falling SCLK edge; we allow it 2 ns late, and as early as 2 ns after the
# rising edge
set_input_delay {*}$sclk_budget -max 12.0 [get_ports sdi]
set_input_delay {*}$sclk_budget -min 2.0 [get_ports sdi]

# P and PS: settled 10 ns before LE rises, held 2 ns after it
set_input_delay {*}$le_budget -max 10.0 [get_ports {ps p[*]}]
set_input_delay {*}$le_budget -min 2.0 [get_ports {ps p[*]}]

# RST_N: released at least 3 ns from every edge of either clock, whose edges come 10 ns apart, so recovery and
# removal are timed in both domains
set_input_delay {*}$sclk_budget -max 7.0 [get_ports rst_n]
set_input_delay {*}$sclk_budget -min 3.0 [get_ports rst_n]
set_input_delay {*}$le_budget -max 7.0 -add_delay [get_ports rst_n]
set_input_delay {*}$le_budget -min 3.0 -add_delay [get_ports rst_n]

# D: settled at the drivers within 5 ns of LE
set_output_delay {*}$le_budget -max [expr {$sclk_period - 5.0}] [get_ports {d[*]}]
set_output_delay {*}$le_budget -min 0.0 [get_ports {d[*]}]
