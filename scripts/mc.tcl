# usage: tclsh scripts/mc.tcl ?jobs?
source [file join [file dirname [info script]] kit.tcl]

set jobs [lindex [concat $argv 2] 0]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "make mc: JOBS must be a positive whole number, not '$jobs'"
    exit 2
}

# the seeds of the sign-off mismatch set, at typical
set samples 30
set benches {comparator offset_mv divider ratio_mv}
set project $kit::project
set header_args {tt 25 1.2}

proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

puts "make mc: $samples samples of [join [dict keys $benches] { and }] at typical, $jobs at a time, in build/mc"
flush stdout
set runs {}
set folders {}
foreach {bench figure} $benches {
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set folder [file join $project build mc $bench sample_$seed]
        file delete -force $folder
        file mkdir $folder
        kit::spiceinit $folder $project
        kit::deck [file join $project tb $bench.sp] [kit::header {*}$header_args $seed] 1.2 [file join $folder run.sp]
        lappend runs $bench $seed $folder
        lappend folders $folder
    }
}
set logs [kit::batch $folders $jobs]

set results [dict create]
set failures {}
foreach {bench seed folder} $runs {
    set figure [dict get $benches $bench]
    if {![regexp -line "^$figure = (\\S+)" [dict get $logs $folder] -> value] || ![string is double -strict $value]} {
        lappend failures "$bench sample $seed (see $folder/run.log)"
    } else {
        dict lappend results $bench $value
    }
}

if {[llength $failures] > 0} {
    puts stderr "make mc: failed runs: [join $failures {, }]"
    exit 1
}

lassign [statistics [dict get $results comparator]] offset_mean offset_sigma
lassign [statistics [dict get $results divider]] ratio_mean ratio_sigma
puts [format "comparator offset: mean %.3f mV, sigma %.3f mV at TAP (%d samples)" $offset_mean $offset_sigma $samples]
puts [format "divider ratio: mean %.3f mV, sigma %.3f mV at VOUT (%d samples)" $ratio_mean $ratio_sigma $samples]

# TAP is a fifth of VOUT, so the comparator's offset moves VOUT five times over
set nominal 3.0
set shift [expr {5 * $offset_mean + $ratio_mean}]
set sigma [expr {hypot(5 * $offset_sigma, $ratio_sigma)}]
set low [expr {$nominal + ($shift - 3 * $sigma) / 1000}]
set high [expr {$nominal + ($shift + 3 * $sigma) / 1000}]
set verdict [expr {$low >= 2.85 && $high <= 3.15 ? "within" : "outside"}]
puts [format "regulated VOUT at 3 sigma: %.4f to %.4f V (sigma %.2f mV at VOUT), %s 2.85 to 3.15 V" $low $high $sigma $verdict]
exit [expr {$verdict ne "within"}]
