# Netlist tests

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Find the schematic, its netlist and the design
set cell_sch [file join $duiren::root xschem duiren_inductor.sch]
set cell_netlist [file join $duiren::root build netlist duiren_inductor.spice]
set design_file [file join $duiren::root build sizing design.tcl]
testConstraint built [expr {[file exists $cell_netlist] && [file exists $design_file]}]
if {![testConstraint built]} {
    puts "netlist.test: no $cell_netlist or $design_file: run make size netlist first"
}

# Run the netlister
proc netlist {mode sch out} {
    return [duiren::tcl xschem/netlist.tcl $mode $sch $out]
}

# Read the subcircuits of a SPICE file
# The result is {subckt {ports {...} lines {...}}}, with comments dropped and
# continuation lines joined.
proc subckts {path} {
    set text [string map {"\n+" " "} [duiren::slurp $path]]
    set found {}
    set inside ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [lindex $words 1]
            dict set found $inside ports [lrange $words 2 end]
            dict set found $inside lines {}
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside ""
        } elseif {$inside ne ""} {
            dict with found $inside {lappend lines $line}
        }
    }
    return $found
}

test netlist-1.1 {the cell netlist has .subckt duiren_inductor with its eight ports, joining core and bias by x} -constraints built -body {
    set parts [subckts $cell_netlist]
    list [dict get $parts duiren_inductor ports] [dict get $parts duiren_inductor lines] \
        [dict get $parts duiren_inductor_core ports] [dict get $parts duiren_bias ports]
} -result {{vdd vss ind vcm iref code0 code1 code2} {{x1 vdd vss ind x vcm duiren_inductor_core} {x2 vdd vss iref x ind vcm code0 code1 code2 duiren_bias}} {vdd vss ind x vcm} {vdd vss iref x ind vcm code0 code1 code2}}

test netlist-1.2 {every device of the design, and no other, is in its block with its nets and W = w*nf, L, nf, m=1, a MIM once for each finger, and a resistor as one bar of its whole length} -constraints built -body {
    set design [duiren::design $design_file]
    set parts [subckts $cell_netlist]
    set wrong {}
    set count 0
    dict for {name device} [dict get $design devices] {
        dict with device {}
        set subckt [dict get {core duiren_inductor_core bias duiren_bias} $block]
        if {$model eq "cap_mim_m3_1"} {
            # Find one instance for each MIM finger, top plate first
            for {set k 0} {$k < $nf} {incr k} {
                set want "X${name}_$k $g $d sky130_fd_pr__$model W=[format %g $w] L=[format %g $l] MF=1 m=1"
                if {[lsearch -exact [dict get $parts $subckt lines] $want] < 0} {
                    lappend wrong "$name: want '$want'"
                }
                incr count
            }
            continue
        }
        if {$model eq "res_xhigh_po_0p35"} {
            # Find the resistor with its ends in the symbol's order
            # The kit's symbol lists the end M (s) before P (d), and the
            # model's width is fixed, so only L is given.
            set want "X$name $s $d $b sky130_fd_pr__$model L=[format %g $l] mult=1 m=1"
            if {[lsearch -exact [dict get $parts $subckt lines] $want] < 0} {
                lappend wrong "$name: want '$want'"
            }
            incr count
            continue
        }
        set want "X$name $d $g $s $b sky130_fd_pr__$model L=[format %g $l] W=[format %g [expr {$w * $nf}]] nf=$nf "
        set lines [lsearch -all -inline -glob [dict get $parts $subckt lines] "X$name *"]
        if {[llength $lines] != 1 || ![string match "$want*" [lindex $lines 0]]
                || ![string match "* mult=1 m=1" [lindex $lines 0]]} {
            lappend wrong "$name: want '$want...mult=1 m=1', found {$lines}"
        }
        incr count
    }
    set devices [expr {[llength [dict get $parts duiren_inductor_core lines]] + [llength [dict get $parts duiren_bias lines]]}]
    list $wrong [expr {$devices == $count}]
} -result {{} 1}

test netlist-1.3 {netlist.tcl works with an empty HOME and with no HOME, and gives the same netlist} -constraints built -body {
    set home [duiren::fresh netlist/empty_home]
    set saved $::env(HOME)
    set ::env(HOME) $home
    lassign [netlist cell $cell_sch [file join $duiren::work netlist home.spice]] code1
    unset ::env(HOME)
    lassign [netlist cell $cell_sch [file join $duiren::work netlist nohome.spice]] code2
    set ::env(HOME) $saved
    list $code1 $code2 \
        [expr {[duiren::slurp [file join $duiren::work netlist home.spice]] eq [duiren::slurp $cell_netlist]}] \
        [expr {[duiren::slurp [file join $duiren::work netlist nohome.spice]] eq [duiren::slurp $cell_netlist]}] \
        [glob -nocomplain -directory $home *]
} -result {0 0 1 1 {}}

test netlist-1.4 {six netlist.tcl runs started at once all succeed} -constraints built -body {
    set pipes {}
    foreach n {1 2 3 4 5 6} {
        set out [file join $duiren::work netlist parallel$n.spice]
        lappend pipes [open |[list $duiren::tclsh [file join $duiren::root xschem netlist.tcl] cell $cell_sch $out 2>@1] r]
    }
    set results {}
    foreach pipe $pipes {
        read $pipe
        lappend results [catch {close $pipe}]
    }
    foreach n {1 2 3 4 5 6} {
        lappend results [expr {[duiren::slurp [file join $duiren::work netlist parallel$n.spice]] eq [duiren::slurp $cell_netlist]}]
    }
    set results
} -result {0 0 0 0 0 0 1 1 1 1 1 1}

# Check a refusal
# A refused run must give a non-zero exit, a message and no netlist at OUT.
proc refused {mode sch name pattern} {
    set out [file join $duiren::work netlist $name.spice]
    duiren::spit $out "stale netlist from an earlier run\n"
    lassign [netlist $mode $sch $out] code stdout stderr
    if {$code != 0 && [regexp -- $pattern $stderr] && ![file exists $out]} {
        return refused
    }
    return "code $code, out [file exists $out], stderr: $stderr"
}

test netlist-2.1 {a missing schematic is refused} -body {
    refused cell [file join $duiren::cases netlist no_such.sch] missing {schematic '.*no_such.sch' does not exist}
} -result refused

test netlist-2.2 {a schematic with a symbol that does not exist is refused} -body {
    refused cell [file join $duiren::cases netlist missing_symbol.sch] missing_symbol {found no symbol for an instance}
} -result refused

test netlist-2.3 {a symbol whose schematic does not exist is refused} -body {
    set ::env(XSCHEM_USER_LIBRARY_PATH) [file join $duiren::cases netlist]
    set result [refused cell [file join $duiren::cases netlist no_schematic.sch] no_schematic {empty .subckt lonely_block}]
    unset ::env(XSCHEM_USER_LIBRARY_PATH)
    set result
} -result refused

test netlist-2.4 {a garbled schematic is refused} -body {
    refused cell [file join $duiren::cases netlist garbled.sch] garbled {empty .subckt garbled|holds no instance}
} -result refused

test netlist-2.5 {a wrong mode gives the usage and exit 2} -body {
    lassign [netlist flat $cell_sch [file join $duiren::work netlist flat.spice]] code stdout stderr
    list $code [string match *usage:* $stderr]
} -result {2 1}

# Catch a broken xschem
foreach {n kind pattern} {
    6 fails  {xschem failed \(exit 1\)}
    7 silent {xschem wrote no netlist}
    8 empty  {xschem wrote no netlist \(or an empty one\)}
} {
    test netlist-2.$n "an xschem that [dict get {fails fails silent {writes nothing} empty {writes an empty file}} $kind] is caught" -body {
        set saved $::env(PATH)
        set ::env(PATH) [file join $duiren::cases netlist fake_xschem $kind]:$saved
        set result [refused cell $cell_sch fake_$kind $pattern]
        set ::env(PATH) $saved
        set result
    } -result refused
}

cleanupTests
