# Datasheet tests

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Name the script and the cases
set script doc/datasheet.tcl
set cases [file join $duiren::cases datasheet]
set corners {tt ss_hot ff_cold}

# Name what each bench prints
set printed {
    inductor_code {l_code0_uh l_code1_uh l_code2_uh l_code3_uh l_code4_uh l_code5_uh l_code6_uh l_code7_uh
                   q_code0 q_code1 q_code2 q_code3 q_code4 q_code5 q_code6 q_code7}
    supply {idd_code0_ua idd_code1_ua idd_code2_ua idd_code3_ua idd_code4_ua idd_code5_ua idd_code6_ua idd_code7_ua}
    bandpass_thd {thd_code0_pct thd_code4_pct thd_code7_pct}
    bandpass_dr {dr_code0_db dr_code4_db dr_code7_db vn_in_code0_uv vn_in_code4_uv vn_in_code7_uv
                 a5_code0_mv a5_code4_mv a5_code7_mv}
    bandpass_ac {f0_code0_mhz f0_mhz f0_code7_mhz gain_code0_db gain_db gain_code7_db q_code0 q q_code7}
}

# Give a bench figure at a corner
# THD at code 0 is greatest at ss_hot and at code 4 greatest at ff_cold, so
# the least and greatest are picked in both orders. f0 rises with the code.
proc value {name corner} {
    set order [dict get {tt 0 ss_hot 1 ff_cold -1} $corner]
    switch -- $name {
        thd_code0_pct {return [expr {2.0 + $order}]}
        thd_code4_pct {return [expr {2.0 - $order}]}
        f0_code0_mhz {return [expr {3.0 + $order}]}
        f0_mhz {return [expr {5.0 + 2 * $order}]}
        f0_code7_mhz {return [expr {7.0 + $order}]}
        default {return [expr {10.0 + $order}]}
    }
}

# Set the curves of run E
# Each curve agrees exactly with the figures of value at tt. A tweak scales
# or shifts one of them, or adds a narrow second hump of the given height in
# dB (or times the gain for the noise) at the given multiple of f0.
set f0_by_code {0 3.0 1 3.4 2 3.9 3 4.4 4 5.0 5 5.6 6 6.3 7 7.0}
set amplitudes {0.01 0.015 0.02 0.03 0.04 0.06 0.08 0.11 0.15 0.2 0.27 0.36 0.48 0.6}
set plain_tweaks {f0_scale 1.0 gain_shift 0.0 hump_height {} hump_at 1.0 l_scale 1.0 q_scale 1.0
    l_negative 0 thd_scale 1.0 thd_fall 0 noise_scale 1.0 noise_hump {} noise_hump_at 1.0}

# Give a frequency sweep of N points a decade
proc sweep {start stop per_decade} {
    set count [expr {int(round($per_decade * log10($stop / $start)))}]
    set frequencies {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend frequencies [expr {$start * 10.0 ** ($k / double($per_decade))}]
    }
    return $frequencies
}

# Give the gain in dB of a band-pass of quality Q with its peak at f0
proc band_db {f f0 peak q} {
    return [expr {$peak - 10 * log10(1 + $q ** 2 * ($f / $f0 - $f0 / $f) ** 2)}]
}

# Write the curve files of one code
proc curve_files {folder code tweaks} {
    set tweaks [dict merge $::plain_tweaks $tweaks]
    dict with tweaks {}
    set base [file join $folder curves spec]

    # Write the response
    set f0 [expr {1e6 * [dict get $::f0_by_code $code] * $f0_scale}]
    set text "frequency gain_db\n"
    foreach f [sweep 1e5 1e8 100] {
        set gain [band_db $f $f0 [expr {10.0 + $gain_shift}] 0.5]
        if {$hump_height ne ""} {
            set gain [expr {max($gain, [band_db $f [expr {$f0 * $hump_at}] [expr {10.0 + $hump_height}] 5])}]
        }
        append text [format "%.10e %.10e\n" $f $gain]
    }
    duiren::spit [file join $base bandpass_response tt response_code$code.txt] $text

    # Write L and Q at code 4
    if {$code == 4} {
        set text "frequency l_uh q\n"
        foreach f [sweep 1e4 1e8 50] {
            set l [expr {$l_scale * (10.0 + 2 * log10($f / 1e6))}]
            if {$l_negative && $f > 5e7} {
                set l [expr {-$l}]
            }
            append text [format "%.10e %.10e %.10e\n" $f $l [expr {$q_scale * (10.0 - log10($f / 1e6))}]]
        }
        duiren::spit [file join $base inductor_frequency tt inductor_code4.txt] $text
    }
    if {$code ni {0 4 7}} {
        return
    }

    # Write THD against amplitude
    set text "amplitude_v thd_pct\n"
    set at_60mv [expr {$thd_scale * [value thd_code${code}_pct tt]}]
    foreach amplitude $::amplitudes {
        set thd [expr {$at_60mv * $amplitude / 0.06}]
        if {$thd_fall && $amplitude > 0.3} {
            set thd [expr {$at_60mv * 0.3 / $amplitude}]
        }
        append text "$amplitude $thd\n"
    }
    duiren::spit [file join $base bandpass_thd_amplitude tt thd_code$code.txt] $text

    # Write the noise densities
    # The output density is white, so its integral is exact, and it is set
    # so that the total over the greatest gain is bandpass_dr's vn_in.
    set frequencies [sweep 1e4 1e9 50]
    set gains [lmap f $frequencies {expr {10 ** ([band_db $f 5e6 0.0 0.5] / 20) * 0.2}}]
    set greatest [tcl::mathfunc::max {*}$gains]
    if {$noise_hump ne ""} {
        set gains [lmap f $frequencies gain $gains {
            expr {max($gain, $noise_hump * 0.2 * 10 ** ([band_db $f [expr {5e6 * $noise_hump_at}] 0.0 5] / 20))}
        }]
    }
    set density [expr {$noise_scale * 1e-6 * [value vn_in_code${code}_uv tt] * $greatest / sqrt(1e9 - 1e4)}]
    set text "frequency onoise_spectrum inoise_spectrum\n"
    foreach f $frequencies gain $gains {
        append text [format "%.10e %.10e %.10e\n" $f $density [expr {$density / $gain}]]
    }
    duiren::spit [file join $base bandpass_noise_density tt noise_code$code.txt] $text
}

# Write the run folders of a case
# A change is {drop BENCH CORNER} to leave a log out, {delete NAME} to leave
# a file out, {file NAME TEXT} to write a file in place of the committed one,
# or {tweak CODE TWEAKS} to change the curves of one code.
proc inputs {folder changes} {
    foreach name {limits.toml table.md values.csv report.json run.txt readme.md} {
        file copy [file join $::cases $name] [file join $folder $name]
    }
    foreach {bench names} $::printed {
        set base [expr {$bench eq "bandpass_ac" ? "corners/spec" : "spec"}]
        foreach corner $::corners {
            set text "Circuit: $bench\n"
            foreach name $names {
                append text "$name = [value $name $corner]\n"
            }
            duiren::spit [file join $folder $base $bench $corner run.log] $text
        }
    }
    foreach code {0 1 2 3 4 5 6 7} {
        set tweaks {}
        foreach change $changes {
            if {[lindex $change 0] eq "tweak" && [lindex $change 1] == $code} {
                set tweaks [dict merge $tweaks [lindex $change 2]]
            }
        }
        curve_files $folder $code $tweaks
    }
    file mkdir [file join $folder spec]
    foreach name {table.md values.csv} {
        file rename [file join $folder $name] [file join $folder spec $name]
    }
    foreach change $changes {
        lassign $change action first second
        switch -- $action {
            drop {file delete [file join $folder spec $first $second run.log]}
            delete {file delete [file join $folder $first]}
            file {duiren::spit [file join $folder $first] $second}
        }
    }
}

# Write a datasheet from a case
# The result is {code stdout stderr datasheet}, with the datasheet's text or "".
proc datasheet {name {changes {}}} {
    set folder [duiren::fresh datasheet/$name]
    inputs $folder $changes
    set output [file join $folder datasheet.md]
    set result [duiren::tcl $::script --spec [file join $folder spec] \
        --report [file join $folder report.json] --limits [file join $folder limits.toml] \
        --readme [file join $folder readme.md] --run [file join $folder run.txt] \
        --corners [file join $folder corners] --curves [file join $folder curves] \
        --output $output --plots [file join $folder plots]]
    lappend result [expr {[file exists $output] ? [duiren::slurp $output] : ""}]
    return $result
}

# Give the cells of one row of a table
proc row {result first} {
    lassign $result code stdout stderr text
    if {$code != 0} {
        return "code $code, stderr {$stderr}"
    }
    foreach line [split $text \n] {
        if {[string match "| $first |*" $line]} {
            return [lmap cell [split [string map {"\\|" "/"} [string trim $line " |"]] |] {string trim $cell}]
        }
    }
    return "no row $first"
}

# Give the error of a failed run
proc failure {result} {
    lassign $result code stdout stderr text
    return [list $code [string match "*datasheet: error:*" $stderr] [string length $text]]
}

test datasheet-1.1 {the first line says the datasheet is generated and by what} -body {
    set text [lindex [datasheet known] 3]
    string match "Generated by `make datasheet` (doc/datasheet.tcl) from signoff's*commit 0000000*" [lindex [split $text \n] 0]
} -result 1

test datasheet-1.2 {min, typ at tt and max of a row greatest at ff_cold} -body {
    lrange [row [datasheet known] rising] 3 6
} -result {3 5 7 MHz}

test datasheet-1.3 {min, typ at tt and max of a row greatest at ss_hot} -body {
    lrange [row [datasheet known] falling] 3 6
} -result {2.5 5 7.5 uA}

test datasheet-1.4 {a row of samples has no typ and counts its samples} -body {
    set cells [row [datasheet known] sampled]
    list [lrange $cells 3 5] [lindex $cells 8]
} -result {{4.2 {} 5.9} 3}

test datasheet-1.5 {a stretch row keeps its status and names its run} -body {
    lrange [row [datasheet known] stretch_area] 9 10
} -result {{missed (stretch)} A}

test datasheet-1.6 {bench figures pick the least and greatest corner in both orders} -body {
    set result [datasheet known]
    list [lrange [row $result "THD at 60 mV, code 0 (%)"] 2 4] [lrange [row $result "THD at 60 mV, code 4 (%)"] 2 4]
} -result {{2 {1 (ff_cold)} {3 (ss_hot)}} {2 {1 (ss_hot)} {3 (ff_cold)}}}

test datasheet-1.7 {the pin table and the DC requirement come from the README} -body {
    set text [lindex [datasheet known] 3]
    list [string match "*| in | input | Filter input |*" $text] [string match "*Drive `in` at V(vcm).*" $text]
} -result {1 1}

test datasheet-1.8 {the plots are written} -body {
    datasheet known
    lmap name {inductance_code quality_code centre_frequency_corners} {
        file exists [file join $duiren::work datasheet known plots $name.svg]
    }
} -result {1 1 1}

# Give a case file with one line replaced
proc replaced {name old new} {
    set text [encoding convertfrom utf-8 [duiren::slurp [file join $::cases $name]]]
    if {[string first $old $text] < 0} {
        error "$old is not in $name"
    }
    return [string map [list $old $new] $text]
}

test datasheet-2.1 {a missing table fails} -body {
    failure [datasheet no_table {{delete spec/table.md}}]
} -result {1 1 0}

test datasheet-2.2 {missing values fail} -body {
    failure [datasheet no_values {{delete spec/values.csv}}]
} -result {1 1 0}

test datasheet-2.3 {an unparsed line of the table fails} -body {
    failure [datasheet table_garbled [list [list file spec/table.md \
        [replaced table.md "| stretch_area | at most 100 |" "| stretch_area at most 100 |"]]]]
} -result {1 1 0}

test datasheet-2.4 {a value that is no number fails} -body {
    failure [datasheet value_garbled [list [list file spec/values.csv \
        [replaced values.csv "rising,ss_hot,3," "rising,ss_hot,three,"]]]]
} -result {1 1 0}

test datasheet-2.5 {a least of the table that disagrees with the values fails} -body {
    failure [datasheet least_disagrees [list [list file spec/values.csv \
        [replaced values.csv "rising,ss_hot,3," "rising,ss_hot,3.5,"]]]]
} -result {1 1 0}

test datasheet-2.6 {a row of the table that the specification lacks fails} -body {
    failure [datasheet unknown_row [list [list file spec/table.md \
        [replaced table.md "| Figure that is greatest at ff_cold |" "| Another figure |"]]]]
} -result {1 1 0}

test datasheet-2.7 {a row of the specification missing from the table fails} -body {
    failure [datasheet missing_row [list [list file spec/table.md \
        [replaced table.md "| stretch_area | at most 100 | 120 | um2 | the bounding box of duiren_bandpass | 120 | 120 | missed (stretch) |\n" ""]]]]
} -result {1 1 0}

test datasheet-2.8 {a missing run log of a bench fails} -body {
    failure [datasheet no_log {{drop bandpass_thd ss_hot}}]
} -result {1 1 0}

test datasheet-2.9 {a run log that lacks a figure fails} -body {
    failure [datasheet log_short [list [list file spec/supply/tt/run.log "idd_code0_ua = 1\n"]]]
} -result {1 1 0}

test datasheet-2.10 {a report that is not JSON fails} -body {
    failure [datasheet report_garbled {{file report.json "verdict PARTIAL"}}]
} -result {1 1 0}

test datasheet-2.11 {an unparsed line of the record of the runs fails} -body {
    failure [datasheet run_garbled [list [list file run.txt [replaced run.txt "spec_status = 0" "spec_status 0"]]]]
} -result {1 1 0}

test datasheet-2.13 {a status that signoff does not write fails} -body {
    failure [datasheet status_unknown [list [list file spec/table.md \
        [replaced table.md "| 3 | 7 | met |" "| 3 | 7 | fine |"]]]]
} -result {1 1 0}

test datasheet-2.12 {a README without the pin table fails} -body {
    failure [datasheet no_pins {{file readme.md "# Case\n"}}]
} -result {1 1 0}

# Give the band-pass log of a corner with f0 at code 4 in place
proc centred_log {corner} {
    set text "Circuit: bandpass_ac\n"
    foreach name [dict get $::printed bandpass_ac] {
        append text "$name = [expr {$name eq "f0_mhz" ? 5.0 : [value $name $corner]}]\n"
    }
    return $text
}

test datasheet-3.1 {a failed run B is explained by f0 outside the row at other corners} -body {
    set text [lindex [datasheet corners_failed [list [list file run.txt [replaced run.txt "corners_status = 0" "corners_status = 1"]]]] 3]
    string match "*Run B exited 1.*lies outside 4 to 6 MHz at ss_hot, ff_cold, where*" $text
} -result 1

test datasheet-3.2 {a failed run B with f0 inside the row at every other corner fails} -body {
    failure [datasheet corners_failed_inside [list \
        [list file run.txt [replaced run.txt "corners_status = 0" "corners_status = 1"]] \
        [list file corners/spec/bandpass_ac/ss_hot/run.log [centred_log ss_hot]] \
        [list file corners/spec/bandpass_ac/ff_cold/run.log [centred_log ff_cold]]]]
} -result {1 1 0}

# Give the exit code of a failed run, whether its error matches and the
# length of the datasheet
proc refused {result pattern} {
    lassign $result code stdout stderr text
    return [list $code [regexp -- $pattern $stderr] [string length $text]]
}

# Name the curve files of run E
proc curve {bench name} {
    return [file join curves spec $bench tt $name]
}

# Give the text of a committed curve with one line changed
# The curve is written by the known case, so it is read from there.
proc curve_replaced {bench name old new} {
    datasheet known
    set text [duiren::slurp [file join $duiren::work datasheet known [curve $bench $name]]]
    if {[string first $old $text] < 0} {
        error "$old is not in $name"
    }
    return [string map [list $old $new] $text]
}

test datasheet-4.1 {the four curve plots are written and named in the datasheet} -body {
    set text [lindex [datasheet known] 3]
    lmap name {response_frequency inductance_frequency quality_frequency thd_amplitude noise_density} {
        expr {[file exists [file join $duiren::work datasheet known plots $name.svg]] && [string match "*(datasheet/$name.svg)*" $text]}
    }
} -result {1 1 1 1 1}

test datasheet-4.2 {the response plot holds one curve of 301 points a code} -body {
    datasheet known
    set svg [duiren::slurp [file join $duiren::work datasheet known plots response_frequency.svg]]
    lmap {whole points} [regexp -all -inline {<polyline [^>]*points="([^"]*)"} $svg] {llength $points}
} -result {301 301 301 301 301 301 301 301}

test datasheet-4.3 {run E is named with its command and each check with its figures} -body {
    set result [datasheet known]
    list [lindex [row $result E] 2] [row $result "f0 of bandpass_response at code 4 (MHz)"] \
        [row $result "vn_in of bandpass_noise_density, code 7 (uV rms)"]
} -result [list "`signoff sim signoff/datasheet.toml bandpass_response inductor_frequency bandpass_thd_amplitude bandpass_noise_density --corner tt --samples 0 -j 2 --out curves`" \
    {{f0 of bandpass_response at code 4 (MHz)} 5 {bandpass_ac at tt in run B} 5 {0.000 %} {1 %}} \
    {{vn_in of bandpass_noise_density, code 7 (uV rms)} 10 {bandpass_dr at tt in run A} 10 {0.000 %} {2 %}}]

# Check each tolerance just inside and just past it
# f0 is checked against run B, within 1 %, and its peak gain within 0.1 dB.
# L and Q at 1 MHz are checked against inductor_code, THD at 60 mV against
# bandpass_thd and the integrated noise against bandpass_dr, within 2 %.
set number 4
foreach {name code tweak inside past figure} {
    f0_above 4 f0_scale 1.009 1.011 {f0 of bandpass_response at code 4}
    f0_below 0 f0_scale 0.991 0.989 {f0 of bandpass_response at code 0}
    f0_code7 7 f0_scale 1.009 1.011 {f0 of bandpass_response at code 7}
    gain_above 7 gain_shift 0.09 0.11 {Peak gain of bandpass_response at code 7}
    gain_below 0 gain_shift -0.09 -0.11 {Peak gain of bandpass_response at code 0}
    inductance 4 l_scale 1.019 1.021 {L of inductor_frequency at 1 MHz}
    inductance_below 4 l_scale 0.981 0.979 {L of inductor_frequency at 1 MHz}
    quality 4 q_scale 1.019 1.021 {Q of inductor_frequency at 1 MHz}
    thd_code0 0 thd_scale 1.019 1.021 {THD of bandpass_thd_amplitude at 60 mV, code 0}
    thd_code7 7 thd_scale 0.981 0.979 {THD of bandpass_thd_amplitude at 60 mV, code 7}
    noise_code4 4 noise_scale 1.019 1.021 {vn_in of bandpass_noise_density, code 4}
    noise_code0 0 noise_scale 0.981 0.979 {vn_in of bandpass_noise_density, code 0}
} {
    incr number
    test datasheet-4.$number "$name: a curve just inside its tolerance passes and one just past it fails" -body {
        list [lindex [datasheet ${name}_inside [list [list tweak $code [list $tweak $inside]]]] 0] \
            [refused [datasheet ${name}_past [list [list tweak $code [list $tweak $past]]]] "error: [string map {( \\(} $figure].*more than the"]
    } -result {0 {1 1 0}}
}

# Pick the peak and the greatest gain in both orders
# A second, lower hump below or above the band must not move the peak of
# the response or the greatest gain of the noise curve, and a higher hump
# must be the one picked, so that the check fails.
test datasheet-4.20 {a lower hump below the response's peak leaves the peak in place} -body {
    lindex [datasheet hump_below {{tweak 4 {hump_height -3 hump_at 0.25}}}] 0
} -result 0

test datasheet-4.21 {a lower hump above the response's peak leaves the peak in place} -body {
    lindex [datasheet hump_above {{tweak 4 {hump_height -3 hump_at 4}}}] 0
} -result 0

test datasheet-4.22 {a higher hump above the response's peak is picked and fails} -body {
    refused [datasheet hump_higher {{tweak 7 {hump_height 3 hump_at 4}}}] {f0 of bandpass_response at code 7 \(MHz\) is 28}
} -result {1 1 0}

test datasheet-4.23 {a higher hump below the response's peak is picked and fails} -body {
    refused [datasheet hump_higher_below {{tweak 0 {hump_height 3 hump_at 0.5}}}] {f0 of bandpass_response at code 0 \(MHz\) is 1.5}
} -result {1 1 0}

test datasheet-4.24 {a lower gain hump on either side of the band leaves the noise in place} -body {
    list [lindex [datasheet noise_hump_below {{tweak 4 {noise_hump 0.7 noise_hump_at 0.05}}}] 0] \
        [lindex [datasheet noise_hump_above {{tweak 4 {noise_hump 0.7 noise_hump_at 20}}}] 0]
} -result {0 0}

test datasheet-4.25 {a higher gain hump on either side of the band is picked and fails} -body {
    list [refused [datasheet noise_higher_below {{tweak 7 {noise_hump 1.5 noise_hump_at 0.05}}}] {code 7 \(uV rms\) is 6.6}] \
        [refused [datasheet noise_higher_above {{tweak 7 {noise_hump 1.5 noise_hump_at 20}}}] {code 7 \(uV rms\) is 6.6}]
} -result {{1 1 0} {1 1 0}}

test datasheet-4.26 {a THD curve that falls after its greatest point is named, a rising one is not} -body {
    set text [lindex [datasheet thd_fall {{tweak 7 {thd_fall 1}}}] 3]
    list [regexp {THD falls again at code 7 above 270 mV\.} $text] [string match "*THD falls again*" [lindex [datasheet known] 3]]
} -result {1 0}

test datasheet-4.27 {an L that turns negative is named} -body {
    set text [lindex [datasheet l_negative {{tweak 4 {l_negative 1}}}] 3]
    list [string match "*L and Q turn negative at the top of the sweep*" $text] [string match "*turn negative*" [lindex [datasheet known] 3]]
} -result {1 0}

test datasheet-5.1 {a missing response curve fails} -body {
    refused [datasheet no_response [list [list delete [curve bandpass_response response_code5.txt]]]] {no curve at .*response_code5.txt}
} -result {1 1 0}

test datasheet-5.2 {an empty THD curve fails} -body {
    refused [datasheet thd_empty [list [list file [curve bandpass_thd_amplitude thd_code4.txt] ""]]] {thd_code4.txt is empty}
} -result {1 1 0}

test datasheet-5.3 {a THD curve with its header alone fails} -body {
    refused [datasheet thd_header [list [list file [curve bandpass_thd_amplitude thd_code4.txt] "amplitude_v thd_pct\n"]]] {thd_code4.txt holds 0 points}
} -result {1 1 0}

test datasheet-5.4 {a noise value that is no number fails} -body {
    refused [datasheet noise_nan [list [list file [curve bandpass_noise_density noise_code7.txt] \
        [regsub {\n(\S+) \S+ } [curve_replaced bandpass_noise_density noise_code7.txt frequency frequency] "\n\\1 nan "]]]] {noise_code7.txt is not a number: 'nan'}
} -result {1 1 0}

test datasheet-5.5 {a curve of the wrong columns fails} -body {
    refused [datasheet inductor_header [list [list file [curve inductor_frequency inductor_code4.txt] \
        [curve_replaced inductor_frequency inductor_code4.txt "frequency l_uh q" "frequency q l_uh"]]]] {inductor_code4.txt does not begin with the columns}
} -result {1 1 0}

test datasheet-5.6 {a line with a value missing fails} -body {
    refused [datasheet thd_short [list [list file [curve bandpass_thd_amplitude thd_code0.txt] \
        [curve_replaced bandpass_thd_amplitude thd_code0.txt "\n0.2 " "\n0.2\n"]]]] {unparsed line in .*thd_code0.txt: 0.2;}
} -result {1 1 0}

test datasheet-5.7 {a frequency that does not rise fails} -body {
    set text [curve_replaced bandpass_response response_code2.txt "frequency gain_db\n" ""]
    set lines [split [string trim $text] \n]
    refused [datasheet response_order [list [list file [curve bandpass_response response_code2.txt] \
        "frequency gain_db\n[join [linsert [lreplace $lines 10 10] 11 [lindex $lines 10]] \n]\n"]]] {frequency does not rise in .*response_code2.txt}
} -result {1 1 0}

test datasheet-5.8 {a response whose highest point ends the sweep fails} -body {
    refused [datasheet peak_at_end {{tweak 7 {f0_scale 20}}}] {response_code7.txt lies at the end of its sweep}
} -result {1 1 0}

test datasheet-5.9 {two response curves swapped fail, because the peak must rise with the code} -body {
    set one [curve_replaced bandpass_response response_code1.txt frequency frequency]
    set two [curve_replaced bandpass_response response_code2.txt frequency frequency]
    refused [datasheet response_swapped [list [list file [curve bandpass_response response_code1.txt] $two] \
        [list file [curve bandpass_response response_code2.txt] $one]]] {the peak of code 2 at 3.4 MHz}
} -result {1 1 0}

test datasheet-5.10 {a THD curve without a point at 60 mV fails} -body {
    refused [datasheet thd_no_60mv [list [list file [curve bandpass_thd_amplitude thd_code7.txt] \
        [regsub {\n0\.06 [^\n]*} [curve_replaced bandpass_thd_amplitude thd_code7.txt amplitude amplitude] ""]]]] {thd_code7.txt has no point at 60 mV}
} -result {1 1 0}

test datasheet-5.11 {a noise curve that stops short of 1 GHz fails} -body {
    set text [string trim [curve_replaced bandpass_noise_density noise_code0.txt frequency frequency]]
    refused [datasheet noise_short [list [list file [curve bandpass_noise_density noise_code0.txt] \
        "[join [lrange [split $text \n] 0 end-1] \n]\n"]]] {noise_code0.txt runs from 10000 to 9.5499e\+08 Hz}
} -result {1 1 0}

test datasheet-5.12 {a missing inductor curve fails} -body {
    refused [datasheet no_inductor [list [list delete [curve inductor_frequency inductor_code4.txt]]]] {no curve at .*inductor_code4.txt}
} -result {1 1 0}

test datasheet-5.13 {a failed run E fails} -body {
    refused [datasheet curves_failed [list [list file run.txt [replaced run.txt "curves_status = 0" "curves_status = 1"]]]] {run E exited 1}
} -result {1 1 0}

test datasheet-5.14 {a record without run E fails} -body {
    refused [datasheet no_run_e [list [list file run.txt [regsub -all {curves_[a-z]+ = [^\n]*\n} [duiren::slurp [file join $cases run.txt]] ""]]]] {run.txt has no curves_command}
} -result {1 1 0}

cleanupTests
