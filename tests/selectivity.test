# Selectivity study tests

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Name the cases
set cases [file join $duiren::cases selectivity]
set work [duiren::fresh selectivity]
set target [file join $duiren::root targets bandpass_5mhz.tcl]
set tables [file join $duiren::cases char]

# Run the study on one variants file
proc study {name} {
    set out [file join $::work $name.tsv]
    file delete $out
    lassign [duiren::tcl sizing/selectivity.tcl $::target $::tables [file join $::cases $name.txt] $out] code stdout stderr
    return [list $code $stdout $stderr $out]
}

test selectivity-1.1 {the committed target as a variant gives the filter Q and gain of the sizing report} -body {
    # The sizing report of the committed target gives a filter Q of 0.411
    # and a peak gain of 0.222 at tt and code 4.
    lassign [study committed] code stdout stderr out
    set lines [split [string trim [duiren::slurp $out]] \n]
    set header [split [lindex $lines 0] \t]
    set row [split [lindex $lines 1] \t]
    set values [dict create]
    foreach column $header value $row {
        dict set values $column $value
    }
    list $code [llength $lines] [dict get $values outcome] [dict get $values core] [dict get $values mirror] \
        [duiren::near [dict get $values filter_q] 0.411 0.005] [duiren::near [dict get $values gain] 0.222 0.005]
} -result {0 2 sized 8 8 1 1}

foreach {name pattern} {
    unknown_key {sets 'gm3', which is no key of the base target$}
    odd         {is not a name and pairs of target keys and values$}
    twice       {repeats the variant twice$}
    empty       {gives no variant$}
    absent      {^selectivity: cannot read the variants }
} {
    test selectivity-2.$name "a variants file fails: $name" -body {
        lassign [study $name] code stdout stderr out
        list $code [regexp -line -- $pattern $stderr] [file exists $out]
    } -result {1 1 0}
}

cleanupTests
