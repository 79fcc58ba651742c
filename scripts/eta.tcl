# usage: tclsh scripts/eta.tcl ?tt|ss|ff? ?temp? ?vdd?
source [file join [file dirname [info script]] kit.tcl]

set process [lindex [concat $argv tt] 0]
set temp [lindex [concat [lrange $argv 1 end] 25] 0]
set vdd [lindex [concat [lrange $argv 2 end] 1.2] 0]
set project [file normalize [file join [file dirname [info script]] ..]]

# operating point of the pump
set vout 3.0
set iout 100e-6
set frequency 40e6
set boost 0.93
set units 4
set flying 1.8e-12
set bottom_plate 0.005
set widths {5 10 20 40}
# the PMOS is 2.4 times wider, for its lower mobility
set pmos_ratio 2.4
set stages {2 3 4}

# switch simulations
set folder [file join $project build eta $process]
file mkdir $folder
kit::spiceinit $folder $project
set drive [expr {$boost * $vdd}]
set deck [list "* sg13_hv switch fit" [kit::header $process $temp $vdd]]
foreach width $widths {
    foreach {kind length} {nmos 0.6 pmos 0.5} {
        set sign [expr {$kind eq "nmos" ? 1 : -1}]
        set drawn [expr {$kind eq "nmos" ? $width : $pmos_ratio * $width}]
        set fingers [expr {max(1, int($drawn / 5))}]
        # on: small drain-source voltage, body at source
        lappend deck "Xon${kind}$width d_on${kind}$width g_on${kind}$width 0 0 sg13_hv_$kind w=${drawn}u l=${length}u ng=$fingers"
        lappend deck "Vdon${kind}$width d_on${kind}$width 0 [expr {$sign * 0.05}]"
        lappend deck "Vgon${kind}$width g_on${kind}$width 0 dc [expr {$sign * $drive}] ac 1"
        # off: gate and drain capacitance at the source level
        lappend deck "Xoff${kind}$width d_off${kind}$width g_off${kind}$width 0 0 sg13_hv_$kind w=${drawn}u l=${length}u ng=$fingers"
        lappend deck "Vdoff${kind}$width d_off${kind}$width 0 dc 0 ac 1"
        lappend deck "Vgoff${kind}$width g_off${kind}$width 0 dc 0 ac 1"
    }
}
lappend deck ".control" "op"
foreach width $widths {
    foreach kind {nmos pmos} {
        lappend deck "print abs(0.05/i(Vdon${kind}$width)) > $folder/ron_${kind}_$width.txt"
    }
}
lappend deck "ac lin 1 1meg 1meg"
foreach width $widths {
    foreach kind {nmos pmos} {
        foreach source "Vgon${kind}$width Vgoff${kind}$width Vdoff${kind}$width" {
            lappend deck "print abs(imag(i($source)))/(2*pi*1e6) > $folder/c_${source}.txt"
        }
    }
}
lappend deck ".endc" ".end"
set channel [open [file join $folder fit.sp] w]
puts $channel [join $deck \n]
close $channel
kit::ngspice $folder [file join $folder fit.sp]

proc printed {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {=\s*([-+0-9.eE]+)} $text -> value]} {
        error "no value in $path"
    }
    return $value
}

# fits per um of width
set ron_sum 0.0
set cp_sum 0.0
foreach width $widths {
    set ron($width) [expr {([printed $folder/ron_nmos_$width.txt] + [printed $folder/ron_pmos_$width.txt]) / 2.0}]
    set gate 0.0
    foreach kind {nmos pmos} {
        set gate [expr {$gate + ([printed $folder/c_Vgon${kind}$width.txt] + [printed $folder/c_Vgoff${kind}$width.txt]) / 2.0}]
    }
    set drain [expr {[printed $folder/c_Vdoffnmos$width.txt] + [printed $folder/c_Vdoffpmos$width.txt]}]
    # one unit switches four gates and two flying nodes each period
    set cp($width) [expr {2 * $gate + 2 * $drain + 2 * $bottom_plate * $flying}]
    set ron_sum [expr {$ron_sum + $ron($width) * $width}]
    set cp_sum [expr {$cp_sum + ($cp($width) - 2 * $bottom_plate * $flying) / $width}]
}
puts [format "corner %s, %g C, %g V" $process $temp $vdd]
puts [format "ron_ohm_um = %.4g" [expr {$ron_sum / [llength $widths]}]]
puts [format "cp_ff_per_um = %.4g" [expr {$cp_sum / [llength $widths] * 1e15}]]

# efficiency of the candidates
puts [format "%-7s %-9s %-10s %-10s %-8s %-8s" stages nmos_um ron_ohm cp_ff eta_pct ideal_pct]
foreach n $stages {
    foreach width $widths {
        set resistance [expr {$ron($width) / $units}]
        set capacitance [expr {$cp($width) * $units}]
        set loss [expr {$n * $capacitance * $frequency * $vdd ** 2 + 2 * $n * $resistance * $iout ** 2 + ($n + 1) * $vdd * $iout}]
        set eta [expr {100.0 * $vout * $iout / $loss}]
        set ideal [expr {100.0 * $vout / (($n + 1) * $vdd)}]
        puts [format "%-7d %-9g %-10.4g %-10.4g %-8.1f %-8.1f" $n $width $resistance [expr {$capacitance * 1e15}] $eta $ideal]
    }
}
