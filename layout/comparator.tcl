set out [file normalize [lindex $argv end]]
file mkdir [file dirname $out]

# lengths are in um; Magic's grid here is 5 nm
proc um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paintbox {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
        [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    paint $layer
}

# one finger, diffusion centred on x with its bottom edge on base.
# drain on the left, source on the right, gate contact on top only.
proc finger {kind x base w l} {
    if {$kind eq "n"} {
        set diffusion ndiff; set gate nmos; set contact ndc
    } else {
        set diffusion pdiff; set gate pmos; set contact pdc
    }
    set top [expr {$base + $w}]
    set half [expr {$l / 2.0}]
    paintbox $diffusion [expr {$x - $half - 0.34}] $base [expr {$x + $half + 0.34}] $top
    paintbox poly [expr {$x - $half}] [expr {$base - 0.18}] [expr {$x + $half}] [expr {$top + 0.07}]
    paintbox $gate [expr {$x - $half}] $base [expr {$x + $half}] $top

    if {$l < 0.38} {
        set pad [expr {max(0.15, $half)}]
        set cut 0.08
    } else {
        set pad $half
        set cut [expr {$half - 0.11}]
    }
    paintbox poly [expr {$x - $pad}] [expr {$top + 0.07}] [expr {$x + $pad}] [expr {$top + 0.37}]
    paintbox pc [expr {$x - $cut}] [expr {$top + 0.14}] [expr {$x + $cut}] [expr {$top + 0.30}]
    set metal [expr {max($cut + 0.05, 0.215)}]
    paintbox m1 [expr {$x - $metal}] [expr {$top + 0.115}] [expr {$x + $metal}] [expr {$top + 0.325}]

    foreach side {-1 1} {
        set centre [expr {$x + $side * ($half + 0.19)}]
        paintbox $contact [expr {$centre - 0.08}] [expr {$base + 0.07}] [expr {$centre + 0.08}] [expr {$top - 0.07}]
        paintbox m1 [expr {$centre - 0.13}] [expr {$base + 0.07}] [expr {$centre + 0.13}] [expr {$top - 0.07}]
    }
    return [list [expr {$x - $half - 0.19}] [expr {$x + $half + 0.19}] [expr {$top + 0.325}]]
}

# tracks: horizontal Metal2, 0.2 wide, one a net in each half channel
set connections [dict create]

proc via1 {x y} {
    paintbox via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    paintbox via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc connect {net track x} {
    global connections
    dict lappend connections [list $track $net] $x
}

# a row of fingers; each entry is name kind w l drain gate source.
# fingers right of the centre are mirrored, so the row is symmetric.
# a dummy has all three terminals on one net and is shorted in Metal1.
proc row {base entries pitch start below above} {
    global trackof centre
    set x $start
    set highest $base
    foreach entry $entries {
        lassign $entry name kind w l drain gate source
        lassign [finger $kind $x $base $w $l] left right gatetop
        if {$x > $centre} {
            lassign [list $right $left] left right
        }
        set highest [expr {max($highest, $gatetop)}]
        if {$drain eq $gate && $gate eq $source} {
            paintbox m1 [expr {min($left, $right) - 0.13}] [expr {$base + 0.07}] \
                [expr {max($left, $right) + 0.13}] $gatetop
            drop $left $base $below $drain
        } else {
            drop $left $base $below $drain
            drop $right $base $below $source
            rise $x $gatetop $above $gate
        }
        set x [expr {$x + $pitch}]
    }
    return $highest
}

# every drop runs to the foot of its half channel, and every rise to the
# head, so each track of a pair is crossed by the same wires
proc signaltracks {half} {
    global trackof rails
    set tracks {}
    foreach track [dict values [dict get $trackof $half]] {
        if {$track ni $rails} {
            lappend tracks $track
        }
    }
    return [lsort -real $tracks]
}

proc drop {x base half net} {
    global trackof
    set track [dict get $trackof $half $net]
    set foot [expr {min([lindex [signaltracks $half] 0], $track)}]
    paintbox m1 [expr {$x - 0.13}] [expr {$foot - 0.15}] [expr {$x + 0.13}] [expr {$base + 0.2}]
    via1 $x $track
    connect $net $track $x
}

proc rise {x gatetop half net} {
    global trackof
    set track [dict get $trackof $half $net]
    set head [expr {max([lindex [signaltracks $half] end], $track)}]
    paintbox m1 [expr {$x - 0.13}] [expr {$gatetop - 0.1}] [expr {$x + 0.13}] [expr {$head + 0.15}]
    via1 $x $track
    connect $net $track $x
}

# place the tracks of one half channel from y upwards and return the next free y.
# a/b puts two nets on one line (their spans lie on either side of the centre),
# NET:n is a shield of NET, and gap leaves a line empty.
proc channel {name y nets} {
    global trackof tracknet halves
    foreach entry $nets {
        set y [expr {$y + 0.5}]
        if {$entry eq "gap"} {
            continue
        }
        foreach net [split $entry /] {
            dict set trackof $name $net $y
            dict lappend tracknet $y $net
            dict lappend halves $name [list $y $net]
        }
    }
    return [expr {$y + 0.5}]
}

load comparator -force
snap internal
set trackof [dict create]
set tracknet [dict create]
set halves [dict create]

# rows from the bottom: small NMOS, input pair, latch NMOS, latch PMOS, small PMOS.
# pairs are interdigitated so that the mirror about the centre maps each side
# onto the other (p onto q, x onto y), which keeps their wiring loads equal.
# the first output stage and the latch's set devices sit at the ends of the latch
# rows, so x and y stay in the two latch rows; the latch, its clear stack and delay
# chain and the output drivers sit in the outer rows, the above side and the chain
# left of the tail and the below side and the clear stack right of it.
set rowsmall {
    {MCD1N n 0.5 0.13 ckpd1 CKP VSS}
    {MCD2N n 0.5 0.5 ckpd2 ckpd1 VSS}
    {MCD3N n 0.5 0.13 ckpdn ckpd2 VSS}
    {MHELDN2 n 0.5 0.13 HELD heldb VSS}
    {MADN n 1 0.13 ABOVE HELD VSS}
    {MTAIL1 n 3 0.13 tail CKP VSS}
    {MTAIL2 n 3 0.13 tail CKP VSS}
    {MBDN n 1 0.13 BELOW heldb VSS}
    {MHELDBN2 n 0.5 0.13 heldb HELD VSS}
    {MCLR1 n 1 0.13 HELD CKP clrmid}
    {MCLR2 n 1 0.13 clrmid ckpdn VSS}
}
set rowinput {
    {DIN1 n 4 0.8 VSS VSS VSS}
    {MNEUT1A n 4 0.8 p VREF p}
    {MNEUT2A n 4 0.8 q TAP q}
    {MIN1A n 4 0.8 p TAP tail}
    {MIN2A n 4 0.8 q VREF tail}
    {MIN1B n 4 0.8 p TAP tail}
    {MIN2B n 4 0.8 q VREF tail}
    {MIN1C n 4 0.8 p TAP tail}
    {MIN2C n 4 0.8 q VREF tail}
    {MIN1D n 4 0.8 p TAP tail}
    {MIN2D n 4 0.8 q VREF tail}
    {MNEUT1B n 4 0.8 p VREF p}
    {MNEUT2B n 4 0.8 q TAP q}
    {DIN2 n 4 0.8 VSS VSS VSS}
}
set rowlatchn {
    {MSETA n 1 0.13 HELD abovefirst VSS}
    {MAN n 2 0.13 abovefirst x VSS}
    {DN1 n 2 0.5 VSS VSS VSS}
    {MN1A n 2 0.5 x y p}
    {MN2A n 2 0.5 y x q}
    {MN1B n 2 0.5 x y p}
    {MN2B n 2 0.5 y x q}
    {DN2 n 2 0.5 VSS VSS VSS}
    {MBN n 2 0.13 belowfirst y VSS}
    {MSETB n 1 0.13 heldb belowfirst VSS}
}
set rowlatchp {
    {MAP p 0.5 0.3 abovefirst x VDD}
    {MRP p 1 0.13 p CKP VDD}
    {MRX p 1 0.13 x CKP VDD}
    {DP1 p 2 0.3 VDD VDD VDD}
    {MP1A p 2 0.3 x y VDD}
    {MP2A p 2 0.3 y x VDD}
    {MP1B p 2 0.3 x y VDD}
    {MP2B p 2 0.3 y x VDD}
    {DP2 p 2 0.3 VDD VDD VDD}
    {MRY p 1 0.13 y CKP VDD}
    {MRQ p 1 0.13 q CKP VDD}
    {MBP p 0.5 0.3 belowfirst y VDD}
}
set rowsmallp {
    {MCD1P p 0.5 0.13 ckpd1 CKP VDD}
    {MCD2P p 0.5 0.5 ckpd2 ckpd1 VDD}
    {MCD3P p 0.5 0.13 ckpdn ckpd2 VDD}
    {MHELDP2 p 0.5 0.13 HELD heldb VDD}
    {MADP p 2 0.13 ABOVE HELD VDD}
    {MBDP p 2 0.13 BELOW heldb VDD}
    {MHELDBP2 p 0.5 0.13 heldb HELD VDD}
}

# each channel holds the gate tracks of the row under it, then the
# source and drain tracks of the row over it; g names a gate half, h the other
set centre 14.6
set y 1.0
set y [channel h0 $y {tail ABOVE/BELOW ckpd1/clrmid ckpd2/heldb ckpdn HELD}]
dict set trackof h0 VSS 0.3
set base0 [expr {$y + 0.3}]
set y [expr {$base0 + 3.0 + 0.4}]
set y [channel g0 $y {CKP heldb HELD ckpd1 ckpd2/ckpdn}]
set y [channel h1 $y {VSS p tail q VSS:2}]
set base1 [expr {$y + 0.3}]
set y [expr {$base1 + 4.0 + 0.4}]
set y [channel g1 $y {TAP VREF}]
set y [channel h2 $y {HELD/heldb abovefirst/belowfirst VSS:3 x p VSS q y VSS:4}]
set base2 [expr {$y + 0.3}]
set y [expr {$base2 + 2.0 + 0.4}]
set y [channel g2 $y {gap x VSS:5 y gap abovefirst/belowfirst}]
set y [expr {$y + 0.8}]
set y [channel h3 $y {abovefirst/belowfirst VDD:1 x p VDD q y VDD:2}]
set base3 [expr {$y + 0.3}]
set y [expr {$base3 + 2.0 + 0.4}]
set y [channel g3 $y {gap x CKP y gap}]
set y [channel h4 $y {ckpd1 ckpd2 ckpdn HELD/heldb VDD:5 ABOVE/BELOW VDD}]
set base4 [expr {$y + 0.3}]
set y [expr {$base4 + 2.0 + 0.4}]
set y [channel g4 $y {CKP ckpd1 ckpd2 heldb HELD}]
set vddrail [expr {$y + 0.3}]
dict set trackof g4 VDD $vddrail
dict lappend tracknet 0.3 VSS
dict lappend tracknet $vddrail VDD
set rails [list 0.3 $vddrail]

# shift moves a row whose two halves differ in length, so that its centre pair straddles the centre
proc place {base entries pitch below above {shift 0}} {
    global centre
    set start [expr {$centre - ([llength $entries] - 1) * $pitch / 2.0 + $shift}]
    return [row $base $entries $pitch $start $below $above]
}
place $base0 $rowsmall 1.3 h0 g0 -0.65
place $base1 $rowinput 1.8 h1 g1
place $base2 $rowlatchn 1.5 h2 g2
place $base3 $rowlatchp 1.3 h3 g3
place $base4 $rowsmallp 1.3 h4 g4 -1.95

# columns: one Metal3 line a net that has more than one track.
# pairs run up mirrored about the centre; the latch nets run up the middle,
# x and y 5.5 um apart, to keep their tracks short and their coupling small.
set columns [dict create \
    x [expr {$centre - 2.75}] y [expr {$centre + 2.75}] \
    p [expr {$centre - 1.75}] q [expr {$centre + 1.75}] \
    tail $centre \
    CKP [list [expr {$centre - 3.75}] [expr {$centre + 3.75}]] \
    abovefirst [expr {$centre - 7.6}] belowfirst [expr {$centre + 7.6}] \
    ckpd1 [expr {$centre - 9.0}] ckpd2 [expr {$centre - 8.3}] ckpdn [expr {$centre + 9.0}] \
    ABOVE [expr {$centre - 6.4}] BELOW [expr {$centre + 6.4}] \
    HELD [expr {$centre - 9.6}] heldb [expr {$centre + 9.6}] \
    VSS [list [expr {$centre - 13.0}] [expr {$centre + 13.0}]] \
    VDD [list [expr {$centre - 13.6}] [expr {$centre + 13.6}]]]
set tracksof [dict create]
dict for {track nets} $tracknet {
    foreach net $nets {
        dict lappend tracksof [lindex [split $net :] 0] $track
    }
}
dict for {net tracks} $tracksof {
    set tracks [lsort -real -unique $tracks]
    if {[llength $tracks] < 2} {
        continue
    }
    foreach at [dict get $columns $net] {
        foreach track $tracks {
            via2 $at $track
            foreach name [dict get $tracknet $track] {
                if {[lindex [split $name :] 0] eq $net} {
                    connect $name $track $at
                }
            }
        }
        paintbox m3 [expr {$at - 0.1}] [expr {[lindex $tracks 0] - 0.15}] \
            [expr {$at + 0.1}] [expr {[lindex $tracks end] + 0.15}]
    }
}
set width [expr {2 * $centre}]

# the pairs of the latch span the same length in each half channel, and the
# shields span the whole half channel, so both sides see the same load
proc span {key} {
    global connections
    set xs [lsort -real [dict get $connections $key]]
    return [list [lindex $xs 0] [lindex $xs end]]
}
dict for {half entries} $halves {
    set low 1e9
    set high -1e9
    foreach entry $entries {
        lassign $entry track net
        if {[dict exists $connections [list $track $net]]} {
            lassign [span [list $track $net]] a b
            set low [expr {min($low, $a)}]
            set high [expr {max($high, $b)}]
        }
    }
    foreach {first second} {x y p q} {
        set keys {}
        foreach entry $entries {
            lassign $entry track net
            if {$net eq $first || $net eq $second} {
                lappend keys [list $track $net]
            }
        }
        if {[llength $keys] == 2} {
            lassign [span [lindex $keys 0]] a b
            lassign [span [lindex $keys 1]] c d
            foreach key $keys {
                dict lappend connections $key [expr {min($a, $c)}] [expr {max($b, $d)}]
            }
        }
    }
    foreach entry $entries {
        lassign $entry track net
        if {[string match *:* $net]} {
            dict lappend connections [list $track $net] $low
        }
    }
}
# a track is at least 0.8 um long for the Metal2 area rule
dict for {key xs} $connections {
    set track [lindex $key 0]
    set xs [lsort -real $xs]
    set low [expr {[lindex $xs 0] - 0.15}]
    set high [expr {max([lindex $xs end] + 0.15, $low + 0.8)}]
    paintbox m2 $low [expr {$track - 0.1}] $high [expr {$track + 0.1}]
}

# substrate tap and VSS rail along the bottom
paintbox psd 0.0 0.0 $width 0.6
paintbox psc 0.3 0.22 [expr {$width - 0.3}] 0.38
paintbox m1 0.0 0.0 $width 0.6
paintbox m2 0.0 0.2 $width 0.4

# taps up both sides keep every NMOS within 20 um of a tie
foreach {from to} [list 0.0 0.8 [expr {$width - 0.8}] $width] {
    paintbox psd $from 0.0 $to [expr {$base3 - 2.0}]
    paintbox psc [expr {$from + 0.32}] 0.3 [expr {$to - 0.32}] [expr {$base3 - 2.3}]
    paintbox m1 [expr {$from + 0.2}] 0.0 [expr {$to - 0.2}] [expr {$base3 - 2.3}]
}

# n-well over both PMOS rows, tapped by the VDD rail along the top
paintbox nwell -0.31 [expr {$base3 - 1.0}] [expr {$width + 0.31}] [expr {$vddrail + 0.61}]
paintbox nsd 0.0 [expr {$vddrail - 0.3}] $width [expr {$vddrail + 0.3}]
paintbox nsc 0.3 [expr {$vddrail - 0.08}] [expr {$width - 0.3}] [expr {$vddrail + 0.08}]
paintbox m1 0.0 [expr {$vddrail - 0.3}] $width [expr {$vddrail + 0.3}]
paintbox m2 0.0 [expr {$vddrail - 0.1}] $width [expr {$vddrail + 0.1}]
for {set x 0.5} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
    via1 $x $vddrail
}

# ports, in the schematic's order
set index 0
foreach {name half} {VDD g4 VSS h0 CKP g0 TAP g1 VREF g1 BELOW h0 ABOVE h0 HELD h0} {
    set track [dict get $trackof $half $name]
    set x [lindex [span [list $track $name]] 0]
    box [um [expr {$x - 0.05}]]um [um [expr {$track - 0.05}]]um [um [expr {$x + 0.05}]]um [um [expr {$track + 0.05}]]um
    label $name c m2
    port make [incr index]
}

cd [file dirname $out]
save comparator
gds write [file tail $out]
puts "comparator: [um $width] x [um [expr {$vddrail + 0.92}]] um"
quit -noprompt
