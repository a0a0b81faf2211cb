# Bench tests of bandpass_thd

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Find the netlisted deck
set deck [file join $duiren::root build benches bandpass_thd.spice]
set cell_netlist [file join $duiren::root build netlist duiren_bandpass.spice]
set testbench [file join $duiren::root xschem tb bandpass_thd.sch]
set cases [file join $duiren::cases bandpass_thd]
set sim_dir [file join $duiren::work bandpass_thd sim]
set folder bandpass_thd
source [file join $duiren::tests bandpass_lib.tcl]
testConstraint decks [expr {[file exists $deck] && [file exists $cell_netlist]}]
foreach path [list $deck $cell_netlist] {
    if {![file exists $path]} {
        puts "bandpass_thd.test: no $path: run make netlist benches first"
    }
}

# Run a stand-in and report its figures
proc run_standin {name cell} {
    puts "bandpass_thd.test:   running $name"
    lassign [run_bench [standin_deck $name $cell]] code stdout stderr
    return [list $code [duiren::figures $stdout] $stderr]
}

# The polynomial stand-in (tests/cases/bandpass_thd/poly_code.spice), worked
# by hand with polynomial_thd. At 60 mV peak the tank passes 30 mV to x, so
# with c2 alone THD = c2*0.03/2: 1.5 % at code 0 (c2 = 1), 0.75 % at code 4
# and 0.375 % at code 7. A factor of 2 in THD, the input taken as the
# amplitude at x, or one code's figure printed for another lies far outside
# 1 %.
set quadratic {thd_code0_pct 1.5 thd_code4_pct 0.75 thd_code7_pct 0.375}

test bandpass_thd-1.1 {the quadratic stand-in gives the worked THD at every code, and code 0 as the worst} -constraints decks -body {
    lassign [run_standin thd_quadratic [standin poly_code.spice]] code figures
    list $code {*}[misses $figures [dict merge $quadratic {thd_pct 1.5}] 0.01]
} -result 0

set code_line {Bc2 c2 vss v={V(code2, vss) < 1.65 ? 1 : (V(code0, vss) < 1.65 ? 0.5 : 0.25)}}

test bandpass_thd-1.2 {with the largest c2 at code 7 the worst figure is that of code 7} -constraints decks -body {
    set cell [standin poly_code.spice $code_line {Bc2 c2 vss v={V(code2, vss) < 1.65 ? 0.25 : (V(code0, vss) < 1.65 ? 0.5 : 1)}}]
    lassign [run_standin thd_code7_worst $cell] code figures
    list $code {*}[misses $figures {thd_code0_pct 0.375 thd_code4_pct 0.75 thd_code7_pct 1.5 thd_pct 1.5} 0.01]
} -result 0

test bandpass_thd-1.3 {with the largest c2 at code 4 the worst figure is that of code 4} -constraints decks -body {
    set cell [standin poly_code.spice $code_line {Bc2 c2 vss v={V(code2, vss) < 1.65 ? 0.5 : (V(code0, vss) < 1.65 ? 1 : 0.25)}}]
    lassign [run_standin thd_code4_worst $cell] code figures
    list $code {*}[misses $figures {thd_code0_pct 0.75 thd_code4_pct 1.5 thd_code7_pct 0.375 thd_pct 1.5} 0.01]
} -result 0

# With c2 = 0 and c3 = 10 per V^2 at every code, x = 30 mV gives the
# fundamental 0.03 + 0.75*10*0.03^3 and the third harmonic 10*0.03^3/4, so
# THD = 0.2235 %.
test bandpass_thd-1.4 {the cubic stand-in gives the worked THD} -constraints decks -body {
    set cell [standin poly_code.spice $code_line {Bc2 c2 vss v=0} {Bc3 c3 vss v=0} {Bc3 c3 vss v=10}]
    lassign [run_standin thd_cubic $cell] code figures
    set want [polynomial_thd 0.06 0 10]
    list $code [format %.4f $want] {*}[misses $figures [dict create thd_pct $want thd_code0_pct $want thd_code4_pct $want thd_code7_pct $want] 0.01]
} -result {0 0.2235}

# Compare with ngspice's fourier on the same waveform
# fourier reads the last period of each transient run of the deck, on the
# schematic of the cell, and prints its own THD over harmonics 2 to 9. The
# two sample the waveform differently, so they agree within 2 %.
test bandpass_thd-2.1 {on the cell's schematic each code's THD agrees with ngspice's fourier on the same run within 2 %} -constraints decks -body {
    set tran "    tran \$tstep \$tstop \$tstart \$tmax\n"
    set text [duiren::slurp $deck]
    set changed [string map [list $tran "$tran    fourier \$freq v(out)\n"] $text]
    if {$changed eq $text} {
        error "the deck has no transient line"
    }
    set path [file join [duiren::fresh $folder/thd_fourier] thd_fourier.spice]
    duiren::spit $path $changed
    puts "bandpass_thd.test:   running thd_fourier on the schematic"
    lassign [run_bench $path] code stdout stderr
    set figures [duiren::figures $stdout]
    set log [duiren::slurp [file join $sim_dir thd_fourier run.log]]
    set fourier [regexp -all -inline {THD:\s*([0-9.eE+-]+)\s*%} $log]
    set result [list $code [expr {[llength $fourier] / 2}]]
    foreach name {thd_code0_pct thd_code4_pct thd_code7_pct} {_ value} $fourier {
        puts "bandpass_thd.test:   $name [dict get $figures $name], fourier $value"
        lappend result [duiren::near [dict get $figures $name] $value 0.02]
    }
    set result
} -result {0 3 1 1 1}

# A code whose peak lies past the sweep
# L1 of 0.5 uH acts at code 7 alone, the only one of the three with code0
# high, and puts its f0 near 71 MHz, past the sweep's 30 MHz.
test bandpass_thd-3.1 {a code whose peak lies past the sweep fails, with no figure of any code} -constraints decks -body {
    set cell [standin poly_code.spice {L1 mid leg0 400u} {L1 mid leg0 0.5u}]
    lassign [run_standin thd_code7_outside $cell] code figures stderr
    list $code $figures [regexp {the peak of some code lies outside the sweep} $stderr] [dict keys [logged_figures thd_code7_outside]]
} -result {1 {} 1 {}}

test bandpass_thd-3.2 {a deck that instantiates an undefined cell fails, with no figure} -constraints decks -body {
    set cell [string map {".subckt duiren_bandpass " ".subckt duiren_other "} [standin poly_code.spice]]
    lassign [run_standin thd_undefined $cell] code figures
    list $code $figures
} -result {1 {}}

test bandpass_thd-3.3 {a garbled stand-in fails, with no figure} -constraints decks -body {
    set cell [standin poly_code.spice {Bc3 c3 vss v=0} {Bc3 c3 vss v={V(code0, vss) +}}]
    lassign [run_standin thd_garbled $cell] code figures
    list $code $figures
} -result {1 {}}

# Check the deck against the testbench's plan

test bandpass_thd-4.1 {one instance is driven from its own vcm, reference, code sources and load, at 60 mV} -constraints decks -body {
    set lines [deck_lines [duiren::slurp $deck]]
    set misses {}
    foreach want {"xdut in out vcm iref code0 code1 code2 vdd 0 duiren_bandpass" "Vdd vdd 0 {vdd}"
            "Vcode0 code0 0 {bit0*vdd}" "Vcode1 code1 0 {bit1*vdd}" "Vcode2 code2 0 {bit2*vdd}"
            "Iref vdd iref 2u" "Ein drive 0 vcm 0 1" "Vin in drive dc 0 ac 1 sin(0 {amp} {freq})"
            "Cload out 0 100f m=1" ".param bit0=0 bit1=0 bit2=0 amp=0.06 freq=5e6" "foreach code 0 4 7"
            "alterparam amp = 0.06"} {
        if {[llength [lsearch -all -exact $lines $want]] != 1} {
            lappend misses "no line '$want'"
        }
    }
    list [llength [lsearch -all -regexp $lines {^x\S+ .* duiren_bandpass$}]] {*}$misses
} -result 1

test bandpass_thd-4.2 {the deck's duiren_bandpass is that of the cell netlist, placed from the symbol} -constraints decks -body {
    set sch [duiren::slurp $testbench]
    set deck_cell [subcircuit [duiren::slurp $deck] duiren_bandpass]
    list [expr {[llength $deck_cell] > 2}] [expr {$deck_cell eq [subcircuit [duiren::slurp $cell_netlist] duiren_bandpass]}] \
        [llength [regexp -all -inline -line {^C \{duiren_bandpass\.sym\} } $sch]]
} -result {1 1 1}

cleanupTests
