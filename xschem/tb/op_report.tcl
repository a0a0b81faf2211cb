# Operating-point report

namespace eval op_report {
    variable bench operating_point
    variable quantities {vds vdsat vgs vth}
    variable code 4
    variable code_pins {code0 code1 code2}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Read a whole file
proc op_report::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read corner names from limits text
# Only blank lines, comments, table headers and one-line key = value pairs
# are accepted, because a line of any other form could hide a corner.
proc op_report::parse_corners {text} {
    set corners {}
    set table ""
    set named 1
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]

        # Skip blanks and comments
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Enter a table
        if {[regexp {^\[\[\s*([A-Za-z_][A-Za-z0-9_.]*)\s*\]\]\s*(#.*)?$} $line -> name]
                || [regexp {^\[\s*([A-Za-z_][A-Za-z0-9_.]*)\s*\]\s*(#.*)?$} $line -> name]} {
            if {!$named} {
                error "line $number: the corner before it has no name"
            }
            set table $name
            if {$table eq "corner"} {
                set named 0
            }
            continue
        }

        # Take a key and its value
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "line $number: cannot read \"$line\""
        }
        if {$table ne "corner" || $key ne "name"} {
            continue
        }
        if {![regexp {^"([a-z][a-z0-9_]*)"\s*(#.*)?$} $value -> name]} {
            error "line $number: corner name $value is not a plain quoted name"
        }
        if {$named} {
            error "line $number: a second name in one corner"
        }
        if {$name in $corners} {
            error "line $number: corner $name appears twice"
        }
        lappend corners $name
        set named 1
    }

    # Check the last corner and the count
    if {!$named} {
        error "the last corner has no name"
    }
    if {[llength $corners] == 0} {
        error "no corner found"
    }
    return $corners
}

# Read the devices of the design dict
# The dict file is plain Tcl, so it is evaluated in a child interpreter.
proc op_report::read_devices {path} {
    set child [interp create]
    set failed [catch {
        $child eval [read_text $path]
        $child eval {dict get $design devices}
    } devices]
    interp delete $child
    if {$failed} {
        error "cannot read the devices of $path: $devices"
    }
    return [check_devices $devices]
}

# Check every device entry
proc op_report::check_devices {devices} {
    if {[catch {dict size $devices} count] || $count == 0} {
        error "the design has no devices"
    }
    dict for {name device} $devices {
        foreach key {model d g s b} {
            if {[catch {dict get $device $key}]} {
                error "device $name has no $key"
            }
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $name]} {
            error "device name $name cannot name a figure"
        }
    }
    return $devices
}

# Parse printed figures against the devices
proc op_report::parse_figures {text devices} {
    variable quantities
    variable number_pattern
    set expected {}
    dict for {name device} $devices {
        if {[is_resistor $device]} {
            continue
        }
        foreach quantity $quantities {
            lappend expected [string tolower $name]_$quantity
        }
    }

    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]

        # Refuse simulator errors
        if {[regexp -nocase {^error\M} $line]} {
            error "line $number: the simulator reports \"$line\""
        }

        # Take every NAME = VALUE line
        if {![regexp {^([^\s=]+)\s*=\s*(.*)$} $line -> name value]} {
            if {[regexp {^([A-Za-z0-9]+_(vds|vdsat|vgs|vth))\M} $line -> name]} {
                error "line $number: cannot read figure $name in \"$line\""
            }
            continue
        }
        if {$name ni $expected} {
            error "line $number: unexpected figure $name"
        }
        if {![regexp $number_pattern $value]} {
            error "line $number: figure $name has no number: \"$value\""
        }
        if {[dict exists $figures $name]} {
            error "line $number: figure $name is printed twice"
        }
        dict set figures $name [expr {double($value)}]
    }

    # Check that nothing is missing
    foreach name $expected {
        if {![dict exists $figures $name]} {
            error "missing figure $name"
        }
    }
    return $figures
}

# Tell whether a device is a MOS capacitor
proc op_report::is_capacitor {device} {
    return [expr {[dict get $device d] eq [dict get $device s]}]
}

# Tell whether a device is a resistor
# A resistor has no operating point that the bench prints.
proc op_report::is_resistor {device} {
    return [string match res_* [dict get $device model]]
}

# Give the level of a gate net at the bench's code
# The result is 1 for vdd, 0 for vss, and empty for a net that no supply or
# code pin drives.
proc op_report::gate_level {net} {
    variable code
    variable code_pins
    if {$net eq "vdd"} {
        return 1
    }
    if {$net eq "vss"} {
        return 0
    }
    set bit [lsearch -exact $code_pins $net]
    if {$bit < 0} {
        return ""
    }
    return [expr {($code >> $bit) & 1}]
}

# Tell whether a device is a switch
# A switch has its gate at a supply or a code pin.
proc op_report::is_switch {device} {
    return [expr {[gate_level [dict get $device g]] ne ""}]
}

# Tell whether a switch should be closed at the bench's code
proc op_report::switch_closed {device} {
    set level [gate_level [dict get $device g]]
    if {[string match pfet* [dict get $device model]]} {
        return [expr {!$level}]
    }
    return $level
}

# Tell whether a device sits behind an open switch
# Such a leg carries no current, so its mirror device is off by design.
proc op_report::behind_open_switch {devices device} {
    dict for {name other} $devices {
        if {[is_switch $other] && ![switch_closed $other]
                && [dict get $other d] eq [dict get $device s]} {
            return 1
        }
    }
    return 0
}

# Classify one device
# The simulator gives the p-channel voltages with their sign turned, so a
# device of either type is on when VGS >= VTH.
proc op_report::classify {figures devices name} {
    variable quantities
    set device [dict get $devices $name]
    set prefix [string tolower $name]
    foreach quantity $quantities {
        set $quantity [dict get $figures ${prefix}_$quantity]
    }
    set headroom [expr {abs($vds) - abs($vdsat)}]
    set on [expr {$vgs >= $vth}]

    # Name the region
    if {[is_capacitor $device]} {
        set region [expr {$on ? "inversion" : "no inversion"}]
        set miss [expr {!$on}]
    } elseif {[is_switch $device]} {
        set region [expr {$on ? "closed" : "open"}]
        set miss [expr {$on != [switch_closed $device]}]
    } elseif {!$on && [behind_open_switch $devices $device]} {
        set region "open leg"
        set miss 0
    } elseif {!$on} {
        set region subthreshold
        set miss 1
    } elseif {$headroom < 0} {
        set region linear
        set miss 1
    } else {
        set region saturation
        set miss 0
    }
    return [dict create vds $vds vdsat $vdsat vgs $vgs vth $vth \
        headroom $headroom region $region miss $miss]
}

# Classify every device at one corner
proc op_report::classify_all {figures devices} {
    set result [dict create]
    dict for {name device} $devices {
        if {![is_resistor $device]} {
            dict set result $name [classify $figures $devices $name]
        }
    }
    return $result
}

# Pick the corner of least headroom
# Corners are taken in the order given, so the first of equal values wins.
proc op_report::worst {results corners device} {
    set least ""
    set where ""
    foreach corner $corners {
        if {![dict exists $results $corner $device headroom]} {
            error "corner $corner has no headroom for $device"
        }
        set headroom [dict get $results $corner $device headroom]
        if {$least eq "" || $headroom < $least} {
            set least $headroom
            set where $corner
        }
    }
    if {$where eq ""} {
        error "no corner to compare for $device"
    }
    return [list $where $least]
}

# List every device out of its region
proc op_report::misses {results corners} {
    set found {}
    foreach corner $corners {
        if {![dict exists $results $corner]} {
            error "missing corner $corner"
        }
        dict for {name entry} [dict get $results $corner] {
            if {[dict get $entry miss]} {
                lappend found [list $corner $name [dict get $entry region] \
                    [dict get $entry headroom]]
            }
        }
    }
    return $found
}

# Format a voltage
proc op_report::volts {value} {
    return [format %.3f $value]
}

# Give the command that runs one corner
proc op_report::command {config corner folder} {
    variable bench
    return [list signoff sim $config $bench --schematic --corner $corner --out $folder]
}

# Run the bench at one corner and read its log
proc op_report::run_corner {config corner folder devices} {
    variable bench
    file delete -force $folder
    set command [command $config $corner $folder]
    puts "op_report: running $corner"

    # Run signoff
    if {[catch {exec {*}$command 2>@1} output]} {
        error "signoff sim failed at $corner: $output"
    }
    if {![regexp -line "^$bench $corner: " $output]} {
        error "signoff sim printed no result for $corner: $output"
    }

    # Parse the run log
    set log [file join $folder spec $bench $corner run.log]
    return [parse_figures [read_text $log] $devices]
}

# Write the report
proc op_report::write_report {path results corners devices config} {
    variable bench
    variable code
    set lines {}
    lappend lines "# Operating point of duiren_inductor" ""
    lappend lines "This report gives the region and headroom of every device of\
        duiren_inductor at tuning code $code, with 2 uA into `iref`, at each corner.\
        The figures are the simulator's own VGS, VTH, VDS and VDS,sat in volts,\
        from the testbench $bench on the schematic netlist. The resistors have\
        no operating point and are left out. You can repeat a corner with the\
        command above its table. `make op-report` writes this file, so do not\
        edit it."
    lappend lines "" "The headroom is |VDS| - |VDS,sat|. A transistor is in\
        saturation when VGS >= VTH and the headroom is not negative. A MOS\
        capacitor (drain at its source) is in inversion when VGS >= VTH. A\
        switch (gate at a supply or a code pin) is closed when VGS >= VTH, and\
        it must be closed or open as code $code sets it. Its VDS is the drop\
        across it. A transistor whose source is the drain of an open switch is\
        in an open leg, and may be off. The voltages of the p-channel devices\
        are given with their sign turned, as the simulator prints them."

    # Tabulate each corner
    foreach corner $corners {
        lappend lines "" "## Corner $corner" ""
        lappend lines "Run: `[command $config $corner build/op_report/$corner]`" ""
        lappend lines "| Device | Model | VGS | VTH | VDS | VDS,sat | Headroom | Region |"
        lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- |"
        dict for {name device} $devices {
            if {[is_resistor $device]} {
                continue
            }
            set entry [dict get $results $corner $name]
            set headroom [volts [dict get $entry headroom]]
            if {[is_capacitor $device] || [is_switch $device]} {
                set headroom "not applicable"
            }
            lappend lines "| $name | [dict get $device model] | [volts [dict get $entry vgs]]\
                | [volts [dict get $entry vth]] | [volts [dict get $entry vds]]\
                | [volts [dict get $entry vdsat]] | $headroom | [dict get $entry region] |"
        }
    }

    # Tabulate the headroom
    lappend lines "" "## Headroom of the current sources" ""
    lappend lines "This table repeats the headroom of MB1 and MB2 from the corner\
        tables, with the least value of each and its corner in the last row." ""
    lappend lines "| Corner | MB1 | MB2 |" "| --- | --- | --- |"
    foreach corner $corners {
        lappend lines "| $corner | [volts [dict get $results $corner MB1 headroom]]\
            | [volts [dict get $results $corner MB2 headroom]] |"
    }
    lassign [worst $results $corners MB1] where1 least1
    lassign [worst $results $corners MB2] where2 least2
    lappend lines "| Worst | [volts $least1] at $where1 | [volts $least2] at $where2 |"

    # List the misses
    set found [misses $results $corners]
    lappend lines "" "## Misses" ""
    if {[llength $found] == 0} {
        lappend lines "Every transistor is in saturation or in an open leg, every switch\
            is as code $code sets it, and every MOS capacitor is in inversion at\
            every corner."
    } else {
        lappend lines "| Corner | Device | Region | Headroom |" "| --- | --- | --- | --- |"
        foreach miss $found {
            lassign $miss corner name region headroom
            lappend lines "| $corner | $name | $region | [volts $headroom] |"
        }
    }

    # Write the file
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $found
}

# Run every corner and write the report
proc op_report::main {config limits design output} {
    set corners [parse_corners [read_text $limits]]
    set devices [read_devices $design]
    foreach name {MB1 MB2} {
        if {![dict exists $devices $name]} {
            error "the design has no $name"
        }
    }

    # Run the corners
    set results [dict create]
    foreach corner $corners {
        set figures [run_corner $config $corner build/op_report/$corner $devices]
        dict set results $corner [classify_all $figures $devices]
    }

    # Report the outcome
    set found [write_report $output $results $corners $devices $config]
    puts "op_report: wrote $output for [llength $corners] corners"
    puts "op_report: [llength $found] devices out of their region"
    foreach miss $found {
        puts "op_report: miss [join $miss { }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh xschem/tb/op_report.tcl CONFIG LIMITS DESIGN OUTPUT"
        exit 2
    }
    if {[catch {op_report::main {*}$argv} message]} {
        puts stderr "op_report: $message"
        exit 1
    }
}
