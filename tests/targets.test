# Sizing targets, tolerances and refusals

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $duiren::root sizing size.tcl]
source [file join $duiren::root sizing wiring.tcl]

# Name the program and its inputs
set program sizing/size.tcl
set tables_folder [file join $duiren::cases char]
set cases [file join $duiren::cases sizing]
set wiring_cases [file join $duiren::cases wiring]
set work [duiren::fresh targets]
set committed [duiren::sizing::read_target [file join $duiren::root targets bandpass_5mhz.tcl]]

# Start a program beside the tests
# The result is {pipe} or an error text that fails the test collecting it.
proc start {args} {
    set home [pwd]
    cd $duiren::root
    try {
        return [list 0 [open "|[list {*}$args] < /dev/null 2>@1" r]]
    } on error {message} {
        return [list 1 $message]
    } finally {
        cd $home
    }
}

# Collect a program started beside the tests
# The result is {exit-code output}.
proc collect {started} {
    lassign $started status pipe
    if {$status} {
        error "cannot start the program: $pipe"
    }
    set output [read $pipe]
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $output]
        }
        error "the program failed: $message"
    }
    return [list 0 $output]
}

# Start the runs of size.tcl on the committed cases
# Each case holds one pair of lengths, so the runs take a few seconds, and
# they go beside the tests that run in this process.
set runs {}
foreach name {q_out_of_reach l_out_of_reach headroom_lost not_table_length partial_filter inductor_only} {
    set out [file join $work runs $name]
    file delete -force $out
    dict set runs $name [start $duiren::tclsh $program [file join $cases $name.tcl] $tables_folder $out]
    puts "targets.test: size.tcl started on $name.tcl"
}

# Collect one run of size.tcl
# The result is {exit-code last-line-of-output wrote-outputs}.
proc outcome {name} {
    global runs work
    if {![info exists ::outcomes($name)]} {
        set ::outcomes($name) [collect [dict get $runs $name]]
    }
    lassign $::outcomes($name) code output
    set lines [split [string trim $output] \n]
    return [list $code [lindex $lines end] [file exists [file join $work runs $name design.tcl]]]
}

# Tell whether a message gives figures of at most four digits
proc short_figures {message} {
    return [expr {![regexp {[0-9]\.?[0-9]{5,}} $message]}]
}

# Check a refusal of the engine
# The result is the stage when the call is refused, or what happened.
proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "accepted"
    }
    set code [dict get $options -errorcode]
    if {[lrange $code 0 1] ne {DUIREN REFUSED}} {
        return "wrong failure ($code): $message"
    }
    return [lindex $code 2]
}

# Write a variant of a target
proc target_file {name target} {
    set path [file join $::work targets $name.tcl]
    duiren::spit $path "# Target written by tests/targets.test: $name\nset target [list $target]\n"
    return $path
}

# Load the tables of every corner
set tables {}
foreach corner $duiren::sizing::corner_order {
    dict set tables $corner [duiren::tables::load $tables_folder $corner]
    dict set tables $corner mim [duiren::kit::mim [duiren::sizing::corner_cap $duiren::root $corner]]
    dict set tables $corner res_sheet [duiren::kit::xhigh_sheet [duiren::sizing::corner_res $duiren::root $corner]]
}
set tt [dict get $tables tt]
puts "targets.test: tables of [dict size $tables] corners loaded"

# Target reader

test targets-1.1 {an inductor target reads with the defaults filled in} -body {
    set target [duiren::sizing::read_target [file join $cases inductor_only.tcl]]
    list [duiren::sizing::has_filter $target] [dict get $target tolerance_pct] [dict get $target headroom_min_v] \
        [duiren::sizing::has_filter $committed]
} -result {0 {l 5 q 10 f0 2} 0.1 1}

test targets-1.2 {a band-pass target without one filter key is refused, naming it} -body {
    catch {duiren::sizing::read_target [file join $cases partial_filter.tcl]} message
    regexp {gives f0_mhz, rf_kohm, c_load_ff but not dr_budget_db} $message
} -result 1

# Refuse bad optional keys
foreach {name change pattern} {
    tolerance_name   {tolerance_pct {gain 5}}      {^the target's tolerance_pct names 'gain', not one of l, q and f0$}
    tolerance_zero   {tolerance_pct {q 0}}         {^the target's tolerance_pct of q is '0', not a percentage above 0 and below 100$}
    tolerance_whole  {tolerance_pct {q 100}}       {^the target's tolerance_pct of q is '100', not a percentage above 0 and below 100$}
    tolerance_text   {tolerance_pct {q}}           {^the target's tolerance_pct is not a dict}
    tolerance_twice  {tolerance_pct {q 5 q 6}}     {^the target's tolerance_pct is not a dict}
    headroom_below   {headroom_min_v -0.01}        {^the target's headroom_min_v is '-0.01', not a voltage of 0 or more$}
    headroom_text    {headroom_min_v some}         {^the target's headroom_min_v is 'some', not a voltage of 0 or more$}
    wiring_extra     {wiring_ff {x 72 ind 42 y 3}} {^the target's wiring_ff must give x and ind, and may give xi$}
    wiring_twice     {wiring_ff {x 72 ind 42 x 3}} {^the target's wiring_ff must give x and ind, and may give xi$}
} {
    test targets-1.3.$name "a bad optional key is refused: $name" -body {
        set path [target_file $name [dict merge $committed $change]]
        list [catch {duiren::sizing::read_target $path} message] [regexp -- $pattern $message]
    } -result {1 1}
}

test targets-1.4 {tolerances just inside 0 and 100 % read, and one given figure keeps the other defaults} -body {
    set low [duiren::sizing::read_target [target_file low [dict merge $committed {tolerance_pct {q 0.001}}]]]
    set high [duiren::sizing::read_target [target_file high [dict merge $committed {tolerance_pct {l 99.9}}]]]
    list [dict get $low tolerance_pct] [dict get $high tolerance_pct]
} -result {{l 5 q 0.001 f0 2} {l 99.9 q 10 f0 2}}

test targets-1.5 {a wiring_ff with the x-ind coupling reads} -body {
    dict get [duiren::sizing::read_target [target_file coupling [dict merge $committed {wiring_ff {x 72 ind 42 xi 7}}]]] wiring_ff
} -result {x 72 ind 42 xi 7}

test targets-1.6 {a length off the table grid is refused, a table length written 4.0 is taken} -body {
    list [catch {duiren::sizing::check_lengths [dict merge $committed {core_lengths {4 3}}] $tt} message] $message \
        [catch {duiren::sizing::check_lengths [dict merge $committed {mirror_lengths {16}}] $tt} message] $message \
        [catch {duiren::sizing::check_lengths [dict merge $committed {core_lengths {4.0} mirror_lengths {8.0}}] $tt}]
} -result {1 {the target's core_lengths holds 3 um, which is not a length of the nfet tables (0.5, 1, 2, 4, 8 um)} 1 {the target's mirror_lengths holds 16 um, which is not a length of the nfet tables (0.5, 1, 2, 4, 8 um)} 0}

# Refusals of size.tcl
# Each case exits 1 with one line on stderr that names the figure, its
# target and the best value, with figures of four digits at most, and
# writes nothing.

test targets-2.1 {a Q out of reach is refused by its figure, target, best value and cause} -body {
    lassign [outcome q_out_of_reach] code line wrote
    list $code $wrote [short_figures $line] \
        [regexp {^size: no pair of lengths meets the target; .*Q at 1 MHz reaches 1\.[0-9]+ at best, [0-9.]+ % from the target 2\.4, outside the tolerance of 10 %} $line] \
        [regexp {gm2 \+ gmb2 = [0-9.]+ uS against gm1 = [0-9.]+ uS, so a higher Q needs more gm1} $line]
} -result {1 0 1 1 1}

test targets-2.2 {an L out of reach is refused by the bound that gm2 + gmb2 sets} -body {
    # A parallel R = 1/(gm2 + gmb2) with a lossless L has Im(Z) of at most
    # R/2, so L at 1 MHz stays under 1/(2*w*(gm2 + gmb2)). The bound is
    # worked again here from the conductance that the message prints, and
    # the peak must lie under it.
    lassign [outcome l_out_of_reach] code line wrote
    regexp {peaks at ([0-9.]+) uH} $line -> peak
    regexp {gm2 \+ gmb2 = ([0-9.]+) uS} $line -> conductance
    regexp {\)\) = ([0-9.]+) uH} $line -> bound
    set hand [expr {1e6 / (2 * 2 * acos(-1) * 1e6 * $conductance * 1e-6)}]
    list $code $wrote [short_figures $line] \
        [regexp {L at 1 MHz peaks at [0-9.]+ uH \(C1 [0-9.]+ pF, Q near 1\), below the target 1500 uH} $line] \
        [regexp {holds L under 1/\(2\*w\*\(gm2 \+ gmb2\)\) = [0-9.]+ uH, so a larger L needs a smaller I2} $line] \
        [duiren::near $bound $hand 0.002] [expr {$peak < $bound}]
} -result {1 0 1 1 1 1 1}

test targets-2.3 {a stack that leaves MB1 no headroom is refused by V(x) and the supply} -body {
    lassign [outcome headroom_lost] code line wrote
    list $code $wrote [short_figures $line] \
        [regexp {V\(x\) = VGS1 \+ VGS2 = [0-9.]+ \+ [0-9.]+ V = [0-9.]+ V leaves MB1 [0-9.]+ V of the 3\.3 V supply} $line]
} -result {1 0 1 1}

test targets-2.4 {a length off the table grid makes size.tcl fail} -body {
    lassign [outcome not_table_length] code line wrote
    list $code $wrote $line
} -result {1 0 {size: the target's core_lengths holds 3 um, which is not a length of the nfet tables (0.5, 1, 2, 4, 8 um)}}

test targets-2.5 {a band-pass target without its DR budget makes size.tcl fail} -body {
    lassign [outcome partial_filter] code line wrote
    list $code $wrote [regexp {^size: the target in .* gives f0_mhz, rf_kohm, c_load_ff but not dr_budget_db} $line]
} -result {1 0 1}

test targets-2.6 {an inductor target is sized without a filter and reported so} -body {
    lassign [outcome inductor_only] code line wrote
    set report [duiren::slurp [file join $work runs inductor_only report.md]]
    set prediction {}
    foreach row [split [duiren::slurp [file join $work runs inductor_only prediction.tsv]] \n] {
        set fields [split $row \t]
        if {[lindex $fields 0] eq "tt"} {
            set prediction [lindex $fields end-1]
        }
    }
    list $code $wrote [regexp {The target is an inductor alone, so no CF, RF or dynamic-range estimate} $report] \
        [regexp {Centre frequency|RF, CF|DR estimate \(dB\) \|} $report] [duiren::near $prediction 400 0.05]
} -result {0 1 1 0 1}

# Tolerances
# Each limit is set just below and just above the miss of a sized pair, so
# that the pair is refused and then taken. The pair is core L 8 um and
# mirror L 8 um, the one that the committed target sizes with, because at
# 4 um the stack of its coded bias leaves MB1 no headroom at codes 6 and 7.

# Size one pair and give the miss of a figure in percent
proc pair_miss {target figure} {
    lassign [duiren::sizing::size_pair $target $::tables 8 8] ok design
    if {!$ok} {
        error "the pair was refused: [dict get $design message]"
    }
    set figures [duiren::sizing::predict $design $::tt [dict get $target code]]
    switch -- $figure {
        l {return [expr {abs([dict get $figures l_h] * 1e6 / [dict get $target l_uh] - 1) * 100}]}
        q {return [expr {abs([dict get $figures q] / [dict get $target q] - 1) * 100}]}
        f0 {return [expr {abs([dict get $design filter f_peak] / 1e6 / [dict get $target f0_mhz] - 1) * 100}]}
    }
}

# Give the outcome of a pair under one tolerance
proc pair_stage {target} {
    lassign [duiren::sizing::size_pair $target $::tables 8 8] ok result
    return [expr {$ok ? "taken" : [dict get $result stage]}]
}

foreach {figure stage} {q tolerance l tolerance f0 centre_frequency} {
    test targets-3.1.$figure "the $figure tolerance just below the miss refuses the pair, just above takes it" -body {
        set miss [pair_miss $committed $figure]
        set below [dict replace $committed tolerance_pct [dict replace [dict get $committed tolerance_pct] $figure [expr {$miss * 0.99}]]]
        set above [dict replace $committed tolerance_pct [dict replace [dict get $committed tolerance_pct] $figure [expr {$miss * 1.01}]]]
        list [expr {$miss > 0}] [pair_stage $below] [pair_stage $above]
    } -result [list 1 $stage taken]
}

test targets-3.2 {the least headroom just above the pair's refuses it, just below takes it} -body {
    set target [duiren::sizing::read_target [file join $cases inductor_only.tcl]]
    lassign [duiren::sizing::size_pair $target $tables 4 8] ok design
    set least [lindex [dict get $design worst_headroom] 0]
    lassign [duiren::sizing::size_pair [dict replace $target headroom_min_v [expr {$least + 0.001}]] $tables 4 8] ok_above refusal
    lassign [duiren::sizing::size_pair [dict replace $target headroom_min_v [expr {$least - 0.001}]] $tables 4 8] ok_below
    list $ok [expr {$least > 0}] $ok_above [dict get $refusal stage] \
        [regexp {^MB[12] keeps only [0-9.]+ V above VDS,sat at [a-z_]+, code [0-7] .* less than the least headroom of} [dict get $refusal message]] \
        $ok_below
} -result {1 1 0 headroom 1 1}

test targets-3.3 {a centre frequency out of CF's reach is refused on either side with its cause} -body {
    set design [duiren::sizing::solve_core $committed $tt 4 8]
    set high [dict replace $design target [dict replace $committed f0_mhz 500]]
    set low [dict replace $design target [dict replace $committed f0_mhz 0.5]]
    catch {duiren::sizing::solve_cf $high $tt} high_message
    catch {duiren::sizing::solve_cf $low $tt} low_message
    list [refusal {duiren::sizing::solve_cf $high $tt}] [regexp {least CF of 0\.1 pF already peaks below it, so L is too large} $high_message] \
        [refusal {duiren::sizing::solve_cf $low $tt}] [regexp {CF would have to exceed 50 pF, so L is too small} $low_message]
} -result {centre_frequency 1 centre_frequency 1}

test targets-3.4 {the peak search finds the band-pass peak to 1e-4 of a fine grid's} -body {
    # A grid of 20001 points over 4.5 to 5.5 MHz, 5 ppm apart, against the
    # grid and golden-section search of the engine.
    set design [duiren::sizing::solve_core $committed $tt 4 8]
    set p [dict get [duiren::sizing::predict $design $tt 4] p]
    set best {0 0}
    for {set i 0} {$i <= 20000} {incr i} {
        set f [expr {4.5e6 + $i * 50.0}]
        set h [duiren::equations::magnitude [duiren::equations::bandpass $p 20e3 2.6e-12 1e-13 [expr {2 * acos(-1) * $f}]]]
        if {$h > [lindex $best 1]} {
            set best [list $f $h]
        }
    }
    lassign [duiren::sizing::bandpass_peak $p 20e3 2.6e-12 1e-13 5e6] f h
    list [expr {[lindex $best 0] > 4.5e6 && [lindex $best 0] < 5.5e6}] [duiren::near $f [lindex $best 0] 1e-4] [duiren::near $h [lindex $best 1] 1e-6]
} -result {1 1 1}

# Catches
# Only the engine's own refusals and the table range errors are caught.

test targets-4.1 {attempt passes a fault of the code on up} -body {
    list [catch {duiren::sizing::attempt {error "a plain fault"}} message] $message
} -result {1 {a plain fault}}

test targets-4.2 {attempt catches a refusal with its stage and score, and a table range error} -body {
    list [duiren::sizing::attempt {duiren::sizing::refuse inductance "too far" 0.25}] \
        [duiren::sizing::attempt {duiren::tables::bracket {1 2} 3 "a value"}] \
        [duiren::sizing::attempt {expr {6 * 7}}]
} -result {{0 {too far} 0.25 inductance} {0 {a value of 3 lies outside the tables' range 1 to 2} 0 table} {1 42}}

test targets-4.3 {a target dict that read_target did not fill fails as a fault, not as a refusal} -body {
    set bare [dict remove $committed tolerance_pct]
    list [catch {duiren::sizing::size_pair $bare $tables 4 8} message options] \
        [lrange [dict get $options -errorcode] 0 1] [string match {*tolerance_pct*} $message]
} -result {1 {TCL LOOKUP} 1}

# Choice rule
# The candidates are made up. Each gives its lengths, its worst DR estimate
# and its least headroom.

proc candidate {core mirror dr {headroom 0.25}} {
    set worst [expr {$dr eq "" ? "" : [list $dr ff_cold 0]}]
    return [dict create core_l $core mirror_l $mirror worst_dr $worst \
        worst_headroom [list $headroom fs_cold 7 MB1]]
}

# Give the lengths chosen from a list and from its reverse
proc chosen {budget headroom args} {
    set result {}
    foreach candidates [list $args [lreverse $args]] {
        set design [duiren::sizing::choose $candidates $budget $headroom]
        lappend result "[dict get $design core_l]/[dict get $design mirror_l]"
    }
    return $result
}

test targets-5.1 {with no DR budget the shortest lengths win, in both orders} -body {
    chosen "" 0.1 [candidate 8 8 ""] [candidate 4 4 ""] [candidate 4 8 ""]
} -result {4/4 4/4}

test targets-5.2 {a candidate just at the least headroom is taken and one just below is not, in both orders} -body {
    list [chosen "" 0.1 [candidate 4 4 "" 0.1] [candidate 8 8 "" 0.3]] \
        [chosen "" 0.1 [candidate 4 4 "" 0.0999] [candidate 8 8 "" 0.3]]
} -result {{4/4 4/4} {8/8 8/8}}

# Wiring capacitance

test targets-6.1 {the wiring sums of a netlist worked by hand} -body {
    set path [file join $wiring_cases hand.spice]
    set totals [duiren::wiring::sum [duiren::slurp $path] $path]
    list [duiren::near [dict get $totals x] 35 1e-9] [duiren::near [dict get $totals ind] 8 1e-9] \
        [duiren::near [dict get $totals xi] 3 1e-9]
} -result {1 1 1}

# Refuse garbled netlists
foreach {name pattern} {
    garbled_value {line 4 gives C0 as '10ff', not a capacitance$}
    extra_field   {line 4 is a capacitor with 5 fields, not 4}
    continued     {line 5 continues a line, which this reader does not join$}
    no_ind        {has no net ind$}
} {
    test targets-6.2.$name "a netlist fails: $name" -body {
        set path [file join $wiring_cases $name.spice]
        list [catch {duiren::wiring::sum [duiren::slurp $path] $path} message] [regexp -- $pattern $message]
    } -result {1 1}
}

test targets-6.3 {wiring.tcl writes the file that the engine reads, and fails on a missing netlist} -body {
    set out [file join $work wiring.tcl]
    file delete $out
    lassign [duiren::tcl sizing/wiring.tcl [file join $wiring_cases hand.spice] $out] code stdout stderr
    lassign [duiren::tcl sizing/wiring.tcl [file join $wiring_cases none.spice] [file join $work none.tcl]] missing - missing_err
    list $code [duiren::sizing::read_wiring $out] $missing [regexp {^wiring: cannot read the extracted netlist} $missing_err] \
        [file exists [file join $work none.tcl]]
} -result {0 {x 35 ind 8 xi 3} 1 1 0}

# Refuse garbled wiring files
foreach {name pattern} {
    wiring_missing_xi {must give x, ind and xi$}
    wiring_negative   {gives ind as '-33', not a capacitance in fF$}
    wiring_garbled    {^cannot read the wiring file .*: missing close-brace$}
    wiring_none       {^cannot read the wiring file}
} {
    test targets-6.4.$name "a wiring file fails: $name" -body {
        list [catch {duiren::sizing::read_wiring [file join $wiring_cases $name.tcl]} message] [regexp -- $pattern $message]
    } -result {1 1}
}

test targets-6.5 {200 fF more wiring at x narrows C1 by the width that holds 200 fF} -body {
    # The MOS-cap rows give 2.876 fF/um2 near V(x) of 2.5 V at L 20 um, and
    # C1 has two fingers, so 200 fF is 0.2 pF / (2.876 fF/um2 * 20 um * 2),
    # 1.739 um narrower. M2's fingers must stay the same for the comparison.
    set wiring [dict get $committed wiring_ff]
    dict set wiring x [expr {[dict get $wiring x] + 200}]
    set base [duiren::sizing::solve_core $committed $tt 8 8]
    set more [duiren::sizing::solve_core [dict replace $committed wiring_ff $wiring] $tt 8 8]
    list [expr {[dict get $base nf2] == [dict get $more nf2]}] \
        [duiren::near [expr {[dict get $base c1_w] - [dict get $more c1_w]}] 1.739 0.1]
} -result {1 1}

test targets-6.6 {the x-ind wiring goes between the nodes, not to ground} -body {
    set base [duiren::sizing::solve_core $committed $tt 8 8]
    set parasitic [dict get $base parasitic]
    set xi [expr {[dict exists $parasitic xi] ? [dict get $parasitic xi] : 0.0}]
    dict set parasitic xi [expr {$xi + 7e-15}]
    set coupled [dict replace $base parasitic $parasitic]
    set op [duiren::sizing::operating_point $base $tt 4]
    set p0 [duiren::sizing::small_signal $base $tt $op]
    set p1 [duiren::sizing::small_signal $coupled $tt $op]
    list [duiren::near [expr {[dict get $p1 c_xi] - [dict get $p0 c_xi]}] 7e-15 1e-6] \
        [expr {[dict get $p1 c_x] == [dict get $p0 c_x]}] [expr {[dict get $p1 c_ind] == [dict get $p0 c_ind]}]
} -result {1 1 1}

cleanupTests
