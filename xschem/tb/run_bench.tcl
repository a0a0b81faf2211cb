#!/usr/bin/env tclsh
# Bench runner for make sim

# Find the run folders
# SIM_DIR, where set, moves them from build/sim.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
if {[info exists env(SIM_DIR)] && $env(SIM_DIR) ne ""} {
    set sim_dir [file normalize $env(SIM_DIR)]
} else {
    set sim_dir [file join $root build sim]
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}

# Give the log lines that make a run worthless
set error_pattern {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^\s*Undefined parameter|Unable to open|Message: .*(failed to|cannot open|mismatched)|^\s*Too (few|many) parameters for subcircuit|could not find a valid modelname|Warning from checkvalid|[Uu]nknown subckt|no such vector|singular matrix|failed!\s*$|^\s*\w+\s*=\s*failed\s*$}
set figure_pattern {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$}

# Report progress on stderr
proc say {message} {
    puts stderr "run_bench: $message"
}

# Test for a finite number
proc is_number {text} {
    return [expr {[string is double -strict $text] && [string tolower $text] ni {nan -nan inf -inf}
                  && ![string match -nocase *nan* $text] && ![string match -nocase *inf* $text]}]
}

# List the names that the deck prints
# Each of them must come out as a figure. A print into a file puts no figure
# in the log, so it is left out.
proc printed_names {text} {
    set names {}
    set control 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".control"} {
            set control 1
        } elseif {$first eq ".endc"} {
            set control 0
        } elseif {$control && $first eq "print" && [string first > $line] < 0} {
            foreach word [lrange $words 1 end] {
                if {[regexp {^[A-Za-z_]\w*$} $word]} {
                    lappend names [string tolower $word]
                }
            }
        }
    }
    return $names
}

# Run one deck
# The figures of a failed deck are not printed, so that none can be taken for
# a result.
proc run_deck {deck} {
    global sim_dir error_pattern figure_pattern env

    # Read the deck and refuse another corner
    if {![file isfile $deck]} {
        say "error: deck '$deck' does not exist"
        return 0
    }
    set deck [file normalize $deck]
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+\S*sky130\.lib\.spice\S*\s+(\S+)} $line -> section]
                && [string tolower $section] ne "tt"} {
            say "error: $deck loads section $section of the kit's models; make sim runs at tt"
            return 0
        }
    }

    # Make the run folder
    # Its .spiceinit gives ngspice one thread and the HSPICE compatibility
    # that the kit's models need.
    set name [file rootname [file tail $deck]]
    set run [file join $sim_dir $name]
    file delete -force $run
    file mkdir $run
    set channel [open [file join $run .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    set env(SPICE_USERINIT_DIR) $run

    # Run ngspice
    set log [file join $run run.log]
    say "$name: ngspice -b $deck (in $run)"
    set start [clock milliseconds]
    set status [catch {exec -ignorestderr -- sh -c {cd "$1" && exec ngspice -b "$2"} sh $run $deck < /dev/null 2>@1} output options]
    set channel [open $log w]
    puts $channel $output
    close $channel
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]

    # Check the log and collect the figures
    set problems {}
    if {$status} {
        lappend problems "ngspice failed ([lindex [dict get $options -errorcode] end])"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp $error_pattern $line]} {
            lappend problems [string trim $line]
        } elseif {[regexp $figure_pattern $line -> figure value]} {
            if {![is_number $value]} {
                lappend problems "figure $figure is '$value', not a number"
            }
            lappend figures [string tolower $figure] $value
        }
    }
    foreach wanted [printed_names $text] {
        if {![dict exists $figures $wanted]} {
            lappend problems "the deck prints $wanted, but the log has no '$wanted = value'"
        }
    }
    if {[llength $figures] == 0} {
        lappend problems "the deck printed no figure"
    }

    # Report the outcome
    if {[llength $problems]} {
        say "error: $name failed after $seconds s; no figure of it is given. See $log:"
        foreach problem [lsort -unique $problems] {
            say "  $problem"
        }
        return 0
    }
    say "$name: done in $seconds s, [expr {[llength $figures] / 2}] figures"
    foreach {figure value} $figures {
        puts "$figure = $value"
    }
    flush stdout
    return 1
}

# Run every deck
if {$argc == 0} {
    puts stderr "usage: tclsh xschem/tb/run_bench.tcl DECK..."
    exit 2
}
set failed 0
foreach deck $argv {
    if {![run_deck $deck]} {
        incr failed
    }
}
if {$failed} {
    say "error: $failed of $argc decks failed"
    exit 1
}
exit 0
