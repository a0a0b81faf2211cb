# A user's target through to sign-off

package require tcltest 2.5
package require json
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Name the case and its build folder
# The case is the 7 MHz band-pass with a MIM C1. It builds into
# build/targets/bandpass_7mhz_mim, which is emptied first so that every
# step runs.
set case tests/cases/sizing/bandpass_7mhz_mim.tcl
set build [file join $duiren::root build targets bandpass_7mhz_mim]
file delete -force $build

# Fingerprint the committed views
# The route must leave every committed file as it is.
proc committed_views {} {
    set found {}
    foreach pattern {xschem/*.sch xschem/*.sym lef/*.lef targets/*.tcl signoff/*} {
        foreach path [lsort [glob -nocomplain -directory $duiren::root $pattern]] {
            lappend found [file tail $path] [duiren::slurp $path]
        }
    }
    return $found
}
set before [committed_views]

# Run make on the case
# The result is {exit-code output}, with stderr joined to stdout.
proc route {args} {
    global case
    puts "user_route.test: make TARGET=$case $args"
    set status [catch {exec make -C $duiren::root --no-print-directory TARGET=$case {*}$args < /dev/null 2>@1} output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        set code [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : 127}]
    }
    return [list $code $output]
}

# Read the figures that signoff sim printed for a bench at a corner
proc bench_figures {output corner} {
    if {![regexp -line "^inductor_ac $corner: (.*)$" $output -> line]} {
        return {}
    }
    set found {}
    foreach pair [split $line ,] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Read the predicted L and Q of a corner
proc predicted {corner} {
    foreach line [split [duiren::slurp [file join $::build sizing prediction.tsv]] \n] {
        set fields [split $line \t]
        if {[lindex $fields 0] eq $corner} {
            return [lrange $fields 1 end]
        }
    }
    return {}
}

# Read the cells that passed a check in the sign-off report
proc passed_cells {check} {
    set report [json::json2dict [duiren::slurp [file join $duiren::root build signoff duiren-bandpass_7mhz_mim report.json]]]
    set cells {}
    foreach item [dict get $report checks $check items] {
        if {[dict get $item status] eq "pass"} {lappend cells [dict get $item name]}
    }
    return [lsort $cells]
}

test user_route-1.1 {make lvs on a user's MIM target sizes, draws and passes DRC, LVS and extraction of both cells in its own folder} -body {
    lassign [route lvs] code output
    set ::lvs_output $output
    set checks {}
    foreach check {drc lvs pex} {
        lappend checks [regexp -line "^PASS\\s+$check\\s+2 of 2 items passed" $output] [passed_cells $check]
    }
    list $code {*}$checks [regexp -line {^SIGNOFF PARTIAL duiren-bandpass_7mhz_mim } $output] \
        [file exists [file join $build gds duiren_inductor.gds]] \
        [file exists [file join $build gds duiren_bandpass.gds]] \
        [regexp {cap_mim_m3_1} [duiren::slurp [file join $build netlist duiren_inductor.spice]]]
} -result {0 1 {duiren_bandpass duiren_inductor} 1 {duiren_bandpass duiren_inductor} 1 {duiren_bandpass duiren_inductor} 1 1 1 1}

test user_route-1.2 {the MIM inductor leaves no room for a CF finger left of its bottom pins, so the band reached past its left side in make lvs} -body {
    regexp -line {^bandpass: no CF finger fits left of the pin \w+, so the band reaches [0-9.]+ um past the inductor's left side$} $::lvs_output
} -result 1

test user_route-1.3 {make sim runs the seven benches on the MIM schematic at tt with plain ngspice} -body {
    lassign [route sim] code output
    list $code [regexp -line {^run_bench: inductor_ac: done in .* s, 5 figures$} $output] \
        [regexp -line {^run_bench: inductor_code: done in .* s, 33 figures$} $output] \
        [regexp -line {^run_bench: operating_point: done in .* s, [0-9]+ figures$} $output] \
        [regexp -line {^run_bench: bandpass_ac: done in .* s, 14 figures$} $output] \
        [regexp -line {^run_bench: supply: done in .* s, 10 figures$} $output] \
        [regexp -line {^run_bench: bandpass_thd: done in .* s, 4 figures$} $output] \
        [regexp -line {^run_bench: bandpass_dr: done in .* s, 15 figures$} $output] \
        [regexp {MIM capacitor, which has no operating point} [duiren::slurp [file join $build benches c1_probe.spice]]]
} -result {0 1 1 1 1 1 1 1 1}

# Run the inductor_ac bench at the three bound corners
foreach corner {tt ss_hot ff_cold} {
    test user_route-2.$corner "make signoff-sim at $corner meets both prediction rows on the extracted MIM cell" -body {
        lassign [route signoff-sim CORNER=$corner] code output
        set figures [bench_figures $output $corner]
        lassign [predicted $corner] frequency l q
        if {![dict exists $figures l_error_pct] || ![dict exists $figures q_error_pct]} {
            error "no prediction errors at $corner in:\n$output"
        }
        puts "user_route.test:   $corner: L [dict get $figures l_uh] uH simulated, $l uH predicted; Q [dict get $figures q] simulated, $q predicted"

        # Work the errors again from the printed L and Q
        # The printed figures carry five digits, so a small error is known
        # to about 0.005 points, and the errors are compared within 0.01
        # points rather than as a fraction of themselves.
        set l_error [expr {abs($l - [dict get $figures l_uh]) / [dict get $figures l_uh] * 100}]
        set q_error [expr {abs($q - [dict get $figures q]) / [dict get $figures q] * 100}]
        list $code [regexp -line "^row inductance_prediction, met: .* at $corner$" $output] \
            [regexp -line "^row q_prediction, met: .* at $corner$" $output] \
            [expr {abs([dict get $figures l_error_pct] - $l_error) < 0.01}] \
            [expr {abs([dict get $figures q_error_pct] - $q_error) < 0.01}] \
            [duiren::near [dict get $figures frequency_hz] $frequency 1e-6]
    } -result {0 1 1 1 1 1}
}

test user_route-3.1 {make wiring writes the extracted wiring of the MIM cell for the next sizing} -body {
    lassign [route wiring] code output
    set child [interp create -safe]
    $child eval [duiren::slurp [file join $build wiring.tcl]]
    set wiring [$child eval {set wiring_ff}]
    interp delete $child
    list $code [dict keys $wiring] [expr {[dict get $wiring x] > 0 && [dict get $wiring ind] > 0}]
} -result {0 {x ind xi} 1}

test user_route-3.2 {make sim on an inductor target at 2 MHz measures at 2 MHz, near the prediction} -body {
    # The schematic at tt against the engine's prediction at tt, a second
    # simulation of the sized cell. 10 % is the design target of the
    # prediction error. By the engine's own equations this cell (three I1
    # and seven I2 fingers) has L 238 uH and Q 3.17 at 1 MHz, 19 % and 79 %
    # above its figures at 2 MHz, so a bench left at 1 MHz fails here.
    set frequency_case tests/cases/sizing/inductor_2mhz.tcl
    set frequency_build [file join $duiren::root build targets inductor_2mhz]
    file delete -force $frequency_build
    puts "user_route.test: make TARGET=$frequency_case sim"
    set status [catch {exec make -C $duiren::root --no-print-directory TARGET=$frequency_case sim < /dev/null 2>@1} output]
    set log [duiren::slurp [file join $frequency_build sim inductor_ac run.log]]
    set figures [duiren::figures $log]
    set row {}
    foreach line [split [duiren::slurp [file join $frequency_build sizing prediction.tsv]] \n] {
        if {[lindex [split $line \t] 0] eq "tt"} {
            set row [lrange [split $line \t] 1 end]
        }
    }
    lassign $row frequency l q
    puts "user_route.test:   tt at 2 MHz: L [dict get $figures l_uh] uH simulated, $l uH predicted; Q [dict get $figures q] simulated, $q predicted"
    list $status [duiren::near [dict get $figures frequency_hz] 2e6 1e-9] [duiren::near $frequency 2e6 1e-9] \
        [duiren::near [dict get $figures l_uh] $l 0.1] [duiren::near [dict get $figures q] $q 0.1]
} -result {0 1 1 1 1}

test user_route-4.1 {the route leaves every committed view, target and sign-off file as it was} -body {
    expr {[committed_views] eq $before}
} -result 1

cleanupTests
