#!/usr/bin/env tclsh
# Prediction error of inductor_ac

# Name the inputs
# The prediction file is found from the project root above this script, so
# that a copy of the project reads its own build.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set prediction [file join $root build sizing prediction.tsv]
set columns {corner frequency_hz l_uh q}
set frequency_tolerance 1e-6
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# Report progress on stderr
# stdout carries the figures alone, which signoff reads.
proc say {message} {
    puts stderr "prediction_error: $message"
}

# Stop with an error and no figure
proc fail {message} {
    say "error: $message; no figure is printed"
    exit 1
}

# Read a whole file
proc read_text {path what} {
    if {![file isfile $path]} {
        fail "no $what at $path"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read the $what $path: $message"
    }
    return $text
}

# Convert a finite number
# Tcl reads a value past the range of a double as Inf, which is refused with
# the text that is no number.
proc to_number {text} {
    global number_pattern
    if {![regexp $number_pattern $text] || [catch {expr {double($text)}} value]
            || abs($value) > 1.7976931348623157e308} {
        return ""
    }
    return $value
}

# Take one figure from the log
# Every line that starts with the name, in any case, must read "name = number",
# and exactly one such line must be found.
proc log_figure {text name path} {
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase [string map [list NAME $name] {^\s*NAME([\s=]|$)}] $line]} {
            continue
        }
        if {![regexp -nocase [string map [list NAME $name] {^\s*NAME\s*=\s*(\S+)\s*$}] $line -> word]} {
            fail "$path line $number: cannot read figure $name in \"[string trim $line]\""
        }
        set value [to_number $word]
        if {$value eq ""} {
            fail "$path line $number: figure $name is \"$word\", not a number"
        }
        lappend found $number $value
    }
    if {[llength $found] == 0} {
        fail "$path has no line \"$name = number\""
    }
    if {[llength $found] > 2} {
        fail "$path prints $name [expr {[llength $found] / 2}] times (lines [join [dict keys $found] {, }]), not once"
    }
    set value [lindex $found 1]
    if {$value <= 0} {
        fail "$path gives $name as $value, but a simulated value must be above zero"
    }
    return $value
}

# Take the row of one corner from the prediction file
# Lines that start with # are skipped as header lines. The column line comes
# before the rows, and every row must be whole, so that a damaged file is never
# half read.
proc prediction_row {text corner path} {
    global columns
    set row {}
    set header 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        set shown [string map [list \t {\t}] $line]
        if {!$header} {
            if {$fields ne $columns} {
                fail "$path line $number: the column line must be [join $columns {, }] separated by tabs, not \"$shown\""
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            fail "$path line $number: a row needs [llength $columns] fields separated by tabs, not \"$shown\""
        }
        set name [lindex $fields 0]
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            fail "$path line $number: \"$name\" is not a corner name"
        }
        set values {}
        foreach column [lrange $columns 1 end] word [lrange $fields 1 end] {
            set value [to_number $word]
            if {$value eq "" || $value <= 0} {
                fail "$path line $number: $column of $name is \"$word\", not a number above zero"
            }
            lappend values $value
        }
        if {$name eq $corner} {
            if {[llength $row]} {
                fail "$path line $number: a second row for corner $corner"
            }
            set row $values
        }
    }
    if {!$header} {
        fail "$path has no column line of [join $columns {, }] separated by tabs"
    }
    if {[llength $row] == 0} {
        fail "$path has no row for corner $corner"
    }
    return $row
}

# Give the error in percent of the simulated value
proc error_pct {predicted simulated} {
    return [expr {abs($predicted - $simulated) / $simulated * 100.0}]
}

# Read the options
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --prediction {
            if {[llength $arguments] == 0} {
                fail "--prediction needs a path"
            }
            set arguments [lassign $arguments prediction]
        }
        default {
            fail "unknown argument \"$option\" (usage: tclsh xschem/tb/prediction_error.tcl ?--prediction PATH?)"
        }
    }
}

# Read the run's corner and folder
foreach name {SIGNOFF_CORNER SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set corner $env(SIGNOFF_CORNER)
set log [file join $env(SIGNOFF_DIR) run.log]

# Read the simulated figures
set text [read_text $log "run log"]
set simulated_l [log_figure $text l_uh $log]
set simulated_q [log_figure $text q $log]
set simulated_frequency [log_figure $text frequency_hz $log]

# Read the predicted figures
lassign [prediction_row [read_text $prediction "prediction file"] $corner $prediction] \
    predicted_frequency predicted_l predicted_q

# Refuse figures of two frequencies
if {abs($simulated_frequency - $predicted_frequency) > $frequency_tolerance * $predicted_frequency} {
    fail [format "%s: the bench measured at %.10g Hz and %s predicts at %.10g Hz, which differ by more than %g of it" \
        $corner $simulated_frequency $prediction $predicted_frequency $frequency_tolerance]
}
set shown [format %.7g $predicted_frequency]
say "$corner: L at $shown Hz predicted $predicted_l uH and simulated $simulated_l uH"
say "$corner: Q at $shown Hz predicted $predicted_q and simulated $simulated_q"

# Print the figures
puts [format "l_error_pct = %.4f" [error_pct $predicted_l $simulated_l]]
puts [format "q_error_pct = %.4f" [error_pct $predicted_q $simulated_q]]
