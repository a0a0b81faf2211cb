# Shared procedures of the band-pass bench tests

# Run decks with their run folders under build/tests
# Every procedure here reads the globals deck, cases, sim_dir and folder,
# which the test file sets before it sources this file.
proc run_bench {args} {
    set ::env(SIM_DIR) $::sim_dir
    set result [duiren::tcl xschem/tb/run_bench.tcl {*}$args]
    unset ::env(SIM_DIR)
    return $result
}

# Read a stand-in cell from the cases with some of its lines changed
# Each pair of ARGS gives a whole line and the line that takes its place.
proc standin {file args} {
    set text [duiren::slurp [file join $::cases $file]]
    foreach {old new} $args {
        set changed [string map [list "\n$old\n" "\n$new\n"] $text]
        if {$changed eq $text} {
            error "$file has no line '$old'"
        }
        set text $changed
    }
    return $text
}

# Place the deck with CELL in place of duiren_bandpass
# The text from the cell's .subckt line to its .ends line gives way to CELL.
# MAP, a list for string map, then changes the rest of the deck, and every
# pair of it must change something.
proc standin_deck {name cell {map {}}} {
    set text [duiren::slurp $::deck]
    set start [string first "\n.subckt duiren_bandpass " $text]
    set stop [string first "\n.ends" $text $start]
    if {$start < 0 || $stop < 0 || [string first "\n.subckt duiren_bandpass " $text [expr {$start + 1}]] >= 0} {
        error "the deck does not define .subckt duiren_bandpass exactly once"
    }
    set stop [string first "\n" $text [expr {$stop + 1}]]
    set text [string range $text 0 $start]$cell[string range $text [expr {$stop + 1}] end]
    foreach {old new} $map {
        set changed [string map [list $old $new] $text]
        if {$changed eq $text} {
            error "the deck has no '$old'"
        }
        set text $changed
    }
    set folder [duiren::fresh $::folder/$name]
    set path [file join $folder $name.spice]
    duiren::spit $path $text
    return $path
}

# Rename a stand-in so that one instance can use it
proc renamed {cell name} {
    return [string map [list ".subckt duiren_bandpass " ".subckt $name "] $cell]
}

# Read the figures that ngspice printed in a run's log
# run_bench.tcl prints none of a failed run, so the log shows which figures
# the deck itself left out.
proc logged_figures {name} {
    return [duiren::figures [duiren::slurp [file join $::sim_dir $name run.log]]]
}

# Compare figures with worked values within a fraction
proc misses {figures wants fraction} {
    set misses {}
    dict for {name want} $wants {
        if {![dict exists $figures $name]} {
            lappend misses "$name missing"
        } elseif {![duiren::near [dict get $figures $name] $want $fraction]} {
            lappend misses "$name = [dict get $figures $name], not $want"
        }
    }
    return $misses
}

# Give the deck's element lines, with continuations joined
proc deck_lines {text} {
    set lines {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        lappend lines [join [regexp -all -inline {\S+} $line]]
    }
    return $lines
}

# Give a netlist's subcircuit by name, with continuations joined
proc subcircuit {text name} {
    set found {}
    set inside 0
    foreach line [deck_lines $text] {
        if {[string match -nocase ".subckt $name *" $line]} {
            set inside 1
        }
        if {$inside && $line ne "" && [string index $line 0] ne "*"} {
            lappend found $line
        }
        if {$inside && [string match -nocase .ends* $line]} {
            break
        }
    }
    return $found
}

# Give THD in percent of the polynomial stand-in, worked by hand
# The tank passes half of the input amplitude to x = V(mid), and
# x + c2*x^2 + c3*x^3 of x = X*sin(t) has the fundamental X + 3/4*c3*X^3,
# the second harmonic c2*X^2/2 and the third c3*X^3/4.
proc polynomial_thd {amplitude c2 c3} {
    set x [expr {0.5 * $amplitude}]
    set fundamental [expr {$x + 0.75 * $c3 * $x ** 3}]
    set second [expr {$c2 * $x ** 2 / 2}]
    set third [expr {$c3 * $x ** 3 / 4}]
    return [expr {100 * hypot($second, $third) / abs($fundamental)}]
}

# Give the Bessel function of the first kind of order n by its series
proc bessel {n z} {
    set sum 0.0
    set term [expr {($z / 2.0) ** $n / [factorial $n]}]
    for {set m 0} {$m < 60} {incr m} {
        set sum [expr {$sum + $term}]
        set term [expr {-$term * ($z / 2.0) ** 2 / (($m + 1) * ($m + 1 + $n))}]
    }
    return $sum
}

proc factorial {n} {
    set product 1.0
    for {set k 2} {$k <= $n} {incr k} {
        set product [expr {$product * $k}]
    }
    return $product
}

# Give THD in percent of the cosine stand-in, worked by hand
# x + k*(1 - cos(x/x0)) of x = X*sin(t) keeps the fundamental X, and
# cos(z*sin(t)) = J0(z) + 2*J2(z)*cos(2t) + 2*J4(z)*cos(4t) + ..., so the
# even harmonics up to the ninth are 2*k*J2n(X/x0).
proc cosine_thd {amplitude k x0} {
    set x [expr {0.5 * $amplitude}]
    set sum 0.0
    foreach order {2 4 6 8} {
        set sum [expr {$sum + (2 * $k * [bessel $order [expr {$x / $x0}]]) ** 2}]
    }
    return [expr {100 * sqrt($sum) / $x}]
}

# Find the first amplitude from 60 mV up at which a THD command passes 5 %
# The command takes the amplitude as its last word. A scan in 0.1 mV steps
# finds the bracket, and bisection narrows it.
proc first_crossing {command} {
    set low 0.06
    if {[{*}$command $low] > 5} {
        error "THD is over 5 % at 60 mV"
    }
    while {[{*}$command [expr {$low + 1e-4}]] <= 5} {
        set low [expr {$low + 1e-4}]
        if {$low > 1} {
            error "THD stays under 5 % up to 1 V"
        }
    }
    set high [expr {$low + 1e-4}]
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$command $middle] > 5} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Give the same THD with the amplitude last, for first_crossing
proc polynomial_thd_at {c2 c3 amplitude} {
    return [polynomial_thd $amplitude $c2 $c3]
}

proc cosine_thd_at {k x0 amplitude} {
    return [cosine_thd $amplitude $k $x0]
}
