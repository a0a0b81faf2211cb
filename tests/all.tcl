#!/usr/bin/env tclsh
# Duiren test runner

# Load tcltest
package require tcltest 2.5
namespace import tcltest::*

# Run every test file in a process of its own
# Options such as -file pass on to tcltest.
set here [file dirname [file normalize [info script]]]
configure -testdir $here -tmpdir [file join [file dirname $here] build tests tmp] \
    -verbose {start pass skip error} {*}$argv
file mkdir [configure -tmpdir]

# Keep the totals
# cleanupTests clears them after printing them.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}
set failed [runAllTests]

# Count the results
array set count {Total 0 Passed 0 Skipped 0 Failed 0}
if {[info exists totals]} {
    array set count $totals
}
if {$count(Total) == 0} {
    puts "all.tcl: no test ran"
    set failed 1
}

# Count a skipped test as failed, because a skip means an input was missing
if {$count(Skipped) > 0} {
    puts "all.tcl: $count(Skipped) tests were skipped for a missing input"
    set failed 1
}

# Print the closing line
puts "$count(Passed) passed, $count(Failed) failed, $count(Skipped) skipped"
exit [expr {$failed || $count(Failed) > 0 ? 1 : 0}]
