# Duiren small-signal equations

namespace eval duiren::equations {
    namespace export *
}

# Build a complex number
proc duiren::equations::complex {re {im 0.0}} {
    return [list [expr {double($re)}] [expr {double($im)}]]
}

# Add complex numbers
proc duiren::equations::add {args} {
    set re 0.0
    set im 0.0
    foreach z $args {
        lassign $z a b
        set re [expr {$re + $a}]
        set im [expr {$im + $b}]
    }
    return [list $re $im]
}

# Subtract a complex number
proc duiren::equations::subtract {z w} {
    lassign $z a b
    lassign $w c d
    return [list [expr {$a - $c}] [expr {$b - $d}]]
}

# Multiply complex numbers
proc duiren::equations::multiply {z w} {
    lassign $z a b
    lassign $w c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

# Divide complex numbers
proc duiren::equations::divide {z w} {
    lassign $z a b
    lassign $w c d
    set n [expr {$c * $c + $d * $d}]
    if {$n == 0.0} {
        error "division by a complex zero"
    }
    return [list [expr {($a * $c + $b * $d) / $n}] [expr {($b * $c - $a * $d) / $n}]]
}

# Give the magnitude of a complex number
proc duiren::equations::magnitude {z} {
    lassign $z a b
    return [expr {hypot($a, $b)}]
}

# Read the small-signal parameters of the core
# Conductances are in S and capacitances in F:
#   gm1 gds1       M1, gate on ind, drain on x
#   gm2 gmb2 gds2  M2, gate on x, source on ind
#   g_x            other conductance from x to ground (MB1)
#   g_ind          other conductance from ind to ground (MB2)
#   c_x            capacitance from x to ground, C1 included
#   c_xi           capacitance from x to ind (Cgs2 and Cgd1)
#   c_ind          capacitance from ind to ground
proc duiren::equations::core_parameters {p} {
    set names {gm1 gds1 gm2 gmb2 gds2 g_x g_ind c_x c_xi c_ind}
    set values {}
    foreach name $names {
        if {![dict exists $p $name]} {
            error "the small-signal parameters have no $name"
        }
        set value [dict get $p $name]
        if {![string is double -strict $value]} {
            error "the small-signal parameter $name is '$value', not a number"
        }
        lappend values $value
    }
    return $values
}

# Give the conductance of node x
proc duiren::equations::x_conductance {p} {
    lassign [core_parameters $p] gm1 gds1 gm2 gmb2 gds2 g_x
    return [expr {$gds1 + $g_x}]
}

# Give the parallel conductance at ind
proc duiren::equations::parallel_conductance {p} {
    lassign [core_parameters $p] gm1 gds1 gm2 gmb2 gds2 g_x g_ind
    return [expr {$gm2 + $gmb2 + $gds2 + $g_ind}]
}

# Give the ideal inductance
# L = C/(gm1*gm2), with C every capacitance at x.
proc duiren::equations::ideal_inductance {p} {
    lassign [core_parameters $p] gm1 gds1 gm2 gmb2 gds2 g_x g_ind c_x c_xi
    return [expr {($c_x + $c_xi) / ($gm1 * $gm2)}]
}

# Give the series loss of the inductance
# R = 1/(gm1*gm2*rds1), with MB1's conductance beside gds1.
proc duiren::equations::series_loss {p} {
    lassign [core_parameters $p] gm1 gds1 gm2
    return [expr {[x_conductance $p] / ($gm1 * $gm2)}]
}

# Give the ideal quality factor at omega
# Q = gm1/(w*C), the lossless core with the parallel conductance gm2 only.
proc duiren::equations::ideal_q {p omega} {
    lassign [core_parameters $p] gm1 gds1 gm2 gmb2 gds2 g_x g_ind c_x c_xi
    return [expr {$gm1 / ($omega * ($c_x + $c_xi))}]
}

# Give the input admittance of the core at s = j*omega
# From the nodal equations at ind and x:
#   Y = G_ind + s*C_ind' + (gm2 + s*C_xi)*(gm1 - s*C_xi)/(G_x + s*(C_x + C_xi))
# with G_ind = gm2 + gmb2 + gds2 + g_ind and C_ind' = C_ind + C_xi.
proc duiren::equations::admittance {p omega} {
    lassign [core_parameters $p] gm1 gds1 gm2 gmb2 gds2 g_x g_ind c_x c_xi c_ind
    set s [complex 0.0 $omega]
    set shunt [add [complex [parallel_conductance $p]] \
        [multiply $s [complex [expr {$c_ind + $c_xi}]]]]
    set forward [subtract [complex $gm1] [multiply $s [complex $c_xi]]]
    set backward [add [complex $gm2] [multiply $s [complex $c_xi]]]
    set x_node [add [complex [x_conductance $p]] [multiply $s [complex [expr {$c_x + $c_xi}]]]]
    return [add $shunt [divide [multiply $backward $forward] $x_node]]
}

# Give L and Q as the bench measures them
# Z = 1/Y, L = Im(Z)/w and Q = Im(Z)/Re(Z).
proc duiren::equations::inductor_figures {p frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set z [divide [complex 1.0] [admittance $p $omega]]
    lassign $z re im
    if {$re <= 0.0 || $im <= 0.0} {
        error "the core is not inductive at $frequency Hz (Z = $re + j$im)"
    }
    return [dict create l_h [expr {$im / $omega}] q [expr {$im / $re}] z $z]
}

# Give the band-pass transfer at s = j*omega
# RF runs from in to out, CF and the load from out to ground, and the
# inductor sits at out: H = G_F / (G_F + s*(CF + C_load) + Y).
proc duiren::equations::bandpass {p rf cf c_load omega} {
    set g [expr {1.0 / $rf}]
    set s [complex 0.0 $omega]
    set denominator [add [complex $g] [multiply $s [complex [expr {$cf + $c_load}]]] \
        [admittance $p $omega]]
    return [divide [complex $g] $denominator]
}

# Give the voltage at out for currents injected into out and x
# The input of the band-pass is held at AC ground. This is the transfer of
# every noise current of the core and the mirrors.
proc duiren::equations::injected {p rf cf c_load omega i_out i_x} {
    lassign [core_parameters $p] gm1 gds1 gm2 gmb2 gds2 g_x g_ind c_x c_xi c_ind
    set s [complex 0.0 $omega]

    # Write the nodal matrix
    # Row out: (G + s*C_out) * v_out - (gm2 + s*C_xi) * v_x = i_out
    # Row x:   (gm1 - s*C_xi) * v_out + (G_x + s*C_xt) * v_x = i_x
    set a [add [complex [expr {1.0 / $rf + [parallel_conductance $p]}]] \
        [multiply $s [complex [expr {$c_ind + $c_xi + $cf + $c_load}]]]]
    set b [subtract [complex 0.0] [add [complex $gm2] [multiply $s [complex $c_xi]]]]
    set c [subtract [complex $gm1] [multiply $s [complex $c_xi]]]
    set d [add [complex [x_conductance $p]] [multiply $s [complex [expr {$c_x + $c_xi}]]]]

    # Solve by Cramer's rule
    set determinant [subtract [multiply $a $d] [multiply $b $c]]
    set numerator [subtract [multiply $i_out $d] [multiply $b $i_x]]
    return [divide $numerator $determinant]
}
