#!/usr/bin/env tclsh
# Lossy-inductor model against the extracted cell

# Name the inputs
# The parameter file is found from the project root above this script, so
# that a copy of the project reads its own build.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set parameters [file join $root build sizing lossy_inductor.tsv]
set code 4
set model_columns {gm1 gm2 c1 c_xi c_ind g_x g_ind tau_gm1}
set filter_columns {rf cf c_load}
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# Give the log lines that make a run worthless
set error_pattern {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^\s*Undefined parameter|Unable to open|Message: .*(failed to|cannot open|mismatched)|^\s*Too (few|many) parameters for subcircuit|could not find a valid modelname|unknown model type|Warning from checkvalid|[Uu]nknown subckt|no such vector|singular matrix|failed!\s*$|^\s*\w+\s*=\s*failed\s*$}

# Report progress on stderr
# stdout carries the figures alone, which signoff reads.
proc say {message} {
    puts stderr "model_compare: $message"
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

# Write a whole file
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Convert a finite number
proc to_number {text} {
    global number_pattern
    if {![regexp $number_pattern $text] || [catch {expr {double($text)}} value]
            || abs($value) > 1.7976931348623157e308} {
        return ""
    }
    return $value
}

# Take the row of one corner and code from the parameter file
# Lines that start with # are skipped. The column line comes before the
# rows, every row must be whole, and every value a number, so that a damaged
# file is never half read. The frequency, the transconductances, C1, RF and
# CF must lie above zero and the rest at zero or above. The result is a
# dict of the wanted columns.
proc parameter_row {text corner code wanted path} {
    set columns {}
    set row {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        set shown [string map [list \t {\t}] $line]
        if {$columns eq ""} {
            set columns $fields
            foreach name [concat corner code frequency_hz $wanted] {
                if {$name ni $columns} {
                    fail "$path line $number: the column line has no $name (\"$shown\")"
                }
            }
            if {[llength [lsort -unique $columns]] != [llength $columns]} {
                fail "$path line $number: the column line names a column twice (\"$shown\")"
            }
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            fail "$path line $number: a row needs [llength $columns] fields separated by tabs, not \"$shown\""
        }
        set values {}
        foreach name $columns word $fields {
            if {$name eq "corner"} {
                if {![regexp {^[a-z][a-z0-9_]*$} $word]} {
                    fail "$path line $number: \"$word\" is not a corner name"
                }
            } elseif {$name eq "code"} {
                if {![regexp {^[0-7]$} $word]} {
                    fail "$path line $number: code is \"$word\", not a code from 0 to 7"
                }
            } else {
                set value [to_number $word]
                if {$name in {frequency_hz gm1 gm2 c1 rf cf}} {
                    if {$value eq "" || $value <= 0} {
                        fail "$path line $number: $name is \"$word\", not a number above zero"
                    }
                } elseif {$value eq "" || $value < 0} {
                    fail "$path line $number: $name is \"$word\", not a number of zero or more"
                }
                set word $value
            }
            dict set values $name $word
        }
        if {[dict get $values corner] eq $corner && [dict get $values code] == $code} {
            if {[llength $row]} {
                fail "$path line $number: a second row for corner $corner and code $code"
            }
            set row $values
        }
    }
    if {$columns eq ""} {
        fail "$path has no column line"
    }
    if {[llength $row] == 0} {
        fail "$path has no row for corner $corner and code $code"
    }
    return $row
}

# Give the levels of the code pins
proc code_pins {code} {
    return [lmap bit {0 1 2} {expr {($code >> $bit) & 1 ? "vdd" : "0"}}]
}

# Give the model card of a parameter row
proc model_card {row} {
    global model_columns
    set words [lmap name $model_columns {format %s=%.10g $name [dict get $row $name]}]
    return ".model duiren_lossy lossy_inductor [join $words { }]"
}

# Write the deck of the inductor
# The cell and the model each take 1 A of AC current into their terminal,
# so that v(ind) is the impedance, at the one frequency of the prediction.
proc inductor_deck {row} {
    global env code
    set frequency [dict get $row frequency_hz]
    return [join [list \
        "* model_compare inductor at $env(SIGNOFF_CORNER), code $code" \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"$env(SIGNOFF_NETLIST)\"" \
        "Vdd vdd 0 \{vdd\}" \
        "Iref 0 iref 2u" \
        "xcell vdd 0 ind_cell vcm iref [join [code_pins $code] { }] duiren_inductor" \
        "Icell 0 ind_cell dc 0 ac 1" \
        [model_card $row] \
        "nmodel ind_model 0 duiren_lossy" \
        "Imodel 0 ind_model dc 0 ac 1" \
        ".ac lin 1 [format %.12g $frequency] [format %.12g $frequency]" \
        ".control" \
        "set num_threads=1" \
        "run" \
        "let omega = 2 * pi * real(frequency)" \
        "foreach name cell model" \
        "  let z_re_\$name = real(v(ind_\$name))" \
        "  let z_im_\$name = imag(v(ind_\$name))" \
        "  print z_re_\$name" \
        "  print z_im_\$name" \
        "end" \
        "print omega" \
        ".endc" \
        ".end"] \n]
}

# Write the deck of the band-pass
# The cell is driven as bandpass_ac drives it, from a copy of its own vcm,
# and the model behind RF and CF of the corner, with the same load on both.
# The peak is the vertex of a parabola through the three highest points, in
# dB against log10 of the frequency.
proc bandpass_deck {row} {
    global env code
    return [join [list \
        "* model_compare bandpass at $env(SIGNOFF_CORNER), code $code" \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"$env(SIGNOFF_NETLIST)\"" \
        "Vdd vdd 0 \{vdd\}" \
        "xcell in_cell out_cell vcm iref [join [code_pins $code] { }] vdd 0 duiren_bandpass" \
        "Iref vdd iref 2u" \
        "Ein drive 0 vcm 0 1" \
        "Vin in_cell drive dc 0 ac 1" \
        "Cload_cell out_cell 0 [format %.10g [dict get $row c_load]]" \
        [model_card $row] \
        "Vin_model in_model 0 dc 0 ac 1" \
        "Rf_model in_model out_model [format %.10g [dict get $row rf]]" \
        "Cf_model out_model 0 [format %.10g [dict get $row cf]]" \
        "Cload_model out_model 0 [format %.10g [dict get $row c_load]]" \
        "nmodel out_model 0 duiren_lossy" \
        ".nodeset v(out_cell)=1.1" \
        ".ac dec 200 100k 100meg" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let offset = v(out_cell) - v(vcm)" \
        "print offset" \
        "run" \
        "let x = log10(real(frequency))" \
        "let count = length(x)" \
        "foreach name cell model" \
        "  let gain = db(v(out_\$name) / v(in_\$name))" \
        "  let peak = 0" \
        "  let k = 1" \
        "  while k < count" \
        "    if gain\[k\] > gain\[peak\]" \
        "      let peak = k" \
        "    end" \
        "    let k = k + 1" \
        "  end" \
        "  let peak_index_\$name = peak" \
        "  if peak > 0" \
        "    if peak < count - 1" \
        "      let d1 = x\[peak - 1\] - x\[peak\]" \
        "      let d3 = x\[peak + 1\] - x\[peak\]" \
        "      let e1 = gain\[peak - 1\] - gain\[peak\]" \
        "      let e3 = gain\[peak + 1\] - gain\[peak\]" \
        "      let a = (e1 * d3 - e3 * d1) / (d1 * d3 * (d1 - d3))" \
        "      let b = (e1 - a * d1 * d1) / d1" \
        "      let f0_\$name = 10 ^ (x\[peak\] - b / (2 * a))" \
        "      print f0_\$name" \
        "    end" \
        "  end" \
        "  print peak_index_\$name" \
        "end" \
        "print count" \
        ".endc" \
        ".end"] \n]
}

# Run one deck and give its printed figures
# A failed run, a log line of the error pattern, a figure that is no number
# or a missing figure fails the bench.
proc run_deck {name deck wanted} {
    global env error_pattern
    set folder $env(SIGNOFF_DIR)
    set path [file join $folder $name.spice]
    set log [file join $folder $name.log]
    write_text $path $deck
    say "$env(SIGNOFF_CORNER): ngspice -b $path"
    set status [catch {exec -ignorestderr -- sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $path < /dev/null 2>@1} output options]
    write_text $log $output
    if {$status} {
        fail "ngspice failed on $path ([lindex [dict get $options -errorcode] end]), see $log"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp $error_pattern $line]} {
            fail "$log: \"[string trim $line]\""
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> figure word]} {
            set value [to_number $word]
            if {$value eq ""} {
                fail "$log: figure $figure is \"$word\", not a number"
            }
            dict set figures [string tolower $figure] $value
        }
    }
    foreach figure $wanted {
        if {![dict exists $figures $figure]} {
            fail "$log has no line \"$figure = number\""
        }
    }
    return $figures
}

# Give the signed error of the model in percent of the cell
proc error_pct {model cell} {
    return [expr {($model - $cell) / $cell * 100.0}]
}

# Read the arguments
set arguments [lassign $argv kind]
if {$kind ni {inductor bandpass}} {
    fail "usage: tclsh xschem/tb/model_compare.tcl inductor|bandpass ?--parameters PATH? ?--code N?"
}
while {[llength $arguments]} {
    set arguments [lassign $arguments option value]
    switch -- $option {
        --parameters {set parameters $value}
        --code {
            if {![regexp {^[0-7]$} $value]} {
                fail "--code takes 0 to 7, not \"$value\""
            }
            set code $value
        }
        default {fail "unknown argument \"$option\""}
    }
}

# Read the run's corner and files
foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file isfile $env($name)]} {
        fail "$name names $env($name), which does not exist"
    }
}
set corner $env(SIGNOFF_CORNER)
set wanted $model_columns
if {$kind eq "bandpass"} {
    lappend wanted {*}$filter_columns
}
set row [parameter_row [read_text $parameters "parameter file"] $corner $code $wanted $parameters]

# Compare L and Q
if {$kind eq "inductor"} {
    set figures [run_deck model_inductor [inductor_deck $row] \
        {z_re_cell z_im_cell z_re_model z_im_model omega}]
    set omega [dict get $figures omega]
    if {abs($omega / (2 * acos(-1)) - [dict get $row frequency_hz]) > 1e-6 * [dict get $row frequency_hz]} {
        fail "the deck ran at [expr {$omega / (2 * acos(-1))}] Hz, not at the [dict get $row frequency_hz] Hz of $parameters"
    }
    foreach name {cell model} {
        set re [dict get $figures z_re_$name]
        set im [dict get $figures z_im_$name]
        if {$re <= 0 || $im <= 0} {
            fail "$corner: the $name is not inductive at [dict get $row frequency_hz] Hz (Z = $re + j$im Ohm)"
        }
        set l($name) [expr {$im / $omega * 1e6}]
        set q($name) [expr {$im / $re}]
        say "$corner: $name L [format %.5g $l($name)] uH, Q [format %.5g $q($name)]"
    }
    puts [format "l_model_uh = %.6g" $l(model)]
    puts [format "l_cell_uh = %.6g" $l(cell)]
    puts [format "l_error_pct = %.4f" [error_pct $l(model) $l(cell)]]
    puts [format "q_model = %.6g" $q(model)]
    puts [format "q_cell = %.6g" $q(cell)]
    puts [format "q_error_pct = %.4f" [error_pct $q(model) $q(cell)]]
    exit 0
}

# Compare the centre frequency
set figures [run_deck model_bandpass [bandpass_deck $row] {offset count peak_index_cell peak_index_model}]
if {abs([dict get $figures offset]) > 0.3} {
    fail "$corner: out of the cell sits [dict get $figures offset] V from its vcm at the operating point, more than 0.3 V"
}
foreach name {cell model} {
    if {![dict exists $figures f0_$name]} {
        fail "$corner: the peak of the $name lies at point [expr {int([dict get $figures peak_index_$name])}] of [expr {int([dict get $figures count])}], at an end of the sweep"
    }
    set f0($name) [expr {[dict get $figures f0_$name] / 1e6}]
    say "$corner: $name f0 [format %.5g $f0($name)] MHz"
}
puts [format "f0_model_mhz = %.6g" $f0(model)]
puts [format "f0_cell_mhz = %.6g" $f0(cell)]
puts [format "f0_error_pct = %.4f" [error_pct $f0(model) $f0(cell)]]
