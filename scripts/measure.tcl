namespace eval measure {
    namespace export read_table value_at lowest ripple cycle_means drift settled settling average efficiency worst
}

# ngspice wrdata with wr_singlescale and wr_vecnames: one line of vector names, then one row of numbers
# for each time point
proc measure::read_table {path} {
    if {![file isfile $path]} {
        error "measure: $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set table [dict create]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set count 0
    foreach line [split $text \n] {
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $names] == 0} {
            set names $fields
            if {[llength [lsort -unique $names]] != [llength $names]} {
                error "measure: $path line $count: repeated column name in '$line'"
            }
            foreach name $names {
                dict set table $name {}
            }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "measure: $path line $count: [llength $fields] values for [llength $names] columns"
        }
        foreach name $names value $fields {
            if {![regexp $number $value]} {
                error "measure: $path line $count: '$value' is not a number"
            }
            dict lappend table $name [expr {double($value)}]
        }
    }
    if {[llength $names] == 0} {
        error "measure: $path: empty file"
    }
    if {[llength [dict get $table [lindex $names 0]]] < 2} {
        error "measure: $path: fewer than two rows of data"
    }
    return $table
}

proc measure::Check {time values} {
    if {[llength $time] != [llength $values]} {
        error "measure: [llength $time] time points for [llength $values] values"
    }
    if {[llength $time] < 2} {
        error "measure: fewer than two points"
    }
    set previous [lindex $time 0]
    foreach t [lrange $time 1 end] {
        if {$t < $previous} {
            error "measure: time falls from $previous to $t"
        }
        set previous $t
    }
}

proc measure::CheckSpan {time from to} {
    if {$to <= $from} {
        error "measure: window \[$from, $to\] is empty"
    }
    if {$from < [lindex $time 0] || $to > [lindex $time end]} {
        error "measure: window \[$from, $to\] is outside the run \[[lindex $time 0], [lindex $time end]\]"
    }
}

# index i of the last point with time(i) <= t, limited to the last interval
proc measure::Locate {time t} {
    set low 0
    set high [expr {[llength $time] - 2}]
    if {$t >= [lindex $time $high]} {
        return $high
    }
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

proc measure::Value {time values t} {
    set i [Locate $time $t]
    set t0 [lindex $time $i]
    set t1 [lindex $time $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# running trapezoidal integral at each point
proc measure::Cumulative {time values} {
    set sum 0.0
    set result [list 0.0]
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
        lappend result $sum
        set t0 $t1
        set v0 $v1
    }
    return $result
}

proc measure::IntegralTo {time values cumulative t} {
    set i [Locate $time $t]
    set t0 [lindex $time $i]
    set v0 [lindex $values $i]
    set vt [Value $time $values $t]
    return [expr {[lindex $cumulative $i] + 0.5 * ($t - $t0) * ($v0 + $vt)}]
}

proc measure::Mean {time values from to} {
    CheckSpan $time $from $to
    set cumulative [Cumulative $time $values]
    set area [expr {[IntegralTo $time $values $cumulative $to] - [IntegralTo $time $values $cumulative $from]}]
    return [expr {$area / ($to - $from)}]
}

proc measure::value_at {time values t} {
    Check $time $values
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        error "measure: time $t is outside the run \[[lindex $time 0], [lindex $time end]\]"
    }
    return [Value $time $values $t]
}

# lowest value in a window and its time
proc measure::lowest {time values from to} {
    Check $time $values
    CheckSpan $time $from $to
    set low [Value $time $values $from]
    set when $from
    foreach t $time v $values {
        if {$t > $from && $t < $to && $v < $low} {
            set low $v
            set when $t
        }
    }
    if {[Value $time $values $to] < $low} {
        set low [Value $time $values $to]
        set when $to
    }
    return [list $low $when]
}

# first time after from that a logic signal rises through half of high
proc measure::rise {time values from high} {
    Check $time $values
    set threshold [expr {$high / 2.0}]
    set previous_t ""
    foreach t $time v $values {
        if {$previous_t ne "" && $t > $from && $previous_v <= $threshold && $v > $threshold} {
            set crossing [expr {$previous_t + ($threshold - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            return [expr {max($crossing, $from)}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "measure: the signal does not rise through $threshold after $from"
}

# time that a logic signal spends below half of high within a window, the signal taken as linear between points
proc measure::low_time {time values from to high} {
    Check $time $values
    CheckSpan $time $from $to
    set threshold [expr {$high / 2.0}]
    set low 0.0
    set previous_t ""
    foreach t $time v $values {
        if {$previous_t ne "" && $t > $from && $previous_t < $to} {
            set begin [expr {max($previous_t, $from)}]
            set end [expr {min($t, $to)}]
            set v0 [expr {$previous_v + ($v - $previous_v) * ($begin - $previous_t) / ($t - $previous_t)}]
            set v1 [expr {$previous_v + ($v - $previous_v) * ($end - $previous_t) / ($t - $previous_t)}]
            if {$v0 < $threshold && $v1 < $threshold} {
                set low [expr {$low + $end - $begin}]
            } elseif {$v0 < $threshold || $v1 < $threshold} {
                set share [expr {($threshold - min($v0, $v1)) / abs($v1 - $v0)}]
                set low [expr {$low + $share * ($end - $begin)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $low
}

proc measure::ripple {time values from to} {
    Check $time $values
    CheckSpan $time $from $to
    set low [Value $time $values $from]
    set high $low
    foreach t $time v $values {
        if {$t > $from && $t < $to} {
            if {$v < $low} {set low $v}
            if {$v > $high} {set high $v}
        }
    }
    set last [Value $time $values $to]
    if {$last < $low} {set low $last}
    if {$last > $high} {set high $last}
    return [expr {$high - $low}]
}

proc measure::cycle_means {time values start period} {
    Check $time $values
    if {$period <= 0} {
        error "measure: period $period is not positive"
    }
    CheckSpan $time $start [expr {$start + $period}]
    set cumulative [Cumulative $time $values]
    set means {}
    set begin $start
    set previous [IntegralTo $time $values $cumulative $begin]
    set end [lindex $time end]
    set slack [expr {1e-9 * $period}]
    for {set k 1} {$start + $k * $period <= $end + $slack} {incr k} {
        set finish [expr {min($start + $k * $period, $end)}]
        set area [IntegralTo $time $values $cumulative $finish]
        lappend means [expr {($area - $previous) / $period}]
        set previous $area
    }
    return $means
}

# change across the window of a straight line fitted to the means of the whole periods in it,
# which a limit cycle of many periods leaves near zero and a decaying response does not
proc measure::drift {time values start period from to} {
    Check $time $values
    CheckSpan $time $from $to
    if {$period <= 0} {
        error "measure: period $period is not positive"
    }
    set first [expr {int(ceil(($from - $start) / $period - 1e-9))}]
    set last [expr {int(floor(($to - $start) / $period + 1e-9))}]
    if {$last - $first < 4} {
        error "measure: window \[$from, $to\] holds fewer than four whole periods"
    }
    set begin [expr {$start + $first * $period}]
    set means [cycle_means $time $values $begin $period]
    set means [lrange $means 0 [expr {$last - $first - 1}]]
    set count [llength $means]
    if {$count != $last - $first} {
        error "measure: run ends before the window's last period"
    }
    set centre [expr {($count - 1) / 2.0}]
    set sum 0.0
    foreach mean $means {
        set sum [expr {$sum + $mean}]
    }
    set average [expr {$sum / $count}]
    set covariance 0.0
    set variance 0.0
    set k 0
    foreach mean $means {
        set covariance [expr {$covariance + ($k - $centre) * ($mean - $average)}]
        set variance [expr {$variance + ($k - $centre) ** 2}]
        incr k
    }
    return [expr {$covariance / $variance * $count}]
}

# fails when the window's cycle means drift by more than a tenth of the settling band
proc measure::settled {time values start period from to tolerance} {
    if {$tolerance <= 0} {
        error "measure: tolerance $tolerance is not positive"
    }
    set limit [expr {0.1 * $tolerance * abs([Mean $time $values $from $to])}]
    set change [drift $time $values $start $period $from $to]
    if {abs($change) > $limit} {
        error [format "measure: cycle means drift by %.4g across \[%g, %g\], more than %.4g" $change $from $to $limit]
    }
    return $change
}

proc measure::settling {time values start period final_from final_to tolerance} {
    Check $time $values
    if {$tolerance <= 0} {
        error "measure: tolerance $tolerance is not positive"
    }
    settled $time $values $start $period $final_from $final_to $tolerance
    set final [Mean $time $values $final_from $final_to]
    set band [expr {$tolerance * abs($final)}]
    set means [cycle_means $time $values $start $period]
    # only periods that end by final_to count, so a later disable does not read as unsettled
    set count [expr {int(($final_to - $start) / $period + 1e-9)}]
    set means [lrange $means 0 [expr {$count - 1}]]
    set settled 0
    set k 0
    foreach mean $means {
        incr k
        if {abs($mean - $final) > $band} {
            set settled $k
        }
    }
    if {$settled == [llength $means]} {
        error "measure: never settles within [expr {100.0 * $tolerance}]% of $final after $start"
    }
    return [expr {$settled * $period}]
}

proc measure::average {time values from period count} {
    Check $time $values
    if {$period <= 0 || $count < 1} {
        error "measure: need a positive period and count, got $period and $count"
    }
    set to [expr {$from + $count * $period}]
    if {$to > [lindex $time end] + 1e-9 * $period} {
        error "measure: run ends at [lindex $time end], before $count periods from $from"
    }
    return [Mean $time $values $from [expr {min($to, [lindex $time end])}]]
}

# iout is positive for current delivered to the load, idd positive for current drawn from the supply
proc measure::efficiency {time vout iout vdd idd from period count} {
    foreach values [list $vout $iout $vdd $idd] {
        Check $time $values
    }
    set output {}
    foreach v $vout i $iout {
        lappend output [expr {$v * $i}]
    }
    set input {}
    foreach v $vdd i $idd {
        lappend input [expr {$v * $i}]
    }
    set power_out [average $time $output $from $period $count]
    set power_in [average $time $input $from $period $count]
    if {$power_in <= 0} {
        error "measure: supply power $power_in is not positive"
    }
    if {$power_out < 0} {
        error "measure: output power $power_out is negative"
    }
    return [expr {100.0 * $power_out / $power_in}]
}

# direction max or min picks that extreme, abs the value of largest magnitude with its sign
proc measure::worst {values direction} {
    if {$direction ni {max min abs}} {
        error "measure: direction '$direction' is not max, min or abs"
    }
    if {[llength $values] == 0} {
        error "measure: no values to pick from"
    }
    set pick [lindex $values 0]
    foreach value [lrange $values 1 end] {
        switch -- $direction {
            max {if {$value > $pick} {set pick $value}}
            min {if {$value < $pick} {set pick $value}}
            abs {if {abs($value) > abs($pick)} {set pick $value}}
        }
    }
    return $pick
}

# first crossing of half the enable swing
proc measure::enable_edge {time enable} {
    set high [tcl::mathfunc::max {*}$enable]
    foreach t $time v $enable {
        if {$v > $high / 2} {
            return $t
        }
    }
    error "the enable input never rose"
}
