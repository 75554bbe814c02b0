# ==============================================================================
# derated_timing.tcl  Routed timing of one corner with 5% derates
# ==============================================================================
foreach name {RESULTS_DIR TIMING_LIB_FILES TIMING_SDC TIMING_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "derated_timing: $name is not set"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Routed design at this corner
# ------------------------------------------------------------------------------
foreach library $::env(TIMING_LIB_FILES) {
    read_liberty $library
}
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(TIMING_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
set report $::env(TIMING_REPORT)
file delete -force $report

report_parasitic_annotation                              > $report
report_checks -path_delay max -format full_clock_expanded \
    -fields {slew cap} -digits 3                        >> $report
report_checks -path_delay min -format full_clock_expanded \
    -fields {slew cap} -digits 3                        >> $report
report_worst_slack -max -digits 3                       >> $report
report_worst_slack -min -digits 3                       >> $report
exit 0
