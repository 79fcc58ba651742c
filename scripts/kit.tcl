namespace eval kit {
    variable root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable models [file join $root ihp-sg13g2 libs.tech ngspice models]
    variable osdi [file join $root ihp-sg13g2 libs.tech ngspice osdi]
}

# model header of one corner
proc kit::header {process temp vdd} {
    variable models
    if {$process ni {tt ss ff}} {
        error "corner '$process' is not one of tt, ss, ff"
    }
    set passive [dict get {tt typ ss wcs ff bcs} $process]
    set capacitor [dict get {tt typ ss bcs ff wcs} $process]
    set lines {}
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process"
    lappend lines ".lib $models/cornerMOShv.lib mos_$process"
    lappend lines ".lib $models/cornerRES.lib res_$passive"
    lappend lines ".lib $models/cornerCAP.lib cap_$capacitor"
    lappend lines ".lib $models/cornerHBT.lib hbt_$passive"
    lappend lines ".lib $models/cornerDIO.lib dio_$process"
    lappend lines ".include $models/sg13g2_bondpad.lib"
    variable root
    lappend lines ".include [file join $root ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    lappend lines ".option method=gear reltol=1e-4 vntol=1e-5 abstol=1e-11 gmin=1e-11 rshunt=1e12"
    lappend lines ".temp $temp"
    lappend lines ".param vdd=$vdd"
    return [join $lines \n]
}

# ngspice start-up file for a run folder
proc kit::spiceinit {folder project} {
    variable osdi
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach file [lsort [glob -directory $osdi *.osdi]] {
        lappend lines "osdi $file"
    }
    lappend lines "setcs sourcepath = ( \$sourcepath '$project' )"
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# run one deck in its folder
proc kit::ngspice {folder deck} {
    set log [file join $folder run.log]
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(PDK) ihp-sg13g2
    set status [catch {exec -ignorestderr ngspice -b $deck >$log 2>@1} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status || [regexp -line {^(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted} $text]} {
        error "ngspice failed on $deck; see $log"
    }
    return $text
}
