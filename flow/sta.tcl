# ----------------------------------------------------------------------------
# sta.tcl : moiret_trim slack at the slow and fast corners
# ----------------------------------------------------------------------------

set results $::env(MOIRET_RESULTS)
set reports $::env(MOIRET_REPORTS)

# design
define_corners slow fast
read_liberty -corner slow $::env(MOIRET_SLOW_LIB)
read_liberty -corner fast $::env(MOIRET_FAST_LIB)
read_db $results/6_final.odb
read_sdc $::env(MOIRET_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late  1.05
set sta_recovery_removal_checks_enabled 1

# constraints
check_setup -verbose > $reports/check_setup.rpt
set report [open $reports/check_setup.rpt]
puts "check_setup_lines = [llength [split [string trim [read $report]] \n]]"
close $report

# slack
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [format %.4f [worst_slack -max -corner $corner]]"
    puts "hold_slack_${corner}_ns = [format %.4f [worst_slack -min -corner $corner]]"
    report_checks -path_delay max -corner $corner -group_path_count 5 -format full_clock_expanded \
        > $reports/setup_$corner.rpt
    report_checks -path_delay min -corner $corner -group_path_count 5 -format full_clock_expanded \
        > $reports/hold_$corner.rpt
}
