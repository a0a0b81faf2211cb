# Duiren kit reading

namespace eval duiren::kit {
    # Name the MIM figures and the kit parameters they come from
    variable mim_parameters {area_f_um2 sw_cap_mim_ca fringe_um sw_cap_mim_dw}
}

# Stop with a message
proc duiren::kit::fail {message} {
    return -code error -errorcode {DUIREN KIT} $message
}

# Give the folder of the kit
# PDK_ROOT and PDK name it, as in the Makefile.
proc duiren::kit::folder {{root ""} {kit ""}} {
    if {$root eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            fail "PDK_ROOT is not set, so the kit cannot be found"
        }
        set root $::env(PDK_ROOT)
    }
    if {$kit eq ""} {
        set kit sky130A
        if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
            set kit $::env(PDK)
        }
    }
    set folder [file join $root $kit]
    if {![file isdirectory $folder]} {
        fail "there is no kit $kit in $root"
    }
    return $folder
}

# Read one corner parameter of a kit file
# The kit writes it as {nominal+corner_factor*term}, and every corner of
# sky130.lib.spice sets corner_factor to 1. The statistical term after the
# braces is left out, because MC_PR_SWITCH is 0 at the corners.
proc duiren::kit::corner_parameter {path name} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {![regexp "^\\.param\\s+$name\\s*=" $line]} {
            continue
        }
        if {$found ne ""} {
            fail "$path sets $name twice"
        }
        if {![regexp "^\\.param\\s+$name\\s*=\\s*\\{\\s*($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\s*\\}" \
                $line -> nominal term]} {
            fail "cannot read $name in $path: '[string trim $line]'"
        }
        if {[catch {expr {double($nominal) + double($term)}} found]
                || !(abs($found) <= 1.7976931348623157e308)} {
            fail "cannot read $name in $path: '[string trim $line]'"
        }
    }
    if {$found eq ""} {
        fail "$path does not set $name"
    }
    return $found
}

# Give the MIM figures of a capacitor corner
# The kit's cap_mim_m3_1 gives C = area_f_um2 * (w + fringe_um) * (l + fringe_um),
# with w and l in um.
proc duiren::kit::mim {cap {root ""} {kit ""}} {
    variable mim_parameters
    if {$cap ni {nom high low}} {
        fail "the capacitor corner '$cap' is not nom, high or low"
    }
    set path [file join [folder $root $kit] libs.tech combined continuous parameters_cap_$cap.spice]
    if {![file readable $path]} {
        fail "cannot read the kit's capacitor corner $path"
    }
    set area [corner_parameter $path [dict get $mim_parameters area_f_um2]]
    set fringe [expr {[corner_parameter $path [dict get $mim_parameters fringe_um]] * 1e6}]
    if {$area <= 0} {
        fail "$path gives a MIM capacitance of $area F/um2, which is not positive"
    }
    return [dict create area_f_um2 $area fringe_um $fringe]
}

# Give the sheet resistance of xhigh_po at a resistor corner
# The kit's res_xhigh_po_0p35 scales its body with this figure, in Ohm per
# square, while its heads stay fixed.
proc duiren::kit::xhigh_sheet {res {root ""} {kit ""}} {
    if {$res ni {nom high low}} {
        fail "the resistor corner '$res' is not nom, high or low"
    }
    set path [file join [folder $root $kit] libs.tech combined continuous parameters_res_$res.spice]
    if {![file readable $path]} {
        fail "cannot read the kit's resistor corner $path"
    }
    set sheet [corner_parameter $path sw_sky130_fd_pr__res_xhigh_po_rs]
    if {$sheet <= 0} {
        fail "$path gives an xhigh_po sheet resistance of $sheet Ohm, which is not positive"
    }
    return $sheet
}

# Give the temperature models of the xhigh_po bar
# The kit's res_xhigh_po holds its body and its two heads in resistor models
# of their own, each with tc1, tc2 and tnom. The result is a dict of the
# parameter text of each, body and head, as the kit writes it, so a copy
# that names the kit's sheet parameter must run beside the kit's library.
proc duiren::kit::xhigh_temperature {{root ""} {kit ""}} {
    set path [file join [folder $root $kit] libs.tech combined continuous models_resistors.spice]
    if {![file readable $path]} {
        fail "cannot read the kit's resistor models $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Take the block of the bar
    set inside 0
    set block {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+sky130_fd_pr__res_xhigh_po\s} $line]} {
            if {$inside || [llength $block]} {
                fail "$path defines sky130_fd_pr__res_xhigh_po twice"
            }
            set inside 1
        } elseif {$inside && [regexp {^\.ends\M} $line]} {
            set inside 0
            lappend block $line
        }
        if {$inside} {
            lappend block $line
        }
    }
    if {![llength $block] || $inside} {
        fail "$path holds no whole subcircuit sky130_fd_pr__res_xhigh_po"
    }

    # Read the body and head models
    set models {}
    foreach {key name} {body resbody head reshead} {
        set found [lsearch -all -inline -regexp $block "^\\.model\\s+$name\\s+r\\s"]
        if {[llength $found] != 1} {
            fail "$path gives sky130_fd_pr__res_xhigh_po [llength $found] models $name, not one"
        }
        regexp "^\\.model\\s+$name\\s+r\\s+(.*)$" [lindex $found 0] -> parameters
        set parameters [string trim $parameters]
        foreach parameter {tc1 tc2 tnom} {
            if {![regexp "(^|\\s)$parameter\\s*=\\s*\\S" $parameters]} {
                fail "$path gives the model $name of sky130_fd_pr__res_xhigh_po no $parameter"
            }
        }
        dict set models $key $parameters
    }
    return $models
}
