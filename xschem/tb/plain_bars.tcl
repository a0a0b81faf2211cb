# Plain resistors for the xhigh_po bars

# Load the engine's resistor model
if {[info commands duiren::sizing::rf_value] eq ""} {
    source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sizing size.tcl]
}
namespace eval duiren::bars {}

# Give the sheet resistance of a deck's resistor corner
# The deck names the kit file of its resistor corner, and exactly one.
proc duiren::bars::sheet {deck} {
    set corners [regexp -all -inline -line {parameters_res_(nom|high|low)\.spice\s*$} $deck]
    if {[llength $corners] == 0} {
        error "the deck includes no parameters_res file of the kit"
    }
    if {[llength [lsort -unique [lmap {line corner} $corners {set corner}]]] != 1} {
        error "the deck includes parameters_res files of more than one corner"
    }
    return [duiren::kit::xhigh_sheet [lindex $corners 1]]
}

# Replace every xhigh_po bar by a plain resistor
# ngspice gives the bar no noise, because the kit writes its body and heads
# as voltage-dependent resistors; a plain resistor of the same value at the
# run's corner has its 4kTR. The bars carry little DC current, so their
# voltage coefficients and their capacitance to the substrate are left out.
# A bar may end in mult=1 and m=1, as xschem writes it; any other multiplier
# is refused.
#
# ngspice drops the kit's temperature models of the bar as well, so the
# kit's bar keeps its value at the models' nominal 25 C at every
# temperature. With temperature set to 1, each bar becomes its body and its
# heads in series under the kit's own temperature models, so that its value
# follows the run's temperature as the kit means it to.
proc duiren::bars::plain {cells sheet {temperature 0}} {
    set lines {}
    if {$temperature} {
        set models [duiren::kit::xhigh_temperature]
        lappend lines "* Temperature models of the plain bars, as the kit's res_xhigh_po gives them" \
            ".model duiren_bar_body r [dict get $models body]" \
            ".model duiren_bar_head r [dict get $models head]"
    }
    set heads $duiren::sizing::rf_heads_ohm
    set count 0
    foreach line [split $cells \n] {
        if {[regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_0p35\s+l=(\S+)((?:\s+(?:mult|m)=1)*)\s*$} $line -> name a b length]} {
            if {![string is double -strict $length] || $length <= 0} {
                error "bar $name has the length '$length'"
            }
            set bar R[string range $name 1 end]
            set value [duiren::sizing::rf_value $length $sheet]
            if {$temperature} {
                lappend lines "$bar $a ${bar}_body [format %.10g [expr {$value - $heads}]] duiren_bar_body" \
                    "${bar}_heads ${bar}_body $b [format %.10g $heads] duiren_bar_head"
            } else {
                lappend lines "$bar $a $b $value"
            }
            incr count
            continue
        } elseif {[string match -nocase "*res_xhigh_po*" $line]} {
            error "unparsed bar line: $line"
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "the cell netlist holds no xhigh_po bar"
    }
    return [list [join $lines \n] $count]
}
