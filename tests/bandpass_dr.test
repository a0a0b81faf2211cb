# Bench tests of bandpass_dr

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Find the netlisted deck
# The stand-ins are those of the THD bench's tests.
set deck [file join $duiren::root build benches bandpass_dr.spice]
set cell_netlist [file join $duiren::root build netlist duiren_bandpass.spice]
set testbench [file join $duiren::root xschem tb bandpass_dr.sch]
set cases [file join $duiren::cases bandpass_thd]
set sim_dir [file join $duiren::work bandpass_dr sim]
set folder bandpass_dr
source [file join $duiren::tests bandpass_lib.tcl]
testConstraint decks [expr {[file exists $deck] && [file exists $cell_netlist]}]
foreach path [list $deck $cell_netlist] {
    if {![file exists $path]} {
        puts "bandpass_dr.test: no $path: run make netlist benches first"
    }
}

# Run a stand-in and report its figures
proc run_standin {name cell} {
    puts "bandpass_dr.test:   running $name"
    lassign [run_bench [standin_deck $name $cell]] code stdout stderr
    return [list $code [duiren::figures $stdout] $stderr]
}

# Give the dynamic range from printed figures
proc dynamic_range {a5_mv vn_in_uv} {
    return [expr {20 * log10(1e-3 * $a5_mv / sqrt(2) / (1e-6 * $vn_in_uv))}]
}

# Work the noise of the stand-in's tank by hand
# A parallel RLC whose resistors sit at temperature T holds kT/C of noise
# power over all frequencies, whatever R and L. RF and R0 (G = 2e-4 S, with
# in held by ideal sources) and C0 = 10 pF at 27 C give
#   kT/C = 1.380649e-23*300.15/10e-12 = 4.14402e-10 V^2.
# Above 1 GHz, Re(Z) is G/(w*C)^2, so the band loses G/(pi^2*C*1 GHz),
# 0.2026 %. Below 10 kHz, Re(Z) is G*(w*L)^2 and loses under 1e-7. So
# vn_out = 20.336 uV at every code, and with the peak gain of 0.5,
# vn_in = 40.672 uV. A factor of 2 in noise power is 41 % in these, and
# vn_out multiplied by the gain in place of divided is a factor of 4.
set kelvin 300.15
set boltzmann 1.380649e-23
set vn_out [expr {1e6 * sqrt($boltzmann * $kelvin / 10e-12 * (1 - 2e-4 / (acos(-1) ** 2 * 10e-12 * 1e9)))}]
set vn_in [expr {2 * $vn_out}]

set code_line {Bc2 c2 vss v={V(code2, vss) < 1.65 ? 1 : (V(code0, vss) < 1.65 ? 0.5 : 0.25)}}

test bandpass_dr-1.1 {the linear stand-in gives the worked kT/C noise at every code, and a5 of 1 V with a note} -constraints decks -body {
    lassign [run_standin dr_linear [standin poly_code.spice $code_line {Bc2 c2 vss v=0}]] code figures stderr
    set log [duiren::slurp [file join $sim_dir dr_linear run.log]]
    set wants {}
    foreach n {0 4 7} {
        dict set wants vn_out_code${n}_uv $vn_out
        dict set wants vn_in_code${n}_uv $vn_in
        dict set wants a5_code${n}_mv 1000
        dict set wants dr_code${n}_db [dynamic_range 1000 $vn_in]
    }
    list $code [format %.3f $vn_out] [llength [regexp -all -inline {note: bandpass_dr: code \d stays under 5 % THD up to 1 V} $log]] \
        {*}[misses $figures $wants 0.01]
} -result {0 20.336 3}

# The quadratic stand-in: THD = 25*c2*a in percent at the input amplitude
# a, so a5 = 0.2/c2: 200 mV at code 0, 400 mV at code 4 and 800 mV at code 7.
test bandpass_dr-1.2 {the quadratic stand-in gives the worked a5 at every code, and code 0 as the worst} -constraints decks -body {
    lassign [run_standin dr_quadratic [standin poly_code.spice]] code figures
    set result [list $code {*}[misses $figures [dict create a5_code0_mv 200 a5_code4_mv 400 a5_code7_mv 800 \
        vn_in_code0_uv $vn_in a5_mv 200 vn_in_uv $vn_in] 0.01]]
    foreach n {0 4 7} {
        lappend result [expr {abs([dict get $figures dr_code${n}_db] - [dynamic_range [dict get $figures a5_code${n}_mv] \
            [dict get $figures vn_in_code${n}_uv]]) < 0.01}]
    }
    lappend result [expr {[dict get $figures dr_db] == [dict get $figures dr_code0_db]}]
} -result {0 1 1 1 1}

test bandpass_dr-1.3 {with the largest c2 at code 7 the worst figures are those of code 7} -constraints decks -body {
    set cell [standin poly_code.spice $code_line {Bc2 c2 vss v={V(code2, vss) < 1.65 ? 0.25 : (V(code0, vss) < 1.65 ? 0.5 : 1)}}]
    lassign [run_standin dr_code7_worst $cell] code figures
    list $code {*}[misses $figures {a5_code0_mv 800 a5_code4_mv 400 a5_code7_mv 200 a5_mv 200} 0.01] \
        [expr {[dict get $figures dr_db] == [dict get $figures dr_code7_db]}] \
        [expr {[dict get $figures vn_in_uv] == [dict get $figures vn_in_code7_uv]}]
} -result {0 1 1}

test bandpass_dr-1.4 {the cubic stand-in gives the worked a5} -constraints decks -body {
    set cell [standin poly_code.spice $code_line {Bc2 c2 vss v=0} {Bc3 c3 vss v=0} {Bc3 c3 vss v=10}]
    lassign [run_standin dr_cubic $cell] code figures
    set want [expr {1e3 * [first_crossing {polynomial_thd_at 0 10}]}]
    list $code [format %.1f $want] {*}[misses $figures [dict create a5_code0_mv $want a5_code4_mv $want a5_code7_mv $want] 0.01]
} -result {0 306.8}

# THD that rises past 5 % and falls again
# The cosine stand-in adds 0.004*(1 - cos(x/0.025)) to x. By cosine_thd its
# THD is 4.25 % at 60 mV, crosses 5 % near 76 mV, peaks near 5.8 % at about
# 110 mV and falls under 5 % again near 163 mV, and it stays under 5 % from
# there to 1 V. A bisection between 60 mV and 1 V would start at 530 mV,
# under 5 %, and end at 1 V.
set cosine_line {Bout out vss v={V(vcm, vss) + V(mid, vss) + 0.004 * (1 - cos(V(mid, vss) / 0.025))}}
set polynomial_line {Bout out vss v={V(vcm, vss) + V(mid, vss) + V(c2, vss) * V(mid, vss) ^ 2 + V(c3, vss) * V(mid, vss) ^ 3}}

test bandpass_dr-1.5 {with THD that rises past 5 % and falls again, a5 is the first crossing} -constraints decks -body {
    lassign [run_standin dr_hump [standin poly_code.spice $polynomial_line $cosine_line]] code figures
    set want [expr {1e3 * [first_crossing {cosine_thd_at 0.004 0.025}]}]
    set trap [list [expr {[cosine_thd 0.08 0.004 0.025] > 5}] [expr {[cosine_thd 0.53 0.004 0.025] < 5}] \
        [expr {[cosine_thd 1.0 0.004 0.025] < 5}]]
    list $code [format %.1f $want] $trap {*}[misses $figures [dict create a5_code0_mv $want a5_code4_mv $want a5_code7_mv $want] 0.01]
} -result {0 76.1 {1 1 1}}

# Just under and just over 5 % at 60 mV at code 0
# c2 = 4.9/1.5 gives 4.9 % at 60 mV and a5 = 0.2/c2 = 61.22 mV. c2 = 3.4
# gives 5.1 %, so a5 lies below 60 mV and the dynamic range with 60 mV is
# only an upper bound. With the tank's noise alone that bound is 60.4 dB and
# decides nothing, so the run fails. An added RC of 1 MOhm and 0.1 pF on out
# (kT/C = 203 uV, a corner of 1.6 MHz) raises vn_in to about 408 uV and the
# bound to about 40 dB, which fails the 50 dB row, so the figures are printed
# with a note.
set noise_line "Riref iref vss 100k\nRnoise nz vss 1Meg\nCnoise nz vss 0.1p"
set noisy_line {Bout out vss v={V(vcm, vss) + V(mid, vss) + V(nz, vss) + V(c2, vss) * V(mid, vss) ^ 2 + V(c3, vss) * V(mid, vss) ^ 3}}

test bandpass_dr-2.1 {4.9 % THD at 60 mV gives a5 just above 60 mV} -constraints decks -body {
    set cell [standin poly_code.spice $code_line [string map {"? 1 :" "? 3.26667 :"} $code_line]]
    lassign [run_standin dr_just_under $cell] code figures
    list $code [format %.3f [polynomial_thd 0.06 3.26667 0]] {*}[misses $figures {a5_code0_mv 61.2244} 0.01]
} -result {0 4.900}

test bandpass_dr-2.2 {5.1 % THD at 60 mV with a noisy stand-in prints a failing upper bound with a note} -constraints decks -body {
    set cell [standin poly_code.spice $code_line [string map {"? 1 :" "? 3.4 :"} $code_line] \
        {Riref iref vss 100k} $noise_line $polynomial_line $noisy_line]
    lassign [run_standin dr_just_over_noisy $cell] code figures
    set log [duiren::slurp [file join $sim_dir dr_just_over_noisy run.log]]
    list $code [regexp {note: bandpass_dr: code 0 has 5\.\d+ % THD at 60 mV so a5 lies below 60 mV} $log] \
        {*}[misses $figures {a5_code0_mv 60 a5_mv 60} 1e-6] \
        [expr {[dict get $figures dr_code0_db] < 50 && [dict get $figures dr_db] == [dict get $figures dr_code0_db]}] \
        [expr {abs([dict get $figures dr_code0_db] - [dynamic_range 60 [dict get $figures vn_in_code0_uv]]) < 0.01}] \
        [duiren::near [dict get $figures vn_in_code0_uv] 408 0.05]
} -result {0 1 1 1 1}

test bandpass_dr-2.3 {5.1 % THD at 60 mV with the tank's noise alone fails, with no figure} -constraints decks -body {
    set cell [standin poly_code.spice $code_line [string map {"? 1 :" "? 3.4 :"} $code_line]]
    lassign [run_standin dr_just_over_quiet $cell] code figures stderr
    list $code $figures [regexp {code 0 is over 5 % THD at 60 mV and its upper bound of the dynamic range does not decide} $stderr]
} -result {1 {} 1}

# Noise terms that are negative or NaN
# A resistor of -1 MOhm across the tank leaves it stable (G = 1.99e-4 S) and
# has negative thermal noise power, whose integral ngspice prints as -nan.
test bandpass_dr-3.1 {a resistor of negative noise power fails, with no figure} -constraints decks -body {
    set cell [standin poly_code.spice {Riref iref vss 100k} "Riref iref vss 100k\nRnegative mid vss -1Meg"]
    lassign [run_standin dr_negative_noise $cell] code figures stderr
    list $code $figures [regexp {code 0 has [1-9]\d* noise terms that are NaN or negative or not numbers} $stderr]
} -result {1 {} 1}

# The hazard of the design review (R5): the kit's nfet_g5v0d10v5 fully on,
# its gate at vdd and its drain at its source on the tank, gives a NaN term.
test bandpass_dr-3.2 {a fully-on nfet_g5v0d10v5 with its drain at its source gives a NaN term and fails, with no figure} -constraints decks -body {
    set cell [standin poly_code.spice {Riref iref vss 100k} "Riref iref vss 100k\nXtrap mid vdd mid vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5"]
    lassign [run_standin dr_nfet_trap $cell] code figures stderr
    list $code $figures [regexp {code 0 has [1-9]\d* noise terms that are NaN or negative or not numbers} $stderr]
} -result {1 {} 1}

test bandpass_dr-3.3 {a code whose peak lies past the sweep fails, with no figure of any code} -constraints decks -body {
    set cell [standin poly_code.spice {L1 mid leg0 400u} {L1 mid leg0 0.5u}]
    lassign [run_standin dr_code7_outside $cell] code figures stderr
    list $code $figures [regexp {some code has no peak inside the sweep or no usable noise or THD} $stderr] \
        [dict keys [logged_figures dr_code7_outside]]
} -result {1 {} 1 {}}

test bandpass_dr-3.4 {a deck that instantiates an undefined cell fails, with no figure} -constraints decks -body {
    set cell [string map {".subckt duiren_bandpass " ".subckt duiren_other "} [standin poly_code.spice]]
    lassign [run_standin dr_undefined $cell] code figures
    list $code $figures
} -result {1 {}}

# Check the deck against the testbench's plan

test bandpass_dr-4.1 {one instance is driven from its own filtered vcm, reference, code sources and load} -constraints decks -body {
    set lines [deck_lines [duiren::slurp $deck]]
    set misses {}
    foreach want {"xdut in out vcm iref code0 code1 code2 vdd 0 duiren_bandpass" "Vdd vdd 0 {vdd}"
            "Vcode0 code0 0 {bit0*vdd}" "Vcode1 code1 0 {bit1*vdd}" "Vcode2 code2 0 {bit2*vdd}"
            "Iref vdd iref 2u" "Rquiet vcm vcm_quiet 1G noisy=0 m=1" "Cquiet vcm_quiet 0 1u m=1"
            "Ein drive 0 vcm_quiet 0 1" "Vin in drive dc 0 ac 1 sin(0 {amp} {freq})" "Cload out 0 100f m=1"
            "noise v(out) vin dec 50 10k 1g 1" "foreach code 0 4 7"
            "set scan = ( 0.06 0.08 0.11 0.15 0.2 0.27 0.36 0.48 0.64 0.85 1 )"} {
        if {[llength [lsearch -all -exact $lines $want]] != 1} {
            lappend misses "no line '$want'"
        }
    }
    list [llength [lsearch -all -regexp $lines {^x\S+ .* duiren_bandpass$}]] {*}$misses
} -result 1

test bandpass_dr-4.2 {the deck's duiren_bandpass is that of the cell netlist, placed from the symbol} -constraints decks -body {
    set sch [duiren::slurp $testbench]
    set deck_cell [subcircuit [duiren::slurp $deck] duiren_bandpass]
    list [expr {[llength $deck_cell] > 2}] [expr {$deck_cell eq [subcircuit [duiren::slurp $cell_netlist] duiren_bandpass]}] \
        [llength [regexp -all -inline -line {^C \{duiren_bandpass\.sym\} } $sch]]
} -result {1 1 1}

cleanupTests
