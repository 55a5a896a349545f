# LOAD
# Exactly one Liberty corner is loaded, as in sign-off, so that no corner's clock latency leaks
# into another's paths.
foreach lib $::env(TIMING_LIB) {
    read_liberty $lib
}
read_db $::env(TIMING_RESULTS)/6_final.odb
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# REPORT
set report [open $::env(TIMING_REPORT) w]
puts $report "corner $::env(TIMING_CORNER)"
puts $report "liberty $::env(TIMING_LIB)"
close $report
report_checks -path_delay max -format full_clock_expanded -digits 3 >> $::env(TIMING_REPORT)
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $::env(TIMING_REPORT)
