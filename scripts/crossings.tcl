# usage: tclsh scripts/crossings.tcl ?jobs?
source [file join [file dirname [info script]] kit.tcl]

set jobs [lindex [concat $argv 2] 0]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "make crossings: JOBS must be a positive whole number, not '$jobs'"
    exit 2
}

# crossings that the specification's ranges allow outside the sign-off corners: name, MOS corner,
# temperature, supply, resistors and capacitors
set crossings {
    slow_hot_low     {ss 125 1.08 wcs bcs}
    fast_hot_low     {ff 125 1.08 bcs wcs}
    fast_mos_slow_rc {ff -40 1.32 wcs bcs}
    slow_mos_fast_rc {ss -40 1.08 bcs wcs}
}

# each block's shortest bench and the figures that it is held to
set benches {
    comparator_decision {decision_ns {max 2}}
    comparator {offset_mv {} kickback_mv {max 1}}
    divider {current_ua {max 1}}
    divider_ac {ratio_error_pct {max 0.25}}
    clock_driver {dead_time_ns {min 0.15} edge_to_plate_ns {} strobe_ns {}}
    pump_array {capacity_ua {min 165}}
}
set project $kit::project

puts "make crossings: [llength [dict keys $benches]] benches at [llength [dict keys $crossings]] crossings, $jobs at a time, in build/crossings"
flush stdout
set runs {}
foreach crossing [dict keys $crossings] {
    lassign [dict get $crossings $crossing] process temp vdd passive capacitor
    set header [kit::header $process $temp $vdd "" $passive $capacitor]
    foreach bench [dict keys $benches] {
        set folder [file join $project build crossings $crossing $bench]
        file delete -force $folder
        file mkdir $folder
        kit::spiceinit $folder $project
        kit::deck [file join $project tb $bench.sp] $header $vdd [file join $folder run.sp]
        dict set runs $folder [list $crossing $bench]
    }
}
set logs [kit::batch [dict keys $runs] $jobs]

set results [dict create]
dict for {folder run} $runs {
    lassign $run crossing bench
    foreach {figure limit} [dict get $benches $bench] {
        if {[regexp -line "^$figure = (\\S+)" [dict get $logs $folder] -> value] && [string is double -strict $value]} {
            dict set results $crossing $bench $figure $value
        } else {
            dict set results $crossing $bench $figure "failed (see $folder/run.log)"
        }
    }
}

set misses 0
foreach crossing [dict keys $crossings] {
    lassign [dict get $crossings $crossing] process temp vdd passive capacitor
    puts "$crossing ($process, $temp C, $vdd V, res $passive, cap $capacitor)"
    foreach bench [dict keys $benches] {
        foreach {figure limit} [dict get $benches $bench] {
            set value [dict get $results $crossing $bench $figure]
            set verdict ""
            if {![string is double -strict $value]} {
                incr misses
            } elseif {[dict exists $limit max] && $value > [dict get $limit max]} {
                set verdict "  above [dict get $limit max]"
                incr misses
            } elseif {[dict exists $limit min] && $value < [dict get $limit min]} {
                set verdict "  below [dict get $limit min]"
                incr misses
            }
            puts [format "  %-20s %-18s %s%s" $bench $figure $value $verdict]
        }
    }
}
puts "$misses figures missed or failed"
exit [expr {$misses > 0}]
