#!/usr/bin/env tclsh
# Duiren selectivity study

source [file join [file dirname [file normalize [info script]]] size.tcl]

# Take the worst cases at the ends and middle of the code map
# The study weighs many targets, so each is judged at codes 0, 4 and 7
# only, where the sizing report of the committed target finds its worst
# THD, dynamic range and headroom.
set duiren::sizing::report_codes {0 4 7}

namespace eval duiren::selectivity {
    variable columns {
        variant core mirror nf1 nf2 c1_pf cf_pf rf_kohm gm1_us gm2_us q_1mhz filter_q gain
        worst_thd_pct thd_where worst_dr_db dr_where supply7_ua headroom_v outcome
    }
}

# Stop with a message
proc duiren::selectivity::fail {message} {
    puts stderr "selectivity: $message"
    exit 1
}

# Read the variants
# Each line is a name and a dict of target keys that replace the base
# target's; blank lines and lines that start with # are skipped.
proc duiren::selectivity::read_variants {path base} {
    if {[catch {open $path r} channel]} {
        fail "cannot read the variants $path"
    }
    set text [read $channel]
    close $channel
    set variants {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count < 3 || $count % 2 != 1} {
            fail "line $number of $path is not a name and pairs of target keys and values"
        }
        set name [lindex $line 0]
        set keys [lrange $line 1 end]
        dict for {key value} $keys {
            if {![dict exists $base $key]} {
                fail "line $number of $path sets '$key', which is no key of the base target"
            }
        }
        if {[dict exists $variants $name]} {
            fail "line $number of $path repeats the variant $name"
        }
        dict set variants $name $keys
    }
    if {[dict size $variants] == 0} {
        fail "$path gives no variant"
    }
    return $variants
}

# Size one variant as make size does
# The result is a dict of the columns; a target that the engine refuses
# gives its refusal as the outcome.
proc duiren::selectivity::size_variant {target tables} {
    set row [dict create outcome sized]
    set supply7 [expr {[duiren::sizing::supply_current $target 7] * 1e6}]
    dict set row supply7_ua [format %.1f $supply7]
    if {$supply7 > [dict get $target supply_budget_ua]} {
        dict set row outcome "refused: the supply at code 7 is over the budget"
        return $row
    }
    set candidates {}
    set refusals {}
    foreach core [dict get $target core_lengths] {
        foreach mirror [dict get $target mirror_lengths] {
            lassign [duiren::sizing::size_pair $target $tables $core $mirror] ok result
            if {$ok} {
                lappend candidates $result
            } else {
                lappend refusals "core $core, mirror $mirror: [dict get $result message]"
            }
        }
    }
    if {[llength $candidates] == 0} {
        dict set row outcome "refused: [lindex $refusals 0]"
        return $row
    }
    if {[catch {duiren::sizing::choose $candidates [dict get $target dr_budget_db] [dict get $target headroom_min_v]} design]} {
        dict set row outcome "refused: $design"
        return $row
    }

    # Read the chosen design at tt and the nominal code
    set tt [dict get $tables tt]
    set code [dict get $target code]
    set filter [dict get $design filter]
    set figures [duiren::sizing::predict $design $tt $code]
    set p [dict get $figures p]
    set dr [duiren::sizing::dynamic_range $design $tt $code $filter]
    lassign [dict get $design worst_thd] thd thd_corner thd_code
    lassign [dict get $design worst_dr] worst_dr dr_corner dr_code
    return [dict merge $row [dict create core [dict get $design core_l] mirror [dict get $design mirror_l] \
        nf1 [dict get $design nf1] nf2 [dict get $design nf2] \
        c1_pf [format %.3f [expr {[dict get $p c1] * 1e12}]] cf_pf [format %.3f [expr {[dict get $filter cf] * 1e12}]] \
        rf_kohm [format %.2f [expr {[dict get $filter rf] / 1e3}]] \
        gm1_us [format %.1f [expr {[dict get $p gm1] * 1e6}]] gm2_us [format %.1f [expr {[dict get $p gm2] * 1e6}]] \
        q_1mhz [format %.3f [dict get $figures q]] filter_q [format %.3f [dict get $dr q_filter]] \
        gain [format %.3f [dict get $dr gain]] worst_thd_pct [format %.2f $thd] thd_where "$thd_corner/$thd_code" \
        worst_dr_db [format %.2f $worst_dr] dr_where "$dr_corner/$dr_code" \
        headroom_v [format %.3f [lindex [dict get $design worst_headroom] 0]]]]
}

# Size every variant and write the table
proc duiren::selectivity::main {argv} {
    variable columns
    if {[llength $argv] != 4} {
        fail "usage: selectivity.tcl TARGET TABLES VARIANTS OUT.tsv"
    }
    lassign $argv target_path table_folder variants_path out
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {duiren::sizing::read_target $target_path} base]} {
        fail "cannot read the target $target_path: $base"
    }
    if {![duiren::sizing::has_filter $base]} {
        fail "the target $target_path has no filter, so it has no selectivity"
    }
    set variants [read_variants $variants_path $base]

    # Load the tables
    set tables {}
    foreach corner $duiren::sizing::corner_order {
        dict set tables $corner [duiren::tables::load $table_folder $corner]
        dict set tables $corner mim [duiren::kit::mim [duiren::sizing::corner_cap $root $corner]]
        dict set tables $corner res_sheet [duiren::kit::xhigh_sheet [duiren::sizing::corner_res $root $corner]]
    }
    puts "selectivity: [dict size $variants] variants of $target_path"

    # Size each variant
    set lines [list [join $columns \t]]
    dict for {name keys} $variants {
        set target [dict merge $base $keys]
        if {[catch {size_variant $target $tables} row]} {
            set row [dict create outcome "refused: [lindex [split $row \n] 0]"]
        }
        dict set row variant $name
        set fields {}
        foreach column $columns {
            lappend fields [expr {[dict exists $row $column] ? [dict get $row $column] : "-"}]
        }
        lappend lines [join $fields \t]
        puts "selectivity: $name: [expr {[dict get $row outcome] eq "sized" ? "filter Q [dict get $row filter_q], THD [dict get $row worst_thd_pct] %, DR [dict get $row worst_dr_db] dB" : [dict get $row outcome]}]"
    }
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    puts "selectivity: wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    duiren::selectivity::main $argv
}
