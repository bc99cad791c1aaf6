set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

read_db $::env(FINAL)/6_final.odb
read_liberty $platform/[dict get $libraries $::env(CORNER)]
read_sdc $::env(SDC)
read_spef $::env(FINAL)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts [format "setup_slack_%s_ns = %.4f" $::env(CORNER) [worst_slack -max]]
puts [format "hold_slack_%s_ns = %.4f" $::env(CORNER) [worst_slack -min]]
