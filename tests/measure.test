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

test settling-4 {never settles} -body {
    set grid [uneven_grid 0 10 0.01]
    measure::settling $grid [sample $grid {1 + 0.1 * $t}] 0 0.5 8 10 0.02
} -returnCodes error -match glob -result {*never settles*}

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
