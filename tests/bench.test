# Bench tests

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Find the netlisted decks
set deck [file join $duiren::root build benches inductor_ac.spice]
set cell_netlist [file join $duiren::root build netlist duiren_inductor.spice]
set sim_dir [file join $duiren::work sim]
testConstraint decks [file exists $deck]
if {![file exists $deck]} {
    puts "bench.test: no $deck: run make benches first"
}

# Run decks with their run folders under build/tests
proc run_bench {args} {
    set ::env(SIM_DIR) $::sim_dir
    set result [duiren::tcl xschem/tb/run_bench.tcl {*}$args]
    unset ::env(SIM_DIR)
    return $result
}

# Replace the definition of duiren_inductor in the deck
# The text from the .subckt line to its .ends line gives way to TEXT.
proc with_cell {name text} {
    set deck [duiren::slurp $::deck]
    set start [string first "\n.subckt duiren_inductor " $deck]
    set stop [string first "\n.ends" $deck $start]
    if {$start < 0 || $stop < 0 || [string first "\n.subckt duiren_inductor " $deck [expr {$start + 1}]] >= 0} {
        error "the deck does not define .subckt duiren_inductor exactly once"
    }
    set stop [string first "\n" $deck [expr {$stop + 1}]]
    set new [string range $deck 0 $start]$text[string range $deck [expr {$stop + 1}] end]
    set path [file join $duiren::work bench $name.spice]
    duiren::spit $path $new
    return $path
}

# Replace one line of the deck
proc with_line {name old new} {
    set deck [duiren::slurp $::deck]
    set at [string first "\n$old\n" $deck]
    if {$at < 0} {
        error "the deck has no line '$old'"
    }
    set path [file join $duiren::work bench $name.spice]
    duiren::spit $path [string replace $deck [expr {$at + 1}] [expr {$at + [string length $old]}] $new]
    return $path
}

# Give the closed-form impedance of the ideal parallel RLC
# The RLC of tests/cases/bench/rlc_inductor.spice has R = 5 kOhm, L = 330 uH
# and C = 10 pF, all from ind to vss. At f = 1 MHz it gives these values.
#   w     = 2*pi*1e6             = 6.283185e6 rad/s
#   1/wL  = 1/(6.283185e6*330e-6) = 4.822877e-4 S
#   wC    = 6.283185e6*10e-12     = 6.283185e-5 S
#   G     = 1/R                   = 2.0e-4 S
#   B     = wC - 1/wL             = -4.194559e-4 S   (inductive)
#   Z     = 1/(G + jB) = (G - jB)/(G^2 + B^2), G^2 + B^2 = 2.159432e-7 S^2
#   Re(Z) = G/(G^2+B^2)           = 926.17 Ohm
#   Im(Z) = -B/(G^2+B^2)          = 1942.44 Ohm
#   L     = Im(Z)/w               = 309.15 uH   (below 330 uH: C and R pull it down)
#   Q     = Im(Z)/Re(Z) = -B/G    = 2.0973
# A factor of 2 in L, Q inverted (0.477), a sign swapped (-2.10) or Re and
# Im exchanged (L 147 uH, Q 0.477) are all far outside 1 %.
set rlc_l_uh 309.15
set rlc_q 2.0973
set rlc_re 926.17
set rlc_im 1942.44

test bench-1.1 {inductor_ac with an ideal parallel RLC gives the closed-form L and Q at 1 MHz, within 1 %} -constraints decks -body {
    set path [with_cell rlc [duiren::slurp [file join $duiren::cases bench rlc_inductor.spice]]]
    lassign [run_bench $path] code stdout stderr
    set figures [duiren::figures $stdout]
    set result [list $code]
    foreach {name want} [list l_1mhz_uh $rlc_l_uh q_1mhz $rlc_q z_re_1mhz $rlc_re z_im_1mhz $rlc_im] {
        if {![dict exists $figures $name]} {
            lappend result "$name missing"
        } elseif {![duiren::near [dict get $figures $name] $want 0.01]} {
            lappend result "$name = [dict get $figures $name], not $want"
        }
    }
    set result
} -result 0

test bench-1.2 {the RLC deck holds the real deck's sources, sweep and figures, and no transistor of the cell} -constraints decks -body {
    set text [duiren::slurp [file join $duiren::work bench rlc.spice]]
    set start [string first ".subckt duiren_inductor " $text]
    set cell [string range $text $start [string first "\n.ends" $text $start]]
    list [regexp -line {^x1 vdd 0 ind vcm iref duiren_inductor$} $text] \
        [regexp -line {^Iac 0 ind dc 0 ac 1$} $text] [regexp -line {^\.ac dec 50 10k 100meg$} $text] \
        [regexp -nocase -line {^x} $cell] [regexp -line {^R1 ind vss 5k$} $cell]
} -result {1 1 1 0 1}

test bench-2.1 {a deck whose sweep never reaches 1 MHz fails, with an error and no figure} -constraints decks -body {
    set path [with_line short_sweep {.ac dec 50 10k 100meg} {.ac dec 50 10k 500k}]
    lassign [run_bench $path] code stdout stderr
    list $code [string trim $stdout] [regexp {error: short_sweep failed} $stderr] \
        [regexp {Z at 1 MHz could not be measured} $stderr]
} -result {1 {} 1 1}

test bench-2.2 {a missing deck fails} -body {
    lassign [run_bench [file join $duiren::cases bench no_such_deck.spice]] code stdout stderr
    list $code [string trim $stdout] [regexp {deck '.*no_such_deck.spice' does not exist} $stderr]
} -result {1 {} 1}

test bench-2.3 {a deck that instantiates an undefined cell fails} -constraints decks -body {
    set path [with_line undefined_cell {x1 vdd 0 ind vcm iref duiren_inductor} {x1 vdd 0 ind vcm iref duiren_nothing}]
    lassign [run_bench $path] code stdout stderr
    list $code [string trim $stdout]
} -result {1 {}}

test bench-2.4 {a deck at another corner than tt is refused} -constraints decks -body {
    regexp -line {^\.lib .*sky130\.lib\.spice tt$} [duiren::slurp $::deck] line
    set path [with_line ss_corner $line [string range $line 0 end-2]ss]
    lassign [run_bench $path] code stdout stderr
    list $code [string trim $stdout] [regexp {loads section ss} $stderr]
} -result {1 {} 1}

test bench-2.5 {a deck whose figure cannot be computed fails} -constraints decks -body {
    set path [with_line bad_figure {    let q_1mhz = z_im_1mhz / z_re_1mhz} {    let q_1mhz = sqrt(-1 * z_re_1mhz) / 0}]
    lassign [run_bench $path] code stdout stderr
    list $code [string trim $stdout] [regexp {log has no 'q_1mhz = value'} $stderr]
} -result {1 {} 1}

test bench-2.7 {a deck that prints a figure that is not a number fails (committed case)} -body {
    lassign [run_bench [file join $duiren::cases bench nan_figure.spice]] code stdout stderr
    list $code [string trim $stdout] [regexp {figure bad_v is 'nan', not a number} $stderr]
} -result {1 {} 1}

test bench-2.8 {a garbled deck fails (committed case)} -body {
    lassign [run_bench [file join $duiren::cases bench garbled.spice]] code stdout stderr
    list $code [string trim $stdout] [regexp {Error: unknown subckt} $stderr]
} -result {1 {} 1}

test bench-2.6 {one failing deck among good ones makes the run fail} -constraints decks -body {
    lassign [run_bench [file join $duiren::work bench rlc.spice] [file join $duiren::cases bench no_such_deck.spice]] code stdout stderr
    list $code [dict exists [duiren::figures $stdout] l_1mhz_uh] [regexp {1 of 2 decks failed} $stderr]
} -result {1 1 1}

test bench-3.1 {the netlisted deck feeds the cell as the bench says} -constraints decks -body {
    set text [duiren::slurp $::deck]
    set found {}
    foreach pattern {
        {^x1 vdd 0 ind vcm iref duiren_inductor$}
        {^Vdd vdd 0 \{vdd\}$}
        {^Iref 0 iref 2u$}
        {^Iac 0 ind dc 0 ac 1$}
        {^\.param vdd=3\.3$}
        {^\.lib \$PDK_ROOT/sky130A/libs\.tech/combined/sky130\.lib\.spice tt$}
        {^\.ac dec 50 10k 100meg$}
        {^set num_threads=1$}
        {^\.control$}
    } {
        lappend found [regexp -line -- $pattern $text]
    }
    # Check that vcm is open, with x1's pin as its only connection outside the cells
    set top [string range $text 0 [string first "\n.subckt" $text]]
    lappend found [llength [regexp -all -inline {\mvcm\M} [regsub -all {\*[^\n]*} $top {}]]]
    set found
} -result {1 1 1 1 1 1 1 1 1 1}

test bench-3.2 {the deck's duiren_inductor has the ports of the cell netlist} -constraints decks -body {
    regexp -line {^\.subckt duiren_inductor .*$} [duiren::slurp $::deck] in_deck
    regexp -line {^\.subckt duiren_inductor .*$} [duiren::slurp $::cell_netlist] in_cell
    list $in_deck [expr {$in_deck eq $in_cell}]
} -result {{.subckt duiren_inductor vdd vss ind vcm iref} 1}

cleanupTests
