#!/usr/bin/env tclsh
# Lossy-inductor model judge

namespace eval duiren::model_judge {
    # Tolerances in percent of the extracted cell
    variable tolerance {l_error_pct 15 q_error_pct 10 f0_error_pct 10}

    # Figures of each bench
    variable benches {
        model_inductor {l_model_uh l_cell_uh l_error_pct q_model q_cell q_error_pct}
        model_bandpass {f0_model_mhz f0_cell_mhz f0_error_pct}
    }

    # Values of the model and of the cell behind each error
    variable pairs {
        l_error_pct {l_model_uh l_cell_uh}
        q_error_pct {q_model q_cell}
        f0_error_pct {f0_model_mhz f0_cell_mhz}
    }

    variable labels {l_error_pct L q_error_pct Q f0_error_pct f0}
    variable corners {tt ss_hot ff_cold}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Stop with the judge's own error
proc duiren::model_judge::refuse {message} {
    return -level 2 -code error -errorcode {DUIREN JUDGE} $message
}

# Convert a finite number
proc duiren::model_judge::to_number {text} {
    variable number_pattern
    if {![regexp $number_pattern $text] || [catch {expr {double($text)}} value]
            || abs($value) > 1.7976931348623157e308} {
        return ""
    }
    return $value
}

# Read the figures of one run log
# A line "name = value" is a figure. A value that is no finite number, a
# figure printed twice or a line where model_compare reports an error
# fails, so that a damaged log is never half read.
proc duiren::model_judge::read_log {path} {
    if {![file isfile $path]} {
        refuse "no run log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^model_compare: .*error: (.*)$} $line -> message]} {
            refuse "$path line $number: model_compare failed: $message"
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name word]} {
            continue
        }
        set name [string tolower $name]
        set value [to_number $word]
        if {$value eq ""} {
            refuse "$path line $number: figure $name is \"$word\", not a number"
        }
        if {[dict exists $figures $name]} {
            refuse "$path line $number: figure $name is printed a second time"
        }
        dict set figures $name $value
    }
    return $figures
}

# Collect the figures of every corner
# The runs are those of signoff sim, one folder a bench and corner, each
# with the command's log. The result is a dict from corner to figures.
proc duiren::model_judge::collect {runs corners} {
    variable benches
    if {[llength $corners] == 0} {
        refuse "no corner to judge"
    }
    set found {}
    foreach corner $corners {
        set figures {}
        dict for {bench names} $benches {
            set log [file join $runs $bench $corner command.log]
            set read [read_log $log]
            foreach name $names {
                if {![dict exists $read $name]} {
                    refuse "$log has no line \"$name = number\""
                }
                dict set figures $name [dict get $read $name]
            }
        }
        dict set found $corner $figures
    }
    return $found
}

# Judge the errors of every corner
# Each printed error must agree with its model and cell values, and the
# cell's value must lie above zero. The result holds the worst error of
# each figure with its corner, and a line for each error past its
# tolerance.
proc duiren::model_judge::judge {found} {
    variable tolerance
    variable pairs
    variable labels
    set worst {}
    set misses {}
    dict for {corner figures} $found {
        dict for {name pair} $pairs {
            lassign $pair model_name cell_name
            foreach needed [list $name $model_name $cell_name] {
                if {![dict exists $figures $needed]} {
                    refuse "$corner has no figure $needed"
                }
            }
            set error [dict get $figures $name]
            set model [dict get $figures $model_name]
            set cell [dict get $figures $cell_name]
            if {$cell <= 0} {
                refuse "$corner: $cell_name is $cell, but the cell's value must lie above zero"
            }

            # Check the printed error against its values
            # The values carry six digits, so the error agrees within 0.01.
            set computed [expr {($model - $cell) / $cell * 100.0}]
            if {abs($computed - $error) > 0.01} {
                refuse "$corner: $name is $error, but $model_name $model against $cell_name $cell gives [format %.4f $computed]"
            }

            if {![dict exists $worst $name] || abs($error) > abs([lindex [dict get $worst $name] 0])} {
                dict set worst $name [list $error $corner]
            }
            set limit [dict get $tolerance $name]
            if {abs($error) > $limit} {
                lappend misses "[dict get $labels $name] error [format %.4g $error] % at $corner is past the tolerance of $limit %"
            }
        }
    }
    return [dict create worst $worst misses $misses]
}

# Write the table of errors
proc duiren::model_judge::table {found} {
    set lines [list "| Corner | L error (%) | Q error (%) | f0 error (%) |" "|---|---|---|---|"]
    dict for {corner figures} $found {
        lappend lines [format "| %s | %.2f | %.2f | %.2f |" $corner \
            [dict get $figures l_error_pct] [dict get $figures q_error_pct] [dict get $figures f0_error_pct]]
    }
    return [join $lines \n]
}

# Run the judge on the command line
# The result is the exit code.
proc duiren::model_judge::main {argv} {
    variable corners
    variable tolerance
    variable labels
    set runs ""
    set wanted $corners
    if {[llength $argv] % 2} {
        puts stderr "model_judge: usage: model_judge.tcl --runs FOLDER ?--corners tt,ss_hot,ff_cold?"
        return 1
    }
    foreach {option value} $argv {
        switch -- $option {
            --runs {set runs $value}
            --corners {set wanted [split $value ,]}
            default {
                puts stderr "model_judge: unknown argument \"$option\""
                return 1
            }
        }
    }
    if {$runs eq ""} {
        puts stderr "model_judge: usage: model_judge.tcl --runs FOLDER ?--corners tt,ss_hot,ff_cold?"
        return 1
    }

    # Read and judge the runs
    try {
        set found [collect $runs $wanted]
        set verdict [judge $found]
    } trap {DUIREN JUDGE} {message} {
        puts stderr "model_judge: error: $message"
        puts "model_judge: FAIL"
        return 1
    }
    puts "model_judge: [dict size $found] corners from $runs"
    puts [table $found]

    # Report the worst of each figure
    dict for {name entry} [dict get $verdict worst] {
        lassign $entry error corner
        puts "model_judge: worst [dict get $labels $name] error [format %.2f $error] % at $corner, tolerance [dict get $tolerance $name] %"
    }
    foreach miss [dict get $verdict misses] {
        puts "model_judge: $miss"
    }
    if {[llength [dict get $verdict misses]]} {
        puts "model_judge: FAIL"
        return 1
    }
    puts "model_judge: PASS"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [duiren::model_judge::main $argv]
}
