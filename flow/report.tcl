set results $::env(RESULTS_DIR)
set corners {slow fast}

define_corners {*}$corners
foreach corner $corners {
    set key "[string toupper $corner]_LIB_FILES"
    foreach lib $::env($key) {
        read_liberty -corner $corner $lib
    }
}
read_db $results/6_final.odb

# timed against the committed SDC rather than the flow's copy of it
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

foreach corner $corners {
    set setup [worst_slack -max -scene $corner]
    set hold [worst_slack -min -scene $corner]
    puts [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}

# paths and checks for the log
foreach corner $corners {
    report_checks -path_delay max -scenes $corner -format slack_only
    report_checks -path_delay min -scenes $corner -format slack_only
    report_checks -path_delay max -scenes $corner -digits 3
    report_checks -path_delay min -scenes $corner -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
report_design_area
