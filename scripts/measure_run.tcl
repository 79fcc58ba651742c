# usage: tclsh scripts/measure_run.tcl active|standby ?folder?
source [file join [file dirname [info script]] measure.tcl]

# windows of each deck, in seconds
set runs {
    active  {file active.dat  period 25e-9  from 2.25e-6 count 40 current_scale 1e3 current idd_ma settles 1}
    standby {file standby.dat period 250e-9 from 5e-6 count 24 current_scale 1e6 current idd_ua settles 0}
}

set name [lindex $argv 0]
if {![dict exists $runs $name]} {
    puts stderr "measure_run: unknown run '$name'; expected one of [dict keys $runs]"
    exit 2
}
set folder [lindex [concat [lrange $argv 1 end] [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]] 0]
set run [dict get $runs $name]
dict with run {}

if {[catch {
    set table [measure::read_table [file join $folder $file]]
    set time [dict get $table time]
    set vout [dict get $table v(vout)]
    set idd [dict get $table idd]
    set iout [dict get $table iout]
    set enable [dict get $table v(en)]
    set to [expr {$from + $count * $period}]

    # enable edge: first crossing of half the enable swing
    set high [tcl::mathfunc::max {*}$enable]
    set start ""
    foreach t $time v $enable {
        if {$v > $high / 2} {
            set start $t
            break
        }
    }
    if {$start eq ""} {
        error "the enable input never rose"
    }

    set mean [measure::average $time $vout $from $period $count]
    set ripple [measure::ripple $time $vout $from $to]
    # the standby deck starts in the active range, so its start-up is not a standby figure
    if {$settles} {
        set startup [measure::settling $time $vout $start $period $from $to 0.02]
    }
    set supply [measure::average $time $idd $from $period $count]
    set vdd [measure::average $time [dict get $table v(vdd)] $from $period $count]
    set efficiency [measure::efficiency $time $vout $iout [lrepeat [llength $time] $vdd] $idd $from $period $count]
} message]} {
    puts stderr "measure_run $name: $message"
    exit 1
}

puts [format "vout_v = %.5g" $mean]
puts [format "ripple_mv = %.5g" [expr {$ripple * 1e3}]]
if {$settles} {
    puts [format "startup_us = %.5g" [expr {$startup * 1e6}]]
}
puts [format "%s = %.5g" $current [expr {$supply * $current_scale}]]
puts [format "efficiency_pct = %.5g" $efficiency]
