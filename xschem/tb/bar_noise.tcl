#!/usr/bin/env tclsh
# Dynamic range with the filter bars' noise

# Find the project and the engine's resistor model
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root sizing size.tcl]

# Stop with a message
proc fail {message} {
    puts stderr "bar_noise: $message"
    exit 1
}

# Give the sheet resistance of the run's resistor corner
# The run's own deck names the kit file of its resistor corner.
proc run_sheet {deck} {
    if {![regexp -line {parameters_res_(nom|high|low)\.spice\s*$} $deck -> corner]} {
        fail "the deck includes no parameters_res file of the kit"
    }
    return [duiren::kit::xhigh_sheet $corner]
}

# Replace every xhigh_po bar by a plain resistor
# ngspice gives the bar's body no noise, because the kit writes it as a
# voltage-dependent resistor; a plain resistor of the same value at the
# run's corner has its 4kTR. The bars carry little DC current, so their
# voltage coefficients are left out.
proc plain_bars {cells sheet} {
    set lines {}
    set count 0
    foreach line [split $cells \n] {
        if {[regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_0p35\s+l=(\S+)\s*$} $line -> name a b length]} {
            if {![string is double -strict $length] || $length <= 0} {
                fail "bar $name has the length '$length'"
            }
            set line "R[string range $name 1 end] $a $b [duiren::sizing::rf_value $length $sheet]"
            incr count
        } elseif {[string match -nocase "*res_xhigh_po*" $line]} {
            fail "unparsed bar line: $line"
        }
        lappend lines $line
    }
    if {$count == 0} {
        fail "the cell netlist holds no xhigh_po bar"
    }
    return [list [join $lines \n] $count]
}

# Rerun one corner of the bench
proc rerun {folder out} {
    foreach name {run.sp cells.spice} {
        if {![file readable [file join $folder $name]]} {
            fail "no $name in $folder"
        }
    }
    set channel [open [file join $folder run.sp]]
    set deck [read $channel]
    close $channel
    set channel [open [file join $folder cells.spice]]
    set cells [read $channel]
    close $channel
    lassign [plain_bars $cells [run_sheet $deck]] cells count
    file delete -force $out
    file mkdir $out
    foreach {name text} [list run.sp $deck cells.spice $cells .spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\n"] {
        set channel [open [file join $out $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    if {[catch {exec sh -c "cd '$out' && ngspice -b run.sp > run.log 2>&1"} message]} {
        fail "ngspice failed in $out: $message"
    }
    set channel [open [file join $out run.log]]
    set log [read $channel]
    close $channel
    if {[regexp -line {^Error:.*$} $log line]} {
        fail "the rerun in $out reports \"$line\""
    }
    if {![regexp -line {^dr_db = (\S+)$} $log -> dr] || ![string is double -strict $dr]} {
        fail "the rerun in $out printed no dr_db"
    }
    return [list $dr $count]
}

# Rerun every corner that sign-off ran
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh xschem/tb/bar_noise.tcl SIGNOFF_BENCH_FOLDER OUT"
    exit 2
}
lassign $argv runs out
set corners [lsort [glob -nocomplain -tails -type d -directory $runs *]]
if {[llength $corners] == 0} {
    fail "no run folders in $runs"
}
puts "bar_noise: rerunning [llength $corners] runs of $runs"
foreach corner $corners {
    set log [file join $runs $corner run.log]
    if {![file readable $log]} {
        fail "no run.log in [file join $runs $corner]"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^dr_db = (\S+)$} $text -> printed]} {
        fail "sign-off's run of $corner printed no dr_db"
    }
    lassign [rerun [file join $runs $corner] [file join $out $corner]] dr count
    puts [format "bar_noise: %-8s dr_db %.2f as signed off, %.2f with the noise of %d bars, %.2f dB less" \
        $corner $printed $dr $count [expr {$printed - $dr}]]
}
