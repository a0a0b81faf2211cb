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

# Check one small-signal value
# A value must be a plain decimal number, finite, and not negative; Tcl alone
# would also take hex, NaN, Inf and an overflow such as 1e400.
proc duiren::equations::checked {name value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "the small-signal parameter $name is '$value', not a number"
    }
    set number [expr {double($value)}]
    if {abs($number) > 1.7976931348623157e308} {
        error "the small-signal parameter $name is '$value', not a finite number"
    }
    if {$number < 0} {
        error "the small-signal parameter $name is $value, which no sizing can give"
    }
    return $value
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
# gm1 and gm2 must be positive.
proc duiren::equations::core_parameters {p} {
    set names {gm1 gds1 gm2 gmb2 gds2 g_x g_ind c_x c_xi c_ind}
    set values {}
    foreach name $names {
        if {![dict exists $p $name]} {
            error "the small-signal parameters have no $name"
        }
        set value [checked $name [dict get $p $name]]
        if {$name in {gm1 gm2} && $value == 0} {
            error "the small-signal parameter $name is $value, which no sizing can give"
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

# Give the feedback of the mirror gate lines
# MB1's Cgd couples x into the filtered pbias line and MB2's Cgd couples
# ind into the filtered nbias line. Each line is a node behind its filter
# resistor: pbias_f is held through RP by stage B's diode, and nbias_f
# through RN by MD2, which MQ drives from pbias_f. So x reaches ind through
# MQ, and ind reaches neither x nor pbias_f. The optional keys are
#   gm_mb1 cgd_mb1 gm_pd c_pd g_p c_pf      MB1, stage B's diode and RP
#   gm_mq gm_md2 c_nb g_n c_nf gm_mb2 cgd_mb2  MQ, MD2, RN and MB2
# and without them both lines are AC ground. Like c_x and c_ind, c_pf and
# c_nf hold the Cgd of their leg as capacitance to ground, so the lines add
# only -s*Cgd*v_gate and the leg currents. The result is the extra current
# leaving x and ind per volt, {y_xx y_xi y_ii y_ix}: y_xx from v_x into x,
# y_xi from v_ind into x, y_ii from v_ind into ind, y_ix from v_x into ind.
proc duiren::equations::bias_lines {p omega} {
    set zero [complex 0.0]
    set names {gm_mb1 cgd_mb1 gm_pd c_pd g_p c_pf gm_mq gm_md2 c_nb g_n c_nf gm_mb2 cgd_mb2}
    set present [lmap name $names {dict exists $p $name}]
    if {[lsearch -exact $present 1] < 0} {
        return [list $zero $zero $zero $zero]
    }
    if {[lsearch -exact $present 0] >= 0} {
        error "the small-signal parameters give only part of the gate lines ([join $names { }])"
    }
    foreach name $names {
        set $name [checked $name [dict get $p $name]]
    }
    foreach name {g_p g_n} {
        if {[set $name] == 0} {
            error "the small-signal parameter $name is 0, so the filter resistor would be open"
        }
    }
    set s [complex 0.0 $omega]
    lassign [line_impedances $p $omega] z_pf t_pf z_nf t_nf

    # Turn the lines into leg currents
    # MB1 (pfet) sends gm_mb1*(v_vdd - v_pbias_f) into x, and its Cgd
    # carries s*Cgd*(v_x - v_pbias_f) out of x; MB2 sinks gm_mb2*v_nbias_f
    # from ind, and MQ sends gm_mq*(v_vdd - v_pbias_f) into nbias.
    set pf_per_x [multiply $z_pf [multiply $s [complex $cgd_mb1]]]
    set nf_per_ind [multiply $z_nf [multiply $s [complex $cgd_mb2]]]
    set nf_per_x [multiply [multiply $t_nf [complex [expr {-$gm_mq}]]] $pf_per_x]
    set leg1 [subtract [complex $gm_mb1] [multiply $s [complex $cgd_mb1]]]
    set leg2 [subtract [complex $gm_mb2] [multiply $s [complex $cgd_mb2]]]
    return [list [multiply $leg1 $pf_per_x] $zero [multiply $leg2 $nf_per_ind] \
        [multiply $leg2 $nf_per_x]]
}

# Give the impedances of the filtered lines
# Each line is two nodes joined by its filter resistor: the diode's node
# (admittance gm + s*C) and the filtered node (s*C). The result is
# {z_pf t_pf z_nf t_nf}: the voltage at pbias_f per current into pbias_f
# and per current into pbias (the diode's node), and the same two of
# nbias_f, per current into nbias_f and into nbias (MD2's node).
proc duiren::equations::line_impedances {p omega} {
    foreach name {gm_pd c_pd g_p c_pf gm_md2 c_nb g_n c_nf} {
        set $name [checked $name [dict get $p $name]]
    }
    set s [complex 0.0 $omega]
    set z {{gm c_node g c_filtered s} {
        set a [duiren::equations::add [duiren::equations::complex [expr {$gm + $g}]] \
            [duiren::equations::multiply $s [duiren::equations::complex $c_node]]]
        set b [duiren::equations::add [duiren::equations::complex $g] \
            [duiren::equations::multiply $s [duiren::equations::complex $c_filtered]]]
        set determinant [duiren::equations::subtract [duiren::equations::multiply $a $b] \
            [duiren::equations::complex [expr {$g * $g}]]]
        list [duiren::equations::divide $a $determinant] \
            [duiren::equations::divide [duiren::equations::complex $g] $determinant]
    }}
    lassign [apply $z $gm_pd $c_pd $g_p $c_pf $s] z_pf t_pf
    lassign [apply $z $gm_md2 $c_nb $g_n $c_nf $s] z_nf t_nf
    return [list $z_pf $t_pf $z_nf $t_nf]
}

# Write the nodal matrix of the core
# With the input of the band-pass at AC ground and v = {v_ind v_x}:
#   row ind: (G_ind + s*C_ind' + y_ii + g_load) * v_ind - (gm2 + s*C_xi - y_ix) * v_x
#   row x:   (gm1 - s*C_xi + y_xi) * v_ind + (G_x + s*(C_x + C_xi) + y_xx) * v_x
# with G_ind = gm2 + gmb2 + gds2 + g_ind and C_ind' = C_ind + C_xi. The
# load at ind, y_load, is zero for the inductor alone.
proc duiren::equations::nodal {p omega y_load} {
    lassign [core_parameters $p] gm1 gds1 gm2 gmb2 gds2 g_x g_ind c_x c_xi c_ind
    lassign [bias_lines $p $omega] y_xx y_xi y_ii y_ix
    set s [complex 0.0 $omega]
    set a [add [complex [parallel_conductance $p]] \
        [multiply $s [complex [expr {$c_ind + $c_xi}]]] $y_ii $y_load]
    set b [add [subtract [complex 0.0] [add [complex $gm2] [multiply $s [complex $c_xi]]]] $y_ix]
    set c [add [subtract [complex $gm1] [multiply $s [complex $c_xi]]] $y_xi]
    set d [add [complex [x_conductance $p]] [multiply $s [complex [expr {$c_x + $c_xi}]]] $y_xx]
    return [list $a $b $c $d]
}

# Give the input admittance of the core at s = j*omega
# Eliminating x from the nodal matrix gives Y = a - b*c/d. Without the gate
# lines this is
#   Y = G_ind + s*C_ind' + (gm2 + s*C_xi)*(gm1 - s*C_xi)/(G_x + s*(C_x + C_xi))
proc duiren::equations::admittance {p omega} {
    lassign [nodal $p $omega [complex 0.0]] a b c d
    return [subtract $a [divide [multiply $b $c] $d]]
}

# Give L and Q as the bench measures them
# Z = 1/Y, L = Im(Z)/w and Q = Im(Z)/Re(Z).
proc duiren::equations::inductor_figures {p frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set z [divide [complex 1.0] [admittance $p $omega]]
    lassign $z re im
    if {$re <= 0.0 || $im <= 0.0} {
        return -code error -errorcode {DUIREN REFUSED inductance} \
            "the core is not inductive at [format %.4g $frequency] Hz (Z = [format %.4g $re] + j[format %.4g $im] Ohm)"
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
# The input of the band-pass is held at AC ground, so RF, CF and the load
# join row ind of the nodal matrix. This is the transfer of every noise
# current of the core and the mirrors.
proc duiren::equations::injected {p rf cf c_load omega i_out i_x} {
    return [injected_by [injection $p $rf $cf $c_load $omega] $i_out $i_x]
}

# Prepare the injection at one frequency
# The result {b d determinant} serves every source at that frequency.
proc duiren::equations::injection {p rf cf c_load omega} {
    set s [complex 0.0 $omega]
    set load [add [complex [expr {1.0 / $rf}]] [multiply $s [complex [expr {$cf + $c_load}]]]]
    lassign [nodal $p $omega $load] a b c d
    return [list $b $d [subtract [multiply $a $d] [multiply $b $c]]]
}

# Solve the injection by Cramer's rule
proc duiren::equations::injected_by {injection i_out i_x} {
    lassign $injection b d determinant
    set numerator [subtract [multiply $i_out $d] [multiply $b $i_x]]
    return [divide $numerator $determinant]
}
