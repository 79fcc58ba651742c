# usage: tclsh scripts/sim.tcl sim|pex act|stby tt|ss|ff TEMP ?VDD?
source [file join [file dirname [info script]] kit.tcl]

lassign $argv mode range process temp vdd
set target [expr {$mode eq "pex" ? "make pex" : "make sim"}]

proc fail {message} {
    puts stderr "$::target: $message"
    exit 2
}

set decks {act active stby standby}
if {$mode ni {sim pex}} {
    fail "mode must be sim or pex, not '$mode'"
}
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

set project $kit::project
set name [dict get $decks $range]
set bench [file join $project tb $name.sp]

# the drawn core's extractions, from signoff extract, in place of its schematics
set drawn {
    pump_array {signoff/pump_array.toml spice/pump_array.spice}
    comparator {signoff/comparator.toml build/netlist/comparator.spice}
}
set views [list schematic {}]
if {$mode eq "pex"} {
    set includes {}
    foreach {cell where} $drawn {
        lassign $where config schematic
        if {[catch {exec signoff extract $config $cell 2>@1} message]} {
            fail "signoff extract $config $cell failed: $message"
        }
        set extracted [file join $project build extracted $cell.spice]
        if {![file isfile $extracted]} {
            fail "signoff extract wrote no $extracted"
        }
        lappend includes ".include $schematic" ".include $extracted"
    }
    lappend views extracted $includes
}

# one folder a view; the last view runs in the foreground and shows the progress
set background [dict create]
set count [expr {[llength $views] / 2}]
set index 0
foreach {view includes} $views {
    incr index
    set folder [file join $project build $mode ${name}_${process}_${temp}_${vdd}_$view]
    file delete -force $folder
    file mkdir $folder
    set last [expr {$index == $count}]
    kit::spiceinit $folder $project $last
    set lines [kit::deck $bench [kit::header $process $temp $vdd] $vdd [file join $folder $name.sp] $includes]
    dict set folders $view $folder
    if {!$last} {
        set ::env(SPICE_USERINIT_DIR) $folder
        set ::env(PDK) ihp-sg13g2
        dict set background $view [open [list | sh -c "cd '$folder' && exec ngspice -b $name.sp >run.log 2>&1"] r]
        continue
    }
    if {![regexp -line {^tran\s+\S+\s+(\S+)} [join $lines \n] -> stop]} {
        fail "no tran line in tb/$name.sp"
    }
    set stop [string map {u e-6 n e-9} $stop]
    puts "$target: running tb/$name.sp ([join [dict keys $folders] { and }]) in [file dirname $folder]"
    flush stdout
    cd $folder
    if {[catch {kit::ngspice $folder [file join $folder $name.sp] $stop} message]} {
        fail $message
    }
}

# wait for the runs in the background; the last one's status was checked as it ran
set status [dict create]
dict for {view pipe} $background {
    dict set status $view [catch {close $pipe}]
}

set results {}
dict for {view folder} $folders {
    set channel [open [file join $folder run.log]]
    set text [read $channel]
    close $channel
    if {[kit::failed [expr {[dict exists $status $view] && [dict get $status $view]}] $text]} {
        fail "ngspice failed in the $view view; see $folder/run.log"
    }
    if {[catch {exec tclsh [file join $project scripts measure_run.tcl] $name $folder} figures]} {
        fail "measurement of the $view view failed: $figures"
    }
    foreach line [split $figures \n] {
        if {[regexp {^(vout_v|ripple_mv|startup_us|idd_ma|idd_ua|droop_mv) = (\S+)} $line -> figure value]} {
            dict set results $figure $view $value
        }
    }
}

puts "$name range, corner $process, $temp C, $vdd V, ngspice runs in [file dirname $folder]"
if {$mode eq "sim"} {
    dict for {figure values} $results {
        puts "$figure = [dict get $values schematic]"
    }
} else {
    puts [format "%-12s %12s %12s" figure schematic extracted]
    dict for {figure values} $results {
        puts [format "%-12s %12s %12s" $figure [dict get $values schematic] [dict get $values extracted]]
    }
}
