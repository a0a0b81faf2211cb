#!/usr/bin/env tclsh
# Dynamic range with the filter bars' noise

# Find the project and the bar replacement
set here [file dirname [file normalize [info script]]]
source [file join $here plain_bars.tcl]

# Stop with a message
proc fail {message} {
    puts stderr "bar_noise: $message"
    exit 1
}

# Rerun one corner of the bench
proc rerun {folder out temperature} {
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
    if {[catch {duiren::bars::plain $cells [duiren::bars::sheet $deck] $temperature} result]} {
        fail $result
    }
    lassign $result cells count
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
# With --temperature the bars also follow the kit's temperature models,
# which ngspice drops for the kit's own bar.
set temperature 0
if {[lindex $argv 0] eq "--temperature"} {
    set temperature 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh xschem/tb/bar_noise.tcl ?--temperature? SIGNOFF_BENCH_FOLDER OUT"
    exit 2
}
lassign $argv runs out
set corners [lsort [glob -nocomplain -tails -type d -directory $runs *]]
if {[llength $corners] == 0} {
    fail "no run folders in $runs"
}
puts "bar_noise: rerunning [llength $corners] runs of $runs[expr {$temperature ? " with the bars' temperature models" : ""}]"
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
    lassign [rerun [file join $runs $corner] [file join $out $corner] $temperature] dr count
    puts [format "bar_noise: %-8s dr_db %.2f as signed off, %.2f with the noise of %d bars, %.2f dB less" \
        $corner $printed $dr $count [expr {$printed - $dr}]]
}
