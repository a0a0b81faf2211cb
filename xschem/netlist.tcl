#!/usr/bin/env tclsh
# xschem batch netlister

# Stop with an error
proc fail {message} {
    puts stderr "netlist.tcl: error: $message"
    exit 1
}

# Check the arguments
if {$argc != 3 || [lindex $argv 0] ni {cell bench}} {
    puts stderr "usage: tclsh xschem/netlist.tcl cell|bench SCH OUT"
    exit 2
}

# Read the arguments
lassign $argv mode sch out
set here [file dirname [file normalize [info script]]]
set rcfile [file join $here xschemrc]

# Delete the old netlist
# A failed run then leaves no netlist behind.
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

# Put the cell's own folder first
# A cell emitted outside xschem/ must find its own block schematics ahead
# of the committed ones, which xschemrc finds otherwise.
if {$mode eq "cell" && (![info exists env(DUIREN_SCHEMATICS)] || $env(DUIREN_SCHEMATICS) eq "")} {
    set env(DUIREN_SCHEMATICS) [file dirname $sch]
}

# Make an empty run folder
# xschem gets a HOME of its own there, with an empty .xschem folder, so that
# neither a missing nor a user's ~/.xschem can change the netlist.
set run [file join [file dirname $out] .xschem_run [file rootname [file tail $out]]]
file delete -force $run
file mkdir [file join $run home .xschem]
set env(HOME) [file join $run home]

# Run xschem
# Mode cell netlists the top as a .subckt (top_is_subckt), for LVS and for
# signoff's schematic simulations. Mode bench gives a plain deck.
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

# Check the log
# xschem goes on after a missing symbol (it writes "IS MISSING" in the
# netlist) or a missing sub-schematic.
foreach line [split $log \n] {
    if {[regexp -nocase {not found|cannot open|can't open|missing|error} $line]} {
        fail "xschem reported '[string trim $line]' on '$sch'; see $logfile"
    }
}

# Read the netlist
set written [file join $run $netlist_name]
if {![file isfile $written] || [file size $written] == 0} {
    fail "xschem wrote no netlist (or an empty one) for '$sch'; see $logfile"
}
set channel [open $written r]
set text [read $channel]
close $channel

# Join the lines
# Comments and control blocks are left out and continuations are joined.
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

# Check for missing symbols
foreach line [split $text \n] {
    if {[string match {*IS MISSING*} $line]} {
        fail "xschem found no symbol for an instance of '$sch': '[string trim $line]'; see $written"
    }
}

# Collect the subcircuits defined and used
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

# Check that every subcircuit used is defined
foreach model [lsort -unique $used] {
    if {![string match sky130_fd_pr__* $model] && $model ni $defined} {
        fail "the netlist of '$sch' instantiates '$model', which it does not define; see $written"
    }
}

# Check for empty subcircuits
# xschem writes an empty .subckt for a symbol whose schematic it cannot find.
dict for {subckt count} $elements {
    if {$count == 0} {
        fail "the netlist of '$sch' has an empty .subckt $subckt (is its schematic missing?); see $written"
    }
}

# Check the top cell and the instances
if {$mode eq "cell" && [string tolower $name] ni $defined} {
    fail "the netlist of '$sch' has no .subckt $name; see $written"
}
if {[llength $used] == 0} {
    fail "the netlist of '$sch' holds no instance; see $written"
}

# Copy the netlist to OUT
file mkdir [file dirname $out]
file copy -force $written $out
puts "netlist.tcl: wrote $out ($mode netlist of $sch)"
