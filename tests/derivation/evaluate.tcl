#!/usr/bin/env tclsh
# Evaluation of the small-signal equations

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] sizing equations.tcl]

# Stop with a message on stderr
proc fail {message} {
    puts stderr "evaluate.tcl: $message"
    exit 1
}

# List the inputs of each figure
# Each figure has its core parameters, its own inputs and the keys of the
# gate lines, which are optional except in line_impedances. The core
# parameters and the gate-line keys go to the equations unchecked, so that
# their own check of a missing, partial or garbled parameter is what the
# tests see.
set core {gm1 gds1 gm2 gmb2 gds2 g_x g_ind c_x c_xi c_ind}
set gate {gm_mb1 cgd_mb1 gm_pd c_pd g_p c_pf gm_mq gm_md2 c_nb g_n c_nf gm_mb2 cgd_mb2}
set line_keys {gm_pd c_pd g_p c_pf gm_md2 c_nb g_n c_nf}
set filter {rf cf c_load}
set currents {i_out_re i_out_im i_x_re i_x_im}
set figures [dict create \
    admittance [list $core frequency $gate] \
    inductor_figures [list $core frequency $gate] \
    ideal_inductance [list $core {} {}] \
    series_loss [list $core {} {}] \
    ideal_q [list $core frequency {}] \
    parallel_conductance [list $core {} {}] \
    bandpass [list $core [list {*}$filter frequency] $gate] \
    injected [list $core [list {*}$filter frequency {*}$currents] $gate] \
    bias_lines [list {} frequency $gate] \
    line_impedances [list {} frequency $line_keys]]

# Read the figure
if {[llength $argv] == 0} {
    fail "usage: tclsh evaluate.tcl FIGURE NAME=VALUE ... (figures: [dict keys $figures])"
}
set figure [lindex $argv 0]
if {![dict exists $figures $figure]} {
    fail "unknown figure '$figure' (figures: [dict keys $figures])"
}
lassign [dict get $figures $figure] core_names own_names gate_names

# Read the inputs
set p [dict create]
set own [dict create]
foreach argument [lrange $argv 1 end] {
    if {![regexp {^([a-z0-9_]+)=(.*)$} $argument -> name value]} {
        fail "argument '$argument' is not NAME=VALUE"
    }
    if {[dict exists $p $name] || [dict exists $own $name]} {
        fail "input $name is given twice"
    }
    if {$name in $core_names || $name in $gate_names} {
        dict set p $name $value
    } elseif {$name in $own_names} {
        dict set own $name $value
    } else {
        fail "$figure takes no input $name"
    }
}

# Check the inputs that the equations do not check
# Only a plain finite decimal is taken, because Tcl also reads hex, Inf and NaN
# as numbers.
set decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
foreach name $own_names {
    if {![dict exists $own $name]} {
        fail "input $name is missing"
    }
    set value [dict get $own $name]
    if {![regexp $decimal $value] || abs(double($value)) == Inf} {
        fail "input $name is '$value', not a finite number"
    }
}
foreach name {frequency rf} {
    if {[dict exists $own $name] && [dict get $own $name] <= 0.0} {
        fail "input $name is [dict get $own $name], not above zero"
    }
}
foreach name {cf c_load} {
    if {[dict exists $own $name] && [dict get $own $name] < 0.0} {
        fail "input $name is [dict get $own $name], below zero"
    }
}

# Convert the frequency as inductor_figures does
if {[dict exists $own frequency]} {
    set omega [expr {2.0 * acos(-1) * [dict get $own frequency]}]
}

# Evaluate the figure
namespace import duiren::equations::*
set status [catch {
    switch -- $figure {
        admittance {
            set lines [list admittance [admittance $p $omega]]
        }
        inductor_figures {
            set result [inductor_figures $p [dict get $own frequency]]
            set lines [list l_h [dict get $result l_h] q [dict get $result q] z [dict get $result z]]
        }
        ideal_inductance {
            set lines [list ideal_inductance [ideal_inductance $p]]
        }
        series_loss {
            set lines [list series_loss [series_loss $p]]
        }
        ideal_q {
            set lines [list ideal_q [ideal_q $p $omega]]
        }
        parallel_conductance {
            set lines [list parallel_conductance [parallel_conductance $p]]
        }
        bandpass {
            dict with own {
                set lines [list bandpass [bandpass $p $rf $cf $c_load $omega]]
            }
        }
        bias_lines {
            lassign [bias_lines $p $omega] y_xx y_xi y_ii y_ix
            set lines [list y_xx $y_xx y_xi $y_xi y_ii $y_ii y_ix $y_ix]
        }
        line_impedances {
            lassign [line_impedances $p $omega] z_pf t_pf z_nf t_nf
            set lines [list z_pf $z_pf t_pf $t_pf z_nf $z_nf t_nf $t_nf]
        }
        injected {
            dict with own {
                set lines [list injected [injected $p $rf $cf $c_load $omega \
                    [complex $i_out_re $i_out_im] [complex $i_x_re $i_x_im]]]
            }
        }
    }
} message]
if {$status} {
    fail "$figure: $message"
}

# Print the figures
# A complex figure prints as two lines, NAME_re and NAME_im.
foreach {name value} $lines {
    if {[llength $value] == 2} {
        puts [format "%s_re = %.17g" $name [lindex $value 0]]
        puts [format "%s_im = %.17g" $name [lindex $value 1]]
    } else {
        puts [format "%s = %.17g" $name $value]
    }
}
