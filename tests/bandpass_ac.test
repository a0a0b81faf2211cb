# Bench tests of bandpass_ac

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Find the netlisted deck
set deck [file join $duiren::root build benches bandpass_ac.spice]
set cell_netlist [file join $duiren::root build netlist duiren_bandpass.spice]
set testbench [file join $duiren::root xschem tb bandpass_ac.sch]
set cases [file join $duiren::cases bandpass_ac]
set sim_dir [file join $duiren::work bandpass_ac sim]
set folder bandpass_ac
source [file join $duiren::tests bandpass_lib.tcl]
testConstraint decks [expr {[file exists $deck] && [file exists $cell_netlist]}]
foreach path [list $deck $cell_netlist] {
    if {![file exists $path]} {
        puts "bandpass_ac.test: no $path: run make netlist benches first"
    }
}

# The code stand-in (tests/cases/bandpass_ac/rlc_code.spice), worked by hand.
# RF = R0 = 10 kOhm, C = C0 plus the bench's 100 fF load = 10.1 pF, and
# L = 400 uH/(1 + code), all at out. The bench's response is
#   H = V(out)/V(in) = GF/(GF + G0 + s*C + 1/(s*L)),  GF = G0 = 1e-4 S,
# so the peak lies at w0 = 1/sqrt(L*C) with gain GF/(GF + G0) = 0.5, the
# half-power edges lie exactly (GF + G0)/(2*pi*C) apart, and
# Q = w0*C/(GF + G0).
#   gain    = 20*log10(0.5)                       = -6.020600 dB
#   bw      = 2e-4/(2*pi*10.1e-12)                = 3.151583 MHz at every code
#   code 0: L = 400 uH, w0 = 1/sqrt(4.04e-15)     = 1.573292e7 rad/s
#           f0 = w0/(2*pi) = 2.503972 MHz, Q = 1.573292e7*10.1e-12/2e-4 = 0.794512
#   code 4: L = 80 uH,  w0 = 1/sqrt(8.08e-16)     = 3.517988e7 rad/s
#           f0 = 5.599051 MHz, Q = 1.776584
#   code 7: L = 50 uH,  w0 = 1/sqrt(5.05e-16)     = 4.449942e7 rad/s
#           f0 = 7.082302 MHz, Q = 2.247221
# The stand-in is linear, so the offset instances give the f0 of their code.
# A factor of 2 in f0, bw or Q, Q taken as bw/f0 (0.5629 at code 4), one
# code's instance read for another's, or the edges swapped (a bandwidth
# below zero) all lie far outside 0.02 %.
set code_figures {
    f0_mhz 5.599051 gain_db -6.020600 q 1.776584 bw_mhz 3.151583
    f0_code0_mhz 2.503972 gain_code0_db -6.020600 q_code0 0.794512
    f0_code7_mhz 7.082302 gain_code7_db -6.020600 q_code7 2.247221
    f0_code0_offset_p50_mhz 2.503972 f0_code0_offset_m50_mhz 2.503972
    f0_code4_offset_p50_mhz 5.599051 f0_code4_offset_m50_mhz 5.599051
}

test bandpass_ac-1.1 {with the code stand-in every figure matches the hand calculation within 0.02 %} -constraints decks -body {
    lassign [run_bench [standin_deck bandpass_code [standin rlc_code.spice]]] code stdout stderr
    list $code {*}[misses [duiren::figures $stdout] $code_figures 2e-4]
} -result 0

# The fixed stand-in (rlc_fixed.spice) with RF = R0 = 20 kOhm and L = 14 mH:
#   bw      = 1e-4/(2*pi*10.1e-12)               = 1.575792 MHz
#   w0      = 1/sqrt(14e-3*10.1e-12)             = 2.659349e6 rad/s
#   f0      = 423.2485 kHz, Q = f0/bw            = 0.268594
#   f_low   = sqrt(f0^2 + bw^2/4) - bw/2         = 106.486 kHz, 6.5 % above
#             the sweep's start at 100 kHz
test bandpass_ac-2.1 {a lower -3 dB edge just inside the sweep gives the worked figures} -constraints decks -body {
    lassign [run_bench [standin_deck bandpass_low_inside [standin rlc_fixed.spice]]] code stdout stderr
    list $code {*}[misses [duiren::figures $stdout] {f0_mhz 0.4232485 gain_db -6.020600 q 0.268594 bw_mhz 1.575792} 2e-4]
} -result 0

# With L = 16 mH, f0 = 395.913 kHz and f_low = 93.879 kHz, 6.1 % below the
# start of the sweep. The offset instances need no edge, so the log still
# holds their f0, but run_bench.tcl passes none of it on.
set offset_figures {f0_code0_offset_p50_mhz f0_code0_offset_m50_mhz f0_code4_offset_p50_mhz f0_code4_offset_m50_mhz}
test bandpass_ac-2.2 {a lower -3 dB edge just outside the sweep fails, with no figure} -constraints decks -body {
    set cell [standin rlc_fixed.spice {L0 out vss 14m} {L0 out vss 16m}]
    lassign [run_bench [standin_deck bandpass_low_outside $cell]] code stdout stderr
    list $code [string trim $stdout] [regexp {error: bandpass_low_outside failed} $stderr] \
        [regexp {a peak or a -3 dB edge of some instance lies outside the sweep} $stderr] \
        [expr {[dict keys [logged_figures bandpass_low_outside]] eq $offset_figures}]
} -result {1 {} 1 1 1}

# With RF = R0 = 1 kOhm the edges lie 31.51583 MHz apart. L = 0.4 uH gives
#   w0 = 1/sqrt(0.4e-6*10.1e-12) = 4.975186e8 rad/s, f0 = 79.18254 MHz,
#   Q = 2.512469, f_high = sqrt(f0^2 + bw^2/4) + bw/2 = 96.493 MHz,
# 3.5 % below the end of the sweep at 100 MHz, and L = 0.33 uH gives
# f0 = 87.177 MHz and f_high = 104.348 MHz, 4.3 % past it.
test bandpass_ac-2.3 {an upper -3 dB edge just inside the sweep gives the worked figures} -constraints decks -body {
    set cell [standin rlc_fixed.spice {RF in out 20k} {RF in out 1k} {R0 out vss 20k} {R0 out vss 1k} {L0 out vss 14m} {L0 out vss 0.4u}]
    lassign [run_bench [standin_deck bandpass_high_inside $cell]] code stdout stderr
    list $code {*}[misses [duiren::figures $stdout] {f0_mhz 79.18254 gain_db -6.020600 q 2.512469 bw_mhz 31.51583} 2e-4]
} -result 0

test bandpass_ac-2.4 {an upper -3 dB edge just outside the sweep fails, with no figure} -constraints decks -body {
    set cell [standin rlc_fixed.spice {RF in out 20k} {RF in out 1k} {R0 out vss 20k} {R0 out vss 1k} {L0 out vss 14m} {L0 out vss 0.33u}]
    lassign [run_bench [standin_deck bandpass_high_outside $cell]] code stdout stderr
    list $code [string trim $stdout] [regexp {a peak or a -3 dB edge of some instance lies outside the sweep} $stderr] \
        [expr {[dict keys [logged_figures bandpass_high_outside]] eq $offset_figures}]
} -result {1 {} 1 1}

test bandpass_ac-2.5 {a low-pass stand-in, whose highest point is the sweep's first, fails with no figure} -constraints decks -body {
    set cell [standin rlc_fixed.spice {L0 out vss 14m} {}]
    lassign [run_bench [standin_deck bandpass_low_pass $cell]] code stdout stderr
    list $code [string trim $stdout] [regexp {a peak or a -3 dB edge of some instance lies outside the sweep} $stderr] \
        [dict keys [logged_figures bandpass_low_pass]]
} -result {1 {} 1 {}}

# One instance on a stand-in of its own: the code stand-in everywhere else,
# so the other figures keep the values worked above.
set code7_line "\nxcode7 in_code7 out_code7 vcm_code7 iref_code7 code_high code_high code_high vdd 0 duiren_bandpass\n"
set offset_line "\nxcode0_offset_p50 in_code0_offset_p50 out_code0_offset_p50 vcm_code0_offset_p50 iref_code0_offset_p50 0 0 0 vdd 0 duiren_bandpass\n"

test bandpass_ac-3.1 {code 7 without an upper edge prints no code 7 figure and fails, and the others are still measured} -constraints decks -body {
    set wide [renamed [standin rlc_fixed.spice {RF in out 20k} {RF in out 1k} {R0 out vss 20k} {R0 out vss 1k} \
        {L0 out vss 14m} {L0 out vss 0.33u}] standin_wide]
    set path [standin_deck bandpass_code7_wide "[standin rlc_code.spice]$wide" \
        [list $code7_line [string map {" duiren_bandpass\n" " standin_wide\n"} $code7_line]]]
    lassign [run_bench $path] code stdout stderr
    set logged [logged_figures bandpass_code7_wide]
    list $code [string trim $stdout] [regexp {a peak or a -3 dB edge of some instance lies outside the sweep} $stderr] \
        [lmap name {f0_code7_mhz gain_code7_db q_code7} {dict exists $logged $name}] \
        [misses $logged [dict remove $code_figures f0_code7_mhz gain_code7_db q_code7] 2e-4]
} -result {1 {} 1 {0 0 0} {}}

# An offset instance needs a peak inside the sweep but no -3 dB edge. With
# RF = R0 = 20 kOhm:
#   L = 0.245 H: w0 = 1/sqrt(0.245*10.1e-12) = 6.357059e5 rad/s, so
#                f0 = 101.1757 kHz lies between the sweep's third and fourth
#                points (101.158 and 101.741 kHz) and the highest point is
#                inside
#   L = 0.257 H: f0 = 98.785 kHz lies below the start, and the highest point
#                is the first
test bandpass_ac-3.2 {an offset instance whose peak lies just inside the sweep is measured, and one just below it fails} -constraints decks -body {
    set result {}
    foreach {name inductance} {bandpass_peak_inside 0.245 bandpass_peak_outside 0.257} {
        set low [renamed [standin rlc_fixed.spice {L0 out vss 14m} "L0 out vss $inductance"] standin_low]
        set path [standin_deck $name "[standin rlc_code.spice]$low" \
            [list $offset_line [string map {" duiren_bandpass\n" " standin_low\n"} $offset_line]]]
        lassign [run_bench $path] code stdout stderr
        set logged [logged_figures $name]
        lappend result $code [misses $logged [dict remove $code_figures f0_code0_offset_p50_mhz] 2e-4] \
            [misses $logged {f0_code0_offset_p50_mhz 0.1011757} 2e-4]
    }
    set result
} -result {0 {} {} 1 {} {{f0_code0_offset_p50_mhz missing}}}

test bandpass_ac-3.3 {a deck that instantiates an undefined cell fails, with no figure} -constraints decks -body {
    set path [standin_deck bandpass_undefined [standin rlc_code.spice] \
        [list $code7_line [string map {" duiren_bandpass\n" " duiren_nothing\n"} $code7_line]]]
    lassign [run_bench $path] code stdout stderr
    list $code [string trim $stdout]
} -result {1 {}}

test bandpass_ac-3.4 {an output 0.29 V from its vcm at the operating point is measured, and one 0.31 V from it fails} -constraints decks -body {
    # The stand-ins hold out at 0 V through their inductors, so vcm at
    # 0.29 V and at 0.31 V puts every output just inside and just past the
    # bench's 0.3 V.
    set result {}
    foreach {name volts} {bandpass_vcm_inside 0.29 bandpass_vcm_past 0.31} {
        set path [standin_deck $name [standin rlc_code.spice {Vvcm vcm vss 0} "Vvcm vcm vss $volts"]]
        lassign [run_bench $path] code stdout stderr
        lappend result $code [regexp {sits more than 0\.3 V from its vcm} $stdout$stderr] [regexp -line {^f0_mhz = } $stdout]
    }
    set result
} -result {0 0 1 1 1 0}

# Check the deck against the testbench's plan

test bandpass_ac-4.1 {the seven instances sit at their codes and offsets, each driven from its own vcm, reference and load} -constraints decks -body {
    set lines [deck_lines [duiren::slurp $deck]]
    set misses {}
    foreach {name code offset} {code4 4 0 code0 0 0 code7 7 0 code0_offset_p50 0 0.05 code0_offset_m50 0 -0.05
            code4_offset_p50 4 0.05 code4_offset_m50 4 -0.05} {
        set pins {}
        foreach bit {1 2 4} {
            lappend pins [expr {$code & $bit ? "code_high" : "0"}]
        }
        foreach want [list "x$name in_$name out_$name vcm_$name iref_$name [join $pins] vdd 0 duiren_bandpass" \
                "Iref_$name vdd iref_$name 2u" "Ein_$name drive_$name 0 vcm_$name 0 1" \
                "Vin_$name in_$name drive_$name dc $offset ac 1" "Cload_$name out_$name 0 100f m=1"] {
            if {[llength [lsearch -all -exact $lines $want]] != 1} {
                lappend misses "no line '$want'"
            }
        }
    }
    list [llength [lsearch -all -regexp $lines {^x\S+ .* duiren_bandpass$}]] \
        [expr {"Vdd vdd 0 {vdd}" in $lines}] [expr {"Vcode_high code_high 0 {vdd}" in $lines}] {*}$misses
} -result {7 1 1}

test bandpass_ac-4.2 {the deck's duiren_bandpass is that of the cell netlist, placed from the symbol} -constraints decks -body {
    set sch [duiren::slurp $testbench]
    set deck_cell [subcircuit [duiren::slurp $deck] duiren_bandpass]
    list [expr {[llength $deck_cell] > 2}] [expr {$deck_cell eq [subcircuit [duiren::slurp $cell_netlist] duiren_bandpass]}] \
        [llength [regexp -all -inline -line {^C \{duiren_bandpass\.sym\} } $sch]] \
        [regexp -nocase -line {^\s*x\S* .*duiren_bandpass} [lindex [regexp -inline {code_shown\.sym.*} $sch] 0]]
} -result {1 1 7 0}

cleanupTests
