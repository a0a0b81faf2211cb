# Tests of the CACE templates on stand-in cells

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Name the inputs
# The stand-ins are those of the THD and dynamic-range bench tests.
set templates [file join $duiren::root cace templates]
set symbol [file join $duiren::root xschem duiren_bandpass.sym]
set spiceinit [file join $duiren::root cace spiceinit]
set cases [file join $duiren::cases bandpass_thd]
set folder cace_templates
set kit_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
set xschemrc [file join $kit_root sky130A libs.tech xschem xschemrc]
source [file join $duiren::tests bandpass_lib.tcl]
testConstraint tools [expr {[auto_execok xschem] ne "" && [auto_execok ngspice] ne "" && [file isfile $xschemrc]}]
if {![testConstraint tools]} {
    puts "cace_templates.test: xschem, ngspice or $xschemrc is missing"
}

# Substitute the conditions into a template as CACE does
# CACE replaces CACE\{name\} and the bit CACE\{name[i]\} in the schematic
# before xschem netlists it. A name left over fails, so that a new
# condition of a template is noticed here.
proc substitute {text conditions} {
    set map {}
    dict for {name value} $conditions {
        lappend map "CACE\\\{$name\\\}" $value
        if {[string is integer -strict $value]} {
            for {set bit 0} {$bit < 3} {incr bit} {
                lappend map "CACE\\\{$name\[$bit\]\\\}" [expr {($value >> $bit) & 1}]
            }
        }
    }
    set text [string map $map $text]
    if {[regexp {CACE\\\{[^\\]*\\\}} $text left]} {
        error "the template uses $left, which the test does not give"
    }
    return $text
}

# Netlist a template with CELL as the cell
# The run folder holds the cell, an empty corner section under
# build/cace/corners.lib and the primitive symbol, as a CACE run does.
proc template_deck {name template conditions cell} {
    global templates symbol spiceinit xschemrc folder
    set run [duiren::fresh $folder/$name]
    duiren::spit [file join $run cell.spice] $cell
    duiren::spit [file join $run build cace corners.lib] "* empty corner\n.lib tt\n.endl tt\n"
    duiren::spit [file join $run build cace plain tt.spice] $cell
    duiren::spit [file join $run duiren_bandpass.sym] \
        [string map {type=subcircuit type=primitive} [duiren::slurp $symbol]]
    set conditions [dict merge [dict create vdd 3.3 corner tt root $run DUT_path [file join $run cell.spice] \
        simpath $run filename [file rootname $template] N 0] $conditions]
    duiren::spit [file join $run $template] [substitute [duiren::slurp [file join $templates $template]] $conditions]
    file copy -force $spiceinit [file join $run .spiceinit]
    set deck [file rootname $template].spice
    lassign [duiren::run xschem -n -s -r -x -q --tcl "append XSCHEM_LIBRARY_PATH :$run ; append XSCHEM_LIBRARY_PATH :$templates" \
        --rcfile $xschemrc -o $run -N $deck [file join $run $template]] code stdout stderr
    if {$code != 0 || ![file isfile [file join $run $deck]]} {
        error "xschem did not netlist $template: $stderr"
    }
    return [file join $run $deck]
}

# Run a netlisted template and read its CACE data file
# The result is {exit-code data-text}, with an empty text when no data
# file was written.
proc run_template {deck} {
    set run [file dirname $deck]
    puts "cace_templates.test:   running [file tail $run]"
    lassign [duiren::collect [duiren::start $run ngspice -b [file tail $deck]]] code output
    duiren::spit [file join $run run.log] $output
    set data [glob -nocomplain -directory $run *_0.data]
    return [list $code [expr {[llength $data] == 1 ? [duiren::slurp [lindex $data 0]] : ""}]]
}

# Check a THD row of the template against a worked figure
# The row must hold exactly three numbers: THD as a fraction, f0 and the
# fundamental. THD passes within the fraction TOLERANCE of WANT, in percent.
proc thd_check {data want tolerance} {
    set fields [regexp -all -inline {\S+} $data]
    if {[llength $fields] != 3} {
        return "no THD row: '[string trim $data]'"
    }
    foreach field $fields {
        if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
            return "the THD row holds '$field', which is no number"
        }
    }
    set thd [expr {100 * [lindex $fields 0]}]
    if {abs($thd - $want) > $tolerance * $want} {
        return [format "THD %.5f %% misses the worked %.5f %% by %.3f %%" $thd $want [expr {100 * ($thd / $want - 1)}]]
    }
    return pass
}

# Give the deviation of a THD row from a worked figure, in percent
proc thd_deviation {data want} {
    return [expr {100 * (100 * [lindex $data 0] / $want - 1)}]
}

# Work THD and f0 of the stand-in by hand
# At 60 mV peak the tank passes 30 mV to x, and x + c2*x^2 + c3*x^3 gives
# the second harmonic c2*x^2/2 and the third c3*x^3/4 (polynomial_thd).
# With c2 = 1 and c3 = 40 per V^2 at code 0 they are 1.5 % and 0.9 % of
# the fundamental, 1.7033 % together. THD that drops the third harmonic
# reads 14 % low, one that adds the harmonics in place of their squares
# 37 % high, and a factor of 2 in amplitude or power is 41 % or more. At
# code 0 the tank's 400 uH and 10 pF give f0 = 2.5165 MHz.
set tolerance 0.01
set c3_line {Bc3 c3 vss v=0}
set c3_cubic {Bc3 c3 vss v=40}
set f0_code0 [expr {1 / (2 * acos(-1) * sqrt(400e-6 * 10e-12))}]

test cace_templates-1.1 {the THD template drives 60 mV peak} -body {
    set text [duiren::slurp [file join $templates bandpass_thd.sch]]
    regexp {name=Vin value="dc 0 ac 1 sin\(0 (\S+) \\\{frequency_in\\\}\)"} $text -> amplitude
    set amplitude
} -result 0.06

test cace_templates-1.2 {the THD template gives the worked THD and f0 of the polynomial stand-in at code 0} -constraints tools -body {
    set deck [template_deck thd_code0 bandpass_thd.sch {code 0} [standin poly_code.spice $c3_line $c3_cubic]]
    lassign [run_template $deck] code data
    set want [polynomial_thd 0.06 1 40]
    if {[llength $data] == 3} {
        puts [format "cace_templates.test:   THD %.5f %%, worked %.5f %%, %+.3f %% off, tolerance %.1f %%" \
            [expr {100 * [lindex $data 0]}] $want [thd_deviation $data $want] [expr {100 * $tolerance}]]
    }
    list $code [format %.4f $want] [thd_check $data $want $tolerance] [duiren::near [lindex $data 1] $f0_code0 0.001]
} -result {0 1.7033 pass 1}

# Code 4 halves c2 and code 7 quarters it, with f0 raised by the switched
# inductors, so a code bit placed on the wrong pin gives another THD.
foreach {code c2} {4 0.5 7 0.25} {
    test cace_templates-1.3.$code "the THD template gives the worked THD and f0 of the stand-in at code $code" -constraints tools -body {
        set deck [template_deck thd_code$code bandpass_thd.sch [list code $code] [standin poly_code.spice $c3_line $c3_cubic]]
        lassign [run_template $deck] exit data
        set want [polynomial_thd 0.06 $c2 40]
        set f0 [expr {1 / (2 * acos(-1) * sqrt(400e-6 / (1 + $code) * 10e-12))}]
        list $exit [thd_check $data $want $tolerance] [duiren::near [lindex $data 1] $f0 0.001]
    } -result {0 pass 1}
}

# A case just past the tolerance
# With c2 = 1.017 the second harmonic is 1.5255 %, and THD 1.25 % over the
# worked figure of c2 = 1. The check must refuse it, while the figure
# still agrees with the worked THD of c2 = 1.017.
test cace_templates-2.1 {a THD 1.25 % over the worked figure fails the check} -constraints tools -body {
    set code_line {Bc2 c2 vss v={V(code2, vss) < 1.65 ? 1 : (V(code0, vss) < 1.65 ? 0.5 : 0.25)}}
    set cell [standin poly_code.spice $c3_line $c3_cubic $code_line {Bc2 c2 vss v=1.017}]
    lassign [run_template [template_deck thd_past bandpass_thd.sch {code 0} $cell]] code data
    set want [polynomial_thd 0.06 1 40]
    list $code [format %.2f [expr {100 * ([polynomial_thd 0.06 1.017 40] / $want - 1)}]] \
        [string match "THD * misses the worked *" [thd_check $data $want $tolerance]] \
        [thd_check $data [polynomial_thd 0.06 1.017 40] $tolerance]
} -result {0 1.25 1 pass}

# A peak below the sweep
# L0 of 1 H puts f0 of code 0 near 50 kHz, under the 100 kHz where the
# template's sweep starts, so it must quit 1 and write no row.
test cace_templates-2.2 {a peak below the sweep exits 1 with no THD row, and the check fails} -constraints tools -body {
    set cell [standin poly_code.spice {L0 mid vss 400u} {L0 mid vss 1}]
    lassign [run_template [template_deck thd_no_peak bandpass_thd.sch {code 0} $cell]] code data
    set log [duiren::slurp [file join $duiren::work $folder thd_no_peak run.log]]
    list $code $data [string match "no THD row*" [thd_check $data 1 $tolerance]] \
        [string match "*the peak lies at the low end of the sweep*" $log]
} -result {1 {} 1 1}

test cace_templates-2.3 {a garbled or short THD row fails the check} -body {
    list [thd_check "0.017 nan 0.03" 1.7 $tolerance] [thd_check "0.017 2516460" 1.7 $tolerance] \
        [thd_check "Error: bandpass_thd" 1.7 $tolerance] [thd_check "" 1.7 $tolerance]
} -result {{the THD row holds 'nan', which is no number} {no THD row: '0.017 2516460'} {no THD row: 'Error: bandpass_thd'} {no THD row: ''}}

test cace_templates-2.4 {a deck whose cell is undefined exits 1 with no THD row} -constraints tools -body {
    set cell [string map {".subckt duiren_bandpass " ".subckt duiren_other "} [standin poly_code.spice]]
    lassign [run_template [template_deck thd_undefined bandpass_thd.sch {code 0} $cell]] code data
    list [expr {$code != 0}] $data
} -result {1 {}}

cleanupTests
