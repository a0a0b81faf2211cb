#!/usr/bin/env tclsh
# Datasheet of duiren_bandpass

package require csv
package require json

# Name the inputs and outputs
set options [dict create \
    --spec build/signoff/duiren/spec \
    --report build/signoff/duiren/report.json \
    --limits signoff/duiren.limits.toml \
    --readme README.md \
    --corners build/datasheet/corners \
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
set run_keys {spec_command spec_commit spec_started spec_status corners_command corners_commit corners_started corners_status}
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
foreach key {spec_status corners_status} {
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

# Write the datasheet
set md "Generated by `make datasheet` (doc/datasheet.tcl) from signoff's spec/table.md and spec/values.csv of sign-off run A at commit [dict get $run spec_commit] and from the benches' run logs of runs A and B below. Run `make datasheet` again to replace it, rather than editing it.\n\n"
append md "# duiren_bandpass\n\n"
append md "duiren_bandpass is a tunable band-pass filter for SKY130 at 3.3 V. A gyrator-C active inductor (duiren_inductor) forms a parallel resonator with CF (MIM) and is driven from `in` through RF (xhigh_po), so `out` is the inductor terminal. Two thick-oxide NMOS transconductors and a grounded MOS capacitor make the gyrator, and a mirror from an external 2 uA reference at `iref` biases it. The 3-bit code on `code0` to `code2` raises both bias currents of the gyrator step by step, so L falls and the centre frequency rises with the code. Code 4 is the nominal setting. The filter selects little (a Q near 0.4) and has a peak gain near -12.6 dB, because RF and the inductor's own conductance divide the input.\n\n"
append md "## Pins\n\n$pin_table\n"
append md "## Input DC level\n\n$dc_requirement\n\n"

# Write the runs
append md "## Runs\n\nEvery figure below names the run that made it.\n\n"
append md "| Run | What | Command | Commit | Started | Result |\n| --- | --- | --- | --- | --- | --- |\n"
append md "| $run_a | Sign-off of the specification on the extracted cells | `[dict get $run spec_command]` | [dict get $run spec_commit] | [dict get $run spec_started] | SIGNOFF [dict get $report verdict] of [dict get $report name] with signoff [dict get $report version], exit [dict get $run spec_status], duiren_bandpass.gds sha256 $layout_hash... |\n"
append md "| $run_b | bandpass_ac at every corner on the extracted cell | `[dict get $run corners_command]` | [dict get $run corners_commit] | [dict get $run corners_started] | exit [dict get $run corners_status] |\n"
append md "| $run_c | CACE datasheet on the schematic netlist | `make cace` on branch bp-cace | | 2026-12-25 13:53 UTC | pass (CACE is not the sign-off) |\n"
append md "| $run_d | Monte Carlo at tt, 200 samples, seed 0, extracted cells | `make mc` | 8070773 | 2026-12-25 14:29 UTC | exit 0 |\n\n"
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
append md [string map [list @BARS@ "the run of `tclsh xschem/tb/bar_noise.tcl` on the sign-off run of 25 December 2026 that the Duiren README gives in its section Pins of duiren_bandpass"] {## Conditions

Every figure of runs A, B and D is simulated with ngspice on the cells extracted from their layout, at 3.3 V and with a 2 uA reference into `iref`, at the eleven corners of the specification, each with its own temperature and its own resistor and capacitor corner.

- The band-pass benches load `out` with 100 fF.
- The input is driven at V(vcm) of the same cell, copied by an ideal source in the testbench. In the noise run it is copied through a noiseless low-pass, so the noise of `vcm` does not reach `in`.
- f0, the peak gain, the filter Q and the bandwidth come from an AC sweep of `in` to `out` from 100 kHz to 100 MHz at 400 points a decade. f0 is the peak of the response and Q is f0 over the -3 dB bandwidth.
- L and Q of the inductor are taken from the impedance at `ind` at 1 MHz, at every code.
- The supply current is the current from the 3.3 V supply, the reference included, at each code.
- THD is taken at the corner's own f0 with 60 mV peak at `in`, over harmonics 2 to 9, at codes 0, 4 and 7.
- The input-referred noise is the output noise integrated from 10 kHz to 1 GHz, divided by the peak gain. The dynamic range is 20*log10(a5/sqrt(2)/vn_in), where a5 is the input amplitude at which THD first rises past 5 %.
- ngspice gives the body of the kit's xhigh_po resistor no thermal noise, so the noise of the bias filter bars and of RF is left out of the dynamic range above. When every bar was replaced by a plain resistor of its value, the dynamic range fell by 1.15 to 1.82 dB at every corner, to 50.80 dB at the worst (sf_cold, code 0), in @BARS@. That rerun was not repeated for run A.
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

### Plots that are not drawn yet

No bench saves these, so they are missing from this datasheet:

- The band-pass response against frequency at every code. bandpass_ac prints only the figures of codes 0, 4 and 7.
- Q of the inductor against frequency. CACE computes it but draws no plot.
- THD against input amplitude. bandpass_dr scans the amplitude but prints only a5.
- The input-referred noise density. bandpass_dr prints only the integrated noise.
}
write_text ${--output} $md
say "wrote ${--output}"
