# Monte Carlo report tests

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Name the script and the cases
set script xschem/tb/mc_report.tcl
set cases [file join $duiren::cases mc_report]

# Write the run folders of signoff sim from a case table
# Each row of the table is one sample of both benches. A change is
# {log BENCH SAMPLE CASE} to take a run log from a case file, {nolog BENCH
# SAMPLE} or {nofolder BENCH SAMPLE} to leave one out, or {renumber BENCH
# SAMPLE NEW} to give a sample another number.
proc runs {folder table values changes} {
    set lines [lrange [split [string trim [duiren::slurp [file join $::cases $table.tsv]]] \n] 1 end]
    foreach line $lines {
        lassign [split $line \t] sample f0 gain l q frequency
        duiren::spit [file join $folder spec bandpass_ac tt_sample_$sample run.log] \
            "Circuit: bandpass_ac\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nf0_mhz = $f0\ngain_db = $gain\nq = 4.2e-01\nbw_mhz = 1.1e+01\n"
        duiren::spit [file join $folder spec inductor_ac tt_sample_$sample run.log] \
            "Circuit: inductor_ac\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nz_re = 8.7e+02\nl_uh = $l\nq = $q\nfrequency_hz = $frequency\n"
    }
    file mkdir [file join $folder spec bandpass_ac tt] [file join $folder spec inductor_ac tt]
    file copy [file join $::cases $values.csv] [file join $folder spec values.csv]
    foreach change $changes {
        lassign $change action bench sample extra
        set sample_folder [file join $folder spec $bench tt_sample_$sample]
        switch -- $action {
            log {file copy -force [file join $::cases $extra.txt] [file join $sample_folder run.log]}
            nolog {file delete [file join $sample_folder run.log]}
            nofolder {file delete -force $sample_folder}
            renumber {file rename $sample_folder [file join $folder spec $bench tt_sample_$extra]}
        }
    }
}

# Write a report from a case
# The result is {code stdout stderr report}, with the report's text or "".
proc report {name table {run run} {values known_values} {changes {}} {output output}} {
    set folder [duiren::fresh mc_report/$name]
    runs [file join $folder runs] $table $values $changes
    set report [file join $folder monte_carlo.md]
    set result [duiren::tcl $::script --run [file join $::cases $run.txt] \
        --output [file join $::cases $output.txt] --runs [file join $folder runs] \
        --report $report --histogram [file join $folder monte_carlo_f0.svg]]
    lappend result [expr {[file exists $report] ? [duiren::slurp $report] : ""}]
    return $result
}

# Give the statistics row of one figure
proc statistics_row {result name} {
    lassign $result code stdout stderr text
    if {$code != 0} {
        return "code $code, stderr {$stderr}"
    }
    foreach line [split $text \n] {
        if {[regexp "^\\| \[^|\]*\\($name\[,)\]" $line]} {
            return [lrange [split [string map {" | " |} [string trim $line " |"]] |] 1 end]
        }
    }
    return "no row of $name"
}

# Give the worst-sample rows of one figure
proc worst_rows {result name} {
    lassign $result code stdout stderr text
    set rows {}
    foreach line [split $text \n] {
        if {[regexp "^\\| $name \\| (\\d+) \\| (\[^|\]*) \\| (\[^|\]*) \\|$" $line -> sample value distance]} {
            lappend rows [list $sample $value $distance]
        }
    }
    return $rows
}

# Give the bin counts of the histogram
proc bin_counts {name} {
    set text [duiren::slurp [file join $duiren::work mc_report $name monte_carlo_f0.svg]]
    set counts {}
    foreach {match count} [regexp -all -inline {<title>[^<]*: (\d+)</title>} $text] {
        lappend counts $count
    }
    return $counts
}

# Check a refusal
# A refused input must give exit 1, the message on stderr and no report.
proc refused {result pattern} {
    lassign $result code stdout stderr text
    if {$code != 1 || $text ne "" || ![regexp -- $pattern $stderr]} {
        return "code $code, stderr {$stderr}, report [string length $text] characters"
    }
    return refused
}

# Compute the statistics of a known set

# The four samples of tests/cases/mc_report/known.tsv, by hand:
#   f0 4.8, 5.0, 5.2, 5.0 MHz: mean 5.0, squares 0.04 + 0 + 0.04 + 0 = 0.08,
#   sigma sqrt(0.08/3) = 0.16330, sigma/mean 3.266 % (over N it would be
#   sqrt(0.08/4) = 0.14142 and 2.828 %)
#   gain -12, -13, -11, -12 dB: mean -12, sigma sqrt(2/3) = 0.8165, 6.804 %
#   L 300, 306, 294, 300 uH: mean 300, sigma sqrt(72/3) = 4.899, 1.633 %
#   Q 2.0, 2.2, 2.1, 2.1: mean 2.1, sigma sqrt(0.02/3) = 0.08165, 3.888 %
test mc_report-1.1 {f0 of the known set gives the mean, sigma and sigma/mean by hand} -body {
    statistics_row [report known known] f0_mhz
} -result {5 0.1633 {3.266 %} {4.8 (1)} {5.2 (3)}}

test mc_report-1.2 {the peak gain of the known set gives its figures by hand, over the size of a negative mean} -body {
    statistics_row [report known known] gain_db
} -result {-12 0.8165 {6.804 %} {-13 (2)} {-11 (3)}}

test mc_report-1.3 {L of the known set gives its figures by hand} -body {
    statistics_row [report known known] l_uh
} -result {300 4.899 {1.633 %} {294 (3)} {306 (2)}}

test mc_report-1.4 {Q of the known set gives its figures by hand} -body {
    statistics_row [report known known] q
} -result {2.1 0.08165 {3.888 %} {2 (1)} {2.2 (2)}}

test mc_report-1.5 {the worst samples of f0 lie 1.22 sigma either side of the mean} -body {
    # (4.8 - 5.0) / 0.16330 = -1.2247
    worst_rows [report known known] f0_mhz
} -result {{1 {4.8 MHz} {-1.22 sigma}} {3 {5.2 MHz} {+1.22 sigma}}}

test mc_report-1.6 {the report names its run} -body {
    lassign [report known known] code stdout stderr text
    list $code [regexp {\| Command \| `signoff sim signoff/duiren.toml bandpass_ac inductor_ac --corner tt --samples 4 --seed 0 -j 3 --out build/mc` \|} $text] \
        [regexp {\| Commit \| 1234abc \|} $text] [regexp {\| Seed \| 0 } $text] \
        [regexp {\| Started \| 2026-12-25 10:00 UTC \|} $text] [regexp {\| Time taken \| 1.5 min \|} $text] \
        [regexp {\| Exit status of signoff sim \| 0 \|} $text]
} -result {0 1 1 1 1 1 1}

test mc_report-1.7 {the report quotes the rows of signoff sim and compares the stretch row} -body {
    lassign [report known known] code stdout stderr text
    list $code [regexp -line {^    row centre_frequency_sigma, stretch, missed: 0.03265986} $text] \
        [regexp {These samples give 0.0327 here and 0.0327 in signoff.s own figure of the row} $text]
} -result {0 1 1}

test mc_report-1.8 {the script reports its progress} -body {
    lassign [report known known] code stdout stderr text
    list $code [regexp -line {^mc_report: read 4 samples of bandpass_ac$} $stdout] \
        [regexp -line {^mc_report: read 4 samples of inductor_ac$} $stdout] \
        [regexp -line {^mc_report: wrote .*monte_carlo.md$} $stdout]
} -result {0 1 1 1}

# Pick the worst samples in both orders

test mc_report-2.1 {the least and greatest samples are found with the low value first} -body {
    set result [report order_up order_up run_two values_two {} output_two]
    list [lrange [statistics_row $result f0_mhz] 3 4] [lrange [statistics_row $result gain_db] 3 4] \
        [lrange [statistics_row $result l_uh] 3 4] [lrange [statistics_row $result q] 3 4]
} -result {{{4.8 (1)} {5.2 (2)}} {{-13 (1)} {-11 (2)}} {{294 (1)} {306 (2)}} {{2 (1)} {2.2 (2)}}}

test mc_report-2.2 {the least and greatest samples are found with the high value first} -body {
    set result [report order_down order_down run_two values_two {} output_two]
    list [lrange [statistics_row $result f0_mhz] 3 4] [lrange [statistics_row $result gain_db] 3 4] \
        [lrange [statistics_row $result l_uh] 3 4] [lrange [statistics_row $result q] 3 4]
} -result {{{4.8 (2)} {5.2 (1)}} {{-13 (2)} {-11 (1)}} {{294 (2)} {306 (1)}} {{2 (2)} {2.2 (1)}}}

test mc_report-2.3 {the worst rows follow the samples in both orders} -body {
    list [worst_rows [report order_up order_up run_two values_two {} output_two] f0_mhz] \
        [worst_rows [report order_down order_down run_two values_two {} output_two] f0_mhz]
} -result {{{1 {4.8 MHz} {-0.71 sigma}} {2 {5.2 MHz} {+0.71 sigma}}} {{2 {4.8 MHz} {-0.71 sigma}} {1 {5.2 MHz} {+0.71 sigma}}}}

# Count the histogram

# tests/cases/mc_report/spread.tsv spans 1.0 to 2.0 MHz in 20 bins of
# 0.05 MHz: 1.0 in bin 0, 1.12 and 1.13 in bin 2, 1.52 in bin 10 and 2.0,
# the greatest, in bin 19.
test mc_report-3.1 {the histogram counts each f0 in its bin and the greatest in the last} -body {
    lassign [report spread spread run_five values_five {} output_five] code
    list $code [bin_counts spread]
} -result {0 {1 0 2 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 1}}

test mc_report-3.2 {the histogram is an SVG that names its generator} -body {
    report spread spread run_five values_five {} output_five
    set text [duiren::slurp [file join $duiren::work mc_report spread monte_carlo_f0.svg]]
    list [regexp {^<\?xml[^>]*>\n<!-- Generated by xschem/tb/mc_report.tcl} $text] [regexp {</svg>\n$} $text]
} -result {1 1}

# Refuse a missing or garbled input

foreach {name table run values changes output pattern} {
    empty          known run known_values {{nofolder bandpass_ac 1} {nofolder bandpass_ac 2} {nofolder bandpass_ac 3} {nofolder bandpass_ac 4}} output
        {bench bandpass_ac has 0 sample folders .*, not the run's 4}
    missing_sample known run known_values {{nofolder inductor_ac 3}} output
        {bench inductor_ac has 3 sample folders .*, not the run's 4}
    missing_log    known run known_values {{nolog bandpass_ac 2}} output
        {no run log at .*tt_sample_2/run.log}
    renumbered     known run known_values {{renumber inductor_ac 4 5}} output
        {the samples of bandpass_ac and inductor_ac are numbered differently}
    garbled_value  known run known_values {{log bandpass_ac 2 log_garbled_value}} output
        {line 3: figure f0_mhz is "5.0e\+", not a number}
    nan            known run known_values {{log bandpass_ac 2 log_nan}} output
        {line 3: figure f0_mhz is "nan", not a number}
    no_f0          known run known_values {{log bandpass_ac 2 log_no_f0}} output
        {has no line "f0_mhz = number"}
    f0_twice       known run known_values {{log bandpass_ac 2 log_f0_twice}} output
        {prints f0_mhz 2 times, not once}
    no_equals      known run known_values {{log bandpass_ac 2 log_no_equals}} output
        {line 3: cannot read figure f0_mhz in "f0_mhz 5.0e\+00"}
    equal_f0       equal_f0 run known_values {} output
        {all 4 samples gave f0_mhz = 5.0, so mismatch did not act}
    frequency      frequency_2mhz run known_values {} output
        {inductor_ac sample 3 measured at 2e\+06 Hz and sample 1 at 1e\+06 Hz}
    one_sample     known run_one known_values {} output
        {a sigma needs 2 samples or more, not 1}
    run_no_seed    known run_no_seed known_values {} output
        {has no line "seed = ..."}
    run_garbled    known run_garbled known_values {} output
        {line 5: unparsed line "seed: 0"}
    run_status     known run_status_word known_values {} output
        {status is "zero", not a whole number}
    no_summary     known run known_values {} output_no_summary
        {has no summary of the samples of inductor_ac}
    summary_sigma  known run known_values {} output_sigma
        {the sigma of l_uh is 4.89898 here and "9.8" in the summary of signoff sim}
    summary_least  known run known_values {} output_least
        {the least of f0_mhz is 4.8 here and "4.9" in the summary of signoff sim}
    no_rows        known run known_values {} output_no_rows
        {holds no line of a row}
    no_output      known run known_values {} output_empty
        {holds no line of a row}
    over_n         known run values_over_n {} output
        {sigma/mean of f0_mhz is 0.0326599 here and 0.0282843 in signoff's row centre_frequency_sigma}
    no_row         known run values_no_row {} output
        {gives row centre_frequency_sigma 0 times, not once}
    garbled_row    known run values_garbled {} output
        {unparsed line of row centre_frequency_sigma}
} {
    test mc_report-4.$name "a missing or garbled input fails with no report: $name" -body {
        refused [report $name $table $run $values $changes $output] $pattern
    } -result refused
}

test mc_report-4.no_runs {a run folder that does not exist fails with no report} -body {
    set folder [duiren::fresh mc_report/no_runs]
    set result [duiren::tcl $script --run [file join $cases run.txt] --output [file join $cases output.txt] \
        --runs [file join $folder absent] --report [file join $folder monte_carlo.md] --histogram [file join $folder monte_carlo_f0.svg]]
    lappend result ""
    refused $result {no run folder of bench bandpass_ac at }
} -result refused

cleanupTests
