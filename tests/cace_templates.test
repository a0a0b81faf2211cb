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
# The run folder holds the cell, its copy with plain bars under
# build/cace/plain/schematic, a corner section tt under
# build/cace/corners.lib and the primitive symbol, as a CACE run does. The
# copy is CELL unless PLAIN gives another, and no copy is written when PLAIN
# is "none". The corner section is empty unless LIBRARY gives a library.
proc template_deck {name template conditions cell {plain ""} {library ""}} {
    global templates symbol spiceinit xschemrc folder
    set run [duiren::fresh $folder/$name]
    duiren::spit [file join $run cell.spice] $cell
    if {$library eq ""} {
        set library "* empty corner\n.lib tt\n.endl tt\n"
    }
    duiren::spit [file join $run build cace corners.lib] $library
    if {$plain ne "none"} {
        duiren::spit [file join $run build cace plain schematic tt.spice] [expr {$plain eq "" ? $cell : $plain}]
    }
    duiren::spit [file join $run duiren_bandpass.sym] \
        [string map {type=subcircuit type=primitive} [duiren::slurp $symbol]]
    set conditions [dict merge [dict create vdd 3.3 corner tt root $run DUT_path [file join $run cell.spice] \
        netlist_source schematic simpath $run filename [file rootname $template] N 0] $conditions]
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

# Check a row of the dynamic-range template
# The row must hold exactly six numbers: vn_in, vn_out, a5, the dynamic
# range, f0 and the peak gain. The result is the row as a dict, or a miss.
proc dr_row {data} {
    set fields [regexp -all -inline {\S+} $data]
    if {[llength $fields] != 6} {
        return "no dynamic-range row: '[string trim $data]'"
    }
    foreach field $fields {
        if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
            return "the dynamic-range row holds '$field', which is no number"
        }
    }
    return [dict create {*}[concat {*}[lmap name {vn_in vn_out a5 dr f0 gain} value $fields {list $name $value}]]]
}

# Compare a row with worked figures within the fraction TOLERANCE
proc dr_misses {row wants tolerance} {
    if {[llength $row] != 12} {
        return [list $row]
    }
    set misses {}
    dict for {name want} $wants {
        if {![duiren::near [dict get $row $name] $want $tolerance]} {
            lappend misses "$name [dict get $row $name], worked $want"
        }
    }
    return $misses
}

# Work the noise of the stand-in's tank by hand
# A parallel RLC whose resistors sit at temperature T holds kT/C of noise
# power, whatever R and L. RF and R0 (G = 2e-4 S) and C0 = 10 pF at 27 C
# give 4.14402e-10 V^2, less the 0.2026 % that lies above 1 GHz, so vn_out
# is 20.336 uV and vn_in, over the peak gain of 0.5, 40.672 uV. With a5 of
# 1 V the dynamic range is 20*log10(1/sqrt(2)/40.672 uV) = 84.80 dB. A
# factor of 2 in noise power is 41 % in vn_out, and vn_out multiplied by
# the gain in place of divided is a factor of 4 in vn_in.
set boltzmann 1.380649e-23
set vn_out [expr {sqrt($boltzmann * 300.15 / 10e-12 * (1 - 2e-4 / (acos(-1) ** 2 * 10e-12 * 1e9)))}]
set vn_in [expr {2 * $vn_out}]
set code_line {Bc2 c2 vss v={V(code2, vss) < 1.65 ? 1 : (V(code0, vss) < 1.65 ? 0.5 : 0.25)}}

test cace_templates-3.1 {the dynamic-range template gives the worked kT/C noise, a5 of 1 V and the dynamic range of the linear stand-in} -constraints tools -body {
    set cell [standin poly_code.spice $code_line {Bc2 c2 vss v=0}]
    lassign [run_template [template_deck dr_linear bandpass_dr.sch {code 0} $cell]] code data
    set row [dr_row $data]
    set dr [expr {20 * log10(1 / sqrt(2) / $vn_in)}]
    if {[llength $row] == 12} {
        puts [format "cace_templates.test:   vn_out %.4g uV, worked %.4g uV; dynamic range %.3f dB, worked %.3f dB" \
            [expr {1e6 * [dict get $row vn_out]}] [expr {1e6 * $vn_out}] [dict get $row dr] $dr]
    }
    list $code [format %.2f $dr] {*}[dr_misses $row [dict create vn_out $vn_out vn_in $vn_in a5 1 gain 0.5 f0 $f0_code0] 0.01] \
        [expr {[llength $row] == 12 && abs([dict get $row dr] - $dr) < 0.1}]
} -result {0 84.80 1}

# The quadratic stand-in has THD = 25*c2*a in percent at the input
# amplitude a, so a5 = 0.2/c2: 200 mV at code 0 and 800 mV at code 7.
foreach {code a5} {0 0.2 7 0.8} {
    test cace_templates-3.2.$code "the dynamic-range template gives the worked a5 of the quadratic stand-in at code $code" -constraints tools -body {
        lassign [run_template [template_deck dr_quadratic_$code bandpass_dr.sch [list code $code] [standin poly_code.spice]]] exit data
        list $exit {*}[dr_misses [dr_row $data] [dict create a5 $a5 vn_in $vn_in] 0.01]
    } -result 0
}

# The noise of a bar counts only in the copy with plain bars
# R0 becomes an xhigh_po bar of 1.3846 um, 7375.9*(1.3846 - 0.0592) + 223.6
# = 10000 Ohm at the nominal sheet. In the copy that cace/plain_bars.tcl
# writes, the tank holds the worked kT/C again. The kit's bar as such has
# noise in its heads alone, which leaves about half the noise power, so the
# template must read the copy and not the cell.
set bar_line {XR0 mid vss vss sky130_fd_pr__res_xhigh_po_0p35 L=1.3846 mult=1 m=1}
test cace_templates-3.3 {the dynamic-range template counts the noise of a bar through the copy with plain bars, and not through the cell} -constraints tools -body {
    set cell [standin poly_code.spice $code_line {Bc2 c2 vss v=0} {R0 mid vss 10k} $bar_line]
    set setup [duiren::fresh $folder/dr_bar_setup]
    duiren::spit [file join $setup cell.spice] $cell
    foreach {script arguments} [list cace/corners.tcl [list [file join $duiren::root signoff duiren.limits.toml] [file join $setup corners.lib]] \
            cace/plain_bars.tcl [list [file join $setup cell.spice] [file join $setup corners.lib] [file join $setup plain]]] {
        lassign [duiren::tcl $script {*}$arguments] code stdout stderr
        if {$code != 0} {
            error "$script failed: $stderr"
        }
    }
    set library [duiren::slurp [file join $setup corners.lib]]
    set plain [duiren::slurp [file join $setup plain tt.spice]]
    set rows {}
    foreach {name copy} [list dr_bar_plain $plain dr_bar_kit $cell] {
        lassign [run_template [template_deck $name bandpass_dr.sch {code 0} $cell $copy $library]] code data
        lappend rows $code [dr_row $data]
    }
    lassign $rows plain_code plain_row kit_code kit_row
    set ratio [expr {[llength $kit_row] == 12 && [llength $plain_row] == 12 ? ([dict get $kit_row vn_out] / [dict get $plain_row vn_out]) ** 2 : "none"}]
    if {$ratio ne "none"} {
        puts [format "cace_templates.test:   vn_out %.4g uV with the plain bar, %.4g uV with the kit's bar, power ratio %.3f" \
            [expr {1e6 * [dict get $plain_row vn_out]}] [expr {1e6 * [dict get $kit_row vn_out]}] $ratio]
    }
    list $plain_code $kit_code [regexp -line {^RR0 mid vss 99} $plain] {*}[dr_misses $plain_row [dict create vn_out $vn_out] 0.01] \
        [expr {$ratio ne "none" && $ratio > 0.4 && $ratio < 0.6}]
} -result {0 0 1 1}

test cace_templates-3.4 {the dynamic-range template without its copy with plain bars exits 1 with no row} -constraints tools -body {
    lassign [run_template [template_deck dr_no_copy bandpass_dr.sch {code 0} [standin poly_code.spice] none]] code data
    list [expr {$code != 0}] $data
} -result {1 {}}

test cace_templates-3.5 {a peak below the sweep of the dynamic-range template exits 1 with no row} -constraints tools -body {
    set cell [standin poly_code.spice {L0 mid vss 400u} {L0 mid vss 1}]
    lassign [run_template [template_deck dr_no_peak bandpass_dr.sch {code 0} $cell]] code data
    set log [duiren::slurp [file join $duiren::work $folder dr_no_peak run.log]]
    list $code $data [string match "*the peak lies at the low end of the sweep*" $log]
} -result {1 {} 1}

test cace_templates-3.6 {a garbled or short dynamic-range row fails the check} -body {
    list [dr_row "4e-5 2e-5 1 84.8 2.5e6 nan"] [dr_row "4e-5 2e-5 1 84.8 2.5e6"] [dr_row ""] \
        [dr_misses [dr_row "8e-5 2e-5 1 84.8 2.5e6 0.5"] [dict create vn_in 4e-5] 0.01]
} -result {{the dynamic-range row holds 'nan', which is no number} {no dynamic-range row: '4e-5 2e-5 1 84.8 2.5e6'} {no dynamic-range row: ''} {{vn_in 8e-5, worked 4e-5}}}

cleanupTests
