set root [file normalize [file join [file dirname [info script]] ..]]

# verilator benches: top module, sources in order, and the seeds of their random initial values
set benches {
    {ctrl_bench {rtl/ctrl.sv tb/logic/ctrl_bench.sv} {1 2 3 4 5 6 7 8}}
    {loop_bench {model/fits.sv rtl/ctrl.sv model/clock_driver.sv model/comparator.sv model/divider.sv
        model/pump.sv model/tollgatepump_model.sv tb/logic/loop_bench.sv} {1 2 3 4}}
}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc sources {names} {
    global root
    set paths {}
    foreach name $names {
        set found [lsort [glob -nocomplain -directory $root $name]]
        if {[llength $found] == 0} {
            fail "no file matches $name"
        }
        lappend paths {*}$found
    }
    return $paths
}

proc tool {log args} {
    if {[auto_execok [lindex $args 0]] eq ""} {
        fail "[lindex $args 0] is not installed"
    }
    set status [catch {exec {*}$args >$log 2>@1}]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status || [regexp -line {^%?(Error|ERROR|Fatal|FATAL)} $text]} {
        fail "[file tail [lindex $args 0]] failed; see $log"
    }
    return $text
}

# one line "name = integer" and nothing unknown
proc figure {text name log} {
    set lines [regexp -all -inline -line "^$name = (\[^\\n\]*)$" $text]
    if {[llength $lines] != 2} {
        fail "expected one line '$name = N' in $log, found [expr {[llength $lines] / 2}]"
    }
    set value [string trim [lindex $lines 1]]
    if {![string is integer -strict $value] || $value < 0} {
        fail "unparsed $name '$value' in $log"
    }
    return $value
}

proc verilator_bench {folder top names seeds} {
    set build [file join $folder $top]
    file delete -force $build
    file mkdir $build
    # the model's delays come from its fits at run time, which verilator flags as ZERODLY
    tool [file join $build build.log] verilator --binary --timing -j 2 -Wno-ZERODLY \
        --x-assign unique --x-initial unique --top-module $top -Mdir $build {*}[sources $names]
    set failures 0
    foreach seed $seeds {
        set log [file join $build run_$seed.log]
        set text [tool $log [file join $build V$top] +verilator+seed+$seed +verilator+rand+reset+2]
        if {![regexp -line {^- .*Verilog \$finish} $text]} {
            fail "$top with seed $seed did not reach \$finish; see $log"
        }
        set count [figure $text failures $log]
        puts "${top}_seed_${seed}_failures = $count"
        incr failures $count
    }
    return $failures
}

proc reset_test {folder} {
    set build [file join $folder reset_test]
    file delete -force $build
    file mkdir $build
    set image [file join $build reset_test.vvp]
    tool [file join $build build.log] iverilog -g2012 -o $image {*}[sources {rtl/ctrl.sv tb/logic/reset_test.sv}]
    set log [file join $build run.log]
    set text [tool $log vvp -n $image]
    if {![regexp {\$finish called} $text]} {
        fail "the reset test did not reach \$finish; see $log"
    }
    return [figure $text unknown_outputs $log]
}

if {[llength $argv] > 1} {
    fail "usage: tclsh scripts/logic.tcl ?folder?"
}
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    fail "no build folder given and SIGNOFF_DIR is not set"
}
set folder [file normalize $folder]
file mkdir $folder
cd $root

set failures 0
foreach bench $benches {
    lassign $bench top names seeds
    incr failures [verilator_bench $folder $top $names $seeds]
}
set unknown [reset_test $folder]
puts "failures = $failures"
puts "unknown_outputs = $unknown"
