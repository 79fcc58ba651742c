set pump_array_build 1
source [file join [file dirname [info script]] pump_unit.tcl]
set unit_labels 0
pump_unit_draw

# getcell reads the unit from disk
file mkdir build/layout
save build/layout/pump_unit.mag
addpath build/layout

load pump_array -silent
select top cell
erase *
set unit_labels 1
set units {a b1 b2 b3}

# three stage rows of four units; column 0 is segment A and columns 1 to 3 segment B, so the
# plate strips of a column carry one segment's drives through the three stages
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$column * $unit_width}]
        set y [expr {$row * $unit_pitch + $plate_bottom}]
        box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
        getcell pump_unit
        identify xs[expr {$row + 1}][lindex $units $column]
    }
}

# plate strips of each half, by their distance from the unit's axis
set half_a {PLA PH1 PH2N}
set half_b {PLB PH2 PH1N}
set strips [list $strip_f $strip_n $strip_p]

# segment B drives: one Metal4 bus each below the array, reached by a Metal5 tail from every
# strip through Via4
set bus_names {PLA PH1 PH2N PH1N PH2 PLB}
set bus_y {}
for {set k 0} {$k < 6} {incr k} {
    set y [expr {-2.0 - 1.5 * $k}]
    lappend bus_y $y
    rect metal4 $unit_width [expr {$y - 0.4}] [expr {4 * $unit_width}] [expr {$y + 0.4}]
    pin [lindex $bus_names $k]_SEGB metal4 [expr {4 * $unit_width - 2.0}] [expr {$y - 0.4}] [expr {4 * $unit_width}] [expr {$y + 0.4}]
}
for {set column 0} {$column < 4} {incr column} {
    set axis [expr {($column + 0.5) * $unit_width}]
    foreach s {-1 1} names [list $half_a $half_b] {
        foreach strip $strips name $names {
            set x [expr {$axis + $s * ([lindex $strip 0] + [lindex $strip 1]) / 2.0}]
            if {$column == 0} {
                pin ${name}_SEGA metal5 [expr {$x - 0.5}] $plate_bottom [expr {$x + 0.5}] [expr {$plate_bottom + 0.4}]
                continue
            }
            set y [lindex $bus_y [lsearch $bus_names $name]]
            rect metal5 [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.5}] $plate_bottom
            rect via4 [expr {$x - 0.4}] [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
        }
    }
}

# stage rails, joined from one stage to the next by Metal2 at the left edge
set out_rail 6.755
set in_rail 28.3
pin VDD metal3 0.5 [expr {$in_rail - 0.3}] 2.5 [expr {$in_rail + 0.3}]
pin VOUT metal3 0.5 [expr {2 * $unit_pitch + $out_rail - 0.3}] 2.5 [expr {2 * $unit_pitch + $out_rail + 0.3}]
foreach name {N1 N2} row {0 1} x {-1.2 -2.4} {
    set y_out [expr {$row * $unit_pitch + $out_rail}]
    set y_in [expr {($row + 1) * $unit_pitch + $in_rail}]
    rect metal2 [expr {$x - 0.3}] [expr {$y_out - 0.3}] [expr {$x + 0.3}] [expr {$y_in + 0.3}]
    foreach y [list $y_out $y_in] {
        rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] 0.5 [expr {$y + 0.3}]
        via2 $x $y
    }
    pin $name metal2 [expr {$x - 0.3}] [expr {($y_out + $y_in) / 2.0 - 1.0}] [expr {$x + 0.3}] [expr {($y_out + $y_in) / 2.0 + 1.0}]
}

# flying nodes, on each unit's TopMetal1 tab
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set axis [expr {($column + 0.5) * $unit_width}]
        set name S[expr {$row + 1}][string toupper [lindex $units $column]]
        foreach s {-1 1} node {A B} {
            set near [expr {$axis + $s * [lindex $island_f 0]}]
            set far [expr {$axis + $s * [lindex $island_f 1]}]
            set y [expr {$row * $unit_pitch + $mim_height - 0.2}]
            pin ${name}_$node metal6 $near $y $far [expr {$y + 1.64}]
        }
    }
}

# substrate, tapped in every unit, and the VSS rails joined row to row over the edge taps
set x_vss 1.875
pin VSS metal1 1.6 16.5 2.1 17.5
rect metal2 [expr {$x_vss - 0.3}] 17.0 [expr {$x_vss + 0.3}] [expr {2 * $unit_pitch + $vss_rail}]

# clamp rails: stage 1 held off on VSS, stages 2 and 3 joined by Metal2 at the left edge
via2 $x_vss $clamp_rail
set x_clamp 0.9
set y_clamp_2 [expr {$unit_pitch + $clamp_rail}]
set y_clamp_3 [expr {2 * $unit_pitch + $clamp_rail}]
rect metal2 [expr {$x_clamp - 0.3}] $y_clamp_2 [expr {$x_clamp + 0.3}] $y_clamp_3
foreach y [list $y_clamp_2 $y_clamp_3] {
    via2 $x_clamp $y
}
pin CLAMP metal2 [expr {$x_clamp - 0.3}] [expr {$y_clamp_2 + 1.0}] [expr {$x_clamp + 0.3}] [expr {$y_clamp_2 + 3.0}]

select top cell
port makeall
drc check
drc catchup
puts "pump_array drc count: [drc list count total]"
gds write build/layout/pump_array.gds
quit -noprompt
