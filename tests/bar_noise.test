# Filter bar noise rerun tests

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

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

cleanupTests
