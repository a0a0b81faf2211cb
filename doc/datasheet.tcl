#!/usr/bin/env tclsh
# Datasheet of duiren_bandpass

package require csv
package require json
source [file join [file dirname [file dirname [file normalize [info script]]]] char plot.tcl]

# Name the inputs and outputs
set options [dict create \
    --spec build/signoff/duiren/spec \
    --report build/signoff/duiren/report.json \
    --limits signoff/duiren.limits.toml \
    --readme README.md \
    --corners build/datasheet/corners \
    --curves build/datasheet/curves \
    --run build/datasheet/run.txt \
    --output doc/datasheet.md \
    --plots doc/datasheet]
set table_header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
set values_header {row where value unit netlist}
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set palette {#1f77b4 #ff7f0e #2ca02c #d62728 #9467bd #8c564b #e377c2 #7f7f7f #bcbd22 #17becf #000000}

# Report progress
proc say {message} {
    puts "datasheet: $message"
}

# Stop with an error and no datasheet
proc fail {message} {
    puts stderr "datasheet: error: $message; no datasheet is written"
    exit 1
}

# Read a whole file
proc read_text {path what} {
    if {![file isfile $path]} {
        fail "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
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

# Check a number
proc number {text what} {
    if {![regexp $::number_pattern [string trim $text]]} {
        fail "$what is not a number: '$text'"
    }
    return [expr {double([string trim $text])}]
}

# Format a figure
proc figure {value} {
    return [format %.5g $value]
}

# Read the options
if {[llength $argv] % 2} {
    fail "options come in pairs: $argv"
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        fail "unknown option $key"
    }
    dict set options $key $value
}
dict with options {}
set spec_folder ${--spec}

# Read the corners and rows of the specification
# Only the keys that the datasheet needs are taken from each [[spec]].
say "reading ${--limits}"
set corner_names {}
set rows {}
set row ""
set section ""
foreach line [split [read_text ${--limits} "limits file"] \n] {
    set line [string trim $line]
    if {[string match {\[*} $line]} {
        if {$row ne ""} {
            lappend rows $row
        }
        set row [expr {$line eq "\[\[spec\]\]" ? [dict create about "" stretch false samples 0] : ""}]
        set section $line
    } elseif {$section eq "\[\[corner\]\]" && [regexp {^name\s*=\s*"([^"]+)"$} $line -> name]} {
        lappend corner_names $name
    } elseif {$row ne "" && [regexp {^(name|figure|about|unit|stretch|samples|statistic)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
        dict set row $key $value
    }
}
if {$row ne ""} {
    lappend rows $row
}
if {[llength $rows] == 0} {
    fail "no \[\[spec\]\] row in ${--limits}"
}
if {"tt" ni $corner_names} {
    fail "${--limits} has no corner tt"
}
set row_names {}
foreach row $rows {
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            fail "a \[\[spec\]\] row of ${--limits} has no $key"
        }
    }
    set name [dict get $row name]
    set label [expr {[dict get $row about] ne "" ? [dict get $row about] : $name}]
    set by_label($label) $name
    set spec($name) $row
    lappend row_names $name
}
say "[llength $row_names] rows in the specification"

# Read the table of signoff
# A line that is not the header, the rule or a row of eight cells fails.
set table_path [file join $spec_folder table.md]
say "reading $table_path"
set lines [split [string trim [read_text $table_path "table of signoff"]] \n]
if {[lindex $lines 0] ne $table_header} {
    fail "$table_path does not begin with the header $table_header"
}
if {![regexp {^(\|---)+\|$} [lindex $lines 1]]} {
    fail "$table_path has no rule under its header"
}
foreach line [lrange $lines 2 end] {
    set cells [split [string map {\\| \x01} [string trim $line]] |]
    if {[llength $cells] != 10 || [lindex $cells 0] ne "" || [lindex $cells end] ne ""} {
        fail "unparsed line in $table_path: $line"
    }
    set cells [lmap cell [lrange $cells 1 end-1] {string map {\x01 |} [string trim $cell]}]
    lassign $cells label limit worst unit where least greatest status
    if {![info exists by_label($label)]} {
        fail "row '$label' of $table_path is in no \[\[spec\]\] of ${--limits}"
    }
    set name $by_label($label)
    if {[info exists table($name)]} {
        fail "row '$label' is twice in $table_path"
    }
    if {![regexp {^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$} $status]} {
        fail "row '$label' of $table_path has the status '$status'"
    }
    set table($name) [dict create limit $limit worst $worst unit $unit where $where least $least greatest $greatest status $status]
}
foreach name $row_names {
    if {![info exists table($name)]} {
        fail "row $name is missing from $table_path"
    }
}

# Read the values of signoff
set values_path [file join $spec_folder values.csv]
say "reading $values_path"
set lines [split [string trim [read_text $values_path "values of signoff"]] \n]
if {[csv::split [lindex $lines 0]] ne $values_header} {
    fail "$values_path does not begin with the header [join $values_header ,]"
}
foreach name $row_names {
    set values($name) {}
}
foreach line [lrange $lines 1 end] {
    set cells [csv::split [string trimright $line \r]]
    if {[llength $cells] != 5} {
        fail "unparsed line in $values_path: $line"
    }
    lassign $cells name where value unit netlist
    if {![info exists values($name)]} {
        fail "row $name of $values_path is in no \[\[spec\]\] of ${--limits}"
    }
    if {$netlist ne "layout"} {
        fail "row $name at $where of $values_path was simulated on the $netlist netlist, not the layout"
    }
    lappend values($name) [list $where [number $value "the value of $name at $where in $values_path"]]
}

# Gather each row
# The least and greatest must agree with the table to its five digits, and
# typ is the run at corner tt alone, so rows of samples or statistics have none.
set specification {}
foreach name $row_names {
    set entry $table($name)
    if {[llength $values($name)] == 0} {
        if {[dict get $entry least] ne ""} {
            fail "row $name has figures in table.md but no value in values.csv"
        }
        lappend specification [list $name "" "" "" 0]
        continue
    }
    set numbers [lmap pair $values($name) {lindex $pair 1}]
    set least [tcl::mathfunc::min {*}$numbers]
    set greatest [tcl::mathfunc::max {*}$numbers]
    foreach {key found} [list least $least greatest $greatest] {
        set written [dict get $entry $key]
        if {[figure $found] ne [figure [number $written "the $key of $name in table.md"]]} {
            fail "the $key of row $name is [figure $found] in values.csv and $written in table.md"
        }
    }
    set typical ""
    foreach pair $values($name) {
        if {[lindex $pair 0] eq "tt"} {
            set typical [lindex $pair 1]
        }
    }
    lappend specification [list $name $least $typical $greatest [llength $numbers]]
}
say "gathered [llength $specification] rows"

# Read the identity of the runs
say "reading ${--report}"
if {[catch {json::json2dict [read_text ${--report} "report of signoff"]} report]} {
    fail "${--report} is not JSON: $report"
}
foreach key {version name verdict not_run inputs} {
    if {![dict exists $report $key]} {
        fail "${--report} has no $key"
    }
}
say "reading ${--run}"
set run_keys {spec_command spec_commit spec_started spec_status corners_command corners_commit corners_started corners_status
    curves_command curves_commit curves_started curves_status}
set run [dict create]
foreach line [split [string trim [read_text ${--run} "record of the runs"]] \n] {
    if {![regexp {^([a-z_]+) = (.+)$} $line -> key value] || $key ni $run_keys} {
        fail "unparsed line in ${--run}: $line"
    }
    dict set run $key $value
}
foreach key $run_keys {
    if {![dict exists $run $key]} {
        fail "${--run} has no $key"
    }
}
foreach key {spec_status corners_status curves_status} {
    if {![string is integer -strict [dict get $run $key]]} {
        fail "$key in ${--run} is not an exit code"
    }
}

# Tie the record to the report
# The layout that signoff hashed must be the one that the record's run read.
set gds build/gds/duiren_bandpass.gds
if {![dict exists $report inputs $gds]} {
    fail "${--report} names no $gds among its inputs"
}
set layout_hash [string range [dict get $report inputs $gds] 0 11]

# Read the figures of one bench from its run logs
# Each log must print every name once, as "name = number".
proc bench_figures {folder bench names} {
    set result {}
    foreach corner $::corner_names {
        set path [file join $folder $bench $corner run.log]
        set text [read_text $path "run log of $bench at $corner"]
        foreach name $names {
            set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $text]
            if {[llength $found] == 0} {
                fail "$path prints no $name"
            }
            set printed [lsort -unique [lmap {whole value} $found {set value}]]
            if {[llength $printed] > 1} {
                fail "$path prints $name as [join $printed { and }]"
            }
            dict set result $corner $name [number [lindex $printed 0] "$name in $path"]
        }
    }
    return $result
}

# Read the benches at every corner
set codes {0 1 2 3 4 5 6 7}
say "reading the run logs of the benches"
set inductor [bench_figures $spec_folder inductor_code [concat \
    [lmap code $codes {set name l_code${code}_uh}] [lmap code $codes {set name q_code$code}]]]
set supply [bench_figures $spec_folder supply [lmap code $codes {set name idd_code${code}_ua}]]
set thd [bench_figures $spec_folder bandpass_thd {thd_code0_pct thd_code4_pct thd_code7_pct}]
set dynamic [bench_figures $spec_folder bandpass_dr {dr_code0_db dr_code4_db dr_code7_db \
    vn_in_code0_uv vn_in_code4_uv vn_in_code7_uv a5_code0_mv a5_code4_mv a5_code7_mv}]
say "reading the band-pass run at every corner in ${--corners}"
set response [bench_figures [file join ${--corners} spec] bandpass_ac {f0_code0_mhz f0_mhz f0_code7_mhz \
    gain_code0_db gain_db gain_code7_db q_code0 q q_code7}]

# Read a curve that a bench wrote
# The first line must name the columns, and every later line must hold one
# number per column, with the first column rising from line to line.
proc read_curve {path columns} {
    set text [string trim [read_text $path "curve"]]
    if {$text eq ""} {
        fail "the curve $path is empty"
    }
    set lines [split $text \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $columns} {
        fail "$path does not begin with the columns [join $columns { }]"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set cells [regexp -all -inline {\S+} $line]
        if {[llength $cells] != [llength $columns]} {
            fail "unparsed line in $path: $line"
        }
        set row [lmap cell $cells {number $cell "a value in $path"}]
        if {[llength $rows] > 0 && [lindex $row 0] <= [lindex $rows end 0]} {
            fail "[lindex $columns 0] does not rise in $path at the line: $line"
        }
        lappend rows $row
    }
    if {[llength $rows] < 3} {
        fail "$path holds [llength $rows] points, fewer than the three that a check needs"
    }
    return $rows
}

# Find the peak of a response
# The peak is the vertex of a parabola through the three highest points, in
# dB against log10 of the frequency, as bandpass_ac finds it. A highest point
# at either end of the sweep fails. The result is {f0_hz gain_db}.
proc response_peak {rows path} {
    set last [expr {[llength $rows] - 1}]
    set peak 0
    for {set k 1} {$k <= $last} {incr k} {
        if {[lindex $rows $k 1] > [lindex $rows $peak 1]} {
            set peak $k
        }
    }
    if {$peak == 0 || $peak == $last} {
        fail "the highest point of $path lies at the end of its sweep"
    }
    lassign [lindex $rows [expr {$peak - 1}]] f1 g1
    lassign [lindex $rows $peak] f2 g2
    lassign [lindex $rows [expr {$peak + 1}]] f3 g3
    set x [expr {log10($f2)}]
    set d1 [expr {log10($f1) - $x}]
    set d3 [expr {log10($f3) - $x}]
    set e1 [expr {$g1 - $g2}]
    set e3 [expr {$g3 - $g2}]
    set a [expr {($e1 * $d3 - $e3 * $d1) / ($d1 * $d3 * ($d1 - $d3))}]
    set b [expr {($e1 - $a * $d1 * $d1) / $d1}]
    return [list [expr {10.0 ** ($x - $b / (2 * $a))}] [expr {$g2 - $b * $b / (4 * $a)}]]
}

# Interpolate a curve at one frequency
# The value is linear in log10 of the frequency between the two points
# around it, and a frequency outside the sweep fails.
proc curve_at {rows column frequency path} {
    set previous ""
    foreach row $rows {
        if {$previous ne "" && [lindex $row 0] >= $frequency && [lindex $previous 0] <= $frequency} {
            set low [lindex $previous 0]
            set fraction [expr {log10($frequency / $low) / log10([lindex $row 0] / $low)}]
            return [expr {[lindex $previous $column] + $fraction * ([lindex $row $column] - [lindex $previous $column])}]
        }
        set previous $row
    }
    fail "$path does not reach [figure $frequency] Hz"
}

# Integrate the noise of a curve
# The output density is squared and integrated in trapezoids from 10 kHz to
# 1 GHz, and its root is divided by the greatest gain onoise/inoise of the
# sweep, as bandpass_dr divides its total by the peak gain. The result is in
# uV rms.
proc input_noise {rows path} {
    foreach {index edge} {0 1e4 end 1e9} {
        set frequency [lindex $rows $index 0]
        if {abs($frequency / $edge - 1) > 1e-3} {
            fail "$path runs from [figure [lindex $rows 0 0]] to [figure [lindex $rows end 0]] Hz, not from 10 kHz to 1 GHz"
        }
    }
    set power 0.0
    set gain 0.0
    set previous ""
    foreach row $rows {
        lassign $row frequency output input
        if {$output <= 0 || $input <= 0} {
            fail "$path holds a density that is not positive at [figure $frequency] Hz"
        }
        set gain [expr {max($gain, $output / $input)}]
        if {$previous ne ""} {
            lassign $previous before density
            set power [expr {$power + ($frequency - $before) * ($output ** 2 + $density ** 2) / 2}]
        }
        set previous $row
    }
    return [expr {1e6 * sqrt($power) / $gain}]
}

# Compare a curve with a signed-off figure
# A relative tolerance is a fraction of the signed-off figure, and an
# absolute one is in the figure's own unit. Each comparison is kept for the
# table of checks.
set checks {}
proc agree {what from_curve signed kind tolerance source} {
    if {$kind eq "relative"} {
        if {$signed == 0} {
            fail "$what is 0 in $source, so no relative difference can be taken"
        }
        set difference [expr {abs($from_curve - $signed) / abs($signed)}]
        set shown [format "%.3f %%" [expr {100 * $difference}]]
        set allowed [format "%g %%" [expr {100 * $tolerance}]]
    } else {
        set difference [expr {abs($from_curve - $signed)}]
        set shown [format %.3f $difference]
        set allowed [format %g $tolerance]
    }
    if {$difference > $tolerance} {
        fail "$what is [figure $from_curve] from the curve and [figure $signed] in $source, $shown apart, more than the $allowed allowed"
    }
    lappend ::checks [list $what [figure $from_curve] $source [figure $signed] $shown $allowed]
}

# Name the curves and their tolerances
# The curves are run at tt. Each check compares a curve with the figure that
# a sign-off bench printed at the same corner and code, and every tolerance
# lies far inside a factor of 2 (6 dB).
set curve_corner tt
set curve_folder [file join ${--curves} spec]
set checked_codes {0 4 7}
set f0_names {0 f0_code0_mhz 4 f0_mhz 7 f0_code7_mhz}
set gain_names {0 gain_code0_db 4 gain_db 7 gain_code7_db}
set f0_tolerance 0.01
set gain_tolerance 0.1
set inductor_tolerance 0.02
set thd_tolerance 0.02
set noise_tolerance 0.02
proc curve_path {bench name} {
    return [file join $::curve_folder $bench $::curve_corner $name]
}
if {[dict get $run curves_status] != 0} {
    fail "run E exited [dict get $run curves_status], so its curves are not complete"
}

# Check the response at every code
# The peak must rise with the code, which also catches two curves swapped.
say "reading the curves of run E in $curve_folder"
set responses {}
set previous_f0 0
foreach code $codes {
    set path [curve_path bandpass_response response_code$code.txt]
    set rows [read_curve $path {frequency gain_db}]
    lassign [response_peak $rows $path] f0 gain
    if {$f0 <= $previous_f0} {
        fail "the peak of code $code at [figure [expr {$f0 / 1e6}]] MHz in $path does not lie above that of the code below"
    }
    set previous_f0 $f0
    dict set responses $code [dict create rows $rows f0_mhz [expr {$f0 / 1e6}] gain_db $gain path $path]
}
foreach code $checked_codes {
    set source "bandpass_ac at $curve_corner in run B"
    agree "f0 of bandpass_response at code $code (MHz)" [dict get $responses $code f0_mhz] \
        [dict get $response $curve_corner [dict get $f0_names $code]] relative $f0_tolerance $source
    agree "Peak gain of bandpass_response at code $code (dB)" [dict get $responses $code gain_db] \
        [dict get $response $curve_corner [dict get $gain_names $code]] absolute $gain_tolerance $source
}

# Check L and Q against frequency at code 4
set inductor_path [curve_path inductor_frequency inductor_code4.txt]
set inductor_rows [read_curve $inductor_path {frequency l_uh q}]
set source "inductor_code at $curve_corner in run A"
agree "L of inductor_frequency at 1 MHz, code 4 (uH)" [curve_at $inductor_rows 1 1e6 $inductor_path] \
    [dict get $inductor $curve_corner l_code4_uh] relative $inductor_tolerance $source
agree "Q of inductor_frequency at 1 MHz, code 4" [curve_at $inductor_rows 2 1e6 $inductor_path] \
    [dict get $inductor $curve_corner q_code4] relative $inductor_tolerance $source

# Check THD at 60 mV on each amplitude curve
set thd_curves {}
foreach code $checked_codes {
    set path [curve_path bandpass_thd_amplitude thd_code$code.txt]
    set rows [read_curve $path {amplitude_v thd_pct}]
    set at_60mv [lsearch -inline -real -index 0 $rows 0.06]
    if {$at_60mv eq ""} {
        fail "$path has no point at 60 mV"
    }
    agree "THD of bandpass_thd_amplitude at 60 mV, code $code (%)" [lindex $at_60mv 1] \
        [dict get $thd $curve_corner thd_code${code}_pct] relative $thd_tolerance "bandpass_thd at $curve_corner in run A"
    dict set thd_curves $code $rows
}

# Check the integrated noise of each density curve
set noise_curves {}
foreach code $checked_codes {
    set path [curve_path bandpass_noise_density noise_code$code.txt]
    set rows [read_curve $path {frequency onoise_spectrum inoise_spectrum}]
    agree "vn_in of bandpass_noise_density, code $code (uV rms)" [input_noise $rows $path] \
        [dict get $dynamic $curve_corner vn_in_code${code}_uv] relative $noise_tolerance "bandpass_dr at $curve_corner in run A"
    dict set noise_curves $code $rows
}
say "[llength $checks] checks of the curves against the signed-off figures agree"

# Write a line plot as SVG
# Each series is {label values}, one value a point of the x labels.
proc line_plot {path title xtitle ytitle xlabels series} {
    set left 70.0
    set top 40.0
    set width 460.0
    set height 240.0
    set all [concat {*}[lmap one $series {lindex $one 1}]]
    set low [tcl::mathfunc::min {*}$all]
    set high [tcl::mathfunc::max {*}$all]
    set margin [expr {$high > $low ? 0.05 * ($high - $low) : 0.05 * abs($high) + 1e-12}]
    set low [expr {$low - $margin}]
    set high [expr {$high + $margin}]
    set count [llength $xlabels]
    set step [expr {$count > 1 ? $width / ($count - 1) : 0}]
    set svg "<?xml version=\"1.0\" encoding=\"UTF-8\"?>\n"
    append svg "<!-- Generated by doc/datasheet.tcl from the runs named in datasheet.md -->\n"
    append svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"700\" height=\"340\" font-family=\"sans-serif\" font-size=\"12\">\n"
    append svg "<rect width=\"100%\" height=\"100%\" fill=\"white\"/>\n"
    append svg "<text x=\"$left\" y=\"20\" font-size=\"14\">$title</text>\n"

    # Draw the axes and their ticks
    set bottom [expr {$top + $height}]
    append svg [format "<rect x=\"%.2f\" y=\"%.2f\" width=\"%.2f\" height=\"%.2f\" fill=\"none\" stroke=\"black\"/>\n" $left $top $width $height]
    for {set i 0} {$i <= 4} {incr i} {
        set value [expr {$low + ($high - $low) * $i / 4.0}]
        set y [expr {$bottom - $height * $i / 4.0}]
        append svg [format "<line x1=\"%.2f\" y1=\"%.2f\" x2=\"%.2f\" y2=\"%.2f\" stroke=\"#dddddd\"/>\n" $left $y [expr {$left + $width}] $y]
        append svg [format "<text x=\"%.2f\" y=\"%.2f\" text-anchor=\"end\">%s</text>\n" [expr {$left - 5}] [expr {$y + 4}] [format %.4g $value]]
    }
    set i 0
    foreach label $xlabels {
        set x [expr {$left + $step * $i}]
        append svg [format "<text x=\"%.2f\" y=\"%.2f\" text-anchor=\"end\" transform=\"rotate(-30 %.2f %.2f)\">%s</text>\n" \
            $x [expr {$bottom + 16}] $x [expr {$bottom + 16}] $label]
        incr i
    }
    append svg [format "<text x=\"%.2f\" y=\"%.2f\" text-anchor=\"middle\">%s</text>\n" [expr {$left + $width / 2}] [expr {$bottom + 50}] $xtitle]
    append svg [format "<text x=\"15\" y=\"%.2f\" text-anchor=\"middle\" transform=\"rotate(-90 15 %.2f)\">%s</text>\n" [expr {$top + $height / 2}] [expr {$top + $height / 2}] $ytitle]

    # Draw each series with its key
    set index 0
    foreach one $series {
        lassign $one label numbers
        set colour [lindex $::palette [expr {$index % [llength $::palette]}]]
        set points {}
        set i 0
        foreach value $numbers {
            lappend points [format "%.2f,%.2f" [expr {$left + $step * $i}] [expr {$bottom - $height * ($value - $low) / ($high - $low)}]]
            incr i
        }
        append svg "<polyline points=\"[join $points { }]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\"/>\n"
        foreach point $points {
            lassign [split $point ,] x y
            append svg "<circle cx=\"$x\" cy=\"$y\" r=\"2.5\" fill=\"$colour\"/>\n"
        }
        set y [expr {$top + 14 * $index}]
        append svg [format "<line x1=\"550\" y1=\"%.2f\" x2=\"570\" y2=\"%.2f\" stroke=\"%s\" stroke-width=\"2\"/>\n" $y $y $colour]
        append svg [format "<text x=\"575\" y=\"%.2f\">%s</text>\n" [expr {$y + 4}] $label]
        incr index
    }
    append svg "</svg>\n"
    write_text $path $svg
    say "wrote $path"
}

# Draw the curves of run E
# They are drawn by the plotter of the characterisation plots. Every plot is
# drawn before any is written, so that a curve it cannot show leaves no
# partial set behind.
set plot::generator "generated by doc/datasheet.tcl (make datasheet), do not edit"
set subtitle "duiren_bandpass extracted, $curve_corner, 3.3 V, 2 uA into iref, 100 fF on out, run E"
set curve_plots {}
proc curve_plot {name sources args} {
    if {[catch {plot::render $sources {*}$args} svg]} {
        fail "the plot $name cannot be drawn: $svg"
    }
    lappend ::curve_plots [file join ${::--plots} $name] $svg
}
curve_plot response_frequency.svg [lmap code $codes {dict get $responses $code path}] \
    "Response of duiren_bandpass at every code" $subtitle \
    "Frequency (Hz)" log "|V(out)/V(in)| (dB)" linear \
    [lmap code $codes {dict create label "code $code" points [concat {*}[dict get $responses $code rows]]}]
curve_plot inductance_frequency.svg [list $inductor_path] \
    "L of duiren_inductor against frequency at code 4" "duiren_inductor extracted, $curve_corner, 3.3 V, 2 uA into iref, run E" \
    "Frequency (Hz)" log "L = Im(Z)/(2 pi f) (uH)" linear \
    [list [dict create label "code 4" points [concat {*}[lmap row $inductor_rows {lrange $row 0 1}]]]]
curve_plot quality_frequency.svg [list $inductor_path] \
    "Q of duiren_inductor against frequency at code 4" "duiren_inductor extracted, $curve_corner, 3.3 V, 2 uA into iref, run E" \
    "Frequency (Hz)" log "Q = Im(Z)/Re(Z)" linear \
    [list [dict create label "code 4" points [concat {*}[lmap row $inductor_rows {list [lindex $row 0] [lindex $row 2]}]]]]
curve_plot thd_amplitude.svg [lmap code $checked_codes {curve_path bandpass_thd_amplitude thd_code$code.txt}] \
    "THD of duiren_bandpass against input amplitude at f0" $subtitle \
    "Input amplitude (mV peak)" log "THD, harmonics 2 to 9 (%)" log \
    [lmap code $checked_codes {dict create label "code $code" \
        points [concat {*}[lmap row [dict get $thd_curves $code] {list [expr {1e3 * [lindex $row 0]}] [lindex $row 1]}]]}]
curve_plot noise_density.svg [lmap code $checked_codes {curve_path bandpass_noise_density noise_code$code.txt}] \
    "Input-referred noise density of duiren_bandpass" $subtitle \
    "Frequency (Hz)" log "Input-referred noise (nV/sqrt(Hz))" log \
    [lmap code $checked_codes {dict create label "code $code" \
        points [concat {*}[lmap row [dict get $noise_curves $code] {list [lindex $row 0] [expr {1e9 * [lindex $row 2]}]}]]}]

# Draw the plots
set code_labels [lmap code $codes {set code}]
line_plot [file join ${--plots} inductance_code.svg] "L of duiren_inductor at 1 MHz against code" \
    "Tuning code" "L (uH)" $code_labels \
    [lmap corner $corner_names {list $corner [lmap code $codes {dict get $inductor $corner l_code${code}_uh}]}]
line_plot [file join ${--plots} quality_code.svg] "Q of duiren_inductor at 1 MHz against code" \
    "Tuning code" "Q" $code_labels \
    [lmap corner $corner_names {list $corner [lmap code $codes {dict get $inductor $corner q_code$code}]}]
line_plot [file join ${--plots} centre_frequency_corners.svg] "f0 of duiren_bandpass over the corners" \
    "Corner" "f0 (MHz)" $corner_names \
    [lmap {label name} {{code 7} f0_code7_mhz {code 4} f0_mhz {code 0} f0_code0_mhz} \
        {list $label [lmap corner $corner_names {dict get $response $corner $name}]}]

# Write the plots of the curves
foreach {path svg} $curve_plots {
    write_text $path "$svg\n"
    say "wrote $path"
}

# Give one figure at tt with the least and greatest over the corners
proc spread {figures name scale} {
    set pairs [lmap corner $::corner_names {list $corner [dict get $figures $corner $name]}]
    set sorted [lsort -real -index 1 $pairs]
    lassign [lindex $sorted 0] low_corner low
    lassign [lindex $sorted end] high_corner high
    set typical [dict get $figures tt $name]
    return [format "| %s | %s (%s) | %s (%s) |" [figure [expr {$typical * $scale}]] \
        [figure [expr {$low * $scale}]] $low_corner [figure [expr {$high * $scale}]] $high_corner]
}

# Take the pins and the input's DC requirement from the README
set readme [read_text ${--readme} README]
if {![regexp {## Pins of `duiren_bandpass`\n\n((?:\|[^\n]*\n)+)\n([^\n]+)\n} $readme -> pin_table dc_requirement]} {
    fail "${--readme} has no pin table of duiren_bandpass followed by a paragraph"
}
if {![string match "Drive `in`*" $dc_requirement]} {
    fail "the paragraph under the pin table of ${--readme} is not the input's DC requirement"
}

# Name the runs
set run_a "A"
set run_b "B"
set run_c "C"
set run_d "D"
set run_e "E"

# Write the datasheet
set md "Generated by `make datasheet` (doc/datasheet.tcl) from signoff's spec/table.md and spec/values.csv of sign-off run A at commit [dict get $run spec_commit] and from the benches' run logs of runs A and B and the curves of run E below. Run `make datasheet` again to replace it, rather than editing it.\n\n"
append md "# duiren_bandpass\n\n"
append md "duiren_bandpass is a tunable band-pass filter for SKY130 at 3.3 V. A gyrator-C active inductor (duiren_inductor) forms a parallel resonator with CF (MIM) and is driven from `in` through RF (xhigh_po), so `out` is the inductor terminal. Two thick-oxide NMOS transconductors and a grounded MOS capacitor make the gyrator, and a mirror from an external 2 uA reference at `iref` biases it. The 3-bit code on `code0` to `code2` raises both bias currents of the gyrator step by step, so L falls and the centre frequency rises with the code. Code 4 is the nominal setting. The filter selects little (a Q near 0.4) and has a peak gain near -12.6 dB, because RF and the inductor's own conductance divide the input.\n\n"
append md "## Pins\n\n$pin_table\n"
append md "## Input DC level\n\n$dc_requirement\n\n"

# Write the runs
append md "## Runs\n\nEvery figure below names the run that made it.\n\n"
append md "| Run | What | Command | Commit | Started | Result |\n| --- | --- | --- | --- | --- | --- |\n"
append md "| $run_a | Sign-off of the specification on the extracted cells | `[dict get $run spec_command]` | [dict get $run spec_commit] | [dict get $run spec_started] | SIGNOFF [dict get $report verdict] of [dict get $report name] with signoff [dict get $report version], exit [dict get $run spec_status], duiren_bandpass.gds sha256 $layout_hash... |\n"
append md "| $run_b | bandpass_ac at every corner on the extracted cell | `[dict get $run corners_command]` | [dict get $run corners_commit] | [dict get $run corners_started] | exit [dict get $run corners_status] |\n"
append md "| $run_c | CACE datasheet on the schematic netlist and the extracted layout | `make cace` | 592c710 | 2026-12-25 16:30 UTC | pass (CACE is not the sign-off) |\n"
append md "| $run_d | Monte Carlo at tt, 200 samples, seed 0, extracted cells | `make mc` | 8070773 | 2026-12-25 14:29 UTC | exit 0 |\n"
append md "| $run_e | Curves of the datasheet benches at $curve_corner on the extracted cells | `[dict get $run curves_command]` | [dict get $run curves_commit] | [dict get $run curves_started] | exit [dict get $run curves_status] |\n\n"
if {[dict get $run corners_status] != 0} {

    # Check why run B failed
    # Only f0 outside the row's range at a corner other than tt explains it.
    set outside [lmap corner $corner_names {
        set f0 [dict get $response $corner f0_mhz]
        expr {$corner ne "tt" && ($f0 < 4 || $f0 > 6) ? $corner : [continue]}
    }]
    if {[llength $outside] == 0} {
        fail "run B exited [dict get $run corners_status] with f0 at code 4 inside 4 to 6 MHz at every corner"
    }
    append md "Run B exited [dict get $run corners_status]. signoff sim judges the row centre_frequency at every corner that it is given, and f0 at code 4 lies outside 4 to 6 MHz at [join $outside {, }], where the specification does not bind it. A simulation that failed would leave a run log without its figures, and this page would not be written.\n\n"
}
if {[string match "* --only *" [dict get $run spec_command]]} {
    append md "Run A left every check but those it names out, so its verdict is PARTIAL at best and judges only those.\n\n"
}

# Write the specification table
append md "## Specification\n\n"
append md "Min and max are taken over every corner (and sample) that the row is simulated at, and typ is the run at corner tt. A row of mismatch samples or of a statistic has no single run at tt, so its typ is left empty. Every figure is on the extracted layout.\n\n"
append md "| Row | Figure | Limit | Min | Typ (tt) | Max | Unit | Worst at | Figures | Status | Run |\n"
append md "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n"
foreach entry $specification {
    lassign $entry name least typical greatest count
    set row $spec($name)
    set about [expr {[dict get $row about] ne "" ? [dict get $row about] : "[dict get $row figure]"}]
    set cells [list $name $about [dict get $table($name) limit]]
    foreach value [list $least $typical $greatest] {
        lappend cells [expr {$value eq "" ? "" : [figure $value]}]
    }
    lappend cells [dict get $table($name) unit] [dict get $table($name) where] $count [dict get $table($name) status] $run_a
    append md "| [join [lmap cell $cells {string map {| \\|} $cell}] { | }] |\n"
}
append md "\n"

# Write the figures of the benches
append md "## Figures at each code\n\n"
append md "These are printed by the benches themselves at every corner on the extracted cells. The rows thd and dynamic_range judge the worst of codes 0, 4 and 7, and supply_current judges code 7. The other figures are given without a limit.\n\n"
append md "| Figure | Bench | tt | Least (corner) | Greatest (corner) | Run |\n| --- | --- | --- | --- | --- | --- |\n"
foreach {label figures name scale bench run} [list \
    "f0 at code 0 (MHz)" $response f0_code0_mhz 1 bandpass_ac $run_b \
    "f0 at code 4 (MHz)" $response f0_mhz 1 bandpass_ac $run_b \
    "f0 at code 7 (MHz)" $response f0_code7_mhz 1 bandpass_ac $run_b \
    "Peak gain at code 0 (dB)" $response gain_code0_db 1 bandpass_ac $run_b \
    "Peak gain at code 4 (dB)" $response gain_db 1 bandpass_ac $run_b \
    "Peak gain at code 7 (dB)" $response gain_code7_db 1 bandpass_ac $run_b \
    "Filter Q at code 0" $response q_code0 1 bandpass_ac $run_b \
    "Filter Q at code 4" $response q 1 bandpass_ac $run_b \
    "Filter Q at code 7" $response q_code7 1 bandpass_ac $run_b \
    "Supply current at code 0 (uA)" $supply idd_code0_ua 1 supply $run_a \
    "Supply current at code 4 (uA)" $supply idd_code4_ua 1 supply $run_a \
    "Supply current at code 7 (uA)" $supply idd_code7_ua 1 supply $run_a \
    "L at 1 MHz, code 0 (uH)" $inductor l_code0_uh 1 inductor_code $run_a \
    "L at 1 MHz, code 4 (uH)" $inductor l_code4_uh 1 inductor_code $run_a \
    "L at 1 MHz, code 7 (uH)" $inductor l_code7_uh 1 inductor_code $run_a \
    "Inductor Q at 1 MHz, code 0" $inductor q_code0 1 inductor_code $run_a \
    "Inductor Q at 1 MHz, code 4" $inductor q_code4 1 inductor_code $run_a \
    "Inductor Q at 1 MHz, code 7" $inductor q_code7 1 inductor_code $run_a \
    "THD at 60 mV, code 0 (%)" $thd thd_code0_pct 1 bandpass_thd $run_a \
    "THD at 60 mV, code 4 (%)" $thd thd_code4_pct 1 bandpass_thd $run_a \
    "THD at 60 mV, code 7 (%)" $thd thd_code7_pct 1 bandpass_thd $run_a \
    "Input for 5 % THD, code 0 (mV peak)" $dynamic a5_code0_mv 1 bandpass_dr $run_a \
    "Input for 5 % THD, code 4 (mV peak)" $dynamic a5_code4_mv 1 bandpass_dr $run_a \
    "Input for 5 % THD, code 7 (mV peak)" $dynamic a5_code7_mv 1 bandpass_dr $run_a \
    "Input-referred noise, code 0 (uV rms)" $dynamic vn_in_code0_uv 1 bandpass_dr $run_a \
    "Input-referred noise, code 4 (uV rms)" $dynamic vn_in_code4_uv 1 bandpass_dr $run_a \
    "Input-referred noise, code 7 (uV rms)" $dynamic vn_in_code7_uv 1 bandpass_dr $run_a \
    "Dynamic range, code 0 (dB)" $dynamic dr_code0_db 1 bandpass_dr $run_a \
    "Dynamic range, code 4 (dB)" $dynamic dr_code4_db 1 bandpass_dr $run_a \
    "Dynamic range, code 7 (dB)" $dynamic dr_code7_db 1 bandpass_dr $run_a] {
    append md "| $label | $bench [spread $figures $name $scale] $run |\n"
}
append md "\n"

# Write the conditions
append md [string map [list @BARS@ "the reruns of `tclsh xschem/tb/bar_noise.tcl`, without and with `--temperature`, at commit 592c710 on the bandpass_dr runs of the sign-off run at commit 4719a74, which the Duiren README gives in its section Pins of duiren_bandpass"] {## Conditions

Every figure of runs A, B, D and E is simulated with ngspice on the cells extracted from their layout, at 3.3 V and with a 2 uA reference into `iref`. Runs A and B cover the eleven corners of the specification, each with its own temperature and its own resistor and capacitor corner, and runs D and E cover tt alone. The figures hold on 3.3 V only: on 3.0 V, code 7 loses 43 % of its Q at ff_hot and is mostly resistive at fs_hot (Q 0.31 against 2.18 on 3.3 V), because MB1, the p-channel source of I1, leaves saturation (runs run2_ff_hot_3v0, run6_hot_3v0 and run9_hot_reference at commit def2d47, in the Duiren report Crossings of the transistor and passive corners, section The inductor at code 7 on a 3.0 V supply).

- The band-pass benches load `out` with 100 fF.
- The input is driven at V(vcm) of the same cell, copied by an ideal source in the testbench. In the noise run it is copied through a noiseless low-pass, so the noise of `vcm` does not reach `in`.
- f0, the peak gain, the filter Q and the bandwidth come from an AC sweep of `in` to `out` from 100 kHz to 100 MHz at 100 points a decade. f0 is the peak of the response and Q is f0 over the -3 dB bandwidth.
- L and Q of the inductor are taken from the impedance at `ind` at 1 MHz, at every code.
- The supply current is the current from the 3.3 V supply, the reference included, at each code.
- THD is taken at the corner's own f0 with 60 mV peak at `in`, over harmonics 2 to 9, at codes 0, 4 and 7.
- The input-referred noise is the output noise integrated from 10 kHz to 1 GHz, divided by the peak gain. The dynamic range is 20*log10(a5/sqrt(2)/vn_in), where a5 is the input amplitude at which THD first rises past 5 %.
- ngspice gives the body of the kit's xhigh_po resistor no thermal noise, so the noise of the bias filter bars and of RF is left out of the dynamic range above. It also drops the bar's temperature coefficients, so every bar keeps its value at the models' nominal 25 C at every corner. When every bar was replaced by a plain resistor of its value, the dynamic range fell by 1.15 to 1.82 dB at every corner, to 50.80 dB at the worst (sf_cold, code 0). When each bar also followed the kit's temperature coefficients, it fell by 0.93 to 1.63 dB, to 50.53 dB at the worst (sf_cold, code 0). Both figures come from @BARS@.
- The Monte Carlo figures are mismatch samples at tt with signoff's fixed seed.

}]

# Write the plots
append md {## Plots

### Centre frequency over the corners

f0 at codes 0, 4 and 7 at every corner, from run B.

![f0 over the corners](datasheet/centre_frequency_corners.svg)

### L and Q against code

L and Q of duiren_inductor at 1 MHz at every code and corner, from the bench inductor_code of run A.

![L against code](datasheet/inductance_code.svg)

![Q against code](datasheet/quality_code.svg)

### L against frequency

L of duiren_inductor at code 4 from 10 kHz to 100 MHz, one curve a corner, drawn by CACE on the schematic netlist (run C). The axes are in H and Hz. With eleven corners the colours repeat, so tt and fs_hot share one.

![L against frequency](cace/schematic/inductance_frequency.png)

![Impedance against frequency](cace/schematic/impedance_frequency.png)

### Band-pass figures and THD against code

f0, the peak gain and the filter Q of duiren_bandpass at every code and corner, and THD at 60 mV peak at codes 0, 4 and 7, drawn by CACE on the schematic netlist (run C). THD is drawn as a fraction.

![f0 against code](cace/schematic/centre_frequency_code.png)

![Peak gain against code](cace/schematic/peak_gain_code.png)

![Filter Q against code](cace/schematic/filter_q_code.png)

![THD against code](cace/schematic/thd_code.png)

### Monte Carlo of f0

f0 at code 4 over 200 mismatch samples at tt (run D).

![Histogram of f0](reports/monte_carlo_f0.svg)

}

# Write the plots of the curves
# A THD curve that ends below its greatest point and an L that turns
# negative are named, because a reader would take either for a fault.
set falling {}
foreach code $checked_codes {
    set rows [dict get $thd_curves $code]
    set greatest [lindex [lsort -real -index 1 $rows] end]
    if {[lindex $rows end 1] < [lindex $greatest 1]} {
        lappend falling "at code $code above [format %g [expr {1e3 * [lindex $greatest 0]}]] mV"
    }
}
set thd_fall [expr {[llength $falling] ? " THD falls again [join $falling { and }]. This datasheet does not examine its cause." : ""}]
set lowest [tcl::mathfunc::min {*}[lmap row $inductor_rows {lindex $row 1}]]
set inductor_sign [expr {$lowest < 0 ? " L and Q turn negative at the top of the sweep, where the inductor turns capacitive." : ""}]
set f0_range "[figure [dict get $responses 0 f0_mhz]] MHz at code 0 to [figure [dict get $responses 7 f0_mhz]] MHz at code 7"
append md [string map [list @CORNER@ $curve_corner @F0@ $f0_range @E@ $run_e @FALL@ $thd_fall @SIGN@ $inductor_sign @FT@ [format %g [expr {100 * $f0_tolerance}]] \
    @GT@ [format %g $gain_tolerance] @IT@ [format %g [expr {100 * $inductor_tolerance}]] \
    @TT@ [format %g [expr {100 * $thd_tolerance}]] @NT@ [format %g [expr {100 * $noise_tolerance}]]] {### Response against frequency at every code

The gain `|V(out)/V(in)|` of duiren_bandpass at each code from 0 to 7, from an AC sweep from 100 kHz to 100 MHz at 100 points a decade, at @CORNER@, from the bench bandpass_response of run @E@. The input sits at V(vcm) with 1 V AC on top, and `out` is loaded with 100 fF. The peak rises from @F0@.

![Response against frequency](datasheet/response_frequency.svg)

### L and Q against frequency

L = Im(Z)/(2 pi f) and Q = Im(Z)/Re(Z) of duiren_inductor at code 4, with Z the impedance at `ind` driven by 1 A AC, from 10 kHz to 100 MHz at 50 points a decade, at @CORNER@, from the bench inductor_frequency of run @E@. `vcm` is left open.@SIGN@

![L against frequency](datasheet/inductance_frequency.svg)

![Q against frequency](datasheet/quality_frequency.svg)

### THD against input amplitude

THD over harmonics 2 to 9 of duiren_bandpass at codes 0, 4 and 7, with a sine of 10 to 600 mV peak at `in` at the code's own f0, at @CORNER@, from the bench bandpass_thd_amplitude of run @E@. f0 and THD are found as bandpass_thd finds them.@FALL@

![THD against input amplitude](datasheet/thd_amplitude.svg)

### Input-referred noise density

The output noise density of duiren_bandpass divided by `|V(out)/V(in)|` at each frequency, at codes 0, 4 and 7, from 10 kHz to 1 GHz at 50 points a decade, at @CORNER@, from the bench bandpass_noise_density of run @E@. The input's DC drive passes through a noiseless low-pass, as in bandpass_dr. ngspice gives the xhigh_po bars no thermal noise, so their noise is missing here, as it is from the dynamic range.

![Input-referred noise density](datasheet/noise_density.svg)

### Checks of the curves

`make datasheet` fails, and writes no datasheet, unless every curve of run @E@ agrees with the figures that the sign-off benches printed at the same corner and code:

- The peak of each response, found as bandpass_ac finds it, lies within @FT@ % of bandpass_ac's f0 and within @GT@ dB of its peak gain in run B, at codes 0, 4 and 7. The peaks must also rise with the code from code 0 to code 7.
- L and Q at 1 MHz, interpolated in log frequency, lie within @IT@ % of those of inductor_code in run A.
- The point at 60 mV of each THD curve lies within @TT@ % of bandpass_thd's THD in run A.
- The output noise density, squared and integrated from 10 kHz to 1 GHz, over the greatest gain of the sweep, lies within @NT@ % of bandpass_dr's vn_in in run A.

A missing, empty or unparsed curve fails too. Every tolerance is far inside the factor of 2 that a wrong scale would give. In this run the checks gave:

| Figure | From the curve | Signed off by | Signed off | Difference | Tolerance |
| --- | --- | --- | --- | --- | --- |
}]
foreach check $checks {
    append md "| [join $check { | }] |\n"
}

# Write the model's tolerance
# The judge of make model-compare holds the tolerance, so the datasheet reads
# it from there and states no second copy.
source [file join [file dirname [file dirname [file normalize [info script]]]] xschem tb model_judge.tcl]
set model_labels {l_error_pct "L at 1 MHz" q_error_pct "Q at 1 MHz" f0_error_pct "Centre frequency of the band-pass"}
append md "\n## Verilog-A model\n\n"
append md "`models/lossy_inductor.va` is a linear small-signal model of duiren_inductor between `ind` and `vss`, for AC analysis of a system around the filter. It holds gm1 and gm2 as transconductors, the conductances and capacitances of x and `ind`, and the pole of x. `make models` compiles it with OpenVAF, and `make size` writes its parameters for every corner and code into `build/sizing/lossy_inductor.tsv`. `make model-compare` compares it with the extracted cells at code 4, at tt, ss_hot and ff_cold, and fails when an error (model - cell) / cell is past its tolerance:\n\n"
append md "| Figure at code 4 | Tolerance |\n| --- | --- |\n"
dict for {name label} $model_labels {
    if {![dict exists $duiren::model_judge::tolerance $name]} {
        fail "the model judge holds no tolerance for $name"
    }
    append md "| $label | [dict get $duiren::model_judge::tolerance $name] % |\n"
}
append md "\nThe tolerance is stated for code 4 only. The model does not give the DC level of `ind`, distortion or noise. At code 0 and ff_cold its f0 lay 10.4 % above the extracted cell's and its L 13.3 % below, in the one-off runs at codes 0 and 7 of the report Verilog-A model against the extracted cells (section Other runs).\n"
write_text ${--output} $md
say "wrote ${--output}"
