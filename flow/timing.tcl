# worst slack of the routed design at one library corner, with the routed parasitics
foreach lib $::env(TIMING_LIBS) {
    read_liberty $lib
}
read_db $::env(FLOW_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(TUMICLK_SDC)
source $::env(FLOW_HOME)/platforms/asap7/setRC.tcl
read_spef $::env(FLOW_RESULTS)/6_final.spef

# recovery and removal count as setup and hold
sta::set_recovery_removal_checks_enabled 1

puts "time_unit_s [sta::unit_scale time]"
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -format end -group_path_count 5
report_checks -path_delay min -format end -group_path_count 5

# Every path between two clocks must be under a max-delay exception of its own, where the SDC gives
# the scheme that makes it safe. Any other is counted.
set crossings 0
foreach launch [all_clocks] {
    foreach capture [all_clocks] {
        if {$launch == $capture} {
            continue
        }
        foreach end [find_timing_paths -from $launch -to $capture -path_delay max \
                         -group_path_count 1000 -endpoint_path_count 1] {
            if {![$end is_path_delay]} {
                incr crossings
                puts "crossing without a scheme: [get_full_name $launch] to [get_full_name $capture] at [get_full_name [[$end pin] instance]]"
            }
        }
    }
}
puts "bare_crossings $crossings"
