#!/usr/bin/env tclsh
# Monte Carlo report of the band-pass and the inductor

package require csv

# Name the figures
# Each is {bench name unit label}, in the order of the report.
set figures {
    {bandpass_ac f0_mhz MHz {f0 at code 4}}
    {bandpass_ac gain_db dB {Peak gain at code 4}}
    {inductor_ac l_uh uH {L at code 4}}
    {inductor_ac q {} {Q at code 4}}
}
set corner tt
set sigma_row centre_frequency_sigma
set row_tolerance 1e-4
set bins 20
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set run_keys {command commit started samples seed status seconds}

# Report progress
proc say {message} {
    puts "mc_report: $message"
}

# Stop with an error and no report
proc fail {message} {
    puts stderr "mc_report: error: $message; no report is written"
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

# Write a whole file
proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Convert a finite number
# Tcl reads a value past the range of a double as Inf, which is refused.
proc to_number {text} {
    global number_pattern
    if {![regexp $number_pattern $text] || [catch {expr {double($text)}} value]
            || abs($value) > 1.7976931348623157e308} {
        return ""
    }
    return $value
}

# Take one figure from a run log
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
        lappend found $value
    }
    if {[llength $found] == 0} {
        fail "$path has no line \"$name = number\""
    }
    if {[llength $found] > 1} {
        fail "$path prints $name [llength $found] times, not once"
    }
    return [lindex $found 0]
}

# Read the run file
# It holds one "key = value" line for each of the run keys, and nothing else.
proc read_run {path} {
    global run_keys
    set run {}
    set number 0
    foreach line [split [read_text $path "run file"] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (.*\S)\s*$} $line -> key value] || $key ni $run_keys} {
            fail "$path line $number: unparsed line \"$line\""
        }
        if {[dict exists $run $key]} {
            fail "$path line $number: $key is given twice"
        }
        dict set run $key $value
    }
    foreach key $run_keys {
        if {![dict exists $run $key]} {
            fail "$path has no line \"$key = ...\""
        }
    }
    foreach key {samples seed status seconds} {
        if {![string is entier -strict [dict get $run $key]]} {
            fail "$path: $key is \"[dict get $run $key]\", not a whole number"
        }
    }
    if {[dict get $run samples] < 2} {
        fail "$path: a sigma needs 2 samples or more, not [dict get $run samples]"
    }
    return $run
}

# Find the sample folders of one bench
# The result is a dict of sample number to folder, in the order of the numbers.
proc sample_folders {runs bench} {
    global corner
    set folder [file join $runs spec $bench]
    if {![file isdirectory $folder]} {
        fail "no run folder of bench $bench at $folder"
    }
    set found {}
    foreach path [glob -nocomplain -type d -directory $folder ${corner}_sample_*] {
        if {![regexp "^${corner}_sample_(\[1-9\]\[0-9\]*)\$" [file tail $path] -> sample]} {
            fail "unparsed sample folder $path"
        }
        dict set found $sample $path
    }
    set ordered {}
    foreach sample [lsort -integer [dict keys $found]] {
        dict set ordered $sample [dict get $found $sample]
    }
    return $ordered
}

# Give the mean, sigma and sigma/mean
# Sigma is the sample standard deviation, over N - 1, as signoff takes it.
proc statistics {values} {
    set count [llength $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    if {$mean == 0} {
        fail "the mean is 0, so sigma/mean has no value"
    }
    return [list $mean $sigma [expr {$sigma / abs($mean)}]]
}

# Find the least and the greatest sample
# Of equal values the lower sample number is taken.
proc extremes {samples values} {
    set least [lindex $samples 0]
    set greatest $least
    set low [lindex $values 0]
    set high $low
    foreach sample $samples value $values {
        if {$value < $low} {
            set least $sample
            set low $value
        }
        if {$value > $high} {
            set greatest $sample
            set high $value
        }
    }
    return [list $least $low $greatest $high]
}

# Count the values in equal bins
# The greatest value falls in the last bin.
proc histogram {values count} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set width [expr {($high - $low) / $count}]
    set counts [lrepeat $count 0]
    foreach value $values {
        set bin [expr {min($count - 1, int(floor(($value - $low) / $width)))}]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return [list $low $width $counts]
}

# Draw the histogram as SVG
proc histogram_svg {low width counts mean unit label samples} {
    set plot_width 560
    set plot_height 240
    set left 60
    set top 40
    set bottom [expr {$top + $plot_height}]
    set count [llength $counts]
    set tallest [tcl::mathfunc::max {*}$counts]
    set bar [expr {double($plot_width) / $count}]
    set high [expr {$low + $width * $count}]
    set lines {}
    lappend lines {<?xml version="1.0" encoding="UTF-8"?>}
    lappend lines "<!-- Generated by xschem/tb/mc_report.tcl from the run named in monte_carlo.md -->"
    lappend lines [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" font-family="sans-serif" font-size="12">} \
        [expr {$left + $plot_width + 30}] [expr {$bottom + 50}]]
    lappend lines {<rect width="100%" height="100%" fill="white"/>}
    lappend lines [format {<text x="%d" y="20" font-size="14">%s over %d samples at tt</text>} $left $label $samples]

    # Draw the bars
    set bin 0
    foreach number $counts {
        set x [expr {$left + $bin * $bar}]
        set height [expr {double($number) / $tallest * $plot_height}]
        set from [expr {$low + $bin * $width}]
        lappend lines [format {<rect x="%.2f" y="%.2f" width="%.2f" height="%.2f" fill="#4a7ebb" stroke="white"><title>%.4f to %.4f %s: %d</title></rect>} \
            $x [expr {$bottom - $height}] $bar $height $from [expr {$from + $width}] $unit $number]
        incr bin
    }

    # Draw the axes
    lappend lines [format {<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="black"/>} $left $bottom [expr {$left + $plot_width}] $bottom]
    lappend lines [format {<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="black"/>} $left $top $left $bottom]

    # Label the frequency axis
    for {set tick 0} {$tick <= $count} {incr tick [expr {max(1, $count / 5)}]} {
        set x [expr {$left + $tick * $bar}]
        lappend lines [format {<line x1="%.2f" y1="%d" x2="%.2f" y2="%d" stroke="black"/>} $x $bottom $x [expr {$bottom + 5}]]
        lappend lines [format {<text x="%.2f" y="%d" text-anchor="middle">%.3f</text>} $x [expr {$bottom + 18}] [expr {$low + $tick * $width}]]
    }
    lappend lines [format {<text x="%d" y="%d" text-anchor="middle">%s (%s)</text>} [expr {$left + $plot_width / 2}] [expr {$bottom + 40}] $label $unit]

    # Label the count axis
    set step [expr {max(1, int(ceil($tallest / 5.0)))}]
    for {set tick 0} {$tick <= $tallest} {incr tick $step} {
        set y [expr {$bottom - double($tick) / $tallest * $plot_height}]
        lappend lines [format {<line x1="%d" y1="%.2f" x2="%d" y2="%.2f" stroke="black"/>} [expr {$left - 5}] $y $left $y]
        lappend lines [format {<text x="%d" y="%.2f" text-anchor="end">%d</text>} [expr {$left - 8}] [expr {$y + 4}] $tick]
    }
    lappend lines [format {<text x="15" y="%d" text-anchor="middle" transform="rotate(-90 15 %d)">Samples</text>} \
        [expr {$top + $plot_height / 2}] [expr {$top + $plot_height / 2}]]

    # Mark the mean
    set x [expr {$left + ($mean - $low) / ($high - $low) * $plot_width}]
    lappend lines [format {<line x1="%.2f" y1="%d" x2="%.2f" y2="%d" stroke="#c0392b" stroke-dasharray="5,3"/>} $x $top $x $bottom]
    lappend lines [format {<text x="%.2f" y="%d" fill="#c0392b" text-anchor="middle">mean %.4f</text>} $x [expr {$top - 4}] $mean]
    lappend lines "</svg>"
    return "[join $lines \n]\n"
}

# Take signoff's figure of a row from values.csv
# The row must have exactly one line, whose third field is its figure. The
# place of a statistic holds a comma, so the line is split as CSV.
proc row_figure {path row} {
    set found {}
    set number 0
    foreach line [split [read_text $path "table of values"] \n] {
        incr number
        if {[catch {csv::split $line} fields]} {
            fail "$path line $number: unparsed line \"$line\""
        }
        if {[lindex $fields 0] ne $row} {
            continue
        }
        set value [to_number [lindex $fields 2]]
        if {[llength $fields] < 3 || $value eq ""} {
            fail "$path line $number: unparsed line of row $row \"$line\""
        }
        lappend found $value
    }
    if {[llength $found] != 1} {
        fail "$path gives row $row [llength $found] times, not once"
    }
    return [lindex $found 0]
}

# Read the options
set usage "usage: tclsh xschem/tb/mc_report.tcl --run FILE --output FILE --runs FOLDER --report FILE --histogram FILE"
set options {}
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    if {$option ni {--run --output --runs --report --histogram} || [llength $arguments] == 0} {
        fail "unknown or incomplete argument \"$option\" ($usage)"
    }
    set arguments [lassign $arguments value]
    dict set options $option $value
}
foreach option {--run --output --runs --report --histogram} {
    if {![dict exists $options $option]} {
        fail "$option is missing ($usage)"
    }
}
set runs [dict get $options --runs]

# Read the run
set run [read_run [dict get $options --run]]
set samples [dict get $run samples]
say "run of [dict get $run samples] samples at commit [dict get $run commit], signoff sim exit status [dict get $run status]"

# Read signoff's output
# Its lines for the rows go into the report as they are, and its summary
# of the samples of each bench is kept for a comparison.
set output_path [dict get $options --output]
set row_lines {}
set summaries {}
foreach line [split [read_text $output_path "output of signoff sim"] \n] {
    if {[regexp {^row \w+, } $line]} {
        lappend row_lines $line
    }
    if {[regexp "^(\\w+) $corner mismatch: (.*)\$" $line -> bench summary]} {
        if {[dict exists $summaries $bench]} {
            fail "$output_path sums up the samples of $bench twice"
        }
        dict set summaries $bench $summary
    }
}
if {![llength $row_lines]} {
    fail "$output_path holds no line of a row"
}

# Read every sample of both benches
# A bench must have exactly the samples of the run, numbered alike, and a
# sample that is missing or unparsed fails the report.
set folders {}
foreach bench {bandpass_ac inductor_ac} {
    dict set folders $bench [sample_folders $runs $bench]
    set found [dict size [dict get $folders $bench]]
    if {$found != $samples} {
        fail "bench $bench has $found sample folders in [file join $runs spec $bench], not the run's $samples"
    }
}
set numbers [dict keys [dict get $folders bandpass_ac]]
if {$numbers ne [dict keys [dict get $folders inductor_ac]]} {
    fail "the samples of bandpass_ac and inductor_ac are numbered differently"
}
set values {}
set frequencies {}
foreach bench {bandpass_ac inductor_ac} {
    dict for {sample folder} [dict get $folders $bench] {
        set log [file join $folder run.log]
        set text [read_text $log "run log"]
        foreach figure $figures {
            lassign $figure owner name
            if {$owner eq $bench} {
                dict lappend values $name [log_figure $text $name $log]
            }
        }
        if {$bench eq "inductor_ac"} {
            lappend frequencies [log_figure $text frequency_hz $log]
        }
    }
    say "read $samples samples of $bench"
}

# Hold L and Q to one frequency
set frequency [lindex $frequencies 0]
foreach other $frequencies sample $numbers {
    if {$other != $frequency} {
        fail "inductor_ac sample $sample measured at [format %g $other] Hz and sample [lindex $numbers 0] at [format %g $frequency] Hz"
    }
}

# Compute the statistics
set results {}
foreach figure $figures {
    lassign $figure bench name unit label
    set list [dict get $values $name]
    if {[llength [lsort -unique -real $list]] == 1} {
        fail "all $samples samples gave $name = [lindex $list 0], so mismatch did not act"
    }
    dict set results $name [concat [statistics $list] [extremes $numbers $list]]
    lassign [dict get $results $name] mean sigma ratio
    say [format "%s: mean %.5g, sigma %.4g, sigma/mean %.3f %%" $name $mean $sigma [expr {$ratio * 100}]]
}

# Compare the figures with signoff's summary of the samples
# signoff prints the least and greatest to 5 digits and sigma to 3, so the
# tolerances allow half a unit of the last digit.
foreach figure $figures {
    lassign $figure bench name
    if {![dict exists $summaries $bench]} {
        fail "$output_path has no summary of the samples of $bench"
    }
    set pattern "(^|, )$name=(\[^.,\]+(?:\\.\[^.,\]+)?)\\.\\.(\[^(\]+)\\(sigma (\[^)\]+)\\)"
    if {![regexp $pattern [dict get $summaries $bench] -> - printed_low printed_high printed_sigma]} {
        fail "$output_path gives no least, greatest and sigma of $name in the summary of $bench"
    }
    lassign [dict get $results $name] mean sigma ratio least low greatest high
    foreach what {least greatest sigma} own [list $low $high $sigma] printed [list $printed_low $printed_high $printed_sigma] \
            tolerance {1e-4 1e-4 6e-3} {
        set value [to_number $printed]
        if {$value eq "" || abs($own - $value) > $tolerance * abs($value)} {
            fail [format "the %s of %s is %.6g here and \"%s\" in the summary of signoff sim" $what $name $own $printed]
        }
    }
}
say "the least, greatest and sigma of every figure agree with the summary of signoff sim"

# Compare sigma/mean of f0 with signoff's own row
set values_csv [file join $runs spec values.csv]
set signoff_ratio [row_figure $values_csv $sigma_row]
set own_ratio [lindex [dict get $results f0_mhz] 2]
if {abs($own_ratio - $signoff_ratio) > $row_tolerance * abs($signoff_ratio)} {
    fail [format "sigma/mean of f0_mhz is %.6g here and %.6g in signoff's row %s" $own_ratio $signoff_ratio $sigma_row]
}
say [format "sigma/mean of f0_mhz agrees with signoff's row %s (%.6g)" $sigma_row $signoff_ratio]

# Draw the histogram of f0
lassign [histogram [dict get $values f0_mhz] $bins] low width counts
set histogram_path [dict get $options --histogram]
write_text $histogram_path [histogram_svg $low $width $counts [lindex [dict get $results f0_mhz] 0] MHz f0 $samples]
say "wrote $histogram_path"

# Write the report
set frequency_text [format %.6g [expr {$frequency / 1e6}]]
set minutes [format %.1f [expr {[dict get $run seconds] / 60.0}]]
set text {}
lappend text "# Monte Carlo of the band-pass and the inductor at tt" ""
lappend text "This report was generated by \`make mc\` (xschem/tb/mc_report.tcl) from the run below. Rerun \`make mc\` to replace it, rather than editing it." ""
lappend text "Each sample is one mismatch draw of \`signoff sim\` at tt on the extracted cells. The bench bandpass_ac gives f0 and the peak gain of \`duiren_bandpass\` at code 4, and inductor_ac gives L and Q of \`duiren_inductor\` at code 4 and $frequency_text MHz. Sample N of bandpass_ac and sample N of inductor_ac are runs of two different netlists, so their figures are not paired. Sigma is the sample standard deviation (over N - 1), as signoff takes it for a row. Sigma/mean is taken against the size of the mean, so that of the peak gain is in dB over dB." ""
lappend text "## The run" ""
lappend text "| Item | Value |" "| --- | --- |"
lappend text "| Command | \`[dict get $run command]\` |"
lappend text "| Commit | [dict get $run commit] |"
lappend text "| Started | [dict get $run started] |"
lappend text "| Time taken | $minutes min |"
lappend text "| Samples | $samples of each bench, numbered [lindex $numbers 0] to [lindex $numbers end] |"
lappend text "| Seed | [dict get $run seed] (signoff's --seed) |"
lappend text "| Exit status of signoff sim | [dict get $run status] |"
lappend text ""
lappend text "## Statistics" ""
lappend text "| Figure | Mean | Sigma | Sigma/mean | Least (sample) | Greatest (sample) |"
lappend text "| --- | --- | --- | --- | --- | --- |"
foreach figure $figures {
    lassign $figure bench name unit label
    lassign [dict get $results $name] mean sigma ratio least low greatest high
    set shown [expr {$unit eq "" ? "$label ($name)" : "$label ($name, $unit)"}]
    lappend text [format "| %s | %.5g | %.4g | %.3f %% | %.5g (%d) | %.5g (%d) |" \
        $shown $mean $sigma [expr {$ratio * 100}] $low $least $high $greatest]
}
lappend text ""
lassign [dict get $results f0_mhz] mean sigma ratio
lappend text [format "The stretch row %s is sigma/mean of f0 at tt. These samples give %.4f here and %.4f in signoff's own figure of the row, whose line is quoted at the end with its limit." \
    $sigma_row $ratio $signoff_ratio]
lappend text ""
lappend text "## Worst samples" ""
lappend text "The table gives, for each figure, the sample furthest below and the one furthest above the mean, in sigmas." ""
lappend text "| Figure | Sample | Value | From the mean |"
lappend text "| --- | --- | --- | --- |"
foreach figure $figures {
    lassign $figure bench name unit
    lassign [dict get $results $name] mean sigma ratio least low greatest high
    foreach sample [list $least $greatest] value [list $low $high] {
        set shown [string trim [format "%.5g %s" $value $unit]]
        lappend text [format "| %s | %d | %s | %+.2f sigma |" $name $sample $shown [expr {($value - $mean) / $sigma}]]
    }
}
lappend text ""
lappend text "## Histogram of f0" ""
lappend text "!\[Histogram of f0\]([file tail $histogram_path])" ""
lappend text [format "The %d bins are %.4g MHz wide, from the least to the greatest f0." $bins $width] ""
lappend text "## Rows of signoff sim" ""
lappend text "These are the lines that \`signoff sim\` printed for the rows of the two benches." ""
foreach line $row_lines {
    lappend text "    $line"
}
set report_path [dict get $options --report]
write_text $report_path "[join $text \n]\n"
say "wrote $report_path"
