# Filter bar noise rerun tests

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

source [file join $duiren::root xschem tb plain_bars.tcl]

# Name the cases
set cases [file join $duiren::cases bar_noise]

# Rerun one case folder
proc rerun {name} {
    set out [duiren::fresh bar_noise_$name]
    return [duiren::tcl xschem/tb/bar_noise.tcl [file join $::cases $name] $out]
}

test bar_noise-1.1 {a bar across 1 pF reruns to the kT/C of its plain resistor by hand} -body {
    # kT/C at 300.15 K and 1 pF is 4.143e-21/1e-12 V^2, so the rms noise is
    # 64.37 uV and 20*log10(1/64.37 uV) = 83.83 dB. The kit's bar gives
    # almost no noise, which the case's own log stands for with 100 dB.
    lassign [rerun kt_c] code stdout stderr
    set found [regexp -line {^bar_noise: tt\s+dr_db 100\.00 as signed off, (\S+) with the noise of 1 bars} $stdout -> dr]
    list $code $found [expr {$found && abs($dr - 83.83) < 0.1}]
} -result {0 1 1}

foreach {name pattern} {
    no_bar    {the cell netlist holds no xhigh_po bar$}
    garbled   {^bar_noise: unparsed bar line: }
    no_corner {the deck includes no parameters_res file of the kit$}
    absent    {^bar_noise: no run folders in }
} {
    test bar_noise-2.$name "a run folder fails: $name" -body {
        lassign [rerun $name] code stdout stderr
        list $code [regexp -line -- $pattern $stderr]
    } -result {1 1}
}

# Measure a bar in ngspice at three temperatures
# The deck holds the kit's bar and its plain copy side by side, each fed by
# 10 mV, and prints the resistance of each at -40, 27 and 125 C.
proc bar_values {length temperature} {
    set folder [duiren::fresh bar_noise_values_$temperature]
    set cell ".subckt bars kit plain\nXRF kit vss vss sky130_fd_pr__res_xhigh_po_0p35 l=$length\n.ends\n"
    lassign [duiren::bars::plain $cell [duiren::kit::xhigh_sheet nom] $temperature] plain count
    regsub {XRF kit vss vss \S+ l=\S+\n} $cell {} kept
    set plain [string map [list "RRF kit" "RRF plain" $kept {}] $plain]
    duiren::spit [file join $folder plain.spice] "$plain\n"
    duiren::spit [file join $folder run.sp] [join [list \
        "* bars against temperature" \
        ".lib [file join [duiren::kit::folder] libs.tech combined sky130.lib.spice] tt" \
        ".include plain.spice" \
        ".subckt kitbar kit vss" \
        "XRF kit vss vss sky130_fd_pr__res_xhigh_po_0p35 l=$length" \
        ".ends" \
        "xkit kit 0 kitbar" \
        ".subckt plainbar plain vss" \
        [lindex [regexp -inline {RRF plain[^\n]*(\n[^\n]*_heads[^\n]*)?} $plain] 0] \
        ".ends" \
        "xplain plain 0 plainbar" \
        "vkit kit 0 0.01" \
        "vplain plain 0 0.01" \
        ".control" \
        "set num_threads=1" \
        "foreach t -40 27 125" \
        "  option temp=\$t" \
        "  op" \
        "  print 0.01/(-i(vkit)) 0.01/(-i(vplain))" \
        "end" \
        ".endc" \
        ".end"] \n]
    lassign [duiren::run sh -c "cd '$folder' && ngspice -b run.sp"] code stdout stderr
    set values [regexp -all -inline -line {^0\.01/\(-i\(v(?:kit|plain)\)\) = (\S+)$} $stdout]
    if {$code != 0 || [llength $values] != 12} {
        error "ngspice gave no six values in $folder: $stderr"
    }
    return [lmap {line value} $values {set value}]
}

test bar_noise-3.1 {the kit's bar keeps one value at -40, 27 and 125 C in ngspice, and a plain bar without temperature models matches it within 0.5 %} -body {
    # A 20 um bar at the nominal sheet is 7375.9*(20 - 0.0592) + 223.6 =
    # 147305 Ohm by the engine. Each pair is {kit plain} at -40, 27, 125 C.
    lassign [bar_values 20 0] kit_cold plain_cold kit_room plain_room kit_hot plain_hot
    puts "bar_noise.test:   kit bar $kit_cold, $kit_room, $kit_hot Ohm; plain bar $plain_cold, $plain_room, $plain_hot Ohm at -40, 27, 125 C"
    list [duiren::near $kit_cold $kit_room 0.001] [duiren::near $kit_hot $kit_room 0.001] \
        [duiren::near $plain_room $kit_room 0.005] [duiren::near $plain_cold $kit_cold 0.005] \
        [duiren::near $plain_room 147305 0.001]
} -result {1 1 1 1 1}

test bar_noise-3.2 {with temperature models a plain bar follows the kit's tc1 and tc2 by hand, at -40, 27 and 125 C} -body {
    # Body 147081.3 Ohm under tc1 = -1.47e-3 - 5e-7*2000 = -2.47e-3 and
    # tc2 = 2.7e-6, heads 223.6 Ohm under tc1 = -4.3e-4 and tc2 = -1.3e-5,
    # both from tnom = 25 C:
    #   -40 C: 147081.3*(1 + 0.16055 + 0.0114075) + 223.6*(1 + 0.02795 - 0.054925) = 172591 Ohm
    #    27 C: 147081.3*(1 - 0.00494 + 0.0000108) + 223.6*(1 - 0.00086 - 0.000052) = 146580 Ohm
    #   125 C: 147081.3*(1 - 0.247 + 0.027) + 223.6*(1 - 0.043 - 0.13) = 114908 Ohm
    # A swapped sense of tc1 would give 125.4 kOhm at -40 C.
    lassign [bar_values 20 1] kit_cold plain_cold kit_room plain_room kit_hot plain_hot
    puts "bar_noise.test:   plain bar with temperature models $plain_cold, $plain_room, $plain_hot Ohm at -40, 27, 125 C"
    list [duiren::near $plain_cold 172591 0.001] [duiren::near $plain_room 146580 0.001] \
        [duiren::near $plain_hot 114908 0.001]
} -result {1 1 1}

test bar_noise-3.3 {a bar rerun with temperature models writes both models and splits each bar into body and heads} -body {
    set cell ".subckt cell a b\nXRP a b vss sky130_fd_pr__res_xhigh_po_0p35 l=20 mult=1 m=1\n.ends\n"
    lassign [duiren::bars::plain $cell [duiren::kit::xhigh_sheet nom] 1] plain count
    list $count [regexp -line {^\.model duiren_bar_body r tc1 = } $plain] [regexp -line {^\.model duiren_bar_head r tc1 = } $plain] \
        [regexp -line {^RRP a RRP_body 147081\.3467 duiren_bar_body$} $plain] \
        [regexp -line {^RRP_heads RRP_body b 223\.6 duiren_bar_head$} $plain]
} -result {1 1 1 1 1}

cleanupTests
