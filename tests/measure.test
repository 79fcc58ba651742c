package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]

# these tests write their own waveforms into tests/cases on every run
set cases [file join $here cases]
file mkdir $cases

proc write_case {name header rows} {
    set path [file join $::cases $name]
    set channel [open $path w]
    if {$header ne ""} {
        puts $channel $header
    }
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# uneven steps, as ngspice takes them
proc uneven_grid {from to step} {
    set grid {}
    set pattern {0.3 1.7 0.9 1.1 0.5 1.5}
    set t $from
    set k 0
    while {$t < $to} {
        lappend grid $t
        set t [expr {$t + $step * [lindex $pattern [expr {$k % 6}]]}]
        incr k
    }
    lappend grid $to
    return $grid
}

proc sample {grid expression} {
    set values {}
    foreach t $grid {
        lappend values [expr $expression]
    }
    return $values
}

proc near {expected actual {tolerance 1e-9}} {
    return [expr {abs($expected - $actual) <= $tolerance * max(1.0, abs($expected))}]
}

# read_table

test read_table-1 {columns by name} -body {
    set path [write_case table.txt "time v(vout) i(vdd)" {
        {0 2.9 -1e-3}
        {1e-9 2.95 -2.5e-4}
        {2.5e-9 3.0E+00 +1.0e-3}
    }]
    set table [measure::read_table $path]
    list [dict keys $table] [dict get $table v(vout)] [dict get $table i(vdd)]
} -result {{time v(vout) i(vdd)} {2.9 2.95 3.0} {-0.001 -0.00025 0.001}}

test read_table-2 {missing file} -body {
    measure::read_table [file join $cases absent.txt]
} -returnCodes error -match glob -result {*absent.txt: no such file}

test read_table-3 {empty file} -body {
    measure::read_table [write_case empty.txt "" {}]
} -returnCodes error -match glob -result {*empty.txt: empty file}

test read_table-4 {short row} -body {
    measure::read_table [write_case short.txt "time v(vout) i(vdd)" {
        {0 2.9 -1e-3}
        {1e-9 2.95}
        {2e-9 3.0 -1e-3}
    }]
} -returnCodes error -match glob -result {*short.txt line 3: 2 values for 3 columns}

test read_table-5 {word in place of a number} -body {
    measure::read_table [write_case garbled.txt "time v(vout)" {
        {0 2.9}
        {1e-9 nan}
    }]
} -returnCodes error -match glob -result {*garbled.txt line 3: 'nan' is not a number}

test read_table-6 {malformed number} -body {
    measure::read_table [write_case malformed.txt "time v(vout)" {
        {0 2.9}
        {1.0.0 2.9}
    }]
} -returnCodes error -match glob -result {*malformed.txt line 3: '1.0.0' is not a number}

test read_table-7 {names but no data} -body {
    measure::read_table [write_case header.txt "time v(vout)" {}]
} -returnCodes error -match glob -result {*header.txt: fewer than two rows of data}

# ripple

test ripple-1 {triangle, spike outside the window} -body {
    set time {0 1 2 2.5 3 4 5 6 7 8 9 10 12 14}
    set values {2.9 3.0 2.9 2.95 3.0 2.9 3.0 2.9 3.0 2.9 3.0 2.9 5.0 2.9}
    near 0.1 [measure::ripple $time $values 1 9]
} -result 1

test ripple-2 {window ends between points} -body {
    near 3.0 [measure::ripple {0 10} {0 10} 2 5]
} -result 1

test ripple-3 {window outside the run} -body {
    measure::ripple {0 1 2} {0 1 0} 1 3
} -returnCodes error -match glob -result {*outside the run*}

# cycle_means

test cycle_means-1 {ramp on uneven steps} -body {
    set grid [uneven_grid 0 10 0.07]
    set means [measure::cycle_means $grid [sample $grid {$t}] 1 2]
    set result {}
    foreach mean $means {
        lappend result [format %.6f $mean]
    }
    set result
} -result {2.000000 4.000000 6.000000 8.000000}

test cycle_means-2 {unequal halves} -body {
    set time {0 0.3 0.7 0.7000001 1.0 1.0000001 1.2 1.7 1.7000001 2.0}
    set values {1 1 1 3 3 1 1 1 3 3}
    set result {}
    foreach mean [measure::cycle_means $time $values 0 1] {
        lappend result [format %.5f $mean]
    }
    set result
} -result {1.60000 1.60000}

# settling

# a response 3 (1 - exp(-t)) has cycle means 3 - 6 exp(-(k - 1)/2) (1 - exp(-1/2)) for cycle k of 0.5,
# which leave the 2% band last in cycle 8; the ripple has a zero mean in every cycle
test settling-1 {rising response with ripple} -body {
    set grid [uneven_grid 0 30 0.004]
    set values [sample $grid {3 * (1 - exp(-$t)) + 0.2 * sin(2 * 3.141592653589793 * $t / 0.5)}]
    set expected 0
    for {set k 1} {$k <= 60} {incr k} {
        set mean [expr {3 - 6 * exp(-($k - 1) / 2.0) * (1 - exp(-0.5))}]
        if {abs($mean - 3) > 0.06} {
            set expected [expr {$k * 0.5}]
        }
    }
    list $expected [format %.3f [measure::settling $grid $values 0 0.5 20 30 0.02]]
} -result {4.0 4.000}

test settling-2 {falling response} -body {
    set grid [uneven_grid 0 30 0.004]
    set values [sample $grid {2 + 3 * exp(-$t)}]
    format %.3f [measure::settling $grid $values 0 0.5 20 30 0.02]
} -result 4.500

test settling-3 {counted from the start time} -body {
    set grid [uneven_grid 0 31 0.004]
    set values [sample $grid {$t < 1 ? 0 : 3 * (1 - exp(-($t - 1)))}]
    format %.3f [measure::settling $grid $values 1 0.5 21 31 0.02]
} -result 4.000

test settling-5 {a disable after the final window is not read} -body {
    set grid [uneven_grid 0 40 0.004]
    set values [sample $grid {$t < 30 ? 3 * (1 - exp(-$t)) : 3 * exp(-($t - 30))}]
    format %.3f [measure::settling $grid $values 0 0.5 20 30 0.02]
} -result 4.000

# cycle means of 0.81, 1.19, 1.19 and 0.81 fit a flat line, so the final window is settled and
# every cycle is outside the 2% band
test settling-4 {never settles} -body {
    set grid [uneven_grid 0 10 0.01]
    set values [sample $grid {1 + 0.3 * cos(3.141592653589793 * ($t - 1))}]
    measure::settling $grid $values 0 0.5 8 10 0.02
} -returnCodes error -match glob -result {*never settles*}

test settling-6 {a final window that still drifts} -body {
    set grid [uneven_grid 0 30 0.004]
    set values [sample $grid {3 * (1 - exp(-$t)) - 0.01 * $t}]
    measure::settling $grid $values 0 0.5 20 30 0.02
} -returnCodes error -match glob -result {*drift*}

# drift

# 25 mV/us over a window of 40 periods of 25 ns, with a ripple of zero mean in each period
test drift-1 {falling ramp with ripple} -body {
    set grid [uneven_grid 2 3.5 0.0005]
    set values [sample $grid {3.13 - 0.025 * $t + 0.03 * sin(2 * 3.141592653589793 * $t / 0.025)}]
    format %.5f [measure::drift $grid $values 0.1 0.025 2.25 3.25]
} -result -0.02500

test drift-2 {rising ramp keeps its sign} -body {
    set grid [uneven_grid 2 3.5 0.0005]
    set values [sample $grid {2.9 + 0.05 * $t}]
    format %.5f [measure::drift $grid $values 0.1 0.025 2.25 3.25]
} -result 0.05000

# a pulse every 2.5 periods, as pulse skipping gives, has unequal cycle means and no trend; the
# fit leaves 3.5 mV of the pattern over 40 periods
test drift-3 {limit cycle} -body {
    set grid [uneven_grid 2 3.5 0.0005]
    set values [sample $grid {3.0 + 0.06 * (0.5 - fmod($t, 0.0625) / 0.0625)}]
    expr {abs([measure::drift $grid $values 0.1 0.025 2.25 3.25]) < 0.004}
} -result 1

test drift-4 {too few periods} -body {
    set grid [uneven_grid 0 1 0.001]
    measure::drift $grid [sample $grid {$t}] 0 0.25 0 0.9
} -returnCodes error -match glob -result {*fewer than four*}

test settled-1 {the output of the first circuit, 3.07 V falling 25 mV/us} -body {
    set grid [uneven_grid 2 3.5 0.0005]
    set values [sample $grid {3.13 - 0.025 * $t + 0.03 * sin(2 * 3.141592653589793 * $t / 0.025)}]
    measure::settled $grid $values 0.1 0.025 2.25 3.25 0.02
} -returnCodes error -match glob -result {*drift by -0.025*more than 0.006*}

test settled-2 {a limit cycle passes} -body {
    set grid [uneven_grid 2 3.5 0.0005]
    set values [sample $grid {3.0 + 0.06 * (0.5 - fmod($t, 0.0625) / 0.0625)}]
    expr {abs([measure::settled $grid $values 0.1 0.025 2.25 3.25 0.02]) < 0.006}
} -result 1

# average

test average-1 {whole periods from a start} -body {
    set grid [uneven_grid 0 10 0.07]
    format %.6f [measure::average $grid [sample $grid {$t}] 1 2 2]
} -result 3.000000

test average-2 {run too short} -body {
    set grid [uneven_grid 0 10 0.07]
    measure::average $grid [sample $grid {$t}] 1 2 5
} -returnCodes error -match glob -result {*before 5 periods*}

# efficiency

test efficiency-1 {triangular supply current} -body {
    set grid [uneven_grid 0 100e-9 0.1e-9]
    for {set k 1} {$k < 8} {incr k} {
        lappend grid [expr {$k * 12.5e-9}]
    }
    set grid [lsort -real -unique $grid]
    set vout [sample $grid {3.0}]
    set iout [sample $grid {100e-6}]
    set vdd [sample $grid {1.2}]
    set idd [sample $grid {0.5e-3 + 1e-3 * (1 - abs(fmod($t, 25e-9) - 12.5e-9) / 12.5e-9)}]
    format %.2f [measure::efficiency $grid $vout $iout $vdd $idd 0 25e-9 4]
} -result 25.00

test efficiency-2 {supply current with the source sign} -body {
    set grid {0 1 2 3 4}
    measure::efficiency $grid {3 3 3 3 3} {1 1 1 1 1} {1.2 1.2 1.2 1.2 1.2} {-2 -2 -2 -2 -2} 0 1 4
} -returnCodes error -match glob -result {*supply power*not positive*}

test efficiency-3 {output current with the wrong sign} -body {
    set grid {0 1 2 3 4}
    measure::efficiency $grid {3 3 3 3 3} {-1 -1 -1 -1 -1} {1.2 1.2 1.2 1.2 1.2} {5 5 5 5 5} 0 1 4
} -returnCodes error -match glob -result {*output power*negative*}

# worst

test worst-1 {largest, in both orders} -body {
    list [measure::worst {1 5 3} max] [measure::worst {5 1 3} max] [measure::worst {3 1 5} max]
} -result {5 5 5}

test worst-2 {smallest, in both orders} -body {
    list [measure::worst {2 -1} min] [measure::worst {-1 2} min]
} -result {-1 -1}

test worst-3 {largest magnitude keeps its sign, in both orders} -body {
    list [measure::worst {-4 3} abs] [measure::worst {3 -4} abs]
} -result {-4 -4}

test worst-4 {unknown direction} -body {
    measure::worst {1} largest
} -returnCodes error -match glob -result {*'largest' is not max, min or abs}

cleanupTests

# value_at and lowest

test value_at-1 {between points} -body {
    format %.3f [measure::value_at {0 1 3} {0 2 4} 2]
} -result 3.000

test value_at-2 {outside the run} -body {
    measure::value_at {0 1 3} {0 2 4} 3.5
} -returnCodes error -match glob -result {*outside the run*}

test lowest-1 {deeper dip second, then first} -body {
    set grid [uneven_grid 0 10 0.01]
    set late [measure::lowest $grid [sample $grid {3 - 0.05 * exp(-(($t - 2) ** 2)) - 0.08 * exp(-(($t - 6) ** 2))}] 1 9]
    set early [measure::lowest $grid [sample $grid {3 - 0.08 * exp(-(($t - 2) ** 2)) - 0.05 * exp(-(($t - 6) ** 2))}] 1 9]
    list [format %.3f [lindex $late 0]] [expr {round([lindex $late 1])}] [format %.3f [lindex $early 0]] [expr {round([lindex $early 1])}]
} -result {2.920 6 2.920 2}

# standby run on a written waveform: a standby mean of 3.0 V with a ripple of zero mean, 20 uA of
# supply at 1.2 V for 2 uA of load, a 60 mV dip 200 ns after a switch at 14 us, and recovery within
# the last 250 ns

test rise-1 {first rise after a time, interpolated} -body {
    set time {0 1 2 3 4 5 6}
    set values {0 1.2 0 0 0.6 1.2 1.2}
    list [measure::rise $time $values 0 1.2] [measure::rise $time $values 1.5 1.2]
} -result {0.5 4.0}

test rise-2 {never rises} -body {
    measure::rise {0 1 2} {1.2 1.2 0} 0 1.2
} -returnCodes error -match glob -result {*does not rise*}

test low_time-1 {two low stretches, one cut by the window} -body {
    set time {0 1 2 3 4 5 6 7 8}
    set values {0 0 1.2 1.2 0 0 1.2 1.2 1.2}
    format %.2f [measure::low_time $time $values 0.5 8 1.2]
} -result 3.00

# READY rises at 3 us and is low at the samples between 14.1 and 14.15 us (49 ns as a linear signal), unless ready is 0,
# or it falls at 13.5 us where ready is fallen; with ramp, VOUT rises
# linearly to 3.0 V at 4 us, so READY rises with VOUT at 2.25 V
proc standby_case {name segb ready recovered {ramp 0}} {
    set rows {}
    for {set k 0} {$k <= 15000} {incr k} {
        set t [expr {$k * 1e-9}]
        set v [expr {3.0 + 0.005 * sin(2 * 3.141592653589793 * $t / 250e-9)}]
        if {$ramp && $t < 4e-6} {
            set v [expr {$v * $t / 4e-6}]
        }
        if {$t > 14e-6} {
            set v [expr {3.0 - 0.06 * exp(-((($t - 14.2e-6) / 100e-9) ** 2)) - (1 - $recovered) * 0.2 * ($t - 14e-6) / 1e-6}]
        }
        set en [expr {$t < 250e-9 ? 0 : 1.2}]
        set level [expr {$ready ne "0" && $t >= 3e-6 && !($t > 14.1e-6 && $t < 14.15e-6) ? 1.2 : 0}]
        if {$ready eq "fallen" && $t > 13.5e-6} {
            set level 0
        }
        lappend rows [list $t $v 20e-6 2e-6 1.2 $en $level $segb]
    }
    return [write_case $name $::standby_columns $rows]
}

set standby_columns "time v(vout) idd iout v(vdd) v(en) v(ready) v(xdut.segb)"

proc measure_run {name folder} {
    set script [file join $::here .. scripts measure_run.tcl]
    set folder [file dirname $folder]
    if {[catch {exec tclsh $script $name $folder 2>@1} output]} {
        return "failed: $output"
    }
    return $output
}

test standby-1 {standby window and dip against its settled mean} -body {
    set path [standby_case standby.dat 0 1.2 1]
    set output [measure_run standby $path]
    regexp {vout_v = (\S+)} $output -> vout
    regexp {idd_ua = (\S+)} $output -> idd
    regexp {efficiency_pct = (\S+)} $output -> efficiency
    regexp {droop_mv = (\S+)} $output -> droop
    regexp {lowest_after_ns = (\S+)} $output -> when
    regexp {ready_us = (\S+)} $output -> ready
    regexp {ready_in_band = (\S+)} $output -> band
    regexp {ready_low_ns = (\S+)} $output -> low
    list [format %.4f $vout] [format %.2f $idd] [format %.1f $efficiency] \
        [format %.1f $droop] [expr {round($when)}] [format %.3f $ready] $band [expr {round($low)}]
} -result {3.0000 20.00 25.0 60.0 200 2.750 1 49}

test standby-5 {ready with the output still rising} -body {
    set output [measure_run standby [standby_case standby.dat 0 1.2 1 1]]
    regexp {ready_in_band = (\S+)} $output -> band
    set band
} -result 0

test standby-2 {segment B still running} -body {
    measure_run standby [standby_case standby.dat 1.2 1.2 1]
} -match glob -result {failed: *segment B is not parked*}

test standby-3 {READY low at the switch} -body {
    measure_run standby [standby_case standby.dat 0 fallen 1]
} -match glob -result {failed: *READY is not high at the switch*}

test standby-7 {READY never rises} -body {
    measure_run standby [standby_case standby.dat 0 0 1]
} -match glob -result {failed: *does not rise*}

test standby-4 {output still falling at the end} -body {
    measure_run standby [standby_case standby.dat 0 1.2 0]
} -match glob -result {failed: *lowest VOUT falls in the last*}

# after the switch the active ripple of 40 mV has troughs of equal depth, the last 0.1 mV the deepest
test standby-6 {lowest trough of a regulated ripple in the last periods} -body {
    set rows {}
    for {set k 0} {$k <= 150000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set v [expr {3.0 + 0.005 * sin(2 * 3.141592653589793 * $t / 250e-9)}]
        if {$t > 14e-6} {
            set v [expr {3.0 + 0.02 * sin(2 * 3.141592653589793 * $t / 25e-9)}]
            if {$t > 14.9e-6} {
                set v [expr {$v - 0.0001}]
            }
        }
        set en [expr {$t < 250e-9 ? 0 : 1.2}]
        lappend rows [list $t $v 20e-6 2e-6 1.2 $en [expr {$t >= 3e-6 ? 1.2 : 0}] 0]
    }
    set path [write_case standby.dat $standby_columns $rows]
    set output [measure_run standby $path]
    regexp {droop_mv = (\S+)} $output -> droop
    regexp {lowest_after_ns = (\S+)} $output -> when
    list [format %.1f $droop] [expr {$when > 900}]
} -result {20.1 1}

file delete [file join $cases standby.dat]
