# usage: tclsh scripts/model.tcl fit ?CORNER ?jobs?? | model | all ?jobs? | fits ?jobs? | startup CORNER | records
source [file join [file dirname [info script]] kit.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable project $kit::project
    variable corners {
        typical   {process tt vdd 1.2  temp 25}
        slow_cold {process ss vdd 1.08 temp -40}
        fast_cold {process ff vdd 1.32 temp -40}
        fast_hot  {process ff vdd 1.32 temp 125}
    }
    # blocks that the decks include as cells; signoff's netlist or the extraction stands in for them
    variable blocks {pump_array pump_unit clock_driver comparator divider discharge}
    variable sources {
        model/fits.sv rtl/ctrl.sv model/clock_driver.sv model/comparator.sv model/divider.sv
        model/pump.sv model/tollgatepump_model.sv
    }
    # levels and times of the pump fit in each range, as tb/fit_pump.sp takes them
    variable ranges {
        active  {period 25e-9  segb 1 first 303e-9 fast 25e-9  slow 125e-9 means 3}
        standby {period 250e-9 segb 0 first 353e-9 fast 100e-9 slow 400e-9 means 1}
    }
    variable levels {1.5 2.4 3.3}
    variable units {active 4 standby 1}
    # junction leakage of a parked segment's nodes at 125 C, from the plan, halving every 10 C below
    variable leak_hot 1e-3
}

proc model::fail {message} {
    puts stderr "model: $message"
    exit 1
}

interp alias {} model::read_file {} kit::read_file
interp alias {} model::write_file {} kit::write_file

# figures that a deck printed as "name = number"
proc model::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_]+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no $name in the deck's output"
        }
    }
    return $found
}

# a run deck: the bench's title, the corner's header, the cells, the bench without its own cell
# includes, then parameters that override the bench's defaults (the supply last)
proc model::deck {bench header cells path parameters} {
    variable project
    variable blocks
    set lines [split [read_file [file join $project $bench]] \n]
    set deck [list [lindex $lines 0] $header]
    foreach include $cells {
        lappend deck ".include $include"
    }
    set pattern "^\\.include\\s+(build/netlist|spice)/([join $blocks |])\\.spice\\s*\$"
    foreach line [lrange $lines 1 end] {
        if {[regexp $pattern [string trim $line]] || [string trim $line] eq ".end"} {
            continue
        }
        if {[dict exists $parameters tran] && [regexp {^tran\s} $line]} {
            set line [dict get $parameters tran]
        }
        lappend deck $line
    }
    dict for {name value} $parameters {
        if {$name ne "tran"} {
            lappend deck ".param $name=$value"
        }
    }
    lappend deck ".end"
    write_file $path [join $deck \n]\n
}

# where the corner's models and cells come from: signoff's run folder, or the kit's header and the
# extraction of the drawn core beside the schematics of the other blocks
proc model::setting {corner} {
    variable project
    variable corners
    if {[info exists ::env(SIGNOFF_DIR)]} {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
            if {![info exists ::env($name)]} {
                fail "$name is not set"
            }
        }
        set header [read_file $::env(SIGNOFF_HEADER)]
        set stdcells [file join $kit::root ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
        append header "\n.include $stdcells"
        return [dict create name $::env(SIGNOFF_CORNER) folder $::env(SIGNOFF_DIR) header $header \
            cells [list $::env(SIGNOFF_NETLIST)] vdd $::env(SIGNOFF_VDD) temp $::env(SIGNOFF_TEMP)]
    }
    if {![dict exists $corners $corner]} {
        fail "unknown corner '$corner'; expected one of [dict keys $corners]"
    }
    dict with corners $corner {}
    set cells {}
    foreach cell {pump_array comparator} {
        set path [file join $project build extracted $cell.spice]
        if {![file isfile $path]} {
            fail "no extraction $path; run signoff extract first"
        }
        lappend cells $path
    }
    foreach cell {clock_driver divider discharge} {
        set path [file join $project build netlist $cell.spice]
        if {![file isfile $path]} {
            fail "no netlist $path; run make netlist first"
        }
        lappend cells $path
    }
    return [dict create name $corner folder [file join $project build model $corner] \
        header [kit::header $process $temp $vdd] cells $cells vdd $vdd temp $temp]
}

# the drawn core's extraction, as make pex takes it
proc model::extract {} {
    variable project
    foreach {config cell} {signoff/pump_array.toml pump_array signoff/comparator.toml comparator} {
        if {[catch {exec signoff extract $config $cell 2>@1} message]} {
            fail "signoff extract $config $cell failed: $message"
        }
        if {![file isfile [file join $project build extracted $cell.spice]]} {
            fail "signoff extract wrote no build/extracted/$cell.spice"
        }
    }
}

# folders of the block runs of one corner, each with its deck
proc model::prepare_fits {setting} {
    variable project
    variable ranges
    variable levels
    set folders {}
    dict for {range plan} $ranges {
        dict with plan {}
        set step2 [expr {$first + $slow}]
        set step3 [expr {$step2 + $fast + $slow}]
        set idle [expr {$step3 + $fast + $slow}]
        set stop [expr {$idle + 2 * $period + 41e-9}]
        set parameters [dict create period $period segb $segb first $first fast $fast slow $slow \
            level1 [lindex $levels 0] level2 [lindex $levels 1] level3 [lindex $levels 2] \
            tran [format "tran 1n %.6gn 0 1n uic" [expr {$stop * 1e9}]] vdd [dict get $setting vdd]]
        lappend folders [Folder $setting pump_$range tb/fit_pump.sp $parameters]
    }
    foreach block {comparator divider} {
        lappend folders [Folder $setting $block tb/fit_$block.sp [dict create vdd [dict get $setting vdd]]]
    }
    return $folders
}

proc model::Folder {setting name bench parameters} {
    variable project
    set folder [file join [dict get $setting folder] $name]
    file delete -force $folder
    file mkdir $folder
    kit::spiceinit $folder $project
    deck $bench [dict get $setting header] [dict get $setting cells] [file join $folder run.sp] $parameters
    return $folder
}

# cycle means of the last periods before a level ends, carried to their limit where they still
# approach it geometrically
proc model::level_mean {time values end period count} {
    set start [expr {$end - $count * $period}]
    set means [lrange [measure::cycle_means $time $values $start $period] 0 [expr {$count - 1}]]
    if {[llength $means] != $count} {
        error "the run ends before [format %.4g $end] s"
    }
    if {$count < 3} {
        return [lindex $means end]
    }
    lassign [lrange $means end-2 end] first second third
    set before [expr {$second - $first}]
    set after [expr {$third - $second}]
    if {$before == 0 || $after / $before <= 0 || $after / $before >= 1} {
        return $third
    }
    set ratio [expr {$after / $before}]
    return [expr {$third + $after * $ratio / (1 - $ratio)}]
}

# least-squares line y = a + b x
proc model::line {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "no line through [llength $xs] equal points"
    }
    set b [expr {($n * $sxy - $sx * $sy) / $denominator}]
    set a [expr {($sy - $b * $sx) / $n}]
    return [list $a $b]
}

# open-loop voltage, output resistance and supply charge per edge of one range, from its levels,
# and the idle supply with the phase still
proc model::fit_range {range table} {
    variable ranges
    variable levels
    dict with ranges $range {}
    set time [dict get $table time]
    set iout [dict get $table iout]
    set idd [dict get $table idd]
    set step2 [expr {$first + $slow}]
    set step3 [expr {$step2 + $fast + $slow}]
    set idle [expr {$step3 + $fast + $slow}]

    set currents {}
    set supplies {}
    foreach end [list $step2 $step3 $idle] {
        lappend currents [level_mean $time $iout $end $period $means]
        lappend supplies [level_mean $time $idd $end $period $means]
    }
    lassign [line $levels $currents] intercept slope
    if {$slope >= 0} {
        error "the $range output current does not fall with VOUT"
    }
    set rout [expr {-1.0 / $slope}]
    set voc [expr {$intercept * $rout}]
    set residual 0.0
    foreach level $levels current $currents {
        set residual [expr {max($residual, abs($current - ($voc - $level) / $rout))}]
    }
    lassign [line $currents $supplies] supply_intercept supply_slope
    set quiet [lindex [measure::cycle_means $time $idd [expr {$idle + $period}] $period] 0]
    set held [expr {$idle + 2 * $period}]
    set baseline [lindex [measure::cycle_means $time $iout [expr {$idle + $period}] $period] 0]
    set displaced [expr {-([lindex [measure::cycle_means $time $iout $held 40e-9] 0] - $baseline) * 40e-9}]
    set frequency [expr {1.0 / $period}]
    set fit [dict create voc $voc rout $rout frequency $frequency supply_slope $supply_slope \
        supply_charge [expr {($supply_intercept - $quiet) / (2 * $frequency)}] idle $quiet \
        capacity [expr {($voc - 3.0) / $rout}] residual $residual currents $currents]
    if {$range eq "active"} {
        dict set fit storage [storage $time $iout $currents $period [list $step2 $step3] $fast $slow \
            [expr {$displaced / 0.1}]]
    }
    return $fit
}

# charge that the pump holds for each volt of VOUT, from the deficit of its output current after
# each step of the held level against the level's final current, and the share of that deficit
# left after each period. The part that the output node holds between taken edges (its junctions
# and the flying capacitors whose switches conduct) comes from a step with the phase still.
proc model::storage {time iout finals period steps fast slow output} {
    variable levels
    set totals {}
    set ratios {}
    foreach step $steps index {1 2} {
        set final [lindex $finals $index]
        set change [expr {[lindex $levels $index] - [lindex $levels $index-1]}]
        set count [expr {int(round(($fast + $slow) / $period))}]
        set deficits {}
        foreach mean [lrange [measure::cycle_means $time $iout $step $period] 0 [expr {$count - 1}]] {
            lappend deficits [expr {$final - $mean}]
        }
        set decay {}
        for {set k 1} {$k < $count - 2} {incr k} {
            set this [lindex $deficits $k]
            set next [lindex $deficits $k+1]
            if {$this > 0 && $next > 0 && $next < $this} {
                lappend decay [expr {$next / $this}]
            }
        }
        if {[llength $decay] == 0} {
            error "the output current does not settle geometrically after the step at [format %.4g $step] s"
        }
        set ratio [expr {[tcl::mathop::+ {*}$decay] / [llength $decay]}]
        set tail [expr {[lindex $deficits end] * $ratio / (1 - $ratio)}]
        lappend totals [expr {([tcl::mathop::+ {*}$deficits] + $tail) * $period / $change}]
        lappend ratios $ratio
    }
    set average {values {expr {[tcl::mathop::+ {*}$values] / [llength $values]}}}
    set total [apply $average $totals]
    if {$output < 0 || $output > $total} {
        error [format "the output node's capacitance %.3g F is not within the pump's %.3g F" $output $total]
    }
    return [dict create internal [expr {$total - $output}] output $output ratio [apply $average $ratios]]
}

# the parameters of one corner from its block runs
proc model::fit {setting folders {logs ""}} {
    variable units
    variable leak_hot
    if {$logs eq ""} {
        set logs [kit::batch $folders [dict get $setting jobs]]
    }
    foreach folder $folders {
        if {[dict get $logs $folder] eq ""} {
            error "ngspice failed in $folder; see $folder/run.log"
        }
    }
    set folder [dict get $setting folder]
    set active [fit_range active [measure::read_table [file join $folder pump_active fit_pump.dat]]]
    set standby [fit_range standby [measure::read_table [file join $folder pump_standby fit_pump.dat]]]
    set clock [figures [dict get $logs [file join $folder pump_active]] {strobe_delay_ns strobe_width_ns plate_delay_ns}]
    set comparator [figures [dict get $logs [file join $folder comparator]] {offset_mv strobe_fc decision_ns floor_mv}]
    set divider [figures [dict get $logs [file join $folder divider]] \
        {ratio fast_ratio divider_ua tap_pf divider_us reference_ns load_pf discharge_kohm}]

    # strobe charge and leakage of the clock driver from its idle supply at the two frequencies
    set fast [dict get $active frequency]
    set slow [dict get $standby frequency]
    set strobe [expr {([dict get $active idle] - [dict get $standby idle]) / (2 * ($fast - $slow))}]
    set leakage [expr {[dict get $standby idle] - 2 * $slow * $strobe}]

    set storage [dict get $active storage]
    set temp [dict get $setting temp]
    set parameters [dict create vdd [dict get $setting vdd] temp $temp]
    foreach range {active standby} {
        set fit [set $range]
        foreach name {voc rout frequency supply_slope supply_charge} {
            dict set parameters ${name}_$range [dict get $fit $name]
        }
        dict set parameters units_$range [dict get $units $range]
    }
    dict set parameters internal_capacitance [dict get $storage internal]
    dict set parameters internal_ratio [dict get $storage ratio]
    dict set parameters output_capacitance [dict get $storage output]
    dict set parameters parked_leak [expr {$leak_hot * 2 ** (($temp - 125) / 10.0)}]
    dict set parameters strobe_delay [expr {[dict get $clock strobe_delay_ns] * 1e-9}]
    dict set parameters strobe_width [expr {[dict get $clock strobe_width_ns] * 1e-9}]
    dict set parameters plate_delay [expr {[dict get $clock plate_delay_ns] * 1e-9}]
    dict set parameters strobe_charge $strobe
    dict set parameters clock_leakage $leakage
    dict set parameters offset [expr {[dict get $comparator offset_mv] * 1e-3}]
    dict set parameters decision_delay [expr {[dict get $comparator decision_ns] * 1e-9}]
    dict set parameters comparator_charge [expr {[dict get $comparator strobe_fc] * 1e-15}]
    dict set parameters input_floor [expr {[dict get $comparator floor_mv] * 1e-3}]
    dict set parameters ratio [dict get $divider ratio]
    dict set parameters fast_ratio [dict get $divider fast_ratio]
    dict set parameters divider_time_constant [expr {[dict get $divider divider_us] * 1e-6}]
    dict set parameters divider_resistance [expr {3.0 / ([dict get $divider divider_ua] * 1e-6)}]
    dict set parameters reference_time_constant [expr {[dict get $divider reference_ns] * 1e-9}]
    dict set parameters load_capacitance [expr {[dict get $divider load_pf] * 1e-12}]
    dict set parameters discharge_resistance [expr {[dict get $divider discharge_kohm] * 1e3}]

    set figures [dict create \
        capacity_active_ua [expr {[dict get $active capacity] * 1e6}] \
        capacity_standby_ua [expr {[dict get $standby capacity] * 1e6}] \
        residual_active_ua [expr {[dict get $active residual] * 1e6}] \
        residual_standby_ua [expr {[dict get $standby residual] * 1e6}]]
    return [list $parameters $figures]
}

proc model::print_fit {parameters figures} {
    dict for {name value} $parameters {
        puts [format "%s = %.6g" $name $value]
    }
    dict for {name value} $figures {
        puts [format "%s = %.5g" $name $value]
    }
}

proc model::write_fit {path corner parameters} {
    set lines [list "# generated by scripts/model.tcl from block simulations of the extracted core at $corner"]
    dict for {name value} $parameters {
        lappend lines [format "%s = %.8g" $name $value]
    }
    file mkdir [file dirname $path]
    write_file $path [join $lines \n]\n
}

# the model's binary, built once into a folder
proc model::verilate {folder top bench} {
    variable project
    variable sources
    set files {}
    foreach source [concat $sources [list $bench]] {
        lappend files [file join $project $source]
    }
    file mkdir $folder
    if {[catch {exec verilator --binary --timing -Wno-fatal -O2 --top-module $top -Mdir $folder -o $top \
            {*}$files >[file join $folder verilator.log] 2>@1} message]} {
        error "verilator failed on $bench; see $folder/verilator.log"
    }
    return [file join $folder $top]
}

# start-up figures of a table of time, v(vout), idd, iout, v(vdd) and v(en), by the measurement
# code of the whole-circuit benches: the settled window is the last count periods
proc model::startup_figures {path {count 30}} {
    set table [measure::read_table $path]
    set time [dict get $table time]
    set vout [dict get $table v(vout)]
    set idd [dict get $table idd]
    set enable [dict get $table v(en)]
    set half [expr {[tcl::mathfunc::max {*}$enable] / 2}]
    set start ""
    foreach t $time v $enable {
        if {$v > $half} {
            set start $t
            break
        }
    }
    if {$start eq ""} {
        error "$path: the enable input never rose"
    }
    set period 25e-9
    set to [lindex $time end]
    set from [expr {$to - $count * $period}]
    return [dict create \
        vout [measure::average $time $vout $from $period $count] \
        ripple [measure::ripple $time $vout $from $to] \
        drift [measure::settled $time $vout $start $period $from $to 0.02] \
        startup [measure::settling $time $vout $start $period $from $to 0.02] \
        supply [measure::average $time $idd $from $period $count]]
}

# the model through the start-up of tb/startup.sp at one corner's fits
proc model::model_startup {binary fits folder} {
    file mkdir $folder
    set table [file join $folder startup.dat]
    # the model's loop has no noise, so its pulse pattern beats with the load and its cycle means
    # ramp and jump by up to 10 mV over about 2 us; its window spans several such beats
    if {[catch {exec $binary +fits=$fits +out=$table +stop=12500 >[file join $folder model.log] 2>@1} message]} {
        error "the model failed at $fits; see $folder/model.log"
    }
    return [startup_figures $table 400]
}

proc model::transistor_startup {setting} {
    variable project
    set folder [file join [dict get $setting folder] startup]
    file delete -force $folder
    file mkdir $folder
    kit::spiceinit $folder $project
    deck tb/startup.sp [dict get $setting header] [dict get $setting cells] [file join $folder run.sp] \
        [dict create vdd [dict get $setting vdd]]
    return $folder
}

proc model::compare {model transistors} {
    set figures [dict create]
    foreach {name scale unit} {vout 1 v ripple 1e3 mv startup 1e6 us supply 1e3 ma} {
        dict set figures model_${name}_$unit [expr {[dict get $model $name] * $scale}]
        dict set figures transistor_${name}_$unit [expr {[dict get $transistors $name] * $scale}]
    }
    foreach name {startup vout ripple supply} {
        set reference [dict get $transistors $name]
        dict set figures ${name}_error_pct [expr {100.0 * abs([dict get $model $name] - $reference) / abs($reference)}]
    }
    return $figures
}

proc model::usage {} {
    puts stderr "usage: tclsh scripts/model.tcl fit ?CORNER ?jobs?? | model | all ?jobs? | fits ?jobs? | startup CORNER | records"
    exit 2
}

proc model::jobs {argument} {
    if {$argument eq ""} {
        return 2
    }
    if {![string is integer -strict $argument] || $argument < 1} {
        fail "jobs must be a positive whole number, not '$argument'"
    }
    return $argument
}

# fits at every corner from the extraction, written to model/fits; the block runs of all corners
# share the jobs
proc model::all_fits {jobs} {
    variable project
    variable corners
    extract
    set settings [dict create]
    set folders {}
    foreach corner [dict keys $corners] {
        set setting [setting $corner]
        dict set settings $corner $setting
        dict set settings $corner blocks [prepare_fits $setting]
        lappend folders {*}[dict get $settings $corner blocks]
    }
    set logs [kit::batch $folders $jobs]
    set results [dict create]
    dict for {corner setting} $settings {
        lassign [fit $setting [dict get $setting blocks] $logs] parameters figures
        write_fit [file join $project model fits $corner.fit] $corner $parameters
        puts "$corner:"
        print_fit $parameters $figures
        dict set results $corner $figures
    }
    return $results
}

proc model::table {rows} {
    set format "%-10s %10s %10s %10s %10s %10s %10s %10s"
    puts [format $format corner model_us spice_us error_pct model_v spice_v model_mv spice_mv]
    dict for {corner figures} $rows {
        dict with figures {}
        puts [format $format $corner [format %.4g $model_startup_us] [format %.4g $transistor_startup_us] \
            [format %.3g $startup_error_pct] [format %.5g $model_vout_v] [format %.5g $transistor_vout_v] \
            [format %.4g $model_ripple_mv] [format %.4g $transistor_ripple_mv]]
    }
}

# summary rows of the records bench: time, lowest, highest, mean, load, range, ready, supply_charge
proc model::summary {path} {
    set table [measure::read_table $path]
    foreach name {time lowest highest mean load range ready supply_charge} {
        if {![dict exists $table $name]} {
            error "$path: no column $name"
        }
    }
    return $table
}

# first index at or after a time
proc model::index_at {time t} {
    set index 0
    foreach value $time {
        if {$value >= $t} {
            return $index
        }
        incr index
    }
    error "time [format %.4g $t] s is past the end of the record"
}

# lowest and highest VOUT from one index up to another, and the time after the first index at which
# the interval means come back for good within a band about a level
proc model::excursion {table from to level band} {
    set lowest [lindex [dict get $table lowest] $from]
    set highest [lindex [dict get $table highest] $from]
    set back $from
    for {set i $from} {$i < $to} {incr i} {
        set lowest [expr {min($lowest, [lindex [dict get $table lowest] $i])}]
        set highest [expr {max($highest, [lindex [dict get $table highest] $i])}]
        if {abs([lindex [dict get $table mean] $i] - $level) > $band} {
            set back [expr {$i + 1}]
        }
    }
    if {$back >= $to} {
        error "VOUT does not come back within [format %.3g $band] V of [format %.4g $level] V"
    }
    set time [dict get $table time]
    return [list $lowest $highest [expr {[lindex $time $back] - [lindex $time $from]}]]
}

proc model::window_mean {table from to} {
    set sum 0.0
    foreach value [lrange [dict get $table mean] $from [expr {$to - 1}]] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / ($to - $from)}]
}

proc model::write_csv {path generator header rows} {
    set lines [list "# generated by $generator" [join $header ,]]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    file mkdir [file dirname $path]
    write_file $path [join $lines \n]\n
}

# the records too long for CI, from the committed fits
proc model::records {} {
    variable project
    variable corners
    set folder [file join $project build model records]
    file mkdir $folder
    set binary [verilate [file join $folder verilator] records_bench model/records_bench.sv]
    set generator "scripts/model.tcl records from the fits in model/fits"
    set out [file join $project doc records]
    foreach corner [dict keys $corners] {
        if {![file isfile [file join $project model fits $corner.fit]]} {
            error "no fits for $corner in model/fits; run tclsh scripts/model.tcl fits first"
        }
    }
    set run {{binary fits path arguments} {
        if {[catch {exec $binary +fits=$fits +out=$path {*}$arguments >$path.log 2>@1}]} {
            error "the records bench failed; see $path.log"
        }
        return [model::summary $path]
    }}

    # 2 ms of standby with segment B parked, then a wake to the active range at 125 C
    set fits [file join $project model fits fast_hot.fit]
    set table [apply $run $binary $fits [file join $folder standby_wake.dat] {+scenario=standby_wake +standby=2e6}]
    set time [dict get $table time]
    set wake [lsearch -exact -real [dict get $table range] 1]
    set settled [index_at $time [expr {[lindex $time $wake] - 100e-6}]]
    set standby [window_mean $table $settled $wake]
    set final [index_at $time [expr {[lindex $time end] - 5e-6}]]
    set active [window_mean $table $final [llength $time]]
    lassign [excursion $table $wake [llength $time] $active [expr {0.02 * $active}]] lowest highest recovery
    set charge [dict get $table supply_charge]
    set standby_supply [expr {([lindex $charge $wake] - [lindex $charge $settled]) \
        / ([lindex $time $wake] - [lindex $time $settled])}]
    set ready_low 0
    foreach ready [lrange [dict get $table ready] $settled end] {
        if {!$ready} {
            incr ready_low
        }
    }
    set rows [list \
        [list standby_mean_v [format %.5f $standby]] \
        [list standby_supply_ua [format %.3f [expr {$standby_supply * 1e6}]]] \
        [list droop_mv [format %.2f [expr {($standby - $lowest) * 1e3}]]] \
        [list recovery_ns [format %.1f [expr {$recovery * 1e9}]]] \
        [list active_mean_v [format %.5f $active]] \
        [list ready_low_intervals $ready_low]]
    write_csv [file join $out standby_wake.csv] $generator {figure value} $rows
    puts "standby of 2 ms then wake, fast_hot fits:"
    foreach row $rows {
        puts "  [lindex $row 0] = [lindex $row 1]"
    }

    # sleep and wake sequences, and load steps, at each corner
    set sequences {}
    set steps {}
    set histogram {}
    foreach corner [dict keys $corners] {
        set fits [file join $project model fits $corner.fit]
        set table [apply $run $binary $fits [file join $folder sleep_wake_$corner.dat] \
            {+scenario=sleep_wake +cycles=10 +sleep=100e3 +wake=20e3}]
        set time [dict get $table time]
        set ranges [dict get $table range]
        set cycle 0
        set worst_droop 0.0
        for {set i 1} {$i < [llength $time]} {incr i} {
            if {[lindex $ranges $i] == 1 && [lindex $ranges $i-1] == 0} {
                incr cycle
                set before [window_mean $table [index_at $time [expr {[lindex $time $i] - 20e-6}]] $i]
                set end [lsearch -start $i -exact -real $ranges 0]
                if {$end < 0} {
                    set end [llength $time]
                }
                set after [window_mean $table [index_at $time [expr {[lindex $time $end-1] - 5e-6}]] $end]
                lassign [excursion $table $i $end $after [expr {0.02 * $after}]] lowest highest recovery
                set droop [expr {($before - $lowest) * 1e3}]
                set worst_droop [expr {max($worst_droop, $droop)}]
                lappend sequences [list $corner $cycle [format %.5f $before] [format %.5f $lowest] \
                    [format %.2f $droop] [format %.1f [expr {$recovery * 1e9}]] [format %.5f $after]]
            }
        }
        if {$cycle != 10} {
            error "$corner: $cycle wakes in the sleep and wake record, not 10"
        }
        puts [format "sleep and wake, %s: 10 wakes, largest droop %.2f mV" $corner $worst_droop]

        set table [apply $run $binary $fits [file join $folder load_steps_$corner.dat] \
            {+scenario=load_steps +steps=200 +seed=1}]
        set time [dict get $table time]
        set loads [dict get $table load]
        set first [index_at $time 10e-6]
        set level [window_mean $table [index_at $time 5e-6] $first]
        set starts {}
        for {set i $first} {$i < [llength $time]} {incr i} {
            if {[lindex $loads $i] != [lindex $loads $i-1]} {
                lappend starts $i
            }
        }
        lappend starts [llength $time]
        set count 0
        set lows {}
        set highs {}
        set slowest 0.0
        foreach start [lrange $starts 0 end-1] end [lrange $starts 1 end] {
            incr count
            lassign [excursion $table $start $end $level [expr {0.01 * $level}]] lowest highest recovery
            lappend lows $lowest
            lappend highs $highest
            set slowest [expr {max($slowest, $recovery)}]
            lappend steps [list $corner $count [format %.2f [expr {[lindex $loads $start-1] * 1e6}]] \
                [format %.2f [expr {[lindex $loads $start] * 1e6}]] [format %.5f $lowest] [format %.5f $highest] \
                [format %.1f [expr {$recovery * 1e9}]]]
        }
        foreach bin [lsort -real -unique [concat [Bins $lows] [Bins $highs]]] {
            lappend histogram [list $corner [format %.3f $bin] [Count $lows $bin] [Count $highs $bin]]
        }
        puts [format "load steps, %s: %d steps, VOUT %.4f to %.4f V, slowest recovery to 1%% %.0f ns" \
            $corner $count [tcl::mathfunc::min {*}$lows] [tcl::mathfunc::max {*}$highs] [expr {$slowest * 1e9}]]
    }
    write_csv [file join $out sleep_wake.csv] $generator \
        {corner wake standby_mean_v lowest_v droop_mv recovery_ns active_mean_v} $sequences
    write_csv [file join $out load_steps.csv] $generator \
        {corner step from_ua to_ua lowest_v highest_v recovery_ns} $steps
    write_csv [file join $out load_steps_histogram.csv] $generator \
        {corner bin_v lowest_count highest_count} $histogram
}

# 5 mV bins
proc model::Bins {values} {
    set bins {}
    foreach value $values {
        lappend bins [expr {floor($value / 0.005) * 0.005}]
    }
    return $bins
}

proc model::Count {values bin} {
    set count 0
    foreach value $values {
        if {floor($value / 0.005) * 0.005 == $bin} {
            incr count
        }
    }
    return $count
}

# the commands run only when the script is run, not sourced
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set command [lindex $argv 0]
    if {[catch {
        switch -- $command {
            fit {
                # under signoff the corner comes from its run, otherwise from the command line
                set signoff [info exists ::env(SIGNOFF_DIR)]
                if {$signoff ? [llength $argv] != 1 : [llength $argv] ni {2 3}} {
                    model::usage
                }
                if {!$signoff} {
                    model::extract
                }
                set setting [model::setting [lindex $argv 1]]
                dict set setting jobs [model::jobs [lindex $argv 2]]
                lassign [model::fit $setting [model::prepare_fits $setting]] parameters figures
                model::print_fit $parameters $figures
            }
            model {
                if {[llength $argv] != 1} {
                    model::usage
                }
                set setting [model::setting ""]
                dict set setting jobs 2
                set folder [dict get $setting folder]
                # the whole circuit runs on one core while the block runs take the other
                set startup [model::transistor_startup $setting]
                set blocks [model::prepare_fits $setting]
                set logs [kit::batch [concat [list $startup] $blocks] 2]
                lassign [model::fit $setting $blocks $logs] parameters figures
                set fits [file join $folder [dict get $setting name].fit]
                model::write_fit $fits [dict get $setting name] $parameters
                set binary [model::verilate [file join $folder verilator] startup_bench model/startup_bench.sv]
                set model [model::model_startup $binary $fits [file join $folder model]]
                if {[dict get $logs $startup] eq ""} {
                    error "ngspice failed on tb/startup.sp; see $startup/run.log"
                }
                set transistors [model::startup_figures [file join $startup startup.dat]]
                model::print_fit $parameters $figures
                dict for {name value} [model::compare $model $transistors] {
                    puts [format "%s = %.5g" $name $value]
                }
            }
            fits {
                if {[llength $argv] > 2} {
                    model::usage
                }
                model::all_fits [model::jobs [lindex $argv 1]]
            }
            startup - all {
                if {$command eq "startup"} {
                    if {[llength $argv] != 2} {
                        model::usage
                    }
                    set chosen [lindex $argv 1]
                    set jobs 1
                    if {![dict exists $model::corners $chosen]} {
                        model::fail "unknown corner '$chosen'; expected one of [dict keys $model::corners]"
                    }
                    model::extract
                } else {
                    if {[llength $argv] > 2} {
                        model::usage
                    }
                    set jobs [model::jobs [lindex $argv 1]]
                    model::all_fits $jobs
                    set chosen [dict keys $model::corners]
                }
                set binary [model::verilate [file join $model::project build model verilator] startup_bench \
                    model/startup_bench.sv]
                set folders {}
                foreach corner $chosen {
                    set setting [model::setting $corner]
                    set fits [file join $model::project model fits $corner.fit]
                    if {![file isfile $fits]} {
                        error "no fits for $corner in model/fits; run tclsh scripts/model.tcl fits first"
                    }
                    dict set models $corner [model::model_startup $binary $fits [file join [dict get $setting folder] model]]
                    lappend folders [model::transistor_startup $setting]
                }
                puts "running tb/startup.sp at [join $chosen {, }], $jobs at a time"
                flush stdout
                set logs [kit::batch $folders $jobs]
                set rows [dict create]
                foreach corner $chosen folder $folders {
                    if {[dict get $logs $folder] eq ""} {
                        error "ngspice failed on tb/startup.sp at $corner; see $folder/run.log"
                    }
                    dict set rows $corner [model::compare [dict get $models $corner] \
                        [model::startup_figures [file join $folder startup.dat]]]
                }
                model::table $rows
            }
            records {
                if {[llength $argv] != 1} {
                    model::usage
                }
                model::records
            }
            default {
                model::usage
            }
        }
    } message]} {
        model::fail $message
    }
}
