package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# the last call comes from runAllTests and holds the totals of every file
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed)]
}

set failing [runAllTests]
lassign $::totals passed failed

# a test file that stops with an error counts as one failure
if {$failing && $failed == 0} {
    set failed 1
}
puts "$passed passed, $failed failed"
exit [expr {$failing || $failed > 0}]
