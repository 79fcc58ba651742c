namespace eval kit {
    variable project [file normalize [file join [file dirname [info script]] ..]]
    variable root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable models [file join $root ihp-sg13g2 libs.tech ngspice models]
    variable osdi [file join $root ihp-sg13g2 libs.tech ngspice osdi]
}

# model header of one corner; a seed selects the kit's mismatch models with that seed, and the
# passives follow the transistors unless a crossing names their own corner (typ, wcs or bcs)
proc kit::header {process temp vdd {seed ""} {passive ""} {capacitor ""}} {
    variable models
    if {$process ni {tt ss ff}} {
        error "corner '$process' is not one of tt, ss, ff"
    }
    if {$passive eq ""} {
        set passive [dict get {tt typ ss wcs ff bcs} $process]
    }
    if {$capacitor eq ""} {
        set capacitor [dict get {tt typ ss bcs ff wcs} $process]
    }
    if {$passive ni {typ wcs bcs} || $capacitor ni {typ wcs bcs}} {
        error "passive corners '$passive' and '$capacitor' are not typ, wcs or bcs"
    }
    set suffix [expr {$seed eq "" ? "" : "_mismatch"}]
    set lines {}
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process$suffix"
    lappend lines ".lib $models/cornerMOShv.lib mos_$process$suffix"
    lappend lines ".lib $models/cornerRES.lib res_$passive$suffix"
    lappend lines ".lib $models/cornerCAP.lib cap_$capacitor$suffix"
    lappend lines ".lib $models/cornerHBT.lib hbt_$passive$suffix"
    lappend lines ".lib $models/cornerDIO.lib dio_$process"
    lappend lines ".include $models/sg13g2_bondpad.lib"
    variable root
    lappend lines ".include [file join $root ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    lappend lines ".option [options]"
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp $temp"
    lappend lines ".param vdd=$vdd"
    return [join $lines \n]
}

# simulator options of the sign-off configuration, so that the project's own runs match it
proc kit::options {} {
    variable project
    set channel [open [file join $project signoff tollgatepump.toml]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^options\s*=\s*"([^"]+)"} $text -> options]} {
        error "no simulator options in signoff/tollgatepump.toml"
    }
    return $options
}

# a bench as a run deck: its title, the corner's header, its lines, and the corner's supply last,
# which wins over the bench's own default; a map of include lines puts extracted cells in place of
# their schematics
proc kit::deck {bench header vdd path {includes {}}} {
    set channel [open $bench]
    set lines [split [read $channel] \n]
    close $channel
    set deck [list [lindex $lines 0] $header]
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] ne ".end"} {
            lappend deck [string map $includes $line]
        }
    }
    lappend deck ".param vdd=$vdd" ".end"
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    return $lines
}

# ngspice start-up file for a run folder; a run that shows its progress keeps the reference values
proc kit::spiceinit {folder project {progress 0}} {
    variable osdi
    set lines {"set num_threads=1" "set ng_nomodcheck" "set numdgt=10"}
    if {!$progress} {
        lappend lines "set norefvalue"
    }
    foreach file [lsort [glob -directory $osdi *.osdi]] {
        lappend lines "osdi $file"
    }
    lappend lines "setcs sourcepath = ( \$sourcepath '$project' )"
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# run one deck in its folder; with a stop time, a line every minute tells how far the run has come
proc kit::ngspice {folder deck {stop ""}} {
    set log [file join $folder run.log]
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(PDK) ihp-sg13g2
    if {$stop eq ""} {
        set status [catch {exec -ignorestderr ngspice -b $deck >$log 2>@1} message]
    } else {
        set status [Follow $deck $log $stop]
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[failed $status $text]} {
        error "ngspice failed on $deck; see $log"
    }
    return $text
}

# ngspice prints its reference values only outside batch mode, so the deck runs interactively with
# no input, and those values are kept out of the log
proc kit::Follow {deck log stop} {
    set output [open $log w]
    set pipe [open [list | ngspice $deck </dev/null 2>@1] r]
    fconfigure $pipe -translation binary
    set begin [clock seconds]
    set shown $begin
    set rest ""
    while {![eof $pipe]} {
        set pieces [split "$rest[read $pipe 256]" "\r\n"]
        set rest [lindex $pieces end]
        foreach piece [lrange $pieces 0 end-1] {
            if {[regexp {^\s*Reference value\s*:\s*(\S+)} $piece -> reached]} {
                set now [clock seconds]
                if {$now - $shown >= 60} {
                    set shown $now
                    puts [format "  %.3g us of %.3g us simulated after %.1f minutes" \
                        [expr {$reached * 1e6}] [expr {$stop * 1e6}] [expr {($now - $begin) / 60.0}]]
                    flush stdout
                }
            } elseif {$piece ne ""} {
                puts $output $piece
            }
        }
    }
    if {$rest ne ""} {
        puts $output $rest
    }
    close $output
    return [catch {close $pipe}]
}

proc kit::failed {status text} {
    return [expr {$status || [regexp -line {^(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted} $text]}]
}

# runs the deck run.sp of each folder, jobs at a time, and returns each folder's log, or an empty
# log for a run that failed. The shell stays until ngspice ends and then prints its status, so the
# pipe closes only then, and a long run does not hold up the others.
proc kit::batch {folders jobs} {
    variable batch
    variable output
    set batch [dict create running 0 logs {}]
    set output [dict create]
    set queue $folders
    while {[llength $queue] > 0 || [dict get $batch running] > 0} {
        while {[dict get $batch running] < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue folder]
            set ::env(SPICE_USERINIT_DIR) $folder
            set ::env(PDK) ihp-sg13g2
            set pipe [open [list | sh -c "cd '$folder' && ngspice -b run.sp >run.log 2>&1; echo status \$?"] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list kit::Finish $pipe $folder]
            dict set output $folder ""
            dict incr batch running
        }
        vwait kit::batch
    }
    return [dict get $batch logs]
}

proc kit::Finish {pipe folder} {
    variable batch
    variable output
    dict append output $folder [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    if {![regexp {status (\d+)} [dict get $output $folder] -> code] || $code != 0} {
        set status 1
    }
    set text [read_file [file join $folder run.log]]
    dict set batch logs $folder [expr {[failed $status $text] ? "" : $text}]
    dict incr batch running -1
}

proc kit::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc kit::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
