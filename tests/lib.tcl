# Shared test procedures

package require tcltest 2.5

# Find the folders
# What the tests write goes under build/tests, and the inputs that they read
# are committed in tests/cases.
namespace eval duiren {
    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable cases [file join $tests cases]
    variable work [file join $root build tests]
    variable tclsh [info nameofexecutable]
}

# Run a command
# The result is {exit-code stdout stderr}, and no error is raised.
proc duiren::run {args} {
    variable work
    file mkdir $work
    set out [file join $work stdout.[pid].txt]
    set err [file join $work stderr.[pid].txt]
    set status [catch {exec -- {*}$args > $out 2> $err < /dev/null} message options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
    } elseif {$status} {
        set code 127
    } else {
        set code 0
    }
    set result [list $code]
    foreach path [list $out $err] {
        if {[file exists $path]} {
            lappend result [slurp $path]
            file delete $path
        } else {
            lappend result ""
        }
    }
    if {$code == 127} {
        lset result 2 "[lindex $result 2]$message"
    }
    return $result
}

# Run a project script with tclsh
proc duiren::tcl {script args} {
    variable tclsh
    variable root
    return [run $tclsh [file join $root $script] {*}$args]
}

# Read a whole file
proc duiren::slurp {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file
proc duiren::spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Make an empty folder under build/tests
proc duiren::fresh {name} {
    variable work
    set path [file join $work $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# Read the design dict as the emitter reads it
proc duiren::design {path} {
    set child [interp create -safe]
    $child eval [slurp $path]
    set design [$child eval {set design}]
    interp delete $child
    return $design
}

# Collect the name = value lines of a text
proc duiren::figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Compare a value within a fraction
proc duiren::near {value want fraction} {
    return [expr {[string is double -strict $value] && abs($value - $want) <= $fraction * abs($want)}]
}

# Start a program in the background
# The result is {status pipe-or-message}, for duiren::collect.
proc duiren::start {folder args} {
    set home [pwd]
    cd $folder
    try {
        return [list 0 [open "|[list {*}$args] < /dev/null 2>@1" r]]
    } on error {message} {
        return [list 1 $message]
    } finally {
        cd $home
    }
}

# Collect a program started in the background
# The result is {exit-code output}.
proc duiren::collect {started} {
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
