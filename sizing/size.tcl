#!/usr/bin/env tclsh
# Duiren sizing from a target

source [file join [file dirname [file normalize [info script]]] engine.tcl]
source [file join [file dirname [file normalize [info script]]] kit.tcl]

namespace eval duiren::sizing {
    variable corner_order {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}
    variable report_codes {0 1 2 3 4 5 6 7}
}

# Read the corner list of the characterisation
proc duiren::sizing::corner_table {root} {
    set path [file join $root char corners.tcl]
    set corners [read_script $path "the corner list" corners]
    if {[catch {dict size $corners}]} {
        fail "the corner list $path is not a dict"
    }
    return $corners
}

# Give the corner names
proc duiren::sizing::corner_names {root} {
    return [dict keys [corner_table $root]]
}

# Give the capacitor setting of a corner
proc duiren::sizing::corner_cap {root corner} {
    set corners [corner_table $root]
    if {![dict exists $corners $corner cap]} {
        fail "the corner list gives no capacitor setting for $corner"
    }
    return [dict get $corners $corner cap]
}

# Give the resistor setting of a corner
proc duiren::sizing::corner_res {root corner} {
    set corners [corner_table $root]
    if {![dict exists $corners $corner res]} {
        fail "the corner list gives no resistor setting for $corner"
    }
    return [dict get $corners $corner res]
}

# Give the device list of the sized cell
# The bias is the same at every code: the code pins switch the diode units
# of stages A and B, each unit behind its own pfet switch, and a fixed
# unit's switch has its gate on vss, so that it matches the others.
proc duiren::sizing::device_list {design} {
    variable nfet_finger
    variable pfet_finger
    variable stage_a
    variable stage_b
    variable stage_a_output
    variable stage_b_mirror
    variable diode_width
    variable switch_width
    variable switch_length
    variable filter_resistor_length
    variable filter_resistor_segments
    variable filter_resistor_width
    variable filter_cap_width
    variable filter_cap_length
    set target [dict get $design target]
    set core [dict get $design core_l]
    set mirror [dict get $design mirror_l]
    set n $nfet_finger
    set p $pfet_finger
    set c1 [expr {[dict get $target c1] eq "mim" ? "cap_mim_m3_1" : "nfet_g5v0d10v5"}]
    set nfet nfet_g5v0d10v5
    set pfet pfet_g5v0d10v5
    set resistor res_xhigh_po_0p35
    set devices [list \
        M1  [list block core model $nfet d x     g ind   s vss b vss w $n l $core nf [dict get $design nf1]] \
        M2  [list block core model $nfet d vdd   g x     s ind b vss w $n l $core nf [dict get $design nf2]] \
        MR  [list block core model $nfet d vcm   g vcm   s vss b vss w $n l $core nf [dict get $design nf1]] \
        C1  [list block core model $c1 d vss g x s vss b vss w [dict get $design c1_w] l [dict get $design c1_l] nf [dict get $design c1_nf]] \
        MD  [list block bias model $nfet d iref  g iref  s vss b vss w $n l $mirror nf 1] \
        MN  [list block bias model $nfet d abias g iref  s vss b vss w $n l $mirror nf 1]]

    # List the switched diodes
    foreach {stage line prefix} [list $stage_a abias A $stage_b pbias P] {
        dict for {group count} $stage {
            set suffix [expr {$group eq "fixed" ? "F" : "C[string index $group end]"}]
            set gate [expr {$group eq "fixed" ? "vss" : $group}]
            set source "s[string tolower $prefix]_$group"
            lappend devices M$prefix$suffix [list block bias model $pfet d $line g $line s $source b vdd \
                w $diode_width l $mirror nf $count]
            lappend devices S$prefix$suffix [list block bias model $pfet d $source g $gate s vdd b vdd \
                w $switch_width l $switch_length nf $count]
        }
    }

    # List the chain and the output legs
    set filter [list w $filter_resistor_width l $filter_resistor_length nf $filter_resistor_segments]
    lappend devices \
        MAO [list block bias model $pfet d nmid  g abias s vdd b vdd w $diode_width l $mirror nf $stage_a_output] \
        MDB [list block bias model $nfet d nmid  g nmid  s vss b vss w $n l $mirror nf 1] \
        MNB [list block bias model $nfet d pbias g nmid  s vss b vss w $n l $mirror nf $stage_b_mirror] \
        RP  [list block bias model $resistor d pbias g pbias s pbias_f b vss {*}$filter] \
        CP  [list block bias model $nfet d vss g pbias_f s vss b vss w $filter_cap_width l $filter_cap_length nf 1] \
        MB1 [list block bias model $pfet d x     g pbias_f s vdd b vdd w $p l $mirror nf [dict get $target i1_units]] \
        MBR [list block bias model $pfet d vcm   g pbias_f s vdd b vdd w $p l $mirror nf [dict get $target i1_units]] \
        MQ  [list block bias model $pfet d nbias g pbias_f s vdd b vdd w $p l $mirror nf 1] \
        MD2 [list block bias model $nfet d nbias g nbias s vss b vss w $n l $mirror nf 1] \
        RN  [list block bias model $resistor d nbias g nbias s nbias_f b vss {*}$filter] \
        CN  [list block bias model $pfet d vdd g nbias_f s vdd b vdd w $filter_cap_width l $filter_cap_length nf 1] \
        MB2 [list block bias model $nfet d ind   g nbias_f s vss b vss w $n l $mirror nf [dict get $target i2_units]]
    return $devices
}

# Write the sized design
proc duiren::sizing::write_design {design path target_path} {
    set target [dict get $design target]
    set lines [list "# generated by sizing/size.tcl from $target_path, do not edit" "" \
        "# Give the sized cell at tuning code [dict get $target code]" \
        "set design \{" \
        "    cell [dict get $target cell]" \
        "    code [dict get $target code]" \
        "    iref_ua [dict get $target iref_ua]" \
        "    blocks \{" \
        "        core \{ports \{vdd vss ind x vcm\}\}" \
        "        bias \{ports \{vdd vss iref x ind vcm code0 code1 code2\}\}" \
        "    \}" \
        "    devices \{"]
    foreach {name device} [device_list $design] {
        lappend lines [format "        %-4s \{%s\}" $name $device]
    }
    lappend lines "    \}" "\}"
    if {[dict exists $design filter rf_l]} {
        variable rf_width
        set filter [dict get $design filter]
        lappend lines "" "# Give the band-pass cell around it" \
            "# X1 is the inductor, with its terminal ind on out." \
            "set bandpass \{" \
            "    cell duiren_bandpass" \
            "    ports \{in out vcm iref code0 code1 code2 vdd vss\}" \
            "    inductor \{cell [dict get $target cell] pins \{vdd vdd vss vss ind out vcm vcm iref iref code0 code0 code1 code1 code2 code2\}\}" \
            "    devices \{" \
            "        RF   \{model res_xhigh_po_0p35 d in g in s out b vss w $rf_width l [dict get $filter rf_l] nf 1\}" \
            "        CF   \{model cap_mim_m3_1 d vss g out s vss b vss w [dict get $filter cf_w] l [dict get $filter cf_l] nf [dict get $filter cf_nf]\}" \
            "    \}" "\}"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Choose a design among the candidates
# Only candidates whose current sources keep the least headroom count. With
# no DR budget (an inductor target) the shortest lengths win. Where some meet
# the DR budget, the shortest lengths among them win. Where none does, every
# candidate within 0.5 dB of the best worst-case DR counts as equal, and the
# shortest lengths among those win, because the estimate is not finer than
# that.
proc duiren::sizing::choose {candidates budget {headroom_min 0.0}} {
    set saturated [lmap design $candidates {
        expr {[lindex [dict get $design worst_headroom] 0] >= $headroom_min ? $design : [continue]}
    }]
    if {[llength $saturated] == 0} {
        fail "every candidate leaves a current source less than $headroom_min V above VDS,sat at some corner and code"
    }
    if {$budget eq ""} {
        set floor ""
    } else {
        set best [tcl::mathfunc::max {*}[lmap design $saturated {lindex [dict get $design worst_dr] 0}]]
        set floor [expr {$best >= $budget ? $budget : $best - 0.5}]
    }
    set chosen {}
    foreach design $saturated {
        if {$floor ne "" && [lindex [dict get $design worst_dr] 0] < $floor} continue
        set length [expr {[dict get $design core_l] + [dict get $design mirror_l]}]
        if {$chosen eq "" || $length < [lindex $chosen 0]} {
            set chosen [list $length $design]
        }
    }
    return [lindex $chosen 1]
}

# Give the stage rank of a refusal
# A pair refused at a later step of the sizing came nearer to the target,
# so its refusal is the one that the final message gives.
proc duiren::sizing::stage_rank {stage} {
    return [dict get {overdrive 1 headroom_tt 1 inductance 2 tolerance 3 headroom 4 centre_frequency 5} $stage]
}

# Size one pair of lengths
# The result is {1 design} for a candidate, or {0 refusal} with the refusal
# a dict of stage, score and message. Of two refusals at one stage, the one
# with the lower score came nearer.
proc duiren::sizing::size_pair {target tables core mirror} {
    variable corner_order
    variable report_codes
    set tt [dict get $tables tt]
    set frequency [figure [expr {[dict get $target frequency_hz] / 1e6}]]
    set tolerance [dict get $target tolerance_pct]

    # Solve the core at tt
    try {
        set design [solve_core $target $tt $core $mirror]
    } trap {DUIREN REFUSED} {message options} {
        lassign [dict get $options -errorcode] - - stage score
        if {$stage eq "headroom"} {
            set stage headroom_tt
        }
        return [list 0 [dict create stage $stage score [expr {$score eq "" ? 0 : $score}] message $message]]
    } trap {DUIREN TABLE} {message} {
        return [list 0 [dict create stage inductance score 0 message $message]]
    }

    # Hold L and Q to the tolerance
    set figures [predict $design $tt [dict get $target code]]
    foreach {name key value goal unit} [list l l [expr {[dict get $figures l_h] * 1e6}] [dict get $target l_uh] " uH" \
            q q [dict get $figures q] [dict get $target q] ""] {
        set miss [expr {abs($value / $goal - 1) * 100}]
        if {$miss > [dict get $tolerance $key]} {
            set message "[string toupper $name] at $frequency MHz reaches [figure $value]$unit at best, [figure $miss 3] % from the target [figure $goal]$unit, outside the tolerance of [dict get $tolerance $key] %"
            if {$key eq "q"} {
                append message ": [dict get $design q_note]"
            }
            return [list 0 [dict create stage tolerance score $miss message $message]]
        }
    }

    # Size CF for the centre frequency
    set filter ""
    if {[has_filter $target]} {
        try {
            set filter [draw_filter $design $tt [solve_cf $design $tt]]
        } trap {DUIREN REFUSED} {message} {
            return [list 0 [dict create stage centre_frequency score 0 message $message]]
        }
        dict set design filter $filter
    }

    # Find the least headroom and the worst DR and THD over the corners
    set worst {}
    set worst_thd {}
    set headroom {}
    foreach corner $corner_order {
        foreach code $report_codes {
            set corner_tables [dict get $tables $corner]
            try {
                set op [operating_point $design $corner_tables $code]
                if {$filter ne ""} {
                    set dr [dynamic_range $design $corner_tables $code $filter]
                    if {$worst eq "" || [dict get $dr dr_db] < [lindex $worst 0]} {
                        set worst [list [dict get $dr dr_db] $corner $code]
                    }
                    if {$worst_thd eq "" || [dict get $dr thd_pct] > [lindex $worst_thd 0]} {
                        set worst_thd [list [dict get $dr thd_pct] $corner $code]
                    }
                }
            } trap {DUIREN REFUSED} {message} {
                return [list 0 [dict create stage headroom score 1.0 message $message]]
            } trap {DUIREN TABLE} {message} {
                return [list 0 [dict create stage headroom score 1.0 message "at $corner, code $code: $message"]]
            }
            lassign [least_headroom $op] volts device
            if {$headroom eq "" || $volts < [lindex $headroom 0]} {
                set headroom [list $volts $corner $code $device [dict get $op vx] [dict get $op vind]]
            }
        }
    }
    lassign $headroom volts corner code device vx vind
    set least [dict get $target headroom_min_v]
    if {$volts < $least} {
        set node [expr {$device eq "MB1" ? "V(x) = [figure $vx 3] V" : "V(ind) = [figure $vind 3] V"}]
        set message "$device keeps only [figure $volts 3] V above VDS,sat at $corner, code $code ($node), less than the least headroom of $least V: "
        if {$device eq "MB1"} {
            append message "VGS1 + VGS2 takes too much of the [dict get $target vdd] V supply, so lower I1 and I2 (i1_units, i2_units) or the target L"
        } else {
            append message "VGS1 is too small to hold MB2 in saturation, so raise I1 or lengthen the core"
        }
        return [list 0 [dict create stage headroom score [expr {-$volts}] message $message]]
    }
    dict set design worst_dr $worst
    dict set design worst_thd $worst_thd
    dict set design worst_headroom [lrange $headroom 0 3]
    return [list 1 $design]
}

# Size and predict
proc duiren::sizing::main {argv} {
    variable corner_order
    variable report_codes

    # Read the arguments
    set arguments $argv
    set wiring_path ""
    if {[lindex $arguments 0] eq "--wiring"} {
        set wiring_path [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 3 || $wiring_path eq "" && [lindex $argv 0] eq "--wiring"} {
        fail "usage: size.tcl ?--wiring WIRING? TARGET TABLES OUT"
    }
    lassign $arguments target_path table_folder out
    set root [file dirname [file dirname [file normalize [info script]]]]
    set target [read_target $target_path]
    if {$wiring_path ne ""} {
        dict set target wiring_ff [read_wiring $wiring_path]
        puts "size: wiring capacitance from $wiring_path: [dict get $target wiring_ff] fF"
    }
    set corners [corner_names $root]
    if {[lsort $corners] ne [lsort $corner_order]} {
        fail "the corner list of the characterisation is not the eleven sign-off corners"
    }

    # Load the tables
    set tables {}
    foreach corner $corner_order {
        dict set tables $corner [duiren::tables::load $table_folder $corner]
        dict set tables $corner mim [duiren::kit::mim [corner_cap $root $corner]]
        dict set tables $corner res_sheet [duiren::kit::xhigh_sheet [corner_res $root $corner]]
    }
    puts "size: tables of [llength $corner_order] corners loaded from $table_folder"
    check_lengths $target [dict get $tables tt]

    # Check the supply budget
    set supply7 [supply_current $target 7]
    if {$supply7 * 1e6 > [dict get $target supply_budget_ua]} {
        refuse supply "the supply current at code 7 is [figure [expr {$supply7 * 1e6}]] uA, over the budget of [dict get $target supply_budget_ua] uA"
    }

    # Size each pair of lengths
    set candidates {}
    set refusals {}
    foreach core [dict get $target core_lengths] {
        foreach mirror [dict get $target mirror_lengths] {
            lassign [size_pair $target $tables $core $mirror] ok result
            if {!$ok} {
                puts "size: core L $core, mirror L $mirror: refused: [dict get $result message]"
                lappend refusals [dict merge $result [dict create core $core mirror $mirror]]
                continue
            }
            set design $result
            set worst [dict get $design worst_dr]
            set headroom [dict get $design worst_headroom]
            set line "size: core L $core, mirror L $mirror: M1 [dict get $design nf1] and M2 [dict get $design nf2] fingers, C1 [dict get $design c1_nf] of [dict get $design c1_w] um"
            if {$worst ne ""} {
                append line ", worst DR [figure [lindex $worst 0]] dB ([lrange $worst 1 2])"
            }
            append line ", least headroom [figure [lindex $headroom 0] 3] V ([lindex $headroom 3], [lrange $headroom 1 2])"
            puts $line
            lappend candidates $design
        }
    }

    # Refuse a target that no pair meets
    # The refusal of the pair that came furthest names the cause.
    if {[llength $candidates] == 0} {
        set nearest {}
        foreach refusal $refusals {
            set key [list [stage_rank [dict get $refusal stage]] [expr {-[dict get $refusal score]}]]
            if {$nearest eq "" || [lindex $key 0] > [lindex $nearest 0 0]
                    || [lindex $key 0] == [lindex $nearest 0 0] && [lindex $key 1] > [lindex $nearest 0 1]} {
                set nearest [list $key $refusal]
            }
        }
        set refusal [lindex $nearest 1]
        refuse [dict get $refusal stage] "no pair of lengths meets the target; the nearest, core L [dict get $refusal core] um and mirror L [dict get $refusal mirror] um, was refused: [dict get $refusal message]"
    }

    # Choose the design
    set budget [expr {[has_filter $target] ? [dict get $target dr_budget_db] : ""}]
    set design [choose $candidates $budget [dict get $target headroom_min_v]]
    puts "size: chose core L [dict get $design core_l] um and mirror L [dict get $design mirror_l] um"
    if {$budget ne "" && [lindex [dict get $design worst_dr] 0] < $budget} {
        puts "size: note: no pair meets the dynamic-range budget of $budget dB; the chosen pair gives [figure [lindex [dict get $design worst_dr] 0] 3] dB at [lindex [dict get $design worst_dr] 1], code [lindex [dict get $design worst_dr] 2]"
    }

    # Write the outputs
    file mkdir $out
    write_design $design [file join $out design.tcl] $target_path
    write_prediction $design $tables [file join $out prediction.tsv] $target_path
    write_bench_parameters $design [file join $out bench.spice] $target_path
    write_model_parameters $design $tables [file join $out lossy_inductor.tsv] $target_path
    write_c1_probe $design [file join $out c1_probe.spice] $target_path
    write_report $design $tables $candidates $refusals [file join $out report.md] $target_path
    puts "size: wrote design.tcl, prediction.tsv, bench.spice, lossy_inductor.tsv, c1_probe.spice and report.md in $out"
}

# Give the target frequency as the outputs write it
# Twelve digits keep it well inside the 1e-6 to which the prediction error
# holds the bench's frequency to the prediction's.
proc duiren::sizing::frequency_text {design} {
    return [format %.12g [dict get $design target frequency_hz]]
}

# Write the predicted L and Q at every corner
proc duiren::sizing::write_prediction {design tables path target_path} {
    variable corner_order
    set frequency [frequency_text $design]
    set lines [list "# generated by sizing/size.tcl from $target_path, do not edit" \
        "# L = Im(Z)/w and Q = Im(Z)/Re(Z) at frequency_hz, code [dict get $design target code]" \
        "corner\tfrequency_hz\tl_uh\tq"]
    foreach corner $corner_order {
        set figures [predict $design [dict get $tables $corner] [dict get $design target code]]
        lappend lines "$corner\t$frequency\t[figure [expr {[dict get $figures l_h] * 1e6}] 5]\t[figure [dict get $figures q] 5]"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Write the parameters of the inductor_ac bench
# make benches copies the file beside the bench deck, which includes it, so
# that the bench measures at the frequency of the prediction.
proc duiren::sizing::write_bench_parameters {design path target_path} {
    set lines [list "* generated by sizing/size.tcl from $target_path, do not edit" \
        ".param frequency_hz=[frequency_text $design]" \
        ".csparam frequency_hz=\{frequency_hz\}"]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Write the parameters of the lossy-inductor model
# Each corner and code takes the small-signal dict of the prediction. The
# feedback of the filtered mirror gate lines acts at x and at ind like a
# conductance beside a small capacitance, flat from 1 to 10 MHz, so its
# admittance at the target frequency is folded into g_x, c1, g_ind and
# c_ind. The model then gives the prediction's L and Q at that frequency.
# Only the path from x through MQ into ind is left out, below 0.1 % of gm2.
# The quasi-static device models give gm1 no lag of its own, so tau_gm1 is
# 0. A band-pass target adds RF and CF of the corner and the load.
proc duiren::sizing::write_model_parameters {design tables path target_path} {
    variable corner_order
    variable report_codes
    set columns {corner code frequency_hz gm1 gm2 c1 c_xi c_ind g_x g_ind tau_gm1}
    set bandpass [dict exists $design filter rf_l]
    if {$bandpass} {
        lappend columns rf cf c_load
    }
    set frequency [dict get $design target frequency_hz]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set lines [list "# generated by sizing/size.tcl from $target_path, do not edit" \
        "# Parameters of models/lossy_inductor.va in S, F, s and Ohm, target code [dict get $design target code]" \
        [join $columns \t]]
    foreach corner $corner_order {
        set corner_tables [dict get $tables $corner]
        foreach code $report_codes {
            set p [dict get [predict $design $corner_tables $code] p]

            # Fold the gate lines into the nodes
            lassign [duiren::equations::bias_lines $p $omega] y_xx y_xi y_ii y_ix
            set g_x [expr {[duiren::equations::x_conductance $p] + [lindex $y_xx 0]}]
            set c1 [expr {[dict get $p c_x] + [lindex $y_xx 1] / $omega}]
            set g_ind [expr {[duiren::equations::parallel_conductance $p] - [dict get $p gm2] + [lindex $y_ii 0]}]
            set c_ind [expr {[dict get $p c_ind] + [lindex $y_ii 1] / $omega}]
            foreach name {g_x c1 g_ind c_ind} {
                if {[set $name] < 0} {
                    error "the gate lines leave $name of the model at [set $name] at $corner, code $code"
                }
            }

            set row [list $corner $code [frequency_text $design] \
                [dict get $p gm1] [dict get $p gm2] $c1 [dict get $p c_xi] $c_ind $g_x $g_ind 0]
            if {$bandpass} {
                set filter [corner_filter $corner_tables [dict get $design filter]]
                lappend row [dict get $filter rf] [dict get $filter cf] [dict get $filter c_load]
            }
            lappend lines [join [lmap value $row {
                expr {[string is double -strict $value] && ![string is integer -strict $value] ? [format %.7g $value] : $value}
            }] \t]
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Write the C1 lines of the operating_point bench
# make benches copies the file beside the bench deck, whose control block
# includes it. A MIM C1 has no operating point to print.
proc duiren::sizing::write_c1_probe {design path target_path} {
    set lines [list "* generated by sizing/size.tcl from $target_path, do not edit"]
    if {[dict get $design target c1] eq "mim"} {
        lappend lines "* C1 is a MIM capacitor, which has no operating point"
    } else {
        foreach figure {vds vdsat vgs vth} {
            lappend lines "let c1_$figure = @m.x1.x1.xc1.msky130_fd_pr__nfet_g5v0d10v5\[$figure\]"
        }
        foreach figure {vds vdsat vgs vth} {
            lappend lines "print c1_$figure"
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Write the sizing report
proc duiren::sizing::write_report {design tables candidates refusals path target_path} {
    variable corner_order
    variable report_codes
    variable switch_width
    variable switch_length
    variable filter_cap_width
    variable filter_cap_length
    set target [dict get $design target]
    set code [dict get $target code]
    set tt [dict get $tables tt]
    set prediction [predict $design $tt $code]
    set op [dict get $prediction op]
    set p [dict get $prediction p]
    set bandpass [has_filter $target]
    set megahertz [figure [expr {[dict get $target frequency_hz] / 1e6}]]
    set tolerance [dict get $target tolerance_pct]

    set text "# Sizing report of [dict get $target cell]\n\n"
    append text "Generated by sizing/size.tcl from $target_path and the characterisation tables. Do not edit.\n\n"
    if {!$bandpass} {
        append text "The target is an inductor alone, so no CF, RF or dynamic-range estimate is sized or reported.\n\n"
    }
    append text "## Target\n\n| Figure | Target | Tolerance | Predicted at tt |\n| --- | --- | --- | --- |\n"
    append text "| L at $megahertz MHz | [dict get $target l_uh] uH | [dict get $tolerance l] % | [figure [expr {[dict get $prediction l_h] * 1e6}]] uH |\n"
    append text "| Q at $megahertz MHz | [dict get $target q] | [dict get $tolerance q] % | [figure [dict get $prediction q]] |\n"
    if {$bandpass} {
        set filter [dict get $design filter]
        append text "| Centre frequency | [dict get $target f0_mhz] MHz | [dict get $tolerance f0] % | [figure [expr {[dict get $filter f_peak] / 1e6}]] MHz |\n"
    }
    append text "| Supply current at code 7 | [dict get $target supply_budget_ua] uA at most | | [figure [expr {[supply_current $target 7] * 1e6}]] uA |\n"
    append text "| Headroom of MB1 and MB2 | [dict get $target headroom_min_v] V at least | | [figure [lindex [dict get $design worst_headroom] 0] 3] V ([lindex [dict get $design worst_headroom] 3] at [lindex [dict get $design worst_headroom] 1], code [lindex [dict get $design worst_headroom] 2]) |\n\n"

    append text "## Transconductances at tt, code $code\n\n| Figure | Value |\n| --- | --- |\n"
    append text "| gm1 | [figure [expr {[dict get $p gm1] * 1e6}]] uS |\n"
    append text "| gm2 | [figure [expr {[dict get $p gm2] * 1e6}]] uS |\n"
    append text "| gm1/gm2 | [figure [expr {[dict get $p gm1] / [dict get $p gm2]}] 3] |\n"
    append text "| gmb2 | [figure [expr {[dict get $p gmb2] * 1e6}]] uS |\n"
    append text "| C1 | [figure [expr {[dict get $p c1] * 1e12}]] pF |\n"
    append text "| Capacitance at x, C1 included | [figure [expr {([dict get $p c_x] + [dict get $p c_xi]) * 1e12}]] pF |\n"
    append text "| Series loss 1/(gm1*gm2*rds1) | [figure [duiren::equations::series_loss $p]] Ohm |\n"
    if {$bandpass} {
        append text "| RF, CF | [figure [expr {[dict get $filter rf] / 1e3}]] kOhm, [figure [expr {[dict get $filter cf] * 1e12}]] pF |\n"
        if {[dict exists $filter rf_l]} {
            append text "| RF as drawn | one res_xhigh_po_0p35 bar of [figure [dict get $filter rf_l]] um |\n"
            append text "| CF as drawn | cap_mim_m3_1, [dict get $filter cf_nf] of [figure [dict get $filter cf_w]] by [figure [dict get $filter cf_l]] um |\n"
            append text "| Filter Q at tt | [figure [dict get [bandpass_q $p [dict get $filter rf] [dict get $filter cf] [dict get $filter c_load] [dict get $filter f_peak] [dict get $filter gain]] q] 3] |\n"
        }
        append text "| Peak gain at tt | [figure [dict get $filter gain] 3] |\n"
    }
    append text "\n"

    append text "## Devices at tt, code $code\n\n"
    append text "| Device | W (um) | L (um) | ID (uA) | gm/ID (1/V) | VDS (V) | VDS,sat (V) | Headroom (V) |\n| --- | --- | --- | --- | --- | --- | --- | --- |\n"
    set vdd [dict get $target vdd]
    foreach {name device} [device_list $design] {
        if {$name eq "C1" || [string match {S[AP]*} $name] || $name in {RP RN CP CN}} continue
        set w [expr {[dict get $device w] * [dict get $device nf]}]
        set nf [dict get $device nf]
        set key [dict get {M1 M1 MR M1 M2 M2 MB1 MB1 MBR MB1 MB2 MB2 MD MD MN MN MAO MAO MDB MDB MNB MNB MQ MQ MD2 MD2
            MAF MAD MAC2 MAD MPF MPD MPC0 MPD MPC1 MPD} $name]
        set row [dict get $op $key]
        set diode_vds [dict get $row vgs_v]
        switch -- $name {
            M1 {set id [dict get $op i1]; set vds [dict get $op vx]}
            MR {set id [dict get $op i1]; set vds [dict get $op vind]}
            M2 {set id [dict get $op i2]; set vds [expr {$vdd - [dict get $op vind]}]}
            MB1 {set id [dict get $op i1]; set vds [expr {$vdd - [dict get $op vx]}]}
            MBR {set id [dict get $op i1]; set vds [expr {$vdd - [dict get $op vind]}]}
            MB2 {set id [dict get $op i2]; set vds [dict get $op vind]}
            MD {set id [expr {[dict get $target iref_ua] * 1e-6}]; set vds $diode_vds}
            MN {set id [expr {[dict get $target iref_ua] * 1e-6}]; set vds [expr {$vdd - [dict get $op MAD vgs_v]}]}
            MAO {set id [dict get $op stage_a]; set vds [expr {$vdd - [dict get $op MDB vgs_v]}]}
            MDB {set id [dict get $op stage_a]; set vds $diode_vds}
            MNB {set id [dict get $op stage_b_total]; set vds [expr {$vdd - [dict get $op MPD vgs_v]}]}
            MQ {set id [dict get $op unit]; set vds [expr {$vdd - [dict get $op MD2 vgs_v]}]}
            MD2 {set id [dict get $op unit]; set vds $diode_vds}
            MAF - MAC2 - MPF - MPC0 - MPC1 {
                # Show a switched group at the code's own state
                set unit [dict get $op [expr {[string index $name 1] eq "A" ? "unit_a" : "unit_b"}]]
                set on [expr {$name in {MAF MPF} || !(($code >> [string index $name end]) & 1)}]
                set id [expr {$on ? $unit * $nf : 0.0}]
                set vds $diode_vds
            }
        }
        if {$id == 0} {
            append text "| $name | [figure $w] | [dict get $device l] | 0 (off at code $code) | | | | |\n"
            continue
        }
        append text "| $name | [figure $w] | [dict get $device l] | [figure [expr {$id * 1e6}]] | [figure [dict get $row gm_id_per_v] 3] | [figure $vds 3] | [figure [dict get $row vdsat_v] 3] | [figure [expr {$vds - [dict get $row vdsat_v]}] 3] |\n"
    }
    append text "\nThe headroom is VDS minus VDS,sat. MR and MBR share the table rows of M1 and MB1, although they sit at their own VDS, and each diode group shows one unit's row. The code switches are pfets of [figure $switch_width]/[figure $switch_length] um a unit, [figure [expr {[dict get $op r_switch] / 1e3}] 3] kOhm each when on at tt. The gate-line filters RP and RN are [figure [expr {[filter_resistance] / 1e6}] 4] MOhm each, with the MOS-caps CP and CN of [figure $filter_cap_width]/[figure $filter_cap_length] um.\n\n"

    append text "## Every corner at codes [join $report_codes {, }]\n\n"
    if {$bandpass} {
        append text "| Corner | Code | L (uH) | Q | V(x) (V) | Vov1 (V) | MB1 headroom (V) | MB2 headroom (V) | f0 (MHz) | Peak gain | Filter Q | Output noise (uV) | THD estimate at 60 mV (%) | DR estimate (dB) |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n"
    } else {
        append text "| Corner | Code | L (uH) | Q | V(x) (V) | Vov1 (V) | MB1 headroom (V) | MB2 headroom (V) |\n| --- | --- | --- | --- | --- | --- | --- | --- |\n"
    }
    foreach corner $corner_order {
        foreach c $report_codes {
            set t [dict get $tables $corner]
            set figures [predict $design $t $c]
            set o [dict get $figures op]
            append text "| $corner | $c | [figure [expr {[dict get $figures l_h] * 1e6}]] | [figure [dict get $figures q] 3] | [figure [dict get $o vx] 3] | [figure [dict get $o vov1] 3] | [figure [dict get $o headroom_mb1] 3] | [figure [dict get $o headroom_mb2] 3] |"
            if {$bandpass} {
                set dr [dynamic_range $design $t $c $filter]
                append text " [figure [expr {[dict get $dr f_peak] / 1e6}] 3] | [figure [dict get $dr gain] 3] | [figure [dict get $dr q_filter] 3] | [figure [expr {[dict get $dr vn_out] * 1e6}] 3] | [figure [dict get $dr thd_pct] 3] | [figure [dict get $dr dr_db] 3] |"
            }
            append text "\n"
        }
    }
    if {$bandpass} {
        append text "\nThe THD estimate is HD2 of M1, 100*A*0.06/(4*Vov1) with A the peak gain, and the dynamic range is the estimate 20*log10(0.14*Vov1/vn_out), with the output noise integrated from 10 kHz to 1 GHz over every device of the core, the bias chain and the filter resistors. Neither is the THD or dynamic-range bench.\n\n"
        lassign [dict get $design worst_thd] thd thd_corner thd_code
        lassign [dict get $design worst_dr] dr dr_corner dr_code
        append text "| Estimate | Worst | Where | Row | Margin to the row | Plan | Margin to the plan |\n| --- | --- | --- | --- | --- | --- | --- |\n"
        append text "| THD at 60 mV | [figure $thd 3] % | $thd_corner, code $thd_code | 5 % at most | [figure [expr {5 - $thd}] 3] points | 1 % | [figure [expr {1 - $thd}] 3] points |\n"
        append text "| Dynamic range | [figure $dr 3] dB | $dr_corner, code $dr_code | 50 dB at least | [figure [expr {$dr - 50}] 3] dB | 54 dB | [figure [expr {$dr - 54}] 3] dB |\n"
        append text "\nA negative margin means that the estimate misses the row or the plan.\n"
    }
    append text "\n"

    append text "## Lengths tried\n\n| Core L (um) | Mirror L (um) | M1 fingers | M2 fingers | C1 fingers | C1 finger W (um) |"
    append text [expr {$bandpass ? " Worst DR estimate (dB) |" : ""}] " Least headroom (V) |\n"
    append text [string repeat "| --- " [expr {$bandpass ? 8 : 7}]] "|\n"
    foreach candidate $candidates {
        set worst [dict get $candidate worst_dr]
        set headroom [dict get $candidate worst_headroom]
        append text "| [dict get $candidate core_l] | [dict get $candidate mirror_l] | [dict get $candidate nf1] | [dict get $candidate nf2] | [dict get $candidate c1_nf] | [dict get $candidate c1_w] |"
        if {$bandpass} {
            append text " [figure [lindex $worst 0] 3] ([lindex $worst 1], code [lindex $worst 2]) |"
        }
        append text " [figure [lindex $headroom 0] 3] ([lindex $headroom 3], [lindex $headroom 1], code [lindex $headroom 2]) |\n"
    }
    if {[llength $refusals]} {
        append text "\n## Lengths refused\n\n| Core L (um) | Mirror L (um) | Reason |\n| --- | --- | --- |\n"
        foreach refusal $refusals {
            append text "| [dict get $refusal core] | [dict get $refusal mirror] | [dict get $refusal message] |\n"
        }
    }
    if {$bandpass} {
        set worst [dict get $design worst_dr]
        if {[lindex $worst 0] < [dict get $target dr_budget_db]} {
            set best [tcl::mathfunc::max {*}[lmap candidate $candidates {lindex [dict get $candidate worst_dr] 0}]]
            append text "\nNo pair of lengths meets the dynamic-range budget of [dict get $target dr_budget_db] dB at every corner and code. The chosen pair, core L [dict get $design core_l] um and mirror L [dict get $design mirror_l] um, gives [figure [lindex $worst 0] 3] dB at [lindex $worst 1] and code [lindex $worst 2], within 0.5 dB of the best worst case of the pairs tried ([figure $best 3] dB), and has the shortest lengths among those.\n"
        }
    } else {
        append text "\nWith no dynamic-range budget, the pair with the shortest total length among those that hold the headroom was chosen.\n"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        duiren::sizing::main $argv
    } trap {DUIREN} {message} {
        puts stderr "size: $message"
        exit 1
    } on error {message options} {
        puts stderr "size: internal error: $message\n[dict get $options -errorinfo]"
        exit 2
    }
}
