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
kit::spiceinit $folder $project 1

set lines [kit::deck [file join $project tb $name.sp] [kit::header $process $temp $vdd] $vdd [file join $folder $name.sp]]

# stop time from the deck's tran line, for the progress lines
if {![regexp -line {^tran\s+\S+\s+(\S+)} [join $lines \n] -> stop]} {
    fail "no tran line in tb/$name.sp"
}
set stop [string map {u e-6 n e-9} $stop]

puts "make sim: running tb/$name.sp in $folder"
flush stdout
cd $folder
if {[catch {kit::ngspice $folder [file join $folder $name.sp] $stop} message]} {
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
