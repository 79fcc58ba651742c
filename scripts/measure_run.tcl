# usage: tclsh scripts/measure_run.tcl active|standby ?folder?
source [file join [file dirname [info script]] measure.tcl]

# windows of each deck, in seconds
set runs {
    active  {file active.dat  period 25e-9  from 1.75e-6 count 30 current_scale 1e3 current idd_ma settles 1 start_period 25e-9 switches 0}
    standby {file standby.dat period 250e-9 from 10e-6 count 16 current_scale 1e6 current idd_ua settles 0 start_period 250e-9 switches 1}
}

# the standby deck switches to the active range at the end of its window
set active_period 25e-9
set recovery 10

set name [lindex $argv 0]
if {![dict exists $runs $name]} {
    puts stderr "measure_run: unknown run '$name'; expected one of [dict keys $runs]"
    exit 2
}
set folder [lindex [concat [lrange $argv 1 end] [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]] 0]
set run [dict get $runs $name]
dict with run {}

proc regulation {table period from count settles start_period} {
    set time [dict get $table time]
    set vout [dict get $table v(vout)]
    set idd [dict get $table idd]
    set iout [dict get $table iout]
    set start [measure::enable_edge $time [dict get $table v(en)]]
    set to [expr {$from + $count * $period}]

    set figures [dict create]
    dict set figures mean [measure::average $time $vout $from $period $count]
    dict set figures ripple [measure::ripple $time $vout $from $to]
    dict set figures drift [measure::settled $time $vout $start $period $from $to 0.02]
    # only the active start-up is a figure of the specification
    if {$settles} {
        dict set figures startup [measure::settling $time $vout $start $period $from $to 0.02]
    }
    dict set figures supply [measure::average $time $idd $from $period $count]
    set vdd [measure::average $time [dict get $table v(vdd)] $from $period $count]
    set figures [dict merge $figures [ready $table $start $start_period $period $from $count $vdd]]
    dict set figures efficiency [measure::efficiency $time $vout $iout [lrepeat [llength $time] $vdd] $idd $from $period $count]
    return $figures
}

# when READY first rises after EN, and whether the output's mean over the clock period of the start-up
# is then within 2% of the window's mean
proc ready {table start start_period period from count vdd} {
    set time [dict get $table time]
    set vout [dict get $table v(vout)]
    set rise [measure::rise $time [dict get $table v(ready)] $start $vdd]
    set cycle [expr {$start + floor(($rise - $start) / $start_period) * $start_period}]
    set level [measure::average $time $vout $cycle $start_period 1]
    set final [measure::average $time $vout $from $period $count]
    return [list ready [expr {$rise - $start}] ready_in_band [expr {abs($level - $final) <= 0.02 * $final}]]
}

# the switch comes at the end of the standby window, from a settled mean with segment B parked after
# a first decision above, and the active loop must bring VOUT back into the band of that mean
proc range_switch {table period from count mean active_period recovery} {
    set time [dict get $table time]
    set vout [dict get $table v(vout)]
    set switch [expr {$from + $count * $period}]
    set half [expr {[measure::average $time [dict get $table v(vdd)] $from $period $count] / 2}]

    if {[measure::value_at $time [dict get $table v(ready)] $switch] < $half} {
        error "READY is not high at the switch"
    }
    if {[measure::value_at $time [dict get $table v(xdut.segb)] $switch] > $half} {
        error "segment B is not parked at the switch"
    }

    set end [lindex $time end]
    lassign [measure::lowest $time $vout $switch $end] lowest when
    set settled_from [expr {$end - $recovery * $active_period}]
    # in regulation every trough of the active ripple sits near the lowest, so the lowest may fall
    # in the last periods only where VOUT no longer falls
    if {$when >= $settled_from
            && [catch {measure::settled $time $vout $switch $active_period $settled_from $end 0.02} message]} {
        error "the lowest VOUT falls in the last $recovery periods of the run, where $message"
    }
    set recovered [measure::average $time $vout $settled_from $active_period $recovery]
    if {abs($recovered - $mean) > 0.02 * $mean} {
        error [format "VOUT has not recovered: %.4g V over the last %d periods against %.4g V" $recovered $recovery $mean]
    }
    set figures [dict create]
    dict set figures ready_low [measure::low_time $time [dict get $table v(ready)] $switch $end [expr {2 * $half}]]
    dict set figures droop [expr {$mean - $lowest}]
    dict set figures lowest_at [expr {$when - $switch}]
    return $figures
}

if {[catch {
    set table [measure::read_table [file join $folder $file]]
    set figures [regulation $table $period $from $count $settles $start_period]
    if {$switches} {
        set figures [dict merge $figures [range_switch $table $period $from $count [dict get $figures mean] $active_period $recovery]]
    }
} message]} {
    puts stderr "measure_run $name: $message"
    exit 1
}

dict with figures {}
puts [format "vout_v = %.5g" $mean]
puts [format "ripple_mv = %.5g" [expr {$ripple * 1e3}]]
puts [format "drift_mv = %.4g" [expr {$drift * 1e3}]]
if {$settles} {
    puts [format "startup_us = %.5g" [expr {$startup * 1e6}]]
}
puts [format "%s = %.5g" $current [expr {$supply * $current_scale}]]
puts [format "efficiency_pct = %.5g" $efficiency]
puts [format "ready_us = %.4g" [expr {$ready * 1e6}]]
puts [format "ready_in_band = %d" $ready_in_band]
if {$switches} {
    puts [format "droop_mv = %.5g" [expr {$droop * 1e3}]]
    puts [format "lowest_after_ns = %.4g" [expr {$lowest_at * 1e9}]]
    puts [format "ready_low_ns = %.4g" [expr {$ready_low * 1e9}]]
}
