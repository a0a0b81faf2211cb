# Band-pass trial over the coded bias

# Find the decks and the kit's models
# The path of the models goes into each run's setup.spice, so the kit is
# found under PDK_ROOT from the environment.
set here [file dirname [file normalize [info script]]]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "trial: PDK_ROOT is not set; it must name the folder that holds sky130A"
    exit 2
}
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file isfile $kit]} {
    puts stderr "trial: no models at $kit"
    exit 2
}

# Set the codes of the trial
set codes {0 4 7}

# Set the THD search
set thd_limit 5.0
set low 0.06
set high 1.0
set steps 8
set scan {0.07 0.08 0.1 0.13 0.17 0.22 0.3 0.4 0.53 0.7 1.0}
set scan_steps 6

# Give the process and temperature of a corner name
# The trial has ideal RF and CF, so the res and cap parts of a corner are
# left out.
proc corner_setup {corner} {
    if {![regexp {^(tt|ss|ff|sf|fs)(_cold|_hot)?$} $corner -> process suffix]} {
        error "unknown corner $corner"
    }
    set temp [dict get {"" 27 _cold -40 _hot 125} $suffix]
    return [list $process $temp]
}

# Write the setup of one run
proc write_setup {folder corner code amp freq} {
    global kit cf rf
    lassign [corner_setup $corner] process temp
    set handle [open [file join $folder setup.spice] w]
    puts $handle "* Corner and bias of one trial run"
    puts $handle ".lib $kit $process"
    puts $handle ".temp $temp"
    puts $handle ".param code0=[expr {$code & 1}] code1=[expr {($code >> 1) & 1}] code2=[expr {($code >> 2) & 1}] cf=$cf rf=$rf amp=$amp freq=$freq"
    puts $handle ".csparam freq_hz = $freq"
    close $handle
}

# Give the resistance of one res_xhigh_po_0p35 bar at a corner
# One ngspice operating point, 10 mV across a bar of the given length,
# at the corner's process and temperature.
proc kit_resistance {folder corner length} {
    global kit
    lassign [corner_setup $corner] process temp
    set handle [open [file join $folder resistor.spice] w]
    puts $handle "* One filter resistor bar of the trial"
    puts $handle ".lib $kit $process"
    puts $handle ".temp $temp"
    puts $handle "va a 0 0.01"
    puts $handle "xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=$length mult=1"
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "op"
    puts $handle "let ohms = 0.01 / abs(i(va))"
    puts $handle "print ohms"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    set figures [run_deck $folder resistor.spice]
    if {![dict exists $figures ohms] || [dict get $figures ohms] <= 0} {
        error "no resistance of the bar in $folder"
    }
    return [dict get $figures ohms]
}

# Prepare a run folder
# ngspice gives the body of the kit's res_xhigh_po_0p35, a
# voltage-dependent resistor, no noise, so each filter resistor bar of the
# cell becomes a plain resistor of the corner's own value, which ngspice
# gives its 4kTR. The bars carry no DC current, so their voltage
# coefficients play no part.
proc prepare {folder corner} {
    global here cell
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa"
    puts $handle "set ng_nomodcheck"
    close $handle
    set handle [open $cell]
    set text [read $handle]
    close $handle
    set lines {}
    set count 0
    set values [dict create]
    foreach line [split $text \n] {
        set pattern {^X(\S+) (\S+) (\S+) \S+ sky130_fd_pr__res_xhigh_po_0p35 L=(\S+) mult=1( m=1)?$}
        if {[regexp $pattern $line -> name a b length]} {
            if {![dict exists $values $length]} {
                dict set values $length [kit_resistance $folder $corner $length]
            }
            set line "R$name $a $b [dict get $values $length]"
            incr count
        } elseif {[string match -nocase "*res_xhigh_po*" $line]} {
            error "unparsed filter resistor line in $cell: $line"
        }
        lappend lines $line
    }
    puts "trial:   $count filter resistor bars as plain resistors of [join [dict values $values] {, }] Ohm"
    set handle [open [file join $folder duiren_inductor.spice] w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    file copy [file join $here bandpass_code.spice] [file join $folder bandpass.spice]
    foreach name {code_range_ac.spice code_range_thd.spice} {
        file copy [file join $here $name] $folder
    }
}

# Run one deck and collect its printed figures
proc run_deck {folder deck} {
    set log [file join $folder [file rootname $deck].log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b $deck > [file tail $log] 2>&1"} message]} {
        error "ngspice failed on $deck in $folder: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice reports \"$line\" in $log"
        }
        if {[regexp {^([a-z0-9_]+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "figure $name reads $value in $log"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Find the peak of the response
# A parabola in log frequency through the three highest points places it.
proc find_peak {path} {
    set handle [open $path]
    set points {}
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 2} {
            lappend points $line
        }
    }
    close $handle
    set best 0
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {[lindex $points $i 1] > [lindex $points $best 1]} {
            set best $i
        }
    }
    if {$best == 0 || $best == [llength $points] - 1} {
        error "the response in $path peaks at the edge of the sweep"
    }
    lassign [lindex $points [expr {$best - 1}]] f0 y0
    lassign [lindex $points $best] f1 y1
    lassign [lindex $points [expr {$best + 1}]] f2 y2
    set shift [expr {0.5*($y0 - $y2)/($y0 - 2*$y1 + $y2)}]
    set frequency [expr {exp(log($f1) + $shift*(log($f1) - log($f0)))}]
    set gain [expr {$y1 - 0.25*($y0 - $y2)*$shift}]
    return [list $frequency $gain]
}

# Read the integrated noise terms
# Every term must be a finite number and none may be negative.
proc read_noise {path} {
    set handle [open $path]
    set total ""
    set count 0
    foreach line [split [read $handle] \n] {
        if {![regexp {^(onoise_total\S*) = (\S+)$} [string trim $line] -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || $value < 0} {
            error "noise term $name reads $value in $path"
        }
        incr count
        if {$name eq "onoise_total"} {
            set total $value
        }
    }
    close $handle
    if {$total eq "" || $count < 2} {
        error "no integrated output noise in $path"
    }
    return $total
}

# Measure THD at one amplitude
proc measure_thd {folder corner code amp freq} {
    write_setup $folder $corner $code $amp $freq
    set figures [run_deck $folder code_range_thd.spice]
    if {![dict exists $figures thd_pct]} {
        error "no THD in $folder"
    }
    return [dict get $figures thd_pct]
}

# Run one corner at one code
proc run_case {corner code stage} {
    global thd_limit low high steps scan scan_steps trial
    set curve {}
    set folder [file join build trial_tuning_code $trial ${corner}_code$code]
    puts "trial: $corner code $code"
    prepare $folder $corner

    # Measure the operating point, the response and the noise
    write_setup $folder $corner $code $low 5e6
    set figures [run_deck $folder code_range_ac.spice]
    foreach name {vcm_dc idd_ua offset_mv mb1_headroom mb2_headroom m1_vov} {
        if {![dict exists $figures $name]} {
            error "figure $name is missing in $folder"
        }
    }
    lassign [find_peak [file join $folder response.txt]] f0 gain
    set vn_out [read_noise [file join $folder noise_terms.txt]]
    set vn_in [expr {$vn_out/$gain}]
    set result [dict merge $figures [dict create f0_mhz [expr {$f0/1e6}] peak_gain $gain \
        vn_out_uv [expr {1e6*$vn_out}] vn_in_uv [expr {1e6*$vn_in}]]]
    if {$stage eq "ac"} {
        return $result
    }

    # Check THD at the lower bound
    set thd [measure_thd $folder $corner $code $low $f0]
    puts [format "trial:   THD %.3f %% at %.0f mV" $thd [expr {1e3*$low}]]
    dict set result thd_pct $thd
    if {$thd > $thd_limit} {
        puts "trial:   THD at the lower bound is over $thd_limit %, so no search is made"
        dict set result status "THD over $thd_limit % at [expr {1e3*$low}] mV"
        return $result
    }

    # Bisect for the THD limit
    lassign [bisect $folder $corner $code $f0 $low $high $steps] a5 capped
    dict set result a5_mv [expr {1e3*$a5}]
    dict set result dr_db [expr {20*log10($a5/sqrt(2)/$vn_in)}]
    dict set result status [expr {$capped ? "a5 capped at 1 V" : "ok"}]

    # Scan the amplitude for the first crossing
    # THD need not rise with the amplitude, so the bisection alone can step
    # over a crossing near the lower bound.
    set previous $low
    set first ""
    foreach amp $scan {
        set thd [measure_thd $folder $corner $code $amp $f0]
        puts [format "trial:   scan, THD %.3f %% at %.1f mV" $thd [expr {1e3*$amp}]]
        lappend curve [format "%.0f:%.3g" [expr {1e3*$amp}] $thd]
        if {$thd > $thd_limit} {
            set first $amp
            break
        }
        set previous $amp
    }
    dict set result scan [join $curve " "]
    if {$first eq ""} {
        set a5_first $high
    } else {
        lassign [bisect $folder $corner $code $f0 $previous $first $scan_steps] a5_first capped
    }
    dict set result a5_first_mv [expr {1e3*$a5_first}]
    dict set result dr_first_db [expr {20*log10($a5_first/sqrt(2)/$vn_in)}]
    return $result
}

# Bisect for the THD limit between two amplitudes
proc bisect {folder corner code f0 lo hi steps} {
    global thd_limit
    set top $hi
    set capped 1
    for {set step 1} {$step <= $steps} {incr step} {
        set amp [expr {($lo + $hi)/2}]
        set thd [measure_thd $folder $corner $code $amp $f0]
        puts [format "trial:   step %d, THD %.3f %% at %.1f mV" $step $thd [expr {1e3*$amp}]]
        if {$thd > $thd_limit} {
            set hi $amp
            set capped 0
        } else {
            set lo $amp
        }
    }
    if {$capped} {
        return [list $top 1]
    }
    return [list [expr {($lo + $hi)/2}] 0]
}

# Run every case and tabulate
if {[llength $argv] < 6 || [lindex $argv 0] ni {ac full} || ![string is double -strict [lindex $argv 1]]
        || ![string is double -strict [lindex $argv 2]]} {
    puts stderr "usage: tclsh xschem/tb/trial/run_tuning_code.tcl ac|full CF_PF RF_KOHM CELL NAME CORNER ..."
    exit 2
}
lassign $argv stage cf rf cell trial
set cf ${cf}p
set rf ${rf}k
if {![file isfile $cell]} {
    puts stderr "trial: no cell netlist $cell"
    exit 2
}
set columns {f0_mhz peak_gain vn_out_uv vn_in_uv thd_pct a5_mv dr_db a5_first_mv dr_first_db m1_vov mb1_headroom mb2_headroom idd_ua offset_mv vcm_dc}
file mkdir [file join build trial_tuning_code $trial]
foreach corner [lrange $argv 5 end] {
    set table [file join build trial_tuning_code $trial ${stage}_$corner.tsv]
    set handle [open $table w]
    puts $handle [join [list corner code {*}$columns status scan] \t]
    foreach code $codes {
        if {[catch {run_case $corner $code $stage} result]} {
            puts stderr "trial: $result"
            exit 1
        }
        set row [list $corner $code]
        foreach name $columns {
            lappend row [expr {[dict exists $result $name] ? [format %.4g [dict get $result $name]] : "-"}]
        }
        foreach name {status scan} {
            lappend row [expr {[dict exists $result $name] ? [dict get $result $name] : "-"}]
        }
        puts $handle [join $row \t]
        puts "trial: [join $row { }]"
    }
    close $handle
    puts "trial: wrote $table"
}
