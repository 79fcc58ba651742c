proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [on_grid [expr {min($x1, $x2)}]]
    set right [on_grid [expr {max($x1, $x2)}]]
    set bottom [on_grid [expr {min($y1, $y2)}]]
    set top [on_grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hole {layer x1 y1 x2 y2} {
    set left [on_grid [expr {min($x1, $x2)}]]
    set right [on_grid [expr {max($x1, $x2)}]]
    set bottom [on_grid [expr {min($y1, $y2)}]]
    set top [on_grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    erase $layer
}

# labels are left out of the unit when the array is drawn, which labels its own ports
set unit_labels 1

proc pin {name layer x1 y1 x2 y2} {
    global unit_labels
    rect $layer $x1 $y1 $x2 $y2
    if {$unit_labels} {
        label $name c $layer
    }
}

# a label on what is already drawn there
proc tag {name layer x1 y1 x2 y2} {
    global unit_labels
    if {$unit_labels} {
        box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
        label $name c $layer
    }
}

# a generated device with its origin at (x, y); offset is the origin's distance from the
# lower left corner of the generated cell
proc device {kind name x y offset args} {
    set left [on_grid [expr {$x - [lindex $offset 0]}]]
    set bottom [on_grid [expr {$y - [lindex $offset 1]}]]
    box ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sg13g2::$kind $name guard 0 topc 1 botc 0 doports 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$args
    select cell $name
    flatten -doinplace $name
    select clear
}

# vias on a point: a 0.2 um cut area with 0.05 um of metal around it, 0.1 um for the upper
# pads so that a lone pad meets the minimum area
proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a tap: the contact area, its diffusion 0.07 um and its Metal1 0.05 um around it
proc tap {contact diffusion x1 y1 x2 y2} {
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $contact $x1 $y1 $x2 $y2
}

# geometry of the unit, in um: it is mirrored about x = 0 with half A at x < 0, the bottom of
# its MIM row is at y = 0, and units abut at this pitch
set unit_width 128.15
set unit_pitch 39.04
set mim_height 34.64
set plate_bottom -0.6
set plate_top 38.44
set island_bottom 35.84
set island_top 37.48

# MIM widths; the boost capacitors keep the capacitance of the squares they replace
# (0.45 pF and 0.8 pF with the perimeter term) at the flying capacitor's height
set flying_width 34.64
set boost_n_width 8.65
set boost_p_width 15.385

# plate strips from the axis outwards: PMOS boost, NMOS boost, flying
set strip_p [list 0.3 [expr {0.3 + $boost_p_width + 1.2}]]
set strip_n [list [expr {[lindex $strip_p 1] + 0.6}] [expr {[lindex $strip_p 1] + 1.8 + $boost_n_width}]]
set strip_f [list [expr {[lindex $strip_n 1] + 0.6}] [expr {[lindex $strip_n 1] + 1.8 + $flying_width}]]

# islands that bring each top plate down to Metal4, by the strip's inner edge
set island_p {1.5 3.14}
set island_n {21.09 22.73}
set island_f {29.5 31.14}

# device rows
set y_pmos 10.7
set y_nmos 22.5

# gate clamps in the substrate above the tub, and their CLAMP and VSS rails
set y_clamp 30.0
set clamp_rail 31.9
set vss_rail 33.1

# generated cells: origin offset from their lower left corner
set offset_switch_n {1.13 2.775}
set offset_restore_n {0.64 1.275}
set offset_switch_p {2.53 3.715}
set offset_restore_p {1.21 1.715}
set offset_clamp {0.84 0.67}
set offset_clamp_common {0.64 0.48}

proc capacitor {s strip width bottom_pin} {
    global plate_bottom plate_top mim_height
    set outer [expr {$s * [lindex $strip 1]}]
    set inner [expr {$s * [lindex $strip 0]}]
    rect metal5 $inner $plate_bottom $outer $plate_top
    set mim_inner [expr {$inner + $s * 0.6}]
    set mim_outer [expr {$mim_inner + $s * $width}]
    rect mimcap $mim_inner 0 $mim_outer $mim_height
    rect mimcc [expr {$mim_inner + $s * 0.2}] 0.2 [expr {$mim_outer - $s * 0.2}] [expr {$mim_height - 0.2}]
    tag $bottom_pin metal5 [expr {$outer - $s * 2.0}] [expr {$plate_bottom + 0.2}] [expr {$outer - $s * 1.0}] [expr {$plate_bottom + 0.5}]
}

# top plate down to Metal4: TopMetal1 tab, TopVia1 and Via4 on a Metal5 island in a hole of
# its own plate
proc island {s range} {
    global island_bottom island_top mim_height
    set near [expr {$s * [lindex $range 0]}]
    set far [expr {$s * [lindex $range 1]}]
    set x [expr {($near + $far) / 2.0}]
    set y [expr {($island_bottom + $island_top) / 2.0}]
    hole metal5 [expr {$near - $s * 0.6}] [expr {$island_bottom - 0.6}] [expr {$far + $s * 0.6}] [expr {$island_top + 0.6}]
    rect metal5 $near $island_bottom $far $island_top
    rect metal6 $near [expr {$mim_height - 0.2}] $far $island_top
    rect metal4 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect via4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# one half: s = -1 draws half A, s = 1 half B
proc half {s node plate ph_n ph_p} {
    global strip_p strip_n strip_f island_p island_n island_f
    global flying_width boost_n_width boost_p_width y_pmos y_nmos island_top
    global offset_switch_n offset_restore_n offset_switch_p offset_restore_p
    global y_clamp offset_clamp

    capacitor $s $strip_f $flying_width $plate
    capacitor $s $strip_n $boost_n_width $ph_n
    capacitor $s $strip_p $boost_p_width $ph_p
    island $s $island_f
    island $s $island_n
    island $s $island_p
    tag $node metal6 [expr {$s * [lindex $island_f 0]}] 34.7 [expr {$s * [lindex $island_f 1]}] 35.6

    set x_switch [expr {$s * 5.0}]
    set x_restore [expr {$s * 1.6}]

    # the gate lines of the two halves cross over the restore pairs, so they take two levels
    if {$s < 0} {
        set y_gate_p 14.3
        set y_gate_n 26.2
        set y_other_p 15.3
        set y_other_n 27.2
    } else {
        set y_gate_p 15.3
        set y_gate_n 27.2
        set y_other_p 14.3
        set y_other_n 26.2
    }

    # output switch and restore, n-well on OUT
    device sg13_hv_pmos mp$node $x_switch $y_pmos $offset_switch_p w 6 l 0.5 nf 4
    device sg13_hv_pmos mrp$node $x_restore [expr {$y_pmos + 2.0}] $offset_restore_p w 2 l 0.5 nf 1
    foreach offset {-1.76 0 1.76} {
        set x [expr {$x_switch + $offset}]
        rect metal1 [expr {$x - 0.15}] 6.505 [expr {$x + 0.15}] [expr {$y_pmos - 3.025}]
    }
    foreach offset {-0.88 0.88} {
        via1 [expr {$x_switch + $offset}] [expr {$y_pmos - 2.0}]
    }
    rect metal2 [expr {$x_switch - 1.03}] [expr {$y_pmos - 2.25}] [expr {$x_switch + 1.03}] [expr {$y_pmos - 1.75}]
    rect metal1 [expr {$x_switch - 1.535}] [expr {$y_pmos + 3.02}] [expr {$x_switch + 1.535}] [expr {$y_pmos + 3.23}]
    rect metal1 [expr {$x_switch - 0.15}] [expr {$y_pmos + 3.02}] [expr {$x_switch + 0.15}] [expr {$y_gate_p + 0.25}]
    via1 $x_switch $y_gate_p
    rect metal2 [expr {$x_switch + $s * 0.3}] [expr {$y_gate_p - 0.25}] [expr {-$x_restore - $s * 0.3}] [expr {$y_gate_p + 0.25}]
    set x_drain [expr {$x_restore + $s * 0.44}]
    set x_source [expr {$x_restore - $s * 0.44}]
    via1 $x_drain [expr {$y_pmos + 1.9}]
    rect metal2 $x_drain [expr {$y_pmos + 1.65}] [expr {$s * 3.0}] [expr {$y_pmos + 2.15}]
    rect metal2 [expr {$s * 2.5}] [expr {$y_pmos + 1.65}] [expr {$s * 3.0}] [expr {$y_gate_p + 0.25}]
    rect metal1 [expr {$x_source - 0.15}] 6.505 [expr {$x_source + 0.15}] [expr {$y_pmos + 0.975}]
    rect metal1 [expr {$x_restore - 0.15}] [expr {$y_pmos + 3.02}] [expr {$x_restore + 0.15}] [expr {$y_other_p + 0.25}]
    via1 $x_restore $y_other_p

    # input switch and restore, in the tub on IN
    device sg13_hv_nmos mn$node $x_switch $y_nmos $offset_switch_n w 5 l 0.6 nf 2
    device sg13_hv_nmos mrn$node $x_restore [expr {$y_nmos + 1.5}] $offset_restore_n w 2 l 0.6 nf 1
    rect metal1 [expr {$x_switch - 0.15}] 18.835 [expr {$x_switch + 0.15}] [expr {$y_nmos - 2.525}]
    foreach offset {-0.98 0.98} {
        via1 [expr {$x_switch + $offset}] [expr {$y_nmos - 1.0}]
    }
    rect metal2 [expr {$x_switch - 1.13}] [expr {$y_nmos - 1.25}] [expr {$x_switch + 1.13}] [expr {$y_nmos - 0.75}]
    rect metal1 [expr {$x_switch - 0.73}] [expr {$y_nmos + 2.52}] [expr {$x_switch + 0.73}] [expr {$y_nmos + 2.73}]
    rect metal1 [expr {$x_switch - 0.15}] [expr {$y_nmos + 2.52}] [expr {$x_switch + 0.15}] [expr {$y_gate_n + 0.25}]
    via1 $x_switch $y_gate_n
    set x_stack [expr {$s * 6.3}]
    rect metal2 [expr {$x_stack + $s * 0.25}] [expr {$y_gate_n - 0.25}] [expr {-$x_restore - $s * 0.3}] [expr {$y_gate_n + 0.25}]
    set x_drain [expr {$x_restore + $s * 0.49}]
    set x_source [expr {$x_restore - $s * 0.49}]
    via1 $x_drain [expr {$y_nmos + 1.4}]
    rect metal2 $x_drain [expr {$y_nmos + 1.15}] [expr {$s * 3.05}] [expr {$y_nmos + 1.65}]
    rect metal2 [expr {$s * 2.55}] [expr {$y_nmos + 1.15}] [expr {$s * 3.05}] [expr {$y_gate_n + 0.25}]
    rect metal1 [expr {$x_source - 0.15}] 18.835 [expr {$x_source + 0.15}] [expr {$y_nmos + 0.475}]
    rect metal1 [expr {$x_restore - 0.15}] [expr {$y_nmos + 2.52}] [expr {$x_restore + 0.15}] [expr {$y_other_n + 0.25}]
    via1 $x_restore $y_other_n

    # flying node: both drains to Metal3, then Metal4 to its island
    via2 $x_switch [expr {$y_pmos - 2.0}]
    via2 $x_switch [expr {$y_nmos - 1.0}]
    rect metal3 [expr {$x_switch - 0.3}] [expr {$y_pmos - 2.25}] [expr {$x_switch + 0.3}] [expr {$y_nmos - 0.75}]
    via3 $x_switch 17.0
    set x_island [expr {$s * ([lindex $island_f 0] + [lindex $island_f 1]) / 2.0}]
    rect metal4 [expr {$x_switch - $s * 0.3}] 16.7 [expr {$x_island + $s * 0.3}] 17.3
    rect metal4 [expr {$x_island - 0.3}] 16.7 [expr {$x_island + 0.3}] $island_top

    # NMOS gate to its boost island
    via2 $x_stack $y_gate_n
    via3 $x_stack $y_gate_n
    set x_island [expr {$s * ([lindex $island_n 0] + [lindex $island_n 1]) / 2.0}]
    rect metal4 [expr {$x_stack - $s * 0.3}] [expr {$y_gate_n - 0.3}] [expr {$x_island + $s * 0.3}] [expr {$y_gate_n + 0.3}]
    rect metal4 [expr {$x_island - 0.3}] [expr {$y_gate_n - 0.3}] [expr {$x_island + 0.3}] $island_top

    # gate clamp: drain on a Metal2 riser from the NMOS gate, gate down to IN, source to CM
    set x_clamp [expr {$x_stack - $s * 0.69}]
    device sg13_hv_nmos mc$node $x_clamp $y_clamp $offset_clamp w 0.6 l 1 nf 1 topc 0 botc 1
    rect metal2 [expr {$x_stack - 0.15}] [expr {$y_gate_n - 0.2}] [expr {$x_stack + 0.15}] [expr {$y_clamp + 0.15}]
    via1 $x_stack $y_clamp
    rect metal1 [expr {$x_clamp - 0.15}] 28.15 [expr {$x_clamp + 0.15}] [expr {$y_clamp - 0.6}]
    via1 $x_clamp 28.3
    via2 $x_clamp 28.3
    via1 [expr {$x_clamp - $s * 0.69}] $y_clamp

    # PMOS gate to its boost island
    set x_island [expr {$s * ([lindex $island_p 0] + [lindex $island_p 1]) / 2.0}]
    via2 $x_island $y_gate_p
    via3 $x_island $y_gate_p
    rect metal4 [expr {$x_island - 0.3}] [expr {$y_gate_p - 0.3}] [expr {$x_island + 0.3}] $island_top
}

proc pump_unit_draw {} {
    global unit_width y_pmos y_nmos y_clamp clamp_rail vss_rail offset_clamp_common
    load pump_unit -silent
    select top cell
    erase *

    half -1 A PLA PH1 PH2N
    half 1 B PLB PH2 PH1N

    # n-well of the output pair, tapped to OUT along its bottom
    rect nwell -7.65 5.8 7.65 [expr {$y_pmos + 3.6}]
    tap hvnsc hvnsd -6.95 6.505 6.95 7.005
    foreach x {-6.5 0 6.5} {
        via1 $x 6.755
        via2 $x 6.755
    }

    # tub of the input pair: nBuLay under a p-well ringed by n-well, all on IN
    set inner_bottom [expr {$y_nmos - 4.315}]
    set inner_top [expr {$y_nmos + 3.2}]
    rect dnwell -8.4 [expr {$inner_bottom - 1.6}] 8.4 [expr {$inner_top + 1.6}]
    rect nwell -8.8 [expr {$inner_bottom - 2.0}] 8.8 $inner_bottom
    rect nwell -8.8 $inner_top 8.8 [expr {$inner_top + 2.0}]
    rect nwell -8.8 $inner_bottom -6.8 $inner_top
    rect nwell 6.8 $inner_bottom 8.8 $inner_top
    rect pwell -6.8 $inner_bottom 6.8 $inner_top
    # the ring is tapped on three sides, since the gate risers cross its top
    tap hvnsc hvnsd -8.05 [expr {$inner_bottom - 1.25}] 8.05 [expr {$inner_bottom - 0.75}]
    tap hvnsc hvnsd -8.05 [expr {$inner_bottom - 1.25}] -7.55 [expr {$inner_top + 1.25}]
    tap hvnsc hvnsd 7.55 [expr {$inner_bottom - 1.25}] 8.05 [expr {$inner_top + 1.25}]
    tap hvpsc hvpsd -6.0 [expr {$inner_bottom + 0.715}] 6.0 [expr {$inner_bottom + 1.115}]
    rect metal1 -8.05 [expr {$inner_bottom + 0.665}] 8.05 [expr {$inner_bottom + 1.165}]
    foreach x {-7.8 7.8} {
        via1 $x [expr {$inner_top + 1.0}]
        rect metal2 [expr {$x - 0.25}] [expr {$inner_top + 0.75}] [expr {$x + 0.25}] 28.6
        via2 $x 28.3
    }

    # stage rails across the unit
    pin OUT metal3 [expr {-$unit_width / 2.0}] 6.455 [expr {$unit_width / 2.0}] 7.055
    pin IN metal3 [expr {-$unit_width / 2.0}] 28.0 [expr {$unit_width / 2.0}] 28.6
    pin CLAMP metal3 [expr {-$unit_width / 2.0}] [expr {$clamp_rail - 0.3}] [expr {$unit_width / 2.0}] [expr {$clamp_rail + 0.3}]
    # a source that reaches VSS only through the substrate fails LVS, so VSS has a rail too
    pin VSS metal3 [expr {-$unit_width / 2.0}] [expr {$vss_rail - 0.3}] [expr {$unit_width / 2.0}] [expr {$vss_rail + 0.3}]

    # common clamp: drain on CM between the two gate clamps, source on a substrate tap
    device sg13_hv_nmos mcm 0 $y_clamp $offset_clamp_common w 0.6 l 0.6 nf 1
    rect metal2 -4.92 [expr {$y_clamp - 0.15}] 4.92 [expr {$y_clamp + 0.15}]
    via1 -0.49 $y_clamp
    tag CM metal2 -3.5 [expr {$y_clamp - 0.15}] -2.5 [expr {$y_clamp + 0.15}]
    rect metal1 0.36 [expr {$y_clamp - 0.15}] 1.65 [expr {$y_clamp + 0.15}]
    tap hvpsc hvpsd 1.2 [expr {$y_clamp - 0.2}] 1.6 [expr {$y_clamp + 0.2}]
    rect metal1 1.25 $y_clamp 1.55 [expr {$vss_rail + 0.15}]
    via1 1.4 $vss_rail
    via2 1.4 $vss_rail
    rect metal1 -0.15 [expr {$y_clamp + 0.44}] 0.15 [expr {$clamp_rail + 0.15}]
    via1 0 $clamp_rail
    via2 0 $clamp_rail

    # substrate tap, up to the VSS rail
    tap psc psd -62.5 16.0 -61.9 18.0
    rect metal2 -62.5 17.0 -61.9 $vss_rail
    via1 -62.2 17.0
    via2 -62.2 $vss_rail

    select top cell
    port makeall
}

if {[info exists argv0] && [file tail [info script]] eq "pump_unit.tcl" && ![info exists pump_array_build]} {
    pump_unit_draw
    file mkdir build/layout
    drc check
    drc catchup
    puts "pump_unit drc count: [drc list count total]"
    gds write build/layout/pump_unit.gds
    quit -noprompt
}
