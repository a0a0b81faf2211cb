#!/usr/bin/env tclsh
# Netlist an xschem schematic in batch mode.
#
#   tclsh xschem/netlist.tcl MODE SCH OUT
#
# MODE cell:  SCH is a cell; OUT holds `.subckt <cell> ...` for the top (xschem's
#             top_is_subckt) and the subcircuits of the blocks under it, for LVS
#             and for signoff's schematic simulations.
# MODE bench: SCH is a testbench; OUT is a plain ngspice deck (title line, the
#             bench, the subcircuits of the cells it uses, .end).
#
# xschem runs with the project's xschemrc, -n -s -q -x, its undo in memory,
# and HOME set to a run folder of its own beside OUT (holding an empty
# .xschem folder), so that neither a missing nor a user's ~/.xschem changes
# the result. The script exits non-zero, and writes no OUT, if xschem fails,
# reports a missing symbol or schematic, or writes no netlist or an empty one,
# or if the netlist instantiates a subcircuit that it does not define. An old
# OUT is deleted first, so a failed run leaves none behind.

proc fail {message} {
    puts stderr "netlist.tcl: error: $message"
    exit 1
}

if {$argc != 3 || [lindex $argv 0] ni {cell bench}} {
    puts stderr "usage: tclsh xschem/netlist.tcl cell|bench SCH OUT"
    exit 2
}
lassign $argv mode sch out
set here [file dirname [file normalize [info script]]]
set rcfile [file join $here xschemrc]
# No stale netlist survives a failed run.
file delete -force $out
if {![file isfile $sch]} {
    fail "schematic '$sch' does not exist"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set sch [file normalize $sch]
set out [file normalize $out]
set name [file rootname [file tail $sch]]
set netlist_name [file rootname [file tail $out]].spice

# A run folder of its own, emptied first.
set run [file join [file dirname $out] .xschem_run [file rootname [file tail $out]]]
file delete -force $run
file mkdir [file join $run home .xschem]
set env(HOME) [file join $run home]

set tcl "set undo_type memory; set netlist_dir {$run}"
if {$mode eq "cell"} {
    append tcl "; set top_is_subckt 1"
} else {
    append tcl "; set top_is_subckt 0"
}
set command [list xschem -n -s -q -x --rcfile $rcfile --tcl $tcl -o $run -N $netlist_name $sch]
set status [catch {exec -ignorestderr -- {*}$command < /dev/null 2>@1} log options]
set logfile [file join $run xschem.log]
set channel [open $logfile w]
puts $channel $log
close $channel
if {$status} {
    set code [lindex [dict get $options -errorcode] end]
    fail "xschem failed (exit $code) on '$sch'; see $logfile\n$log"
}
# xschem goes on after a missing symbol (it writes "IS MISSING" in the
# netlist) or a missing sub-schematic.
foreach line [split $log \n] {
    if {[regexp -nocase {not found|cannot open|can't open|missing|error} $line]} {
        fail "xschem reported '[string trim $line]' on '$sch'; see $logfile"
    }
}
set written [file join $run $netlist_name]
if {![file isfile $written] || [file size $written] == 0} {
    fail "xschem wrote no netlist (or an empty one) for '$sch'; see $logfile"
}
set channel [open $written r]
set text [read $channel]
close $channel

# Whole lines: no comments, continuations joined, control blocks left out.
set lines {}
set control 0
foreach line [split [string map {"\n+" " "} $text] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} {
        continue
    }
    set word [string tolower [lindex [split $line] 0]]
    if {$word eq ".control"} {
        set control 1
    }
    if {!$control} {
        lappend lines $line
    }
    if {$word eq ".endc"} {
        set control 0
    }
}
foreach line [split $text \n] {
    if {[string match {*IS MISSING*} $line]} {
        fail "xschem found no symbol for an instance of '$sch': '[string trim $line]'; see $written"
    }
}
set defined {}
set used {}
set inside {}
set elements {}
foreach line $lines {
    set word [string tolower [lindex [split $line] 0]]
    if {$word eq ".subckt"} {
        set inside [string tolower [lindex [split $line] 1]]
        lappend defined $inside
        dict set elements $inside 0
    } elseif {$word eq ".ends"} {
        set inside {}
    } elseif {$inside ne "" && [string index $word 0] ne "."} {
        dict incr elements $inside
    }
    if {[string index $word 0] eq "x"} {
        # The subcircuit is the last word that is not a parameter.
        regsub -all {'[^']*'|\{[^\}]*\}|"[^"]*"} $line {} plain
        set words {}
        foreach one [split [regsub -all {\s*=\s*} $plain =] " \t"] {
            if {$one ne "" && [string first = $one] < 0} {
                lappend words $one
            }
        }
        lappend used [string tolower [lindex $words end]]
    }
}
foreach model [lsort -unique $used] {
    if {![string match sky130_fd_pr__* $model] && $model ni $defined} {
        fail "the netlist of '$sch' instantiates '$model', which it does not define; see $written"
    }
}
# xschem writes an empty .subckt for a symbol whose schematic it cannot find.
dict for {subckt count} $elements {
    if {$count == 0} {
        fail "the netlist of '$sch' has an empty .subckt $subckt (is its schematic missing?); see $written"
    }
}
if {$mode eq "cell" && [string tolower $name] ni $defined} {
    fail "the netlist of '$sch' has no .subckt $name; see $written"
}
if {[llength $used] == 0} {
    fail "the netlist of '$sch' holds no instance; see $written"
}

file mkdir [file dirname $out]
file copy -force $written $out
puts "netlist.tcl: wrote $out ($mode netlist of $sch)"
