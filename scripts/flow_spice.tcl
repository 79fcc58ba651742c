set root [file normalize [file join [file dirname [info script]] ..]]
set ports {VDD VSS EN RANGE CKP BELOW ABOVE PHASE SEGB ENB ENI READY}
set supplies {VDD VSS}

proc fail {message} {
    puts stderr "flow_spice: $message"
    exit 1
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

# pin order of every kit cell
proc read_cells {path} {
    set cells [dict create]
    set text [string map [list "\n+" " "] [read_text $path]]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            set pins [lsearch -all -inline -not -regexp $pins {=}]
            dict set cells $name $pins
        }
    }
    if {[dict size $cells] == 0} {
        fail "no .subckt lines in $path"
    }
    return $cells
}

# escaped identifiers end at white space
proc tokens {text} {
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    set result {}
    set pattern {\\(\S+)|([A-Za-z_][A-Za-z0-9_$]*(?:\[[0-9]+\])?)|([0-9]+'[bdhoBDHO][0-9a-fA-FxXzZ_]+|[0-9]+)|([().,;:\[\]{}=])|(\S)}
    foreach {match escaped plain number mark other} [regexp -all -inline $pattern $text] {
        if {$escaped ne ""} {
            lappend result [list name $escaped]
        } elseif {$plain ne ""} {
            lappend result [list name $plain]
        } elseif {$number ne ""} {
            lappend result [list number $number]
        } elseif {$mark ne ""} {
            lappend result [list mark $mark]
        } else {
            fail "unexpected character '$other' in the netlist"
        }
    }
    return $result
}

proc expect {list index kind {value ""}} {
    set token [lindex $list $index]
    if {[lindex $token 0] ne $kind || ($value ne "" && [lindex $token 1] ne $value)} {
        fail "expected $kind $value at token $index, found '[lindex $token 1]'"
    }
    return [lindex $token 1]
}

# module ports, wires and instances of a flat gate-level netlist
proc parse_netlist {path} {
    set list [tokens [read_text $path]]
    set count [llength $list]
    set i 0
    expect $list $i name module
    set module [expect $list [incr i] name]
    expect $list [incr i] mark (
    set header {}
    while {[lindex $list [incr i] 1] ne ")"} {
        set token [lindex $list $i]
        if {[lindex $token 1] eq ","} {
            continue
        }
        lappend header [expect $list $i name]
    }
    expect $list [incr i] mark ";"
    set directions [dict create]
    set instances {}
    while {1} {
        if {[incr i] >= $count} {
            fail "no endmodule in $path"
        }
        set word [expect $list $i name]
        switch -- $word {
            endmodule {
                break
            }
            input - output - wire {
                if {[lindex $list [expr {$i + 1}] 1] eq "\["} {
                    fail "vector declaration after $word in $path"
                }
                while {[lindex $list [incr i] 1] ne ";"} {
                    set token [lindex $list $i]
                    if {[lindex $token 1] eq ","} {
                        continue
                    }
                    set net [expect $list $i name]
                    if {$word ne "wire"} {
                        dict set directions $net $word
                    }
                }
            }
            assign - inout - reg - supply0 - supply1 {
                fail "unsupported statement '$word' in $path"
            }
            default {
                set cell $word
                set name [expect $list [incr i] name]
                expect $list [incr i] mark (
                set pins [dict create]
                while {1} {
                    set token [lindex $list [incr i]]
                    if {[lindex $token 1] eq ")"} {
                        break
                    }
                    if {[lindex $token 1] eq ","} {
                        continue
                    }
                    expect $list $i mark .
                    set pin [expect $list [incr i] name]
                    expect $list [incr i] mark (
                    set token [lindex $list [incr i]]
                    if {[lindex $token 1] eq ")"} {
                        fail "pin $pin of $name is left open"
                    }
                    set net [expect $list $i name]
                    expect $list [incr i] mark )
                    if {[dict exists $pins $pin]} {
                        fail "pin $pin of $name is connected twice"
                    }
                    dict set pins $pin $net
                }
                expect $list [incr i] mark ";"
                lappend instances [list $cell $name $pins]
            }
        }
    }
    foreach port $header {
        if {![dict exists $directions $port]} {
            fail "port $port has no direction"
        }
    }
    return [list $module $header $instances]
}

proc spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

proc convert {verilog spice library} {
    global ports supplies
    set cells [read_cells $library]
    lassign [parse_netlist $verilog] module header instances
    if {$module ne "ctrl"} {
        fail "the netlist's module is $module, not ctrl"
    }
    foreach port $header {
        if {$port ni $ports || $port in $supplies} {
            fail "the netlist has port $port, which the subcircuit lacks"
        }
    }
    foreach port $ports {
        if {$port ni $header && $port ni $supplies} {
            fail "the netlist lacks port $port"
        }
    }

    # nets keep their names where SPICE allows, and no two meet under one name
    set nodes [dict create]
    foreach port $ports {
        dict set nodes $port $port
    }
    set used [dict create]
    foreach port $ports {
        dict set used [string tolower $port] 1
    }
    set names [dict create]
    set lines {}
    foreach instance $instances {
        lassign $instance cell name pins
        if {![dict exists $cells $cell]} {
            fail "$name is a $cell, which has no subcircuit in $library"
        }
        set order [dict get $cells $cell]
        dict for {pin net} $pins {
            if {$pin ni $order || $pin in $supplies} {
                fail "$name ($cell) has pin $pin, which its subcircuit lacks"
            }
            if {![dict exists $nodes $net]} {
                set node [spice_name $net]
                while {[dict exists $used [string tolower $node]]} {
                    append node _
                }
                dict set used [string tolower $node] 1
                dict set nodes $net $node
            }
        }
        set instance_name x[spice_name $name]
        while {[dict exists $names [string tolower $instance_name]]} {
            append instance_name _
        }
        dict set names [string tolower $instance_name] 1
        set line $instance_name
        foreach pin $order {
            if {$pin in $supplies} {
                append line " $pin"
            } elseif {[dict exists $pins $pin]} {
                append line " [dict get $nodes [dict get $pins $pin]]"
            } else {
                fail "pin $pin of $name ($cell) is not connected"
            }
        }
        lappend lines "$line $cell"
    }
    if {[llength $lines] == 0} {
        fail "no instances in $verilog"
    }

    file mkdir [file dirname $spice]
    set channel [open $spice.new w]
    puts $channel "* generated by scripts/flow_spice.tcl from the flow's routed netlist ([file tail $verilog])"
    puts $channel ""
    puts $channel ".subckt ctrl $ports"
    foreach line $lines {
        puts $channel $line
    }
    puts $channel ".ends"
    close $channel
    file rename -force $spice.new $spice
    return [llength $lines]
}

# fill, decap and tap cells never reach the routed Verilog, which the flow writes without physical-only
# cells; an antenna diode does, and stays, because its junction loads the net it protects
set verilog [file join $root build flow results ihp-sg13g2 ctrl base 6_final.v]
set spice [file join $root build netlist ctrl.spice]
set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
if {[llength $argv] > 0} {
    set verilog [lindex $argv 0]
}
if {[llength $argv] > 1} {
    set spice [lindex $argv 1]
}
if {[llength $argv] > 2} {
    fail "usage: tclsh scripts/flow_spice.tcl ?verilog? ?spice?"
}
puts "instances = [convert $verilog $spice $library]"
