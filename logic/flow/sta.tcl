set results $::env(FLOW_RESULTS)
set lib $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set report [open $::env(STA_REPORT) w]
set corners {slow typical fast}

define_corners {*}$corners
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner typical $lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

proc ns {seconds} {
    return [format %.6f [expr {$seconds * 1e9}]]
}

proc arrival {port corner delay} {
    set paths [find_timing_paths -to $port -path_delay $delay -scenes $corner]
    if {[llength $paths] != 1} {
        error "[get_full_name $port]: [llength $paths] $delay paths at $corner"
    }
    return [ns [[lindex $paths 0] data_arrival_time]]
}

set enables {}
foreach port [get_ports tap_en*] {
    lappend enables [get_full_name $port]
}
set enables [lsort -dictionary $enables]
if {[llength $enables] != 64} {
    error "[llength $enables] tap enables"
}

# slack and electrical rules
foreach corner $corners {
    puts $report "slack setup $corner [format %.6f [sta::worst_slack -max -corner $corner]]"
    puts $report "slack hold $corner [format %.6f [sta::worst_slack -min -corner $corner]]"
}

# This OpenSTA crashes in the violation counts unless report_check_types has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts $report "electrical max_slew [sta::max_slew_violation_count]"
puts $report "electrical max_capacitance [sta::max_capacitance_violation_count]"
puts $report "electrical max_fanout [sta::max_fanout_violation_count]"

# enable arrivals with the derate
foreach corner {slow fast} {
    foreach name $enables {
        set port [get_ports $name]
        foreach edge {rise fall} {
            puts $report "arrival $corner late $edge $name [arrival $port $corner max_$edge]"
            puts $report "arrival $corner early $edge $name [arrival $port $corner min_$edge]"
        }
    }
}

# enable arrivals without the derate, for the whole-circuit benches
unset_timing_derate
foreach corner $corners {
    foreach name $enables {
        set port [get_ports $name]
        foreach edge {rise fall} {
            puts $report "arrival $corner nominal $edge $name [arrival $port $corner max_$edge]"
        }
    }
}

# vddd power at typical, an estimate
# Activities are set by hand. With pd held high the clock gate's enable stays low, so OpenSTA
# leaves the gated tree and its registers still, and only the synchroniser and the tree ahead of
# the gate switch. Running, each ring stage is high for one clock in 30 and each tap enable for
# two (taps 0 and 15 for one), the counter and the synchroniser are steady, and OpenSTA carries
# these through the gates as if they were independent.
set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports [get_ports pd] -activity 0 -duty 1
puts $report "power powerdown typical [lindex [sta::design_power typical] 3]"

set_power_activity -input_ports [get_ports pd] -activity 0 -duty 0
foreach register [all_registers] {
    set name [get_full_name $register]
    set output [get_pins -of_objects $register -filter "direction == output"]
    if {[regexp {^ring\[\d+\]} $name]} {
        set_power_activity -pins $output -activity [expr {2.0 / 30}] -duty [expr {1.0 / 30}]
    } elseif {[regexp {^tap_en\[(\d+)\]} $name -> index]} {
        set visits [expr {$index % 16 == 0 || $index % 16 == 15 ? 1 : 2}]
        set_power_activity -pins $output -activity [expr {2.0 * $visits / 30}] -duty [expr {$visits / 30.0}]
    } elseif {[regexp {^hold_count\[} $name]} {
        set_power_activity -pins $output -activity 0 -duty 1
    } elseif {[regexp {^release_sync\[} $name]} {
        set_power_activity -pins $output -activity 0 -duty 1
    } else {
        error "no activity for register $name"
    }
}
puts $report "power active typical [lindex [sta::design_power typical] 3]"

close $report
