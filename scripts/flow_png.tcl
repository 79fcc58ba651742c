set root [file normalize [file join [file dirname [info script]] ..]]

# tclsh starts openroad on this same file, which draws the routed block off screen
if {[info commands save_image] eq ""} {
    set odb [file join $root build flow results ihp-sg13g2 ctrl base 6_final.odb]
    set png [file join $root doc ctrl_layout.png]
    if {![file readable $odb]} {
        puts stderr "flow_png: missing $odb; run tclsh scripts/flow.tcl run first"
        exit 1
    }
    set env(QT_QPA_PLATFORM) offscreen
    set env(CTRL_ODB) $odb
    set env(CTRL_PNG) [file rootname $png].new.png
    file delete -force $env(CTRL_PNG)
    if {[catch {exec openroad -no_init -exit [info script] >@stdout 2>@1} message]} {
        puts stderr "flow_png: openroad failed: $message"
        exit 1
    }
    if {![file exists $env(CTRL_PNG)] || [file size $env(CTRL_PNG)] == 0} {
        puts stderr "flow_png: openroad wrote no image"
        exit 1
    }
    file rename -force $env(CTRL_PNG) $png
    puts "[file tail $png] [file size $png] bytes"
    exit 0
}

if {![info exists ::ctrl_drawing]} {
    set ::ctrl_drawing 1
    read_db $env(CTRL_ODB)
    gui::show "source [info script]" false
} else {
    gui::fit
    gui::set_display_controls "Instances/Physical/Fill cell" visible false
    gui::set_display_controls "Misc/Scale bar" visible true
    save_image -width 600 $env(CTRL_PNG)
}
