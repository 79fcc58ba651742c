set root [file normalize [file join [file dirname [info script]] ..]]
set config [file join $root flow ctrl config.mk]
set design ihp-sg13g2/ctrl/base

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc flow_make {work log args} {
    global config env
    set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 {*}$args]
    if {[catch {exec {*}$command >>$log 2>@1}]} {
        fail "make $args stopped; see $log"
    }
}

proc run {work} {
    global env design
    foreach name {FLOW_HOME} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    set start [clock milliseconds]
    # only a folder of an earlier run is emptied
    if {[file exists $work] && [llength [glob -nocomplain -directory $work *]] > 0
            && ![file exists [file join $work flow.log]]} {
        fail "$work holds files of something else"
    }
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    close [open $log w]
    flow_make $work $log finish

    # the deck's density rules are left to the chip, whose fill covers the block
    set gds [file join $work results $design 6_final.gds]
    set deck [file join $env(FLOW_HOME) platforms ihp-sg13g2 drc sg13g2_maximal.lydrc]
    set report [file join $work reports $design 6_drc_block.lyrdb]
    set command [list klayout -b -zz -rd in_gds=$gds -rd report_file=$report \
        -rd densityRules=false -rd threads=1 -r $deck]
    if {[catch {exec {*}$command >[file join $work logs $design 6_drc_block.log] 2>@1}]} {
        fail "klayout drc stopped; see [file join $work logs $design 6_drc_block.log]"
    }
    puts [format "flow_minutes = %.2f" [expr {([clock milliseconds] - $start) / 60000.0}]]
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc metric {path key} {
    set text [read_text $path]
    set number {-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    if {![regexp "\"[string map {: \\:} $key]\":\\s*($number)\\s*\[,\}\]" $text -> value]} {
        fail "no number for $key in $path"
    }
    return $value
}

proc report {work} {
    global design
    set logs [file join $work logs $design]
    set reports [file join $work reports $design]

    set final [file join $logs 6_report.json]
    set setup [metric $final finish__timing__setup__ws]
    set hold [metric $final finish__timing__hold__ws]

    set route [file join $logs 5_2_route.json]
    set counts [dict create]
    dict set counts routing [metric $route detailedroute__route__drc_errors]
    dict set counts antenna [metric $route detailedroute__antenna__violating__nets]
    dict set counts placement [metric [file join $logs 3_5_place_dp.json] detailedplace__design__violations]

    set drc [read_text [file join $reports 6_drc_block.lyrdb]]
    if {![regexp {</items>} $drc]} {
        fail "the drc report has no items section"
    }
    dict set counts drc [regexp -all {<item>} $drc]

    set violations 0
    dict for {name count} $counts {
        if {![string is integer -strict $count] || $count < 0} {
            fail "$name count is $count"
        }
        incr violations $count
    }
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "violations = $violations"
    dict for {name count} $counts {
        puts "violations_$name = $count"
    }
}

set work [file join $root build flow]
switch -- [lindex $argv 0] {
    run {
        if {[llength $argv] > 1} {
            set work [file normalize [lindex $argv 1]]
        }
        run $work
        report $work
    }
    report {
        if {[llength $argv] > 1} {
            set work [file normalize [lindex $argv 1]]
        }
        report $work
    }
    default {
        fail "usage: tclsh scripts/flow.tcl run|report ?folder?"
    }
}
