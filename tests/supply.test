# Bench tests of supply

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Find the netlisted deck
set deck [file join $duiren::root build benches supply.spice]
set cell_netlist [file join $duiren::root build netlist duiren_bandpass.spice]
set testbench [file join $duiren::root xschem tb supply.sch]
set cases [file join $duiren::cases supply]
set sim_dir [file join $duiren::work supply sim]
set folder supply
source [file join $duiren::tests bandpass_lib.tcl]
testConstraint decks [expr {[file exists $deck] && [file exists $cell_netlist]}]
foreach path [list $deck $cell_netlist] {
    if {![file exists $path]} {
        puts "supply.test: no $path: run make netlist benches first"
    }
}

# The stand-ins of tests/cases/supply, worked by hand at vdd = 3.3 V. Every
# code draws from its own supply:
#   iref source           2 uA
#   vcm divider, 2 MOhm   3.3/2e6    = 1.65 uA
#   R0, 330 kOhm          3.3/330e3  = 10 uA
#   leg on code0 low      3.3/3.3e6  = 1 uA
#   leg on code1 high     3.3/412.5e3 = 8 uA
#   leg on code2          3.3/1.65e6 = 2 uA, while low (code2_most.spice)
#                                     or high (code6_most.spice)
# The input's current through RF comes from the bench's Ein and not from vdd.
#   code             0      1      2      3      4      5      6      7
#   code2_most   16.65  15.65  24.65  23.65  14.65  13.65  22.65  21.65
#   code6_most   14.65  13.65  22.65  21.65  16.65  15.65  24.65  23.65
# The largest is 24.65 uA at code 2 in the one and at code 6 in the other.
# Taking the smallest (13.65), the last code (21.65 or 23.65), the nominal
# code, or a code's current with the reference left out (2 uA less) lies far
# outside 0.01 %.
set code2_most {idd_ua 24.65 idd_nominal_ua 14.65 idd_code0_ua 16.65 idd_code1_ua 15.65 idd_code2_ua 24.65
    idd_code3_ua 23.65 idd_code4_ua 14.65 idd_code5_ua 13.65 idd_code6_ua 22.65 idd_code7_ua 21.65}
set code6_most {idd_ua 24.65 idd_nominal_ua 16.65 idd_code0_ua 14.65 idd_code1_ua 13.65 idd_code2_ua 22.65
    idd_code3_ua 21.65 idd_code4_ua 16.65 idd_code5_ua 15.65 idd_code6_ua 24.65 idd_code7_ua 23.65}

test supply-1.1 {with code 2 drawing the most, idd_ua is code 2's current and every figure matches the hand calculation within 0.01 %} -constraints decks -body {
    lassign [run_bench [standin_deck supply_code2_most [standin code2_most.spice]]] code stdout stderr
    list $code {*}[misses [duiren::figures $stdout] $code2_most 1e-4]
} -result 0

test supply-1.2 {with code 6 drawing the most, idd_ua is code 6's current and every figure matches the hand calculation within 0.01 %} -constraints decks -body {
    lassign [run_bench [standin_deck supply_code6_most [standin code6_most.spice]]] code stdout stderr
    list $code {*}[misses [duiren::figures $stdout] $code6_most 1e-4]
} -result 0

# Code 5 on a stand-in that returns current into its supply: with its
# reference's 2 uA, a return of 1.65 uA leaves 0.35 uA drawn and one of
# 2.35 uA leaves -0.35 uA, a supply that delivers no current.
set code5_line "\nxcode5 in_code5 out_code5 vcm_code5 iref_code5 code_high 0 code_high vdd_code5 0 duiren_bandpass\n"
test supply-2.1 {a code that draws 0.35 uA is taken, and one that returns 0.35 uA fails with no figure} -constraints decks -body {
    set result {}
    foreach {name current} {supply_drawing 1.65u supply_returning 2.35u} {
        set returning [string map [list CURRENT $current] {
.subckt standin_returning in out vcm iref code0 code1 code2 vdd vss
I1 vss vdd CURRENT
R1 iref vss 100k
R2 vcm vss 1meg
R3 in out 20k
R4 out vss 1meg
.ends
}]
        set path [standin_deck $name "[standin code2_most.spice]$returning" \
            [list $code5_line [string map {" duiren_bandpass\n" " standin_returning\n"} $code5_line]]]
        lassign [run_bench $path] code stdout stderr
        lappend result $code [misses [duiren::figures $stdout] [dict replace $code2_most idd_code5_ua 0.35] 1e-4]
    }
    lappend result [string trim $stdout] [regexp {the supply current of some code could not be read or is not above zero} $stderr]
} -result {0 {} 1 {{idd_ua missing} {idd_nominal_ua missing} {idd_code0_ua missing} {idd_code1_ua missing} {idd_code2_ua missing} {idd_code3_ua missing} {idd_code4_ua missing} {idd_code5_ua missing} {idd_code6_ua missing} {idd_code7_ua missing}} {} 1}

test supply-2.2 {a code whose supply current cannot be read fails, and no figure is printed} -constraints decks -body {
    set path [standin_deck supply_unread [standin code2_most.spice] \
        [list "\nVdd_code5 vdd_code5 0 {vdd}\n" "\nVsupply_code5 vdd_code5 0 {vdd}\n"]]
    lassign [run_bench $path] code stdout stderr
    list $code [string trim $stdout] [regexp {the supply current of some code could not be read or is not above zero} $stderr] \
        [dict keys [logged_figures supply_unread]]
} -result {1 {} 1 {}}

test supply-2.3 {a deck that instantiates an undefined cell fails, with no figure} -constraints decks -body {
    set path [standin_deck supply_undefined [standin code2_most.spice] \
        [list $code5_line [string map {" duiren_bandpass\n" " duiren_nothing\n"} $code5_line]]]
    lassign [run_bench $path] code stdout stderr
    list $code [string trim $stdout]
} -result {1 {}}

# Check the deck against the testbench's plan

test supply-3.1 {the eight instances sit at codes 0 to 7, each with its own supply, reference from that supply and input at its own vcm} -constraints decks -body {
    set lines [deck_lines [duiren::slurp $deck]]
    set misses {}
    foreach code {0 1 2 3 4 5 6 7} {
        set pins {}
        foreach bit {1 2 4} {
            lappend pins [expr {$code & $bit ? "code_high" : "0"}]
        }
        set name code$code
        foreach want [list "x$name in_$name out_$name vcm_$name iref_$name [join $pins] vdd_$name 0 duiren_bandpass" \
                "Vdd_$name vdd_$name 0 {vdd}" "Iref_$name vdd_$name iref_$name 2u" "Ein_$name in_$name 0 vcm_$name 0 1" \
                "Cload_$name out_$name 0 100f m=1"] {
            if {[llength [lsearch -all -exact $lines $want]] != 1} {
                lappend misses "no line '$want'"
            }
        }
    }
    list [llength [lsearch -all -regexp $lines {^x\S+ .* duiren_bandpass$}]] \
        [llength [lsearch -all -regexp $lines {^[Vv]\S* }]] [expr {"Vcode_high code_high 0 {vdd}" in $lines}] {*}$misses
} -result {8 9 1}

test supply-3.2 {the deck's duiren_bandpass is that of the cell netlist, placed from the symbol} -constraints decks -body {
    set sch [duiren::slurp $testbench]
    set deck_cell [subcircuit [duiren::slurp $deck] duiren_bandpass]
    list [expr {[llength $deck_cell] > 2}] [expr {$deck_cell eq [subcircuit [duiren::slurp $cell_netlist] duiren_bandpass]}] \
        [llength [regexp -all -inline -line {^C \{duiren_bandpass\.sym\} } $sch]] \
        [regexp -nocase -line {^\s*x\S* .*duiren_bandpass} [lindex [regexp -inline {code_shown\.sym.*} $sch] 0]]
} -result {1 1 8 0}

cleanupTests
