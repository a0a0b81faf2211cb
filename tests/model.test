# Lossy-inductor model tests

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $duiren::root xschem tb model_judge.tcl]
source [file join $duiren::root sizing size.tcl]

# Name the scripts and the inputs
set judge_script xschem/tb/model_judge.tcl
set compare_script xschem/tb/model_compare.tcl
set cases [file join $duiren::cases model]
set work [duiren::fresh model]
set osdi [file join $duiren::root build models lossy_inductor.osdi]
set built_parameters [file join $duiren::root build sizing lossy_inductor.tsv]
set built_prediction [file join $duiren::root build sizing prediction.tsv]
testConstraint compiled [file exists $osdi]
testConstraint sized [expr {[file exists $built_parameters] && [file exists $built_prediction]}]
if {![file exists $osdi]} {
    puts "model.test: no $osdi: run make models first"
}
if {![file exists $built_parameters]} {
    puts "model.test: no $built_parameters: run make size first"
}

# Start the run of size.tcl on the inductor target
# An inductor alone has no filter, so its parameters carry no RF, CF or
# load. The run takes a few seconds and goes beside the other tests.
set inductor_out [file join $work inductor_only]
set inductor_run [duiren::start $duiren::root $duiren::tclsh sizing/size.tcl \
    [file join $duiren::cases sizing inductor_only.tcl] [file join $duiren::cases char] $inductor_out]
puts "model.test: size.tcl started on inductor_only.tcl"

# Load the model into ngspice as signoff does
# signoff names a folder in SPICE_USERINIT_DIR whose .spiceinit loads the
# compiled models of its [spice] osdi list.
set spice_folder [file join $work spice]
duiren::spit [file join $spice_folder .spiceinit] \
    "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nosdi '$osdi'\n"

# Write the run logs of signoff sim from a case table
# Each row of the table is one corner. A change is {set CORNER FIGURE
# VALUE} to print another value, {drop CORNER FIGURE} to leave a figure
# out, {twice CORNER FIGURE} to print it twice, or {log BENCH CORNER CASE}
# to take a whole log from a case file.
proc runs {name table changes} {
    set folder [duiren::fresh model/judge/$name]
    set lines [lmap line [split [string trim [duiren::slurp [file join $::cases $table.tsv]]] \n] {
        if {[string index $line 0] eq "#"} continue
        set line
    }]
    set columns [split [lindex $lines 0] \t]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach name $columns value [split $line \t] {
            dict set row $name $value
        }
        dict set rows [dict get $row corner] $row
    }
    set repeated {}
    foreach change $changes {
        lassign $change action corner figure value
        switch -- $action {
            set {dict set rows $corner $figure $value}
            drop {dict unset rows $corner $figure}
            twice {lappend repeated $corner $figure}
        }
    }
    dict for {bench names} $duiren::model_judge::benches {
        dict for {corner row} $rows {
            set text "model_compare: $corner: ngspice -b $bench.spice\n"
            foreach name $names {
                if {[dict exists $row $name]} {
                    append text "$name = [dict get $row $name]\n"
                    if {[dict exists $repeated $corner] && [dict get $repeated $corner] eq $name} {
                        append text "$name = [dict get $row $name]\n"
                    }
                }
            }
            duiren::spit [file join $folder $bench $corner command.log] $text
        }
    }
    foreach change $changes {
        lassign $change action bench corner case
        if {$action eq "log"} {
            file copy -force [file join $::cases $case.txt] [file join $folder $bench $corner command.log]
        }
    }
    return $folder
}

# Run the judge on the command line
# The result is {code stdout stderr}.
proc judged {name changes {corners tt,ss_hot,ff_cold}} {
    return [duiren::tcl $::judge_script --runs [runs $name judge $changes] --corners $corners]
}

# Give the verdict line and the misses of a run of the judge
proc verdict {result} {
    lassign $result code stdout stderr
    set misses [lmap line [split $stdout \n] {
        if {![regexp {^model_judge: (\S+ error .* past the tolerance of .*)$} $line -> miss]} continue
        set miss
    }]
    return [list $code [lindex [split [string trim $stdout] \n] end] $misses]
}

# Check a refusal of the judge
# A refused input must give exit 1, FAIL and the message on stderr.
proc refused {result pattern} {
    lassign $result code stdout stderr
    if {$code != 1 || [string trim $stdout] ne "model_judge: FAIL" || ![regexp -- $pattern $stderr]} {
        return "code $code, stdout {$stdout}, stderr {$stderr}"
    }
    return refused
}

# Give the worst error of each figure from the judge's procedures
proc worst {name changes} {
    set found [duiren::model_judge::collect [runs $name judge $changes] {tt ss_hot ff_cold}]
    return [dict get [duiren::model_judge::judge $found] worst]
}

# Run model_compare as signoff runs it
# The cell netlist is a case, so the reader and the decks run without the
# kit. The result is {code stdout stderr}.
proc compared {name kind parameters cell args} {
    set folder [duiren::fresh model/compare/$name]
    set saved [array get ::env SIGNOFF_*]
    lappend saved {*}[array get ::env SPICE_USERINIT_DIR]
    array unset ::env SIGNOFF_*
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $::cases header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $::cases $cell.spice]
    set ::env(SPICE_USERINIT_DIR) $::spice_folder
    set result [duiren::tcl $::compare_script $kind --parameters $parameters {*}$args]
    array unset ::env SIGNOFF_*
    unset ::env(SPICE_USERINIT_DIR)
    array set ::env $saved
    return $result
}

# Check a refusal of model_compare's reader
# A refused file must give exit 1, no figure and the message on stderr.
proc unread {name pattern} {
    lassign [compared reader_$name inductor [file join $::cases $name.tsv] fake_inductor] code stdout stderr
    if {$code != 1 || $stdout ne "" || ![regexp -- $pattern $stderr]} {
        return "code $code, stdout {$stdout}, stderr {$stderr}"
    }
    return refused
}

# Give the figures of a run of model_compare that passed
proc compare_figures {result} {
    lassign $result code stdout stderr
    if {$code != 0} {
        return "code $code, stdout {$stdout}, stderr {$stderr}"
    }
    return [duiren::figures $stdout]
}

# Read a tab-separated table into a list of row dicts
proc table_rows {path} {
    set rows {}
    set columns {}
    foreach line [split [string trim [duiren::slurp $path]] \n] {
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {$columns eq ""} {
            set columns [split $line \t]
            continue
        }
        set row {}
        foreach name $columns value [split $line \t] {
            dict set row $name $value
        }
        lappend rows $row
    }
    return [list $columns $rows]
}

# Give L in uH and Q of a parameter row at its frequency
# This is the model's own admittance, written out apart from the engine:
#   Y = gm2 + g_ind + s*(c_ind + c_xi)
#       + (gm2 + s*c_xi)*(gm1/(1 + s*tau_gm1) - s*c_xi)/(g_x + s*(c1 + c_xi))
proc row_figures {row} {
    dict with row {}
    set w [expr {2 * acos(-1) * $frequency_hz}]
    set c [list 0.0 0.0]
    set mul {{a b} {list [expr {[lindex $a 0] * [lindex $b 0] - [lindex $a 1] * [lindex $b 1]}] \
        [expr {[lindex $a 0] * [lindex $b 1] + [lindex $a 1] * [lindex $b 0]}]}}
    set div {{a b} {
        set d [expr {[lindex $b 0] ** 2 + [lindex $b 1] ** 2}]
        list [expr {([lindex $a 0] * [lindex $b 0] + [lindex $a 1] * [lindex $b 1]) / $d}] \
            [expr {([lindex $a 1] * [lindex $b 0] - [lindex $a 0] * [lindex $b 1]) / $d}]
    }}
    set lagged [apply $div [list $gm1 0.0] [list 1.0 [expr {$w * $tau_gm1}]]]
    set forward [list [lindex $lagged 0] [expr {[lindex $lagged 1] - $w * $c_xi}]]
    set back [list $gm2 [expr {$w * $c_xi}]]
    set node [list $g_x [expr {$w * ($c1 + $c_xi)}]]
    set through [apply $div [apply $mul $back $forward] $node]
    set y [list [expr {$gm2 + $g_ind + [lindex $through 0]}] [expr {$w * ($c_ind + $c_xi) + [lindex $through 1]}]]
    set z [apply $div [list 1.0 0.0] $y]
    return [list [expr {[lindex $z 1] / $w * 1e6}] [expr {[lindex $z 1] / [lindex $z 0]}]]
}

# Judge the errors of three corners

test model-1.1 {errors inside every tolerance pass, with the worst of each figure and its corner} -body {
    lassign [judged inside {}] code stdout stderr
    list $code [regexp {worst L error -9.00 % at ff_cold, tolerance 15 %} $stdout] \
        [regexp {worst Q error 5.00 % at (tt|ff_cold), tolerance 10 %} $stdout] \
        [regexp {worst f0 error 5.00 % at ff_cold, tolerance 10 %} $stdout] \
        [lindex [split [string trim $stdout] \n] end]
} -result {0 1 1 1 {model_judge: PASS}}

test model-1.2 {the judge prints the errors of every corner in a table} -body {
    lassign [judged table {}] code stdout stderr
    list [regexp {\| tt \| -6.25 \| 5.00 \| 4.17 \|} $stdout] [regexp {\| ss_hot \| -6.00 \| -5.00 \| 3.33 \|} $stdout] \
        [regexp {\| ff_cold \| -9.00 \| 5.00 \| 5.00 \|} $stdout]
} -result {1 1 1}

# Hold each error just inside and just past its tolerance
# The cell values at ff_cold are L 200 uH, Q 2.0 and f0 6.0 MHz, so that
#   L  229.98 and 230.02 uH give +14.99 and +15.01 %, 170.02 and 169.98 uH -14.99 and -15.01 %
#   Q  2.1998 and 2.2002 give +9.99 and +10.01 %, 1.8002 and 1.7998 -9.99 and -10.01 %
#   f0 6.5994 and 6.6006 MHz give +9.99 and +10.01 %, 5.4006 and 5.3994 MHz -9.99 and -10.01 %

foreach {number label figure model cell error result} {
    3.1 {L 14.99 % above} l 229.98 200 14.99 pass
    3.2 {L 15.01 % above} l 230.02 200 15.01 fail
    3.3 {L 14.99 % below} l 170.02 200 -14.99 pass
    3.4 {L 15.01 % below} l 169.98 200 -15.01 fail
    3.5 {Q 9.99 % above} q 2.1998 2 9.99 pass
    3.6 {Q 10.01 % above} q 2.2002 2 10.01 fail
    3.7 {Q 9.99 % below} q 1.8002 2 -9.99 pass
    3.8 {Q 10.01 % below} q 1.7998 2 -10.01 fail
    3.9 {f0 9.99 % above} f0 6.5994 6 9.99 pass
    3.10 {f0 10.01 % above} f0 6.6006 6 10.01 fail
    3.11 {f0 9.99 % below} f0 5.4006 6 -9.99 pass
    3.12 {f0 10.01 % below} f0 5.3994 6 -10.01 fail
} {
    set names [dict get {l {l_model_uh l_cell_uh l_error_pct} q {q_model q_cell q_error_pct} f0 {f0_model_mhz f0_cell_mhz f0_error_pct}} $figure]
    set changes [lmap name $names value [list $model $cell $error] {list set ff_cold $name $value}]
    set label_name [dict get {l L q Q f0 f0} $figure]
    if {$result eq "pass"} {
        set want [list 0 {model_judge: PASS} {}]
    } else {
        set limit [dict get $duiren::model_judge::tolerance [lindex $names 2]]
        set want [list 1 {model_judge: FAIL} [list "$label_name error $error % at ff_cold is past the tolerance of $limit %"]]
    }
    test model-$number "$label the cell at ff_cold makes the judge $result" -body {
        verdict [judged limit_$number $changes]
    } -result $want
}

test model-3.13 {two errors past their tolerances give a line each} -body {
    lindex [verdict [judged two_misses {{set tt l_model_uh 400} {set tt l_error_pct 25.00}
        {set ss_hot f0_model_mhz 4.0} {set ss_hot f0_error_pct 11.1111}}]] 2
} -result {{L error 25 % at tt is past the tolerance of 15 %} {f0 error 11.11 % at ss_hot is past the tolerance of 10 %}}

# Pick the worst of unequal errors in both orders
# A larger error below the cell must win over a smaller one above it.

test model-4.1 {L -13 % at tt and +12 % at ff_cold give -13 % at tt as the worst} -body {
    dict get [worst l_tt {{set tt l_model_uh 278.4} {set tt l_error_pct -13.0000}
        {set ff_cold l_model_uh 224} {set ff_cold l_error_pct 12.0000}}] l_error_pct
} -result {-13.0 tt}

test model-4.2 {L +12 % at tt and -13 % at ff_cold give -13 % at ff_cold as the worst} -body {
    dict get [worst l_ff_cold {{set tt l_model_uh 358.4} {set tt l_error_pct 12.0000}
        {set ff_cold l_model_uh 174} {set ff_cold l_error_pct -13.0000}}] l_error_pct
} -result {-13.0 ff_cold}

test model-4.3 {Q -8 % at ss_hot and +7 % at ff_cold give -8 % at ss_hot as the worst} -body {
    dict get [worst q_ss_hot {{set ss_hot q_model 1.84} {set ss_hot q_error_pct -8.0000}
        {set ff_cold q_model 2.889} {set ff_cold q_error_pct 7.0000}}] q_error_pct
} -result {-8.0 ss_hot}

test model-4.4 {Q +7 % at ss_hot and -8 % at ff_cold give -8 % at ff_cold as the worst} -body {
    dict get [worst q_ff_cold {{set ss_hot q_model 2.14} {set ss_hot q_error_pct 7.0000}
        {set ff_cold q_model 2.484} {set ff_cold q_error_pct -8.0000}}] q_error_pct
} -result {-8.0 ff_cold}

test model-4.5 {f0 +7 % at tt and +6 % at ss_hot give +7 % at tt as the worst} -body {
    dict get [worst f0_tt {{set tt f0_model_mhz 5.136} {set tt f0_error_pct 7.0000}
        {set ss_hot f0_model_mhz 3.816} {set ss_hot f0_error_pct 6.0000}}] f0_error_pct
} -result {7.0 tt}

test model-4.6 {f0 +6 % at tt and +7 % at ss_hot give +7 % at ss_hot as the worst} -body {
    dict get [worst f0_ss_hot {{set tt f0_model_mhz 5.088} {set tt f0_error_pct 6.0000}
        {set ss_hot f0_model_mhz 3.852} {set ss_hot f0_error_pct 7.0000}}] f0_error_pct
} -result {7.0 ss_hot}

# Fail on missing and garbled runs

test model-5.1 {a corner without runs fails} -body {
    refused [judged no_corner {} tt,ss_cold,ff_cold] {no run log .*/model_inductor/ss_cold/command.log}
} -result refused

test model-5.2 {a missing error figure fails} -body {
    refused [judged no_error {{drop ff_cold q_error_pct}}] {model_inductor/ff_cold/command.log has no line "q_error_pct = number"}
} -result refused

test model-5.3 {a missing value of the cell fails} -body {
    refused [judged no_cell {{drop tt f0_cell_mhz}}] {model_bandpass/tt/command.log has no line "f0_cell_mhz = number"}
} -result refused

test model-5.4 {a log where model_compare failed fails with its message} -body {
    refused [judged compare_failed {{log model_inductor ff_cold compare_failed}}] {line 2: model_compare failed: ngspice failed on}
} -result refused

test model-5.5 {an error of nan fails} -body {
    refused [judged nan {{set ss_hot l_error_pct nan}}] {line 4: figure l_error_pct is "nan", not a number}
} -result refused

test model-5.6 {an error with a letter O for a zero fails} -body {
    refused [judged letter_o {{set tt f0_error_pct 4.1667O}}] {figure f0_error_pct is "4.1667O", not a number}
} -result refused

test model-5.7 {an error with its unit after it fails} -body {
    refused [judged unit_after {{set tt q_error_pct {5.0000 %}}}] {figure q_error_pct is "5.0000 %", not a number}
} -result refused

test model-5.8 {an error past the range of a double fails} -body {
    refused [judged overflow {{set ff_cold l_error_pct 1e999}}] {figure l_error_pct is "1e999", not a number}
} -result refused

test model-5.9 {a figure printed twice fails} -body {
    refused [judged twice {{twice tt q_model}}] {figure q_model is printed a second time}
} -result refused

test model-5.10 {an error that its values do not give fails} -body {
    refused [judged disagree {{set tt l_cell_uh 310}}] {tt: l_error_pct is -6.25, but l_model_uh 300.0 against l_cell_uh 310.0 gives -3.2258}
} -result refused

test model-5.11 {a cell value of zero fails} -body {
    refused [judged zero_cell {{set ss_hot q_cell 0}}] {ss_hot: q_cell is 0.0, but the cell's value must lie above zero}
} -result refused

test model-5.12 {an empty list of corners fails} -body {
    refused [judged no_corners {} {}] {no corner to judge}
} -result refused

test model-5.13 {the judge without --runs fails with its usage} -body {
    lassign [duiren::tcl $judge_script --corners tt] code stdout stderr
    list $code [regexp {usage: model_judge.tcl --runs FOLDER} $stderr]
} -result {1 1}

# Write the parameters of every corner and code

test model-6.1 {the parameter file holds a row for each corner and code, once, with the band-pass columns} -constraints sized -body {
    lassign [table_rows $built_parameters] columns rows
    set keys [lsort [lmap row $rows {list [dict get $row corner] [dict get $row code]}]]
    set want {}
    foreach corner $duiren::sizing::corner_order {
        foreach code {0 1 2 3 4 5 6 7} {
            lappend want [list $corner $code]
        }
    }
    list [lindex [split [duiren::slurp $built_parameters] \n] 0] $columns [expr {$keys eq [lsort $want]}] [llength $rows]
} -result {{# generated by sizing/size.tcl from targets/bandpass_5mhz.tcl, do not edit} {corner code frequency_hz gm1 gm2 c1 c_xi c_ind g_x g_ind tau_gm1 rf cf c_load} 1 88}

# The writer folds the gate lines into the nodes, so the model's L and Q
# at code 4 equal those of the prediction at every corner. Without the
# fold, Q lay 4 to 8 % above it.
test model-6.2 {the model's L and Q at code 4 equal the prediction within 0.1 % at every corner} -constraints sized -body {
    lassign [table_rows $built_prediction] - predicted
    set wanted {}
    foreach row $predicted {
        dict set wanted [dict get $row corner] [list [dict get $row l_uh] [dict get $row q]]
    }
    lassign [table_rows $built_parameters] - rows
    set misses {}
    foreach row $rows {
        if {[dict get $row code] != 4} {
            continue
        }
        set corner [dict get $row corner]
        lassign [row_figures $row] l q
        lassign [dict get $wanted $corner] l_want q_want
        if {![duiren::near $l $l_want 1e-3] || ![duiren::near $q $q_want 1e-3]} {
            lappend misses "$corner: L $l against $l_want, Q $q against $q_want"
        }
    }
    list [dict size $wanted] $misses
} -result {11 {}}

test model-6.3 {an inductor target writes a row for each corner and code without RF, CF and the load} -body {
    lassign [duiren::collect $inductor_run] code output
    set path [file join $inductor_out lossy_inductor.tsv]
    if {$code != 0 || ![file exists $path]} {
        return "code $code, output {$output}"
    }
    lassign [table_rows $path] columns rows
    list $columns [llength $rows] [lsort -unique [lmap row $rows {dict get $row tau_gm1}]]
} -result {{corner code frequency_hz gm1 gm2 c1 c_xi c_ind g_x g_ind tau_gm1} 88 0}

# Read the parameter file in model_compare just inside and just past its rules

test model-7.1 {rows before any column line fail} -body {
    unread rows_only {line 3: the column line has no corner}
} -result refused

test model-7.2 {a column line without gm2 fails} -body {
    unread no_gm2 {line 3: the column line has no gm2}
} -result refused

test model-7.3 {a column named twice fails} -body {
    unread column_twice {line 3: the column line names a column twice}
} -result refused

test model-7.4 {a row of 13 fields fails} -body {
    unread short_row {line 4: a row needs 14 fields separated by tabs}
} -result refused

test model-7.5 {a row separated by spaces fails} -body {
    unread row_spaces {line 4: a row needs 14 fields separated by tabs, not "tt 4 1000000}
} -result refused

test model-7.6 {a value with a letter O for a zero fails} -body {
    unread letter_o {line 4: gm1 is "5.7O4771e-5", not a number above zero}
} -result refused

test model-7.7 {a value of nan fails} -body {
    unread nan {line 4: g_x is "nan", not a number of zero or more}
} -result refused

test model-7.8 {a negative conductance fails} -body {
    unread negative {line 4: g_x is "-6.626757e-7", not a number of zero or more}
} -result refused

test model-7.9 {a gm1 of zero fails} -body {
    unread zero_gm1 {line 4: gm1 is "0", not a number above zero}
} -result refused

test model-7.10 {a code of 8 fails} -body {
    unread code_8 {line 4: code is "8", not a code from 0 to 7}
} -result refused

test model-7.11 {a corner name in capitals fails} -body {
    unread bad_corner {line 4: "TT" is not a corner name}
} -result refused

test model-7.12 {a second row of the same corner and code fails} -body {
    unread row_twice {line 5: a second row for corner tt and code 4}
} -result refused

test model-7.13 {a file without the run's corner fails} -body {
    unread other_corner {has no row for corner tt and code 4}
} -result refused

test model-7.14 {a missing file fails} -body {
    unread missing {no parameter file at .*missing.tsv}
} -result refused

# Compare the compiled model with a hand calculation
# The tt row of code 4 in hand.tsv, at 1 MHz (w = 6.283185e6 1/s):
#   a = gm2 + g_ind + j*w*(c_ind + c_xi)       = 1.972955e-4 + j*6.813093e-6 S
#   d = g_x + j*w*(c1 + c_xi)                  = 6.626757e-7 + j*1.939017e-5 S
#   Y = a + (gm2 + j*w*c_xi)*(gm1 - j*w*c_xi)/d = 1.904141e-4 - j*4.498720e-4 S
#   Z = 1/Y                                    = 797.906 + j*1885.131 Ohm
#   L = Im(Z)/w = 300.028 uH and Q = Im(Z)/Re(Z) = 2.36260
# gm1 and gm2 swapped give 324.43 uH and Q 3.2585, twice gm1 166.24 uH and
# Q 4.1280, twice C1 403.66 uH and Q 1.3252. The case cell is 1 kOhm in
# series with 300 uH, so L = 300 uH and Q = w*L/R = 1.884956.
test model-8.1 {the compiled model on the tt row gives the hand-worked L and Q at 1 MHz} -constraints compiled -body {
    set figures [compare_figures [compared hand inductor [file join $cases hand.tsv] fake_inductor]]
    list [duiren::near [dict get $figures l_model_uh] 300.028 1e-4] [duiren::near [dict get $figures q_model] 2.36260 1e-4] \
        [duiren::near [dict get $figures l_cell_uh] 300 1e-4] [duiren::near [dict get $figures q_cell] 1.884956 1e-4] \
        [duiren::near [dict get $figures l_error_pct] [expr {(300.028 - 300) / 300 * 100}] 0.02] \
        [duiren::near [dict get $figures q_error_pct] [expr {(2.36260 - 1.884956) / 1.884956 * 100}] 1e-3]
} -result {1 1 1 1 1 1}

test model-8.2 {the hand calculation of the test agrees with the worked figures} -body {
    lassign [table_rows [file join $cases hand.tsv]] - rows
    lassign [row_figures [lindex $rows 1]] l q
    list [duiren::near $l 300.028 1e-5] [duiren::near $q 2.36260 1e-5]
} -result {1 1}

# With tau_gm1 = 20 ns, gm1 becomes gm1/(1 + j*w*tau_gm1) = gm1/(1 + j*0.12566),
# and the lag of M1's current gives Z = 616.018 + j*2055.793 Ohm:
#   L = 327.190 uH and Q = 3.33723
test model-8.3 {the pole of gm1 gives the hand-worked L and Q at 1 MHz} -constraints compiled -body {
    set figures [compare_figures [compared pole inductor [file join $cases tau.tsv] fake_inductor]]
    list [duiren::near [dict get $figures l_model_uh] 327.190 1e-4] [duiren::near [dict get $figures q_model] 3.33723 1e-4]
} -result {1 1}

# The band-pass of the model behind RF 19996.91 Ohm, CF 1.938042 pF and
# the 100 fF load peaks at 4.994663 MHz, from a golden-section search of
# |H| = |G/(G + j*w*(CF + C_load) + Y)| with Y as above. gm1 and gm2
# swapped move it to 4.976785 MHz. The case cell is 20 kOhm into 100 uH
# beside 10 pF, and with the load C = 10.1 pF, so its peak lies at
# 1/(2*pi*sqrt(L*C)) = 5.007984 MHz.
test model-8.4 {the compiled model in the band-pass peaks at the f0 of a second calculation} -constraints compiled -body {
    set figures [compare_figures [compared bandpass bandpass [file join $cases hand.tsv] fake_bandpass]]
    list [duiren::near [dict get $figures f0_model_mhz] 4.994663 1e-4] [duiren::near [dict get $figures f0_cell_mhz] 5.007984 1e-4]
} -result {1 1}

test model-8.5 {model_compare picks the row of its code} -constraints compiled -body {
    set figures [compare_figures [compared code3 inductor [file join $cases hand.tsv] fake_inductor --code 3]]
    lassign [table_rows [file join $cases hand.tsv]] - rows
    lassign [row_figures [lindex $rows 0]] l q
    list [duiren::near [dict get $figures l_model_uh] $l 1e-4] [duiren::near [dict get $figures q_model] $q 1e-4]
} -result {1 1}

# Compile the model

# Give the PATH without the folders that hold openvaf
proc path_without_openvaf {} {
    set kept {}
    foreach folder [split $::env(PATH) :] {
        if {![file executable [file join $folder openvaf]]} {
            lappend kept $folder
        }
    }
    return [join $kept :]
}

test model-9.1 {make models fails without openvaf on the PATH and writes nothing} -body {
    set out [file join $work osdi_no_tool]
    set saved $env(PATH)
    set env(PATH) [path_without_openvaf]
    set result [duiren::run [auto_execok make] -s -C $duiren::root models MODEL_BUILD=$out]
    set env(PATH) $saved
    lassign $result code stdout stderr
    list [expr {$code != 0}] [regexp {models: openvaf is not on the PATH} $stderr] [file exists [file join $out lossy_inductor.osdi]]
} -result {1 1 0}

test model-9.2 {make models fails on a source that does not compile and leaves no .osdi} -body {
    set out [file join $work osdi_broken]
    lassign [duiren::run make -s -C $duiren::root models MODEL_SOURCES=[file join $cases broken] MODEL_BUILD=$out] code stdout stderr
    list [expr {$code != 0}] [regexp {models: openvaf failed on .*broken/lossy_inductor.va} $stderr] [file exists [file join $out lossy_inductor.osdi]]
} -result {1 1 0}

cleanupTests
