# usage: tclsh scripts/sim.tcl act|stby tt|ss|ff TEMP ?VDD?
source [file join [file dirname [info script]] kit.tcl]

proc fail {message} {
    puts stderr "make sim: $message"
    exit 2
}

lassign $argv range process temp vdd
set decks {act active stby standby}
if {![dict exists $decks $range]} {
    fail "RANGE must be act or stby, not '$range'"
}
if {$process ni {tt ss ff}} {
    fail "CORNER must be tt, ss or ff, not '$process'"
}
if {![string is double -strict $temp] || $temp < -40 || $temp > 125} {
    fail "TEMP must be a number of degrees from -40 to 125, not '$temp'"
}
if {$vdd eq ""} {
    set vdd [dict get {tt 1.2 ss 1.08 ff 1.32} $process]
}
if {![string is double -strict $vdd] || $vdd < 1.08 || $vdd > 1.32} {
    fail "VDD must be a number of volts from 1.08 to 1.32, not '$vdd'"
}

set project [file normalize [file join [file dirname [info script]] ..]]
set name [dict get $decks $range]
set folder [file join $project build sim ${name}_${process}_${temp}_$vdd]
file delete -force $folder
file mkdir $folder
kit::spiceinit $folder $project

# deck: title, corner header, the bench, then the supply, which wins over the bench's default
set channel [open [file join $project tb $name.sp]]
set lines [split [read $channel] \n]
close $channel
set deck [list [lindex $lines 0] [kit::header $process $temp $vdd]]
foreach line [lrange $lines 1 end] {
    if {[string trim $line] ne ".end"} {
        lappend deck $line
    }
}
lappend deck ".param vdd=$vdd" ".end"
set channel [open [file join $folder $name.sp] w]
puts $channel [join $deck \n]
close $channel

cd $folder
if {[catch {kit::ngspice $folder [file join $folder $name.sp]} message]} {
    fail $message
}
set ::env(SIGNOFF_DIR) $folder
if {[catch {exec tclsh [file join $project scripts measure_run.tcl] $name $folder} figures]} {
    fail "measurement failed: $figures"
}
puts "$name range, corner $process, $temp C, $vdd V (schematic, ngspice run in $folder)"
foreach line [split $figures \n] {
    if {[regexp {^(vout_v|ripple_mv|startup_us|idd_ma|idd_ua) =} $line]} {
        puts $line
    }
}
