# Routed timing of rietra_ctrl at the slow corner with maximum RC and the fast corner with minimum RC
# rietra.flow runs it through the flow's 'make run', so the flow's variables are set.

set report $::env(REPORTS_DIR)/timing_routed.rpt
set spef $::env(RESULTS_DIR)/timing_routed

read_db $::env(RESULTS_DIR)/6_final.odb
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty -corner $corner $lib }
}

# parasitics
# The flow's RCX rules have one corner, so R and C go 11% up at slow and 11% down at fast. adjust_rc scales
# the extracted values, not its last result.
set rc_factor {slow 1.11 fast 0.89}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
foreach corner $::env(CORNERS) {
    set factor [dict get $rc_factor $corner]
    adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
    write_spef $spef.$corner.spef
}
proc read_parasitics {spef} {
    foreach corner $::env(CORNERS) { read_spef -corner $corner $spef.$corner.spef }
}

# constraints
# The port budgets need the routed tree's latencies, and a load set after the parasitics is timed right only
# once they are read again.
read_parasitics $spef
set ::clock_tree_built 1
source $::env(RIETRA_SDC)
read_parasitics $spef

# report
# A section for each corner and check holds the worst path of every path group, and then the worst path from
# the shift register to the latch.
proc section {report title} {
    set file [open $report a]
    puts $file "== $title"
    close $file
}
close [open $report w]
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        section $report "$corner $delay"
        report_checks -scenes $corner -path_delay $delay -group_path_count 1 -format full -digits 4 >> $report
        section $report "$corner $delay shift_to_latch"
        report_checks -scenes $corner -path_delay $delay -from [all_registers -clock sclk -clock_pins] \
            -to [all_registers -clock le -data_pins] -format full -digits 4 >> $report
    }
}
section $report "check_setup"
check_setup -verbose >> $report
section $report "end"
