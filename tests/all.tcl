#!/usr/bin/env tclsh
# The project's own tests: `make test` runs `tclsh tests/all.tcl`.
#
# Every tests/*.test file is a tcltest file, run in a process of its own;
# later groups add their files here. Progress is printed as each file and
# test runs. The last line is "N passed, N failed" and the exit code is
# non-zero on any failure or on a file that could not run.
#
#   tclsh tests/all.tcl                 every file
#   tclsh tests/all.tcl -file emitter*  some files (tcltest options pass on)

package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -tmpdir [file join [file dirname $here] build tests tmp] \
    -verbose {start pass skip error} {*}$argv
file mkdir [configure -tmpdir]

# Keep the totals, which cleanupTests clears after printing them.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}
set failed [runAllTests]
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
puts "$count(Passed) passed, $count(Failed) failed, $count(Skipped) skipped"
exit [expr {$failed || $count(Failed) > 0 ? 1 : 0}]
