# Bench tests

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Find the netlisted decks
set deck [file join $duiren::root build benches inductor_ac.spice]
set code_deck [file join $duiren::root build benches inductor_code.spice]
set code_testbench [file join $duiren::root xschem tb inductor_code.sch]
set deck_sizing [file join $duiren::root build benches sizing.spice]
set cell_netlist [file join $duiren::root build netlist duiren_inductor.spice]
set testbench [file join $duiren::root xschem tb inductor_ac.sch]
set cell_symbol [file join $duiren::root xschem duiren_inductor.sym]
set sim_dir [file join $duiren::work sim]
set sizing_1mhz [file join $duiren::cases bench sizing_1mhz.spice]
set sizing_2mhz [file join $duiren::cases bench sizing_2mhz.spice]
testConstraint decks [expr {[file exists $deck] && [file exists $code_deck] && [file exists $deck_sizing]
    && [file exists $cell_netlist]}]
foreach path [list $deck $code_deck $deck_sizing $cell_netlist] {
    if {![file exists $path]} {
        puts "bench.test: no $path: run make netlist benches first"
    }
}

# Run decks with their run folders under build/tests
proc run_bench {args} {
    set ::env(SIM_DIR) $::sim_dir
    set result [duiren::tcl xschem/tb/run_bench.tcl {*}$args]
    unset ::env(SIM_DIR)
    return $result
}

# Write a deck into a folder of its own under build/tests/bench
# The bench parameters SIZING go beside it as sizing.spice, which the deck
# includes from its own folder. SIZING none leaves them out.
proc place_deck {name text sizing} {
    set folder [duiren::fresh bench/$name]
    set path [file join $folder $name.spice]
    duiren::spit $path $text
    if {$sizing ne "none"} {
        file copy $sizing [file join $folder sizing.spice]
    }
    return $path
}

# Replace the definition of duiren_inductor in the deck
# The text from the .subckt line to its .ends line gives way to TEXT. DECK
# names another netlisted deck than inductor_ac.
proc with_cell {name text {sizing ""} {deck ""}} {
    if {$sizing eq ""} {
        set sizing $::deck_sizing
    }
    if {$deck eq ""} {
        set deck $::deck
    }
    set deck [duiren::slurp $deck]
    set start [string first "\n.subckt duiren_inductor " $deck]
    set stop [string first "\n.ends" $deck $start]
    if {$start < 0 || $stop < 0 || [string first "\n.subckt duiren_inductor " $deck [expr {$start + 1}]] >= 0} {
        error "the deck does not define .subckt duiren_inductor exactly once"
    }
    set stop [string first "\n" $deck [expr {$stop + 1}]]
    return [place_deck $name [string range $deck 0 $start]$text[string range $deck [expr {$stop + 1}] end] $sizing]
}

# Replace one line of the deck
proc with_line {name old new {sizing ""} {deck ""}} {
    if {$sizing eq ""} {
        set sizing $::deck_sizing
    }
    if {$deck eq ""} {
        set deck $::deck
    }
    set deck [duiren::slurp $deck]
    set at [string first "\n$old\n" $deck]
    if {$at < 0} {
        error "the deck has no line '$old'"
    }
    return [place_deck $name [string replace $deck [expr {$at + 1}] [expr {$at + [string length $old]}] $new] $sizing]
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
set rlc_1mhz {l_uh 309.15 q 2.0973 z_re 926.17 z_im 1942.44 frequency_hz 1e6}

# The same RLC at f = 2 MHz:
#   w     = 2*pi*2e6             = 1.256637e7 rad/s
#   1/wL  = 1/(1.256637e7*330e-6) = 2.411439e-4 S
#   wC    = 1.256637e7*10e-12     = 1.256637e-4 S
#   B     = wC - 1/wL             = -1.154801e-4 S   (still inductive)
#   G^2 + B^2 = 4.0e-8 + 1.333566e-8 = 5.333566e-8 S^2
#   Re(Z) = 2.0e-4/5.333566e-8     = 3749.84 Ohm
#   Im(Z) = 1.154801e-4/5.333566e-8 = 2165.16 Ohm
#   L     = 2165.16/1.256637e7     = 172.30 uH
#   Q     = 1.154801e-4/2.0e-4     = 0.57740
# A bench that stayed at 1 MHz would give 309.15 uH and 2.0973, and one
# that took w at 1 MHz with Z at 2 MHz would give 344.60 uH.
set rlc_2mhz {l_uh 172.30 q 0.57740 z_re 3749.84 z_im 2165.16 frequency_hz 2e6}

# Compare the figures of a run with the worked values within 1 %
proc rlc_misses {stdout wants} {
    set figures [duiren::figures $stdout]
    set misses {}
    dict for {name want} $wants {
        if {![dict exists $figures $name]} {
            lappend misses "$name missing"
        } elseif {![duiren::near [dict get $figures $name] $want 0.01]} {
            lappend misses "$name = [dict get $figures $name], not $want"
        }
    }
    return $misses
}

test bench-1.1 {inductor_ac with an ideal parallel RLC gives the closed-form L and Q at 1 MHz, within 1 %} -constraints decks -body {
    set path [with_cell rlc [duiren::slurp [file join $duiren::cases bench rlc_inductor.spice]] $sizing_1mhz]
    lassign [run_bench $path] code stdout stderr
    list $code {*}[rlc_misses $stdout $rlc_1mhz]
} -result 0

test bench-1.2 {the RLC deck holds the real deck's sources, sweep and figures, and no transistor of the cell} -constraints decks -body {
    set text [duiren::slurp [file join $duiren::work bench rlc rlc.spice]]
    set start [string first ".subckt duiren_inductor " $text]
    set cell [string range $text $start [string first "\n.ends" $text $start]]
    list [regexp -line {^x1 vdd 0 ind vcm iref 0 0 vdd duiren_inductor$} $text] \
        [regexp -line {^Iac 0 ind dc 0 ac 1$} $text] [regexp -line {^\.ac dec 50 10k 100meg$} $text] \
        [regexp -line {^\.include sizing\.spice$} $text] \
        [regexp -nocase -line {^x} $cell] [regexp -line {^R1 ind vss 5k$} $cell]
} -result {1 1 1 1 0 1}

test bench-1.3 {inductor_ac with the RLC and a design sized at 2 MHz gives the closed-form L and Q at 2 MHz, within 1 %} -constraints decks -body {
    set path [with_cell rlc_2mhz [duiren::slurp [file join $duiren::cases bench rlc_inductor.spice]] $sizing_2mhz]
    lassign [run_bench $path] code stdout stderr
    list $code {*}[rlc_misses $stdout $rlc_2mhz]
} -result 0

# The run log of bench-1.3 goes to the prediction error as signoff's run.log
# would. Against the case prediction at 2 MHz (tt: L 299.79 uH, Q 2.5351)
# the errors are worked from the figures that the run printed:
#   100 * |299.79 - L|/L and 100 * |2.5351 - Q|/Q, near 74.0 % and 339 %.
test bench-1.4 {the prediction error takes the 2 MHz run against a prediction at 2 MHz, and refuses it against one at 1 MHz} -constraints decks -body {
    set figures [duiren::figures [lindex [run_bench [file join $duiren::work bench rlc_2mhz rlc_2mhz.spice]] 1]]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [file join $sim_dir rlc_2mhz]
    set ::env(SIGNOFF_CORNER) tt
    set cases [file join $duiren::cases prediction_error]
    lassign [duiren::tcl xschem/tb/prediction_error.tcl --prediction [file join $cases prediction_2mhz.tsv]] code stdout stderr
    set refusal [duiren::tcl xschem/tb/prediction_error.tcl --prediction [file join $cases prediction.tsv]]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set errors [duiren::figures $stdout]
    set want_l [expr {100.0 * abs(299.79 - [dict get $figures l_uh]) / [dict get $figures l_uh]}]
    set want_q [expr {100.0 * abs(2.5351 - [dict get $figures q]) / [dict get $figures q]}]
    list $code [duiren::near [dict get $errors l_error_pct] $want_l 1e-4] [duiren::near [dict get $errors q_error_pct] $want_q 1e-4] \
        [lindex $refusal 0] [lindex $refusal 1] \
        [regexp {the bench measured at 2000000 Hz and .*prediction.tsv predicts at 1000000 Hz} [lindex $refusal 2]]
} -result {0 1 1 1 {} 1}

test bench-1.5 {the deck's sizing.spice gives the frequency of the sized design} -constraints decks -body {
    # Read the target's frequency_hz as the engine reads the target
    set child [interp create -safe]
    $child eval [duiren::slurp [file join $duiren::root targets bandpass_5mhz.tcl]]
    set frequency [dict get [$child eval {set target}] frequency_hz]
    interp delete $child
    set text [duiren::slurp $deck_sizing]
    list [regexp -line {^\.param frequency_hz=(\S+)$} $text -> written] [expr {$written == $frequency}] \
        [regexp -line {^\.csparam frequency_hz=\{frequency_hz\}$} $text] \
        [regexp {^\* generated by sizing/size.tcl } $text]
} -result {1 1 1 1}

test bench-2.1 {a deck whose sweep never reaches the frequency fails, with an error and no figure} -constraints decks -body {
    set path [with_line short_sweep {.ac dec 50 10k 100meg} {.ac dec 50 10k 500k} $sizing_1mhz]
    lassign [run_bench $path] code stdout stderr
    list $code [string trim $stdout] [regexp {error: short_sweep failed} $stderr] \
        [regexp {Z at frequency_hz could not be measured} $stderr]
} -result {1 {} 1 1}

test bench-2.2 {a missing deck fails} -body {
    lassign [run_bench [file join $duiren::cases bench no_such_deck.spice]] code stdout stderr
    list $code [string trim $stdout] [regexp {deck '.*no_such_deck.spice' does not exist} $stderr]
} -result {1 {} 1}

test bench-2.3 {a deck that instantiates an undefined cell fails} -constraints decks -body {
    set path [with_line undefined_cell {x1 vdd 0 ind vcm iref 0 0 vdd duiren_inductor} {x1 vdd 0 ind vcm iref 0 0 vdd duiren_nothing}]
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
    set path [with_line bad_figure {    let q = z_im / z_re} {    let q = sqrt(-1 * z_re) / 0}]
    lassign [run_bench $path] code stdout stderr
    list $code [string trim $stdout] [regexp {log has no 'q = value'} $stderr]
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
    lassign [run_bench [file join $duiren::work bench rlc rlc.spice] [file join $duiren::cases bench no_such_deck.spice]] code stdout stderr
    list $code [dict exists [duiren::figures $stdout] l_uh] [regexp {1 of 2 decks failed} $stderr]
} -result {1 1 1}

test bench-2.9 {a deck without sizing.spice beside it fails, with no figure} -constraints decks -body {
    set path [with_cell no_sizing [duiren::slurp [file join $duiren::cases bench rlc_inductor.spice]] none]
    lassign [run_bench $path] code stdout stderr
    list $code [string trim $stdout] [regexp {error: no_sizing failed} $stderr] [regexp {sizing\.spice} $stderr]
} -result {1 {} 1 1}

test bench-2.10 {bench parameters without the vector frequency_hz fail, with no figure (committed case)} -constraints decks -body {
    set path [with_cell no_vector [duiren::slurp [file join $duiren::cases bench rlc_inductor.spice]] \
        [file join $duiren::cases bench sizing_no_vector.spice]]
    lassign [run_bench $path] code stdout stderr
    list $code [string trim $stdout] [regexp {error: no_vector failed} $stderr]
} -result {1 {} 1}

# Read an xschem file into its records
# A record is one object line, or several where a brace spans lines.
proc xschem_records {text} {
    set records {}
    set record ""
    foreach line [split $text \n] {
        append record $line \n
        if {[info complete $record]} {
            if {[string trim $record] ne ""} {
                lappend records [string trim $record]
            }
            set record ""
        }
    }
    if {[string trim $record] ne ""} {
        error "an xschem record does not close: [string range $record 0 60]"
    }
    return $records
}

# Read the attributes of an xschem object
# Values are plain words or double-quoted, with xschem's escapes undone.
proc xschem_attributes {text} {
    set attributes {}
    foreach {- name value} [regexp -all -inline {(\w+)=("(?:[^"\\]|\\.)*"|\S+)} $text] {
        if {[string index $value 0] eq "\""} {
            set value [string range $value 1 end-1]
        }
        dict set attributes $name [string map {\\\\ \\ \\\{ \{ \\\} \} \\\" \"} $value]
    }
    return $attributes
}

# Give the deck's lines that the testbench's own text asks for
# The element lines come from each instance's attributes and the labels at
# its pins. All instances but the labels stand unrotated. The pins of the sources lie 30
# above (p) and below (m) their origin, as in xschem's devices library, and
# those of duiren_inductor are the pin boxes of its symbol, in its order.
proc expected_deck {sch_text sym_text} {
    set labels {}
    set instances {}
    set code {}
    foreach record [xschem_records $sch_text] {
        if {[lindex $record 0] ne "C"} continue
        lassign $record - symbol x y rotation flip attributes
        set attributes [xschem_attributes $attributes]
        # Allow labels to turn, because their one pin sits at their origin
        if {$symbol ne "devices/lab_pin.sym" && ($rotation != 0 || $flip != 0)} {
            error "instance [dict get $attributes name] is rotated or flipped"
        }
        switch -- $symbol {
            devices/lab_pin.sym {dict set labels "$x $y" [dict get $attributes lab]}
            devices/code_shown.sym {set code [dict get $attributes value]}
            default {lappend instances [list $symbol $x $y $attributes]}
        }
    }
    set pins {}
    foreach record [xschem_records $sym_text] {
        if {[lindex $record 0] eq "B" && [lindex $record 1] == 5} {
            lassign $record - - x1 y1 x2 y2 attributes
            lappend pins [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
        }
    }
    set elements {}
    foreach instance $instances {
        lassign $instance symbol x y attributes
        switch -- $symbol {
            devices/vsource.sym - devices/isource.sym {
                set offsets {0 -30 0 30}
                set tail [dict get $attributes value]
            }
            duiren_inductor.sym {
                set offsets $pins
                set tail duiren_inductor
            }
            default {error "the testbench holds a $symbol, which this test does not know"}
        }
        set nets {}
        foreach {dx dy} $offsets {
            set at "[expr {int($x + $dx)}] [expr {int($y + $dy)}]"
            if {![dict exists $labels $at]} {
                error "no label at pin $at of [dict get $attributes name]"
            }
            lappend nets [dict get $labels $at]
        }
        lappend elements [join [list [dict get $attributes name] {*}$nets $tail]]
    }
    set lines {}
    foreach line [split $code \n] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    return [list $elements $lines]
}

# Compare a bench deck with its testbench
# The top level, up to the first .subckt, must hold exactly the elements
# of the testbench, and the user code must hold its code lines in order.
proc deck_misses {deck_text sch_text sym_text} {
    lassign [expected_deck $sch_text $sym_text] elements code
    set top [string range $deck_text 0 [string first "\n.subckt" $deck_text]]
    set found {}
    set inside 0
    set user {}
    foreach line [split $top \n] {
        set line [string trim $line]
        if {$line eq "**** begin user architecture code"} {
            set inside 1
        } elseif {$line eq "**** end user architecture code"} {
            set inside 0
        } elseif {$inside} {
            if {$line ne ""} {
                lappend user $line
            }
        } elseif {$line ne "" && [string index $line 0] ni {* .}} {
            lappend found $line
        }
    }
    set misses {}
    foreach element $elements {
        if {[llength [lsearch -all -exact $found $element]] != 1} {
            lappend misses "element '$element' is not in the deck once"
        }
    }
    foreach line $found {
        if {$line ni $elements} {
            lappend misses "the deck holds '$line', which the testbench does not"
        }
    }
    if {$user ne $code} {
        lappend misses "the deck's user code differs from the testbench's"
    }
    return $misses
}

test bench-3.1 {the netlisted deck holds the testbench's sources, cell and code, and nothing else at the top} -constraints decks -body {
    deck_misses [duiren::slurp $deck] [duiren::slurp $testbench] [duiren::slurp $cell_symbol]
} -result {}

test bench-3.2 {a copy of the deck with Iac reversed, a control line changed or an extra element fails bench-3.1} -constraints decks -body {
    set text [duiren::slurp $deck]
    set sch [duiren::slurp $testbench]
    set sym [duiren::slurp $cell_symbol]
    set result {}
    foreach {old new} {
        "\nIac 0 ind dc 0 ac 1\n" "\nIac ind 0 dc 0 ac 1\n"
        "meas ac z_im find imag_z at=frequency_hz" "meas ac z_im find imag_z at=1meg"
        "\nIref 0 iref 2u\n" "\nIref 0 iref 2u\nRvcm vcm 0 1meg\n"
    } {
        set garbled [string map [list $old $new] $text]
        if {$garbled eq $text} {
            error "the deck has no '[string trim $old]'"
        }
        lappend result [expr {[llength [deck_misses $garbled $sch $sym]] > 0}]
    }
    set result
} -result {1 1 1}

# Give the subcircuits of a netlist
# Each name maps to its .subckt line and element lines, with continuations
# joined, comments dropped and spaces made single.
proc subcircuits {text} {
    set found {}
    set name ""
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set line [join [regexp -all -inline {\S+} $line]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            set name [string tolower [lindex $line 1]]
            if {[dict exists $found $name]} {
                error "the netlist defines $name twice"
            }
            dict set found $name [list $line]
        } elseif {$word eq ".ends"} {
            set name ""
        } elseif {$name ne ""} {
            dict lappend found $name $line
        }
    }
    return $found
}

# Compare the deck's cells with the cell netlist and the symbol
# Every subcircuit of either must be in both with equal lines, and
# duiren_inductor's ports must be the symbol's pins in order.
proc cell_misses {deck_text cell_text sym_text} {
    set in_deck [subcircuits $deck_text]
    set in_cell [subcircuits $cell_text]
    set misses {}
    foreach name [lsort -unique [concat [dict keys $in_deck] [dict keys $in_cell]]] {
        if {![dict exists $in_deck $name] || ![dict exists $in_cell $name]} {
            lappend misses "$name is not in both netlists"
        } elseif {[dict get $in_deck $name] ne [dict get $in_cell $name]} {
            lappend misses "$name differs between the deck and the cell netlist"
        }
    }
    set pins {}
    foreach record [xschem_records $sym_text] {
        if {[lindex $record 0] eq "B" && [lindex $record 1] == 5} {
            lappend pins [dict get [xschem_attributes [lindex $record 6]] name]
        }
    }
    if {![dict exists $in_deck duiren_inductor]
            || [lrange [lindex [dict get $in_deck duiren_inductor] 0] 2 end] ne $pins} {
        lappend misses "the deck's duiren_inductor does not have the symbol's pins $pins"
    }
    return $misses
}

test bench-3.3 {the deck's cells equal those of the cell netlist, with the symbol's pins} -constraints decks -body {
    cell_misses [duiren::slurp $deck] [duiren::slurp $cell_netlist] [duiren::slurp $cell_symbol]
} -result {}

test bench-3.4 {a deck with M1's width changed, ports swapped or the bias block left out fails bench-3.3} -constraints decks -body {
    set text [duiren::slurp $deck]
    set cell [duiren::slurp $cell_netlist]
    set sym [duiren::slurp $cell_symbol]
    set result {}
    regexp -line {^XM1 .* W=(\S+) } $text line width
    set m1 [string map [list " W=$width " " W=[expr {2 * $width}] "] $line]
    set start [string first "\n.subckt duiren_bias " $text]
    set stop [string first "\n.ends" $text $start]
    foreach garbled [list [string map [list $line $m1] $text] \
            [string map {".subckt duiren_inductor vdd vss ind vcm iref code0 code1 code2" ".subckt duiren_inductor vss vdd ind vcm iref code0 code1 code2"} $text] \
            [string replace $text $start [expr {$stop + 5}]]] {
        if {$garbled eq $text} {
            error "a garbled copy equals the deck"
        }
        lappend result [expr {[llength [cell_misses $garbled $cell $sym]] > 0}]
    }
    set result
} -result {1 1 1}

# Test the inductor_code bench

# Place a stand-in cell in the inductor_code deck
# The deck includes no sizing.spice, so none is placed beside it.
proc with_code_cell {name file} {
    return [with_cell $name [duiren::slurp [file join $duiren::cases bench $file]] none $::code_deck]
}

# Give the closed-form figures of the stand-in RLC at 1 MHz
# R = 20 kOhm and C = 5 pF stand in parallel with the code's inductance,
# L = 2 mH/(1 + n), with n the count of units that the code switches in.
proc rlc_code_figures {units} {
    set w [expr {2 * acos(-1) * 1e6}]
    set g [expr {1 / 20e3}]
    set wanted {}
    set all {}
    foreach n $units code {0 1 2 3 4 5 6 7} {
        set b [expr {$w * 5e-12 - (1 + $n) / ($w * 2e-3)}]
        set l_uh [expr {-$b / ($g * $g + $b * $b) / $w * 1e6}]
        dict set wanted l_code${code}_uh $l_uh
        dict set wanted q_code$code [expr {-$b / $g}]
        lappend all $l_uh
    }
    dict set wanted tuning_ratio [expr {[tcl::mathfunc::max {*}$all] / [tcl::mathfunc::min {*}$all]}]
    return $wanted
}

# The falling stand-in, worked by hand at its two ends:
#   w      = 2*pi*1e6                 = 6.283185e6 rad/s
#   G      = 1/20 kOhm                = 5.0e-5 S
#   wC     = 6.283185e6*5e-12         = 3.141593e-5 S
#   code 0 (L = 2 mH):
#     1/wL = 1/(6.283185e6*2e-3)      = 7.957747e-5 S
#     B    = wC - 1/wL                = -4.816155e-5 S
#     G^2 + B^2                       = 4.819534e-9 S^2
#     Im Z = -B/(G^2+B^2)             = 9992.99 Ohm
#     L    = Im Z/w                   = 1590.43 uH
#     Q    = -B/G                     = 0.96323
#   code 7 (L = 250 uH):
#     1/wL = 1/(6.283185e6*250e-6)    = 6.366198e-4 S
#     B    = wC - 1/wL                = -6.052038e-4 S
#     G^2 + B^2                       = 3.687717e-7 S^2
#     Im Z = -B/(G^2+B^2)             = 1641.13 Ohm
#     L    = Im Z/w                   = 261.195 uH
#     Q    = -B/G                     = 12.1041
#   tuning_ratio = 1590.43/261.195    = 6.0890
# The smallest over the largest would give 0.1642, a factor of 2 in one L
# 3.04 or 12.2, and the ideal inductances alone 8.
set code_falling {l_code0_uh 1590.43 q_code0 0.96323 l_code7_uh 261.195 q_code7 12.1041 tuning_ratio 6.0890}

test bench-4.1 {inductor_code with the falling stand-in gives the worked L, Q and tuning_ratio at codes 0 and 7, within 0.5 %} -constraints decks -body {
    set path [with_code_cell code_falling rlc_code_falling.spice]
    lassign [run_bench $path] code stdout stderr
    set figures [duiren::figures $stdout]
    set misses {}
    dict for {name want} $code_falling {
        if {![dict exists $figures $name] || ![duiren::near [dict get $figures $name] $want 0.005]} {
            lappend misses "$name is not $want"
        }
    }
    list $code {*}$misses
} -result 0

# Compare every figure of a stand-in run with the closed form
proc code_misses {stdout units} {
    set figures [duiren::figures $stdout]
    set misses {}
    dict for {name want} [rlc_code_figures $units] {
        if {![dict exists $figures $name]} {
            lappend misses "$name missing"
        } elseif {![duiren::near [dict get $figures $name] $want 0.005]} {
            lappend misses "$name = [dict get $figures $name], not [format %.5g $want]"
        }
    }
    return $misses
}

test bench-4.2 {with the largest L at code 0, all eight L and Q and the ratio match the closed form} -constraints decks -body {
    lassign [run_bench [file join $duiren::work bench code_falling code_falling.spice]] code stdout stderr
    list $code {*}[code_misses $stdout {0 1 2 3 4 5 6 7}]
} -result 0

test bench-4.3 {with the largest L at code 7, all eight L and Q and the ratio match the closed form} -constraints decks -body {
    lassign [run_bench [with_code_cell code_rising rlc_code_rising.spice]] code stdout stderr
    list $code {*}[code_misses $stdout {7 6 5 4 3 2 1 0}]
} -result 0

test bench-4.4 {with the largest L at code 4 and the smallest at code 3, the ratio still takes the extremes} -constraints decks -body {
    lassign [run_bench [with_code_cell code_middle rlc_code_middle.spice]] code stdout stderr
    set figures [duiren::figures $stdout]
    list $code {*}[code_misses $stdout {2 6 3 7 0 4 1 5}] \
        [duiren::near [dict get $figures tuning_ratio] 6.0890 0.005]
} -result {0 1}

# The base inductor of the falling stand-in, moved to each side of
# resonance with C at 1 MHz, L = 1/(w^2*C) = 5.066 mH, leaves code 0
# inductive at 5.0 mH (L = 26.4 uH) and capacitive at 5.15 mH.
test bench-4.5 {a code just inductive at 1 MHz gives figures, and one just capacitive fails with no figure} -constraints decks -body {
    set text [duiren::slurp [file join $duiren::cases bench rlc_code_falling.spice]]
    set result {}
    foreach {name value} {code_inductive 5.0m code_capacitive 5.15m} {
        set cell [string map [list "\nL0 ind vss 2m\n" "\nL0 ind vss $value\n"] $text]
        if {$cell eq $text} {
            error "the falling stand-in has no line 'L0 ind vss 2m'"
        }
        lassign [run_bench [with_cell $name $cell none $code_deck]] code stdout stderr
        set figures [duiren::figures $stdout]
        lappend result $code [dict exists $figures tuning_ratio]
    }
    lappend result [regexp {is not positive at some code} $stderr]
} -result {0 1 1 0 1}

test bench-4.6 {a deck whose sweep never reaches 1 MHz fails, with an error and no figure} -constraints decks -body {
    set cell [duiren::slurp [file join $duiren::cases bench rlc_code_falling.spice]]
    set folder [file dirname [with_cell code_short_sweep $cell none $code_deck]]
    set path [file join $folder code_short_sweep.spice]
    set text [duiren::slurp $path]
    set short [string map [list "\n.ac dec 10 100k 10meg\n" "\n.ac dec 10 100k 500k\n"] $text]
    if {$short eq $text} {
        error "the deck has no line '.ac dec 10 100k 10meg'"
    }
    duiren::spit $path $short
    lassign [run_bench $path] code stdout stderr
    list $code [string trim $stdout] [regexp {error: code_short_sweep failed} $stderr] \
        [regexp {could not be measured} $stderr]
} -result {1 {} 1 1}

test bench-4.7 {a deck in which one code has no AC current (L = 0 there) fails, with no figure} -constraints decks -body {
    set cell [duiren::slurp [file join $duiren::cases bench rlc_code_falling.spice]]
    set path [with_cell code_no_current $cell none $code_deck]
    set text [duiren::slurp $path]
    set cut [string map [list "\nIac5 0 ind5 dc 0 ac 1\n" "\n"] $text]
    if {$cut eq $text} {
        error "the deck has no line 'Iac5 0 ind5 dc 0 ac 1'"
    }
    duiren::spit $path $cut
    lassign [run_bench $path] code stdout stderr
    list $code [string trim $stdout] [regexp {is not positive at some code} $stderr]
} -result {1 {} 1}

test bench-4.8 {a cell netlist without the code pins fails} -constraints decks -body {
    lassign [run_bench [with_cell code_old_pins [string map {" code0 code1 code2\n" "\n"} \
        [duiren::slurp [file join $duiren::cases bench rlc_code_falling.spice]]] none $code_deck]] code stdout stderr
    list $code [string trim $stdout]
} -result {1 {}}

test bench-4.9 {the inductor_code deck holds the testbench's sources, cells and code, and nothing else at the top} -constraints decks -body {
    concat [deck_misses [duiren::slurp $code_deck] [duiren::slurp $code_testbench] [duiren::slurp $cell_symbol]] \
        [cell_misses [duiren::slurp $code_deck] [duiren::slurp $cell_netlist] [duiren::slurp $cell_symbol]]
} -result {}

test bench-4.10 {the eight instances sit at codes 0 to 7, with code = 4*code2 + 2*code1 + code0} -constraints decks -body {
    set found {}
    foreach {- k code0 code1 code2} [regexp -all -inline -line \
            {^x(\d) vdd 0 ind\1 vcm\1 iref\1 (\S+) (\S+) (\S+) duiren_inductor$} [duiren::slurp $code_deck]] {
        set level {0 0 vdd 1}
        lappend found $k [expr {4 * [dict get $level $code2] + 2 * [dict get $level $code1] + [dict get $level $code0]}]
    }
    set found
} -result {0 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7}

test bench-4.11 {a copy of the inductor_code deck with two code pins swapped fails bench-4.9} -constraints decks -body {
    set text [duiren::slurp $code_deck]
    set garbled [string map {"\nx1 vdd 0 ind1 vcm1 iref1 vdd 0 0 " "\nx1 vdd 0 ind1 vcm1 iref1 0 0 vdd "} $text]
    if {$garbled eq $text} {
        error "the deck has no instance x1 at code 1"
    }
    expr {[llength [deck_misses $garbled [duiren::slurp $code_testbench] [duiren::slurp $cell_symbol]]] > 0}
} -result 1

cleanupTests
