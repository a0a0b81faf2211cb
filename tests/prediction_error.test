# Prediction-error tests

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Name the script and the inputs
set script xschem/tb/prediction_error.tcl
set cases [file join $duiren::cases prediction_error]
set prediction [file join $cases prediction.tsv]
set built_prediction [file join $duiren::root build sizing prediction.tsv]
testConstraint sized [file exists $built_prediction]
if {![file exists $built_prediction]} {
    puts "prediction_error.test: no $built_prediction: run make size first"
}

# Run the script as a post step of signoff
# A run folder under build/tests takes the case log as its run.log, and
# SIGNOFF_CORNER is left unset where corner is "-". The result is
# {code stdout stderr}.
proc post {name log corner args} {
    set folder [duiren::fresh prediction_error/$name]
    if {$log ne ""} {
        file copy [file join $::cases $log.txt] [file join $folder run.log]
    }
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set ::env(SIGNOFF_DIR) $folder
    if {$corner ne "-"} {
        set ::env(SIGNOFF_CORNER) $corner
    }
    set result [duiren::tcl $::script {*}$args]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return $result
}

# Run the script on a case prediction file
proc predicted {name log corner {table prediction}} {
    return [post $name $log $corner --prediction [file join $::cases $table.tsv]]
}

# Give the two figures of a run that passed
proc errors {result} {
    lassign $result code stdout stderr
    set figures [duiren::figures $stdout]
    if {$code != 0 || [lsort [dict keys $figures]] ne {l_error_pct q_error_pct}} {
        return "code $code, stdout {$stdout}, stderr {$stderr}"
    }
    return [list [dict get $figures l_error_pct] [dict get $figures q_error_pct]]
}

# Check a refusal
# A refused input must give exit 1, the message on stderr and no figure.
proc refused {result pattern} {
    lassign $result code stdout stderr
    if {$code != 1 || $stdout ne "" || ![regexp -- $pattern $stderr]} {
        return "code $code, stdout {$stdout}, stderr {$stderr}"
    }
    return refused
}

# Compute one row

# The tt row of the case prediction file against tests/cases/prediction_error/tt.txt,
# both at 1 MHz:
#   predicted L = 299.79 uH, simulated L = 320 uH
#   |299.79 - 320| / 320 * 100 = 20.21 / 320 * 100 = 6.315625 %, printed 6.3156
#   predicted Q = 2.5351, simulated Q = 2.2
#   |2.5351 - 2.2| / 2.2 * 100 = 0.3351 / 2.2 * 100 = 15.231818 %, printed 15.2318
# Dividing by the predicted value in place of the simulated one would give
# 6.7414 % and 13.2184 %.
test prediction_error-1.1 {the tt row against a simulated L and Q gives the errors worked by hand} -body {
    errors [predicted hand tt tt]
} -result {6.3156 15.2318}

test prediction_error-1.2 {the progress names the corner and both values of L and Q on stderr} -body {
    lassign [predicted progress tt tt] code stdout stderr
    list $code [regexp {tt: L at 1000000 Hz predicted 299.79 uH and simulated 320.0 uH} $stderr] \
        [regexp {tt: Q at 1000000 Hz predicted 2.5351 and simulated 2.2} $stderr]
} -result {0 1 1}

# Take predicted values above and below the simulated ones

# both_ways.txt simulates L = 300 uH and Q = 2.0. ss_hot predicts L 10 %
# above and Q 10 % below, ff_cold the other way round.
test prediction_error-2.1 {L predicted above and Q below the simulated values give 10 % each} -body {
    errors [predicted above_below both_ways ss_hot]
} -result {10.0000 10.0000}

test prediction_error-2.2 {L predicted below and Q above the simulated values give 10 % each} -body {
    errors [predicted below_above both_ways ff_cold]
} -result {10.0000 10.0000}

test prediction_error-2.3 {a prediction equal to the simulated values gives zero} -body {
    errors [predicted equal tt tt_hot]
} -result {0.0000 0.0000}

# Read the run log just inside and just past its rules

test prediction_error-3.1 {spaces and tabs around the name and value and a number without exponent are read} -body {
    errors [predicted spaced spaced tt]
} -result {6.3156 15.2318}

test prediction_error-3.2 {names that only begin or end like a figure are not taken for it} -body {
    errors [predicted longer_name longer_name tt]
} -result {6.3156 15.2318}

test prediction_error-3.3 {a word after the value fails} -body {
    refused [predicted unit_after unit_after tt] {line 14: cannot read figure l_uh in "l_uh = 3.2000000000e\+02 uH"}
} -result refused

test prediction_error-3.4 {a figure without a value fails} -body {
    refused [predicted no_value no_value tt] {line 14: cannot read figure l_uh in "l_uh ="}
} -result refused

test prediction_error-3.5 {a figure without an equals sign fails} -body {
    refused [predicted no_equals no_equals tt] {line 14: cannot read figure l_uh in "l_uh 3.2000000000e\+02"}
} -result refused

test prediction_error-3.6 {a value with letters in it fails} -body {
    refused [predicted letter_o letter_o tt] {line 15: figure q is "2.2OOOOOOOOOe\+00", not a number}
} -result refused

test prediction_error-3.7 {a value of nan fails} -body {
    refused [predicted nan nan tt] {line 15: figure q is "nan", not a number}
} -result refused

test prediction_error-3.8 {a value past the range of a double fails} -body {
    refused [predicted overflow overflow tt] {line 14: figure l_uh is "3.2e999", not a number}
} -result refused

test prediction_error-3.9 {a figure printed twice with equal values fails} -body {
    refused [predicted twice twice tt] {prints l_uh 2 times \(lines 14, 16\), not once}
} -result refused

test prediction_error-3.10 {a figure printed again in capitals counts as printed twice} -body {
    refused [predicted upper_twice upper_twice tt] {prints q 2 times \(lines 15, 16\), not once}
} -result refused

test prediction_error-3.11 {a missing L fails} -body {
    refused [predicted missing_l missing_l tt] {has no line "l_uh = number"}
} -result refused

test prediction_error-3.12 {a missing Q fails} -body {
    refused [predicted missing_q missing_q tt] {has no line "q = number"}
} -result refused

test prediction_error-3.13 {an empty log fails} -body {
    refused [predicted empty empty tt] {has no line "l_uh = number"}
} -result refused

# Hold the simulated values above zero

test prediction_error-4.1 {a simulated L of zero fails} -body {
    refused [predicted zero_l zero_l tt] {gives l_uh as 0.0, but a simulated value must be above zero}
} -result refused

test prediction_error-4.2 {a negative simulated Q fails} -body {
    refused [predicted negative_q negative_q tt] {gives q as -2.2, but a simulated value must be above zero}
} -result refused

# small.txt simulates L = 0.001 uH and Q = 0.001, just above zero:
#   |299.79 - 0.001| / 0.001 * 100 = 29978900 %
#   |2.5351 - 0.001| / 0.001 * 100 = 253410 %
test prediction_error-4.3 {simulated values just above zero are read} -body {
    lassign [errors [predicted small small tt]] l q
    list [duiren::near $l 29978900 1e-9] [duiren::near $q 253410 1e-9]
} -result {1 1}

# Read the prediction file just inside and just past its rules

test prediction_error-5.1 {a column line with spaces in place of tabs fails} -body {
    refused [predicted columns_spaces tt tt columns_spaces] {line 3: the column line must be corner, frequency_hz, l_uh, q separated by tabs, not "corner frequency_hz l_uh q"}
} -result refused

test prediction_error-5.2 {columns in another order fail} -body {
    refused [predicted columns_order tt tt columns_order] {line 3: the column line must be}
} -result refused

test prediction_error-5.3 {a row before the column line fails} -body {
    refused [predicted no_columns tt tt no_columns] {line 3: the column line must be corner, frequency_hz, l_uh, q separated by tabs, not "tt\\t1000000\\t299.79\\t2.5351"}
} -result refused

test prediction_error-5.4 {a comment line that does not start with # fails} -body {
    refused [predicted indented_comment tt tt indented_comment] {line 1: the column line must be}
} -result refused

test prediction_error-5.5 {a second column line after the rows fails} -body {
    refused [predicted columns_twice tt tt columns_twice] {line 5: frequency_hz of corner is "frequency_hz", not a number above zero}
} -result refused

test prediction_error-5.6 {a row of five fields fails} -body {
    refused [predicted row_five_fields tt tt row_five_fields] {line 4: a row needs 4 fields separated by tabs}
} -result refused

test prediction_error-5.7 {a row of three fields fails} -body {
    refused [predicted row_three_fields tt tt row_three_fields] {line 4: a row needs 4 fields separated by tabs}
} -result refused

test prediction_error-5.8 {a row separated by spaces fails} -body {
    refused [predicted row_spaces tt tt row_spaces] {line 4: a row needs 4 fields separated by tabs, not "tt 1000000 299.79 2.5351"}
} -result refused

test prediction_error-5.9 {a corner name with a space after it fails} -body {
    refused [predicted row_bad_corner tt tt row_bad_corner] {line 4: "tt " is not a corner name}
} -result refused

test prediction_error-5.10 {a garbled number in the row of the corner fails} -body {
    refused [predicted row_garbled_number tt tt row_garbled_number] {line 4: q of tt is "2.53S1", not a number above zero}
} -result refused

test prediction_error-5.11 {a garbled number in the row of another corner fails} -body {
    refused [predicted other_row_garbled tt tt other_row_garbled] {line 5: l_uh of ss_hot is "33O.00", not a number above zero}
} -result refused

test prediction_error-5.12 {a predicted L of zero fails} -body {
    refused [predicted row_zero tt tt row_zero] {line 4: l_uh of tt is "0", not a number above zero}
} -result refused

test prediction_error-5.13 {a negative predicted Q fails} -body {
    refused [predicted row_negative tt tt row_negative] {line 4: q of tt is "-2.5351", not a number above zero}
} -result refused

# row_small.tsv predicts L = 0.001 uH and Q = 0.001, just above zero:
#   |0.001 - 320| / 320 * 100 = 319.999 / 320 * 100 = 99.9996875 %, printed 99.9997
#   |0.001 - 2.2| / 2.2 * 100 = 2.199 / 2.2 * 100 = 99.954545 %, printed 99.9545
test prediction_error-5.14 {predicted values just above zero are read} -body {
    errors [predicted row_small tt tt row_small]
} -result {99.9997 99.9545}

test prediction_error-5.15 {a line of one space between the rows fails} -body {
    refused [predicted row_space_line tt tt row_space_line] {line 5: a row needs 4 fields separated by tabs, not " "}
} -result refused

test prediction_error-5.16 {two rows for the corner fail} -body {
    refused [predicted row_twice tt tt row_twice] {line 5: a second row for corner tt}
} -result refused

test prediction_error-5.17 {a file with a column line and no rows fails} -body {
    refused [predicted no_rows tt tt no_rows] {has no row for corner tt}
} -result refused

test prediction_error-5.18 {a corner without a row fails} -body {
    refused [predicted no_row tt sf_cold] {has no row for corner sf_cold}
} -result refused

# Tcl reads the files with its automatic line ends, so a file written with
# carriage returns reads as the same file.
test prediction_error-5.19 {a prediction file with carriage returns at the line ends is read as one without} -body {
    set path [file join $duiren::work prediction_error crlf.tsv]
    duiren::spit $path [string map [list \n \r\n] [duiren::slurp $prediction]]
    errors [post crlf tt tt --prediction $path]
} -result {6.3156 15.2318}

test prediction_error-5.20 {an empty prediction file fails} -body {
    set path [file join $duiren::work prediction_error empty.tsv]
    duiren::spit $path ""
    refused [post empty_prediction tt tt --prediction $path] {has no column line of corner, frequency_hz, l_uh, q separated by tabs}
} -result refused

# Refuse missing inputs

test prediction_error-6.1 {a run folder without run.log fails} -body {
    refused [predicted no_log "" tt] {no run log at .*no_log/run.log}
} -result refused

test prediction_error-6.2 {a missing prediction file fails} -body {
    refused [predicted no_prediction tt tt no_such_prediction] {no prediction file at .*no_such_prediction.tsv}
} -result refused

test prediction_error-6.3 {an unset SIGNOFF_CORNER fails} -body {
    refused [predicted no_corner tt -] {SIGNOFF_CORNER is not set}
} -result refused

test prediction_error-6.4 {an empty SIGNOFF_CORNER fails} -body {
    refused [predicted empty_corner tt ""] {SIGNOFF_CORNER is not set}
} -result refused

test prediction_error-6.5 {an unset SIGNOFF_DIR fails} -body {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set ::env(SIGNOFF_CORNER) tt
    set result [duiren::tcl $script --prediction $prediction]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    refused $result {SIGNOFF_DIR is not set}
} -result refused

test prediction_error-6.6 {--prediction without a path fails} -body {
    refused [post no_path tt tt --prediction] {--prediction needs a path}
} -result refused

test prediction_error-6.7 {an unknown argument fails} -body {
    refused [post unknown tt tt --corner tt] {unknown argument "--corner"}
} -result refused

# Read the prediction file of make size

# Give the tt log at another frequency, under build/tests
# The result is the path without .txt, as post takes it.
proc log_at {name frequency} {
    set text [duiren::slurp [file join $::cases tt.txt]]
    set path [file join $duiren::work prediction_error logs $name]
    duiren::spit $path.txt [string map [list "frequency_hz = 1.000000e+06" "frequency_hz = $frequency"] $text]
    return $path
}

# The test reads each row of the built file itself and works the errors
# against the simulated L = 320 uH and Q = 2.2 of the log:
#   l_error_pct = 100 * |L_row/320 - 1|, q_error_pct = 100 * |Q_row/2.2 - 1|
# Both are printed to 4 decimals, so they must agree within 0.00006. The log
# gives the frequency of the built file's tt row, so that the run is not
# refused for a frequency that the committed target may change.
test prediction_error-7.1 {without --prediction the sized design's file is read, and gives the worked errors at every corner of sign-off} -constraints sized -body {
    set rows {}
    set header 0
    foreach line [split [duiren::slurp $built_prediction] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {!$header} {
            set header [expr {$line eq "corner\tfrequency_hz\tl_uh\tq"}]
            continue
        }
        lassign [split $line \t] corner frequency l q
        dict set rows $corner [list $frequency $l $q]
    }
    set result {}
    if {!$header} {
        lappend result "no column line in $built_prediction"
    }
    set log [log_at built [lindex [dict get $rows tt] 0]]
    foreach corner {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot} {
        if {![dict exists $rows $corner]} {
            lappend result "$corner: no row"
            continue
        }
        lassign [dict get $rows $corner] frequency l q
        set want [list [expr {100.0 * abs($l / 320.0 - 1.0)}] [expr {100.0 * abs($q / 2.2 - 1.0)}]]
        set errors [errors [post built_$corner $log $corner]]
        if {[llength $errors] != 2} {
            lappend result "$corner: $errors"
            continue
        }
        foreach name {l_error_pct q_error_pct} got $errors expected $want {
            if {![string is double -strict $got] || abs($got - $expected) > 0.00006} {
                lappend result "$corner: $name = $got, worked $expected"
            }
        }
    }
    set result
} -result {}

# Hold the bench's frequency to the prediction's

# freq_2mhz.txt simulates L = 320 uH and Q = 2.2 at 2 MHz, as tt.txt does at
# 1 MHz, and prediction_2mhz.tsv is the case prediction file at 2 MHz, so the
# errors are those of prediction_error-1.1.
test prediction_error-8.1 {a bench and a prediction both at 2 MHz give the errors worked by hand} -body {
    set result [predicted both_2mhz freq_2mhz tt prediction_2mhz]
    list [errors $result] [regexp {tt: L at 2000000 Hz predicted 299.79 uH} [lindex $result 2]]
} -result {{6.3156 15.2318} 1}

test prediction_error-8.2 {a bench at 2 MHz against a prediction at 1 MHz fails} -body {
    refused [predicted bench_2mhz freq_2mhz tt] {tt: the bench measured at 2000000 Hz and .*prediction.tsv predicts at 1000000 Hz, which differ by more than 1e-06 of it; no figure is printed}
} -result refused

test prediction_error-8.3 {a bench at 1 MHz against a prediction at 2 MHz fails} -body {
    refused [predicted prediction_2mhz tt tt prediction_2mhz] {tt: the bench measured at 1000000 Hz and .*prediction_2mhz.tsv predicts at 2000000 Hz}
} -result refused

test prediction_error-8.4 {a bench frequency 1.1e-6 above the prediction's fails} -body {
    refused [predicted past_above freq_past_above tt] {the bench measured at 1000001.1 Hz and .* predicts at 1000000 Hz}
} -result refused

test prediction_error-8.5 {a bench frequency 1.1e-6 below the prediction's fails} -body {
    refused [predicted past_below freq_past_below tt] {the bench measured at 999998.9 Hz and .* predicts at 1000000 Hz}
} -result refused

# Within the tolerance the errors are still those of the prediction and the
# simulated L and Q, which do not change.
test prediction_error-8.6 {bench frequencies 0.9e-6 above and below the prediction's are taken} -body {
    list [errors [predicted inside_above freq_inside_above tt]] [errors [predicted inside_below freq_inside_below tt]]
} -result {{6.3156 15.2318} {6.3156 15.2318}}

test prediction_error-8.7 {a log without the bench frequency fails} -body {
    refused [predicted missing_frequency missing_frequency tt] {has no line "frequency_hz = number"}
} -result refused

test prediction_error-8.8 {a garbled bench frequency fails} -body {
    refused [predicted garbled_frequency garbled_frequency tt] {line 16: figure frequency_hz is "1.000000e\+O6", not a number}
} -result refused

test prediction_error-8.9 {a bench frequency of zero fails} -body {
    refused [predicted zero_frequency zero_frequency tt] {gives frequency_hz as 0.0, but a simulated value must be above zero}
} -result refused

test prediction_error-8.10 {a garbled frequency in the prediction row fails} -body {
    refused [predicted row_garbled_frequency tt tt row_garbled_frequency] {line 4: frequency_hz of tt is "1OOOOOO", not a number above zero}
} -result refused

test prediction_error-8.11 {a prediction frequency of zero fails} -body {
    refused [predicted row_zero_frequency tt tt row_zero_frequency] {line 4: frequency_hz of tt is "0", not a number above zero}
} -result refused

test prediction_error-8.12 {the frequency names that only begin or end like frequency_hz are not taken for it} -body {
    lassign [predicted longer_frequency longer_name tt] code stdout stderr
    list [errors [list $code $stdout $stderr]] [regexp {L at 1000000 Hz} $stderr]
} -result {{6.3156 15.2318} 1}

cleanupTests
