# ------------------------------------------------------------------------------
# slack.tcl  routed sar_ctrl timed at the slow and fast corners
# ------------------------------------------------------------------------------

set lib_dir $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

read_db $::env(RESULTS_DIR)/6_final.odb

define_corners slow fast
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib

read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# ---- checks ------------------------------------------------------------------
# An unconstrained endpoint would leave a path out of the slack.
set unconstrained [find_timing_paths -unconstrained -path_delay max -group_path_count 1000]
foreach path $unconstrained {
    if {[get_property $path slack] eq "INF"} {
        error "unconstrained endpoint [get_full_name [get_property $path endpoint]]"
    }
}

proc worst_slack {corner delay} {
    set paths [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack -group_path_count 1]
    if {[llength $paths] == 0} {
        error "no $delay path at the $corner corner"
    }
    # The slack is read before report_checks: the report's own path search frees
    # the path ends found here, and reading one afterwards crashes OpenSTA.
    set slack [get_property [lindex $paths 0] slack]
    report_checks -corner $corner -path_delay $delay -format full_clock_expanded
    return $slack
}

set setup [worst_slack slow max]
set hold  [worst_slack fast min]

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
