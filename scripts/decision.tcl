# usage: tclsh scripts/decision.tcl ?-read? ?corner ...?   (-read measures the last runs again)
source [file join [file dirname [info script]] kit.tcl]

proc fail {message} {
    puts stderr "make decision: $message"
    exit 2
}

# corner: MOS, temperature, supply, resistors, capacitors; then, from tb/clock_driver.sp at that
# corner, the strobe width (strobe_ns), the delay from the CLK edge to CKP (strobe_delay_ns) and
# the delay from the PHASE pin to the plate (phase_to_plate_ns)
set corners {
    slow_cold    {ss -40 1.08 wcs bcs 2.218 0.568 1.742}
    slow_hot_low {ss 125 1.08 wcs bcs 3.270 0.557 1.777}
}
# the active range's strobe rate, and the rate at which the input crosses the threshold: in
# regulation the bang-bang loop turns at most every other strobe
set f_strobe 40e6
set f_data 20e6
# a plate edge counts as late when PHASE comes more than this after its edge at 1 mV
set late 1.0
# TAP's step at one pulse in regulation: a taken edge lifts VOUT by about 20 mV at slow_cold
set step 4e-3

set project $kit::project
cd $project
set read [expr {[lindex $argv 0] eq "-read"}]
set names [lrange $argv $read end]
if {![llength $names]} {
    set names [dict keys $corners]
}
foreach name $names {
    if {![dict exists $corners $name]} {
        fail "no corner '$name'; the corners are [dict keys $corners]"
    }
}
if {!$read && [catch {exec signoff extract signoff/comparator.toml comparator 2>@1} message]} {
    fail "signoff extract signoff/comparator.toml comparator failed: $message"
}

# least squares of y on x: slope and intercept
proc line {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# one corner's run of the bench, in its folder
proc run {name folder process temp vdd res cap width} {
    file delete -force $folder
    file mkdir $folder
    kit::spiceinit $folder $kit::project
    set map [list ".include build/netlist/comparator.spice" ".include build/extracted/comparator.spice" \
        ".param width=2.2n" ".param width=${width}n"]
    set deck [file join $folder decision.sp]
    kit::deck [file join $kit::project tb decision.sp] [kit::header $process $temp $vdd "" $res $cap] $vdd $deck $map
    puts "make decision: $name ($process, $temp C, $vdd V, res $res, cap $cap), strobe $width ns, in $folder"
    flush stdout
    # a measure of an edge that does not come prints an error and is read as -1, so the run is
    # judged by its trip and its points
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(PDK) ihp-sg13g2
    catch {exec -ignorestderr ngspice -b $deck >[file join $folder run.log] 2>@1}
}

foreach name $names {
    lassign [dict get $corners $name] process temp vdd res cap width strobe_delay phase_plate
    set folder [file join $project build decision $name]
    set log [file join $folder run.log]
    if {$read} {
        if {![file isfile $log]} {
            fail "no run to read in $folder"
        }
    } else {
        run $name $folder $process $temp $vdd $res $cap $width
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^trip_v = (\S+)} $text -> trip]} {
        fail "no trip in $folder/run.log"
    }
    set points {}
    foreach {- dd below sample q phase} [regexp -all -inline -line {^point (\S+) (\S+) (\S+) (\S+) (\S+)} $text] {
        lappend points [list $dd $below $sample $q $phase]
    }
    if {[llength $points] < 10} {
        fail "the sweep gave [llength $points] points; see $folder/run.log"
    }

    # the first point, 1 mV below the trip, gives the nominal clock to Q and PHASE edge
    lassign [lindex $points 0] - below0 sample0 q0 phase0
    if {$below0 < 0 || $q0 < 0 || $phase0 < 0} {
        fail "1 mV below the trip did not set PHASE; see $folder/run.log"
    }
    set tcq0 [expr {$q0 - $sample0}]
    # the deepest points repeat one result: the simulator resolves TAP no finer there
    set floor [lindex $points end 3]
    set table [open [file join $folder sweep.csv] w]
    puts $table "below_trip_v,below_ns,sample_ns,q_ns,phase_ns,decision_to_sample_ns,clock_to_q_ns"
    set logs {}
    set tcqs {}
    set latest $phase0
    set narrowest {}
    set settled {}
    foreach point $points {
        lassign $point dd below sample q phase
        if {$below > 0 && $q > 0 && $phase > 0} {
            set delta [expr {$sample - $below}]
            set tcq [expr {$q - $sample}]
            puts $table [join [list $dd $below $sample $q $phase $delta $tcq] ,]
            set latest [expr {max($latest, $phase)}]
            set settled $delta
            if {abs($q - $floor) > 1e-6} {
                set narrowest $dd
                # the tail where the flop regenerates: 0.3 ns or more over its nominal clock to Q
                if {$tcq > $tcq0 + 0.3} {
                    lappend logs [expr {log($dd)}]
                    lappend tcqs $tcq
                }
            }
        } else {
            puts $table [join [list $dd $below $sample $q $phase {} {}] ,]
        }
    }
    close $table
    # BELOW's edge against the distance, where it moves by 0.1 to 10 ps from where it settles
    set slopes {}
    foreach point $points {
        lassign $point dd below sample q phase
        if {$below > 0 && $q > 0} {
            set moved [expr {$sample - $below - $settled}]
            if {$moved > 1e-4 && $moved < 1e-2} {
                lappend slopes [expr {$moved / $dd}]
            }
        }
    }
    puts [format "%s: trip %.6f mV (TAP less VREF), %d points, resolved to %.3g V below the trip" \
        $name [expr {$trip * 1e3}] [llength $points] $narrowest]
    puts [format "%s: at 1 mV below, BELOW %.3f ns and the sampling edge %.3f ns after the strobe edge, clock to Q %.3f ns, PHASE %.3f ns; BELOW settles %.4f ns before the sampling edge" \
        $name $below0 $sample0 $tcq0 $phase0 $settled]
    if {[llength $logs] < 3 || [llength $slopes] < 1} {
        puts "$name: [llength $logs] points in the resolving tail and [llength $slopes] on BELOW's slope, no fit"
        continue
    }
    # near the trip BELOW's edge stops moving while the clock to Q grows as b - tau ln(d), and BELOW's
    # slope k in ns per volt turns the distance d0 where the fit meets the nominal clock to Q into
    # the window T0 = k d0 of MTBF = exp(t/tau)/(f_strobe f_data T0)
    lassign [line $logs $tcqs] slope b
    set tau [expr {-$slope}]
    set sum 0.0
    foreach x $logs y $tcqs {
        set sum [expr {$sum + ($y - $b - $slope * $x) ** 2}]
    }
    set rms [expr {sqrt($sum / [llength $logs])}]
    set k [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
    set d0 [expr {exp(($b - $tcq0) / $tau)}]
    set t0 [expr {$k * $d0}]
    set mtbf [expr {exp($late / $tau) / ($f_strobe * $f_data * $t0 * 1e-9)}]
    set window [expr {$d0 * exp(-$late / $tau)}]
    set mtbf_tap [expr {$step / ($window * $f_strobe)}]
    set phase_late [expr {$strobe_delay + $latest}]
    puts [format "%s: tau = %.4f ns over %d points (rms %.4f ns); BELOW moves %.4g ns per volt; d0 = %.4g V, T0 = %.4g ns" \
        $name $tau [llength $logs] $rms $k $d0 $t0]
    puts [format "%s: latest PHASE %.3f ns after the CLK edge (%.3f ns after CKP rises, %.3f ns at 1 mV), latest plate %.3f ns" \
        $name $phase_late $latest $phase0 [expr {$phase_late + $phase_plate}]]
    puts [format "%s: MTBF of plate edges late by more than %.1f ns: %.3g s at %.0f MHz of strobes and %.0f MHz of threshold crossings" \
        $name $late $mtbf [expr {$f_strobe / 1e6}] [expr {$f_data / 1e6}]]
    puts [format "%s: from the window in TAP, %.3g V below the trip: %.3g s for TAP spread evenly over a %.0f mV step at every strobe" \
        $name $window $mtbf_tap [expr {$step * 1e3}]]
}
