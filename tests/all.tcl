package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# Count the tests before cleanupTests clears the totals, so that a run with no
# tests fails too.
set total 0
proc ::tcltest::cleanupTestsHook {} {
    set ::total $::tcltest::numTests(Total)
}

set failed [runAllTests]
if {$failed || $total == 0} {
    puts stderr "tests failed or none ran"
    exit 1
}
