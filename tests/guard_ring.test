# Guard-ring rule tests

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Name the rule and the case generator
set rule [file join $duiren::root layout check_guard_ring.py]
set generator [file join $duiren::cases guard_ring make_cases.py]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]

# Write the cases
# The generator draws each GDS under build/tests, because no GDS is
# committed.
set folder [duiren::fresh guard_ring]
puts "guard_ring.test: writing the cases with $python"
lassign [duiren::run $python $generator $folder] code stdout stderr
if {$code != 0} {
    puts "guard_ring.test: the generator failed: $stderr"
}
testConstraint cases [expr {$code == 0}]

# Run the rule on a case
# The result is {exit-code output}.
proc rule {name} {
    puts "guard_ring.test: checking $name"
    lassign [duiren::run $::python $::rule [file join $::folder $name.gds]] code stdout stderr
    return [list $code "$stdout$stderr"]
}

# Check that a case fails with a message
proc fails {name pattern} {
    lassign [rule $name] code output
    if {$code != 1 || ![regexp -- $pattern $output] || ![regexp -- "$name.gds fails" $output]} {
        return "code $code: $output"
    }
    return fails
}

# Check that a case passes
proc passes {name} {
    lassign [rule $name] code output
    if {$code != 0 || [regexp {FAIL} $output] || ![regexp -- "$name.gds passes" $output]} {
        return "code $code: $output"
    }
    return passes
}

test guard_ring-1.1 {closed P+ and N+ rings, each tied to its supply, pass} -constraints cases -body {
    passes closed
} -result passes

test guard_ring-1.2 {the closed ring guards the NMOS and the PMOS} -constraints cases -body {
    lassign [rule closed] code output
    list [regexp {closed P\+ ring at \(-0.500, -0.500\) to \(4.500, 3.500\) um, 1 hole, tied to vss \(labels on its net: vss\), guards 1 NMOS and 0 PMOS} $output] \
        [regexp {closed N\+ ring at \(9.500, -0.500\) to \(14.500, 3.500\) um, 1 hole, tied to vdd \(labels on its net: vdd\), guards 0 NMOS and 1 PMOS} $output]
} -result {1 1}

test guard_ring-1.3 {a ring closed by a side in a placed cell passes, because the rule reads flat} -constraints cases -body {
    passes closed_by_instance
} -result passes

test guard_ring-1.4 {a diffusion on the ring's inner edge passes} -constraints cases -body {
    passes touching
} -result passes

# Leave out each side, and compare the opening with the drawn 4 x 3 um hole
foreach {side range} {bottom {x 0.000 to 4.000} top {x 0.000 to 4.000} left {y 0.000 to 3.000} right {y 0.000 to 3.000}} {
    test guard_ring-2.$side "a P+ ring without its $side side fails and names the opening" -constraints cases -body {
        fails open_$side "open P\\+ ring at \\(-0.500, -0.500\\) to \\(4.500, 3.500\\) um, open on its $side side from $range um \\(1 NMOS"
    } -result fails
}

test guard_ring-2.5 {an N+ ring without its right side fails} -constraints cases -body {
    fails open_nwell_ring {open N\+ ring at [^\n]*, open on its right side from y 0.000 to 3.000 um \(1 PMOS}
} -result fails

test guard_ring-2.6 {a side cut by one grid step fails at the cut} -constraints cases -body {
    fails hairline_gap {open P\+ ring at [^\n]*, open on its left side from y 1.500 to 1.505 um}
} -result fails

test guard_ring-3.1 {an NMOS in an N+ ring fails} -constraints cases -body {
    fails wrong_type_nmos {NMOS in a closed N\+ ring at [^\n]*, where it needs a P\+ ring}
} -result fails

test guard_ring-3.2 {a PMOS in a P+ ring fails} -constraints cases -body {
    fails wrong_type_pmos {PMOS in a closed P\+ ring at [^\n]*, where it needs an N\+ ring}
} -result fails

test guard_ring-3.3 {an N+ ring outside an N-well fails} -constraints cases -body {
    fails wrong_type_nmos {N\+ ring at [^\n]* lies outside every N-well}
} -result fails

test guard_ring-3.4 {a P+ ring in an N-well fails} -constraints cases -body {
    fails wrong_type_pmos {P\+ ring at [^\n]* lies in an N-well}
} -result fails

test guard_ring-4.1 {a transistor outside every ring fails} -constraints cases -body {
    fails outside {NMOS in no P\+ ring \(1 NMOS, the first at \(6.000, 1.000\) to \(8.000, 2.000\) um\)}
} -result fails

test guard_ring-4.2 {a second transistor outside the ring fails} -constraints cases -body {
    fails second_outside {guards 1 NMOS[^\n]*\n[^\n]*NMOS in no P\+ ring \(1 NMOS, the first at \(6.000, 1.000\)}
} -result fails

test guard_ring-4.3 {a first transistor outside the ring fails} -constraints cases -body {
    fails first_outside {guards 1 NMOS[^\n]*\n[^\n]*NMOS in no P\+ ring \(1 NMOS, the first at \(0.000, 1.000\)}
} -result fails

test guard_ring-4.4 {a diffusion one grid step over the ring's inner edge fails} -constraints cases -body {
    fails across {NMOS overlaps the P\+ ring}
} -result fails

test guard_ring-5.1 {a ring with no label on its net fails} -constraints cases -body {
    fails no_label {P\+ ring at [^\n]* is not tied to vss: its net carries no label}
} -result fails

test guard_ring-5.2 {a P+ ring labelled vdd fails} -constraints cases -body {
    fails other_label {P\+ ring at [^\n]* is not tied to vss: its net carries vdd}
} -result fails

test guard_ring-5.3 {a P+ ring labelled vss and vdd fails} -constraints cases -body {
    fails both_labels {P\+ ring at [^\n]* is tied to vss and to vdd}
} -result fails

test guard_ring-5.4 {a ring whose metal1 has no mcon to its li1 fails} -constraints cases -body {
    fails no_mcon {P\+ ring at [^\n]* is not tied to vss: its net carries no label}
} -result fails

test guard_ring-6.1 {a GDS without tap fails} -constraints cases -body {
    fails no_tap {FAIL no shapes on tap \(65/44\)}
} -result fails

test guard_ring-6.2 {a GDS without poly fails} -constraints cases -body {
    fails no_poly {FAIL no shapes on poly \(66/20\)}
} -result fails

test guard_ring-6.3 {a GDS with diffusion but no transistor fails} -constraints cases -body {
    fails no_transistor {FAIL no transistor \(diff crossed by poly\) found}
} -result fails

test guard_ring-6.4 {a transistor with no implant over its gate fails} -constraints cases -body {
    fails no_implant {has neither nsdm nor psdm over its gate, so its type is undecided}
} -result fails

test guard_ring-6.5 {a GDS with two top cells fails} -constraints cases -body {
    fails two_tops {has 2 top cells}
} -result fails

test guard_ring-7.1 {a garbled file fails} -constraints cases -body {
    fails garbled {FAIL cannot read [^\n]*garbled.gds}
} -result fails

test guard_ring-7.2 {an empty file fails} -constraints cases -body {
    fails empty {FAIL cannot read [^\n]*empty.gds}
} -result fails

test guard_ring-7.3 {a missing file fails} -constraints cases -body {
    fails missing {FAIL no such file [^\n]*missing.gds}
} -result fails

cleanupTests
