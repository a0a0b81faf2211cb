# Duiren sizing engine

namespace eval duiren::sizing {
    variable here [file dirname [file normalize [info script]]]

    # Set the fixed geometry
    # Fingers take the table widths, so that no look-up leaves the model bin
    # the tables were swept in. C1 is made of two fingers of this length.
    variable nfet_finger 4.0
    variable pfet_finger 16.0
    variable moscap_length 20.0
    variable moscap_fingers 2

    # Set the limits of the kit's MIM generator
    # They are those of its defaults in the Magic device Tcl, which clamps a
    # wider or longer finger. C1 is made of equal fingers of the greatest
    # length.
    variable mim_width_min 2.0
    variable mim_width_max 30.0
    variable mim_length 30.0

    # Name the target keys
    # The filter keys come all together for a band-pass target and are all
    # left out for an inductor alone. The optional keys take the defaults
    # below.
    variable target_keys {
        cell l_uh q frequency_hz code c1 iref_ua i1_units i2_units
        supply_budget_ua vdd core_lengths mirror_lengths vov1_min_v wiring_ff
    }
    variable filter_keys {f0_mhz rf_kohm c_load_ff dr_budget_db}
    variable optional_keys {tolerance_pct headroom_min_v}
    variable default_tolerance_pct {l 5 q 10 f0 2}
    variable default_headroom_min_v 0.1

    # Set the code legs of the bias
    # Each code bit switches a group of diode units in or out of one of two
    # PMOS diodes, and each unit has its own series switch, so that every
    # unit carries the same current. A bit at 1 opens its switch, so the
    # diode narrows and the currents rise. code2 acts on stage A, whose
    # output feeds stage B through an NMOS mirror, and code0 and code1 act on
    # stage B, which drives the output legs. The unit counts give the
    # currents of every code as ratios; the unit is a pfet of the diode width.
    variable stage_a {fixed 3 code2 4}
    variable stage_b {fixed 7 code0 2 code1 4}
    variable stage_a_output 3
    variable stage_b_mirror 3
    variable diode_width 4.0
    variable switch_width 4.0
    variable switch_length 0.5

    # Set the gate-line filters
    # Each is an xhigh_po bar of this length in segments, and a MOS-cap
    # finger of this width and length.
    variable filter_resistor_length 350.0
    variable filter_resistor_segments 10
    variable filter_resistor_width 0.35
    variable filter_cap_width 17.0
    variable filter_cap_length 20.0

    # Set the band-pass RF and CF
    # RF is one res_xhigh_po_0p35 bar. Two ngspice operating points of the
    # kit's model at tt (2 and 350 um) give its body as 7375.9 Ohm per um of
    # length less 0.0592 um at the nominal sheet of 2000 Ohm, and its two
    # heads as 223.6 Ohm in all. CF is a cap_mim_m3_1 of equal fingers of the
    # MIM length.
    variable rf_width 0.35
    variable rf_ohm_per_um 7375.9
    variable rf_nominal_sheet 2000.0
    variable rf_length_loss 0.0592
    variable rf_heads_ohm 223.6
    variable rf_length_min 1.0
}

source [file join $duiren::sizing::here equations.tcl]
source [file join $duiren::sizing::here tables.tcl]

# Stop with a message
proc duiren::sizing::fail {message} {
    return -code error -errorcode {DUIREN SIZING} $message
}

# Refuse a target or a pair of lengths
# The stage names the step of the sizing that could not be met, so that the
# caller can tell a refusal from a fault of the code.
proc duiren::sizing::refuse {stage message {score 0}} {
    return -code error -errorcode [list DUIREN REFUSED $stage $score] $message
}

# Format a figure in engineering units
proc duiren::sizing::figure {value {digits 4}} {
    return [format %.${digits}g $value]
}

# Tell whether a value is a finite decimal number
# Tcl alone reads Inf, NaN, hex and an overflow such as 1e400 as numbers,
# and NaN <= 0 is false, so NaN would pass as a positive value.
proc duiren::sizing::finite {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    return [expr {abs(double($value)) <= 1.7976931348623157e308}]
}

# Tell whether a target sizes a band-pass
proc duiren::sizing::has_filter {target} {
    return [dict exists $target f0_mhz]
}

# Run a Tcl input file and take one variable
# The file runs in a safe interpreter, so that it can set variables but
# can neither touch files nor run programs. Its work is bounded by a command
# count, so that a file that loops fails instead of hanging the run.
proc duiren::sizing::read_script {path what variable} {
    if {![file readable $path]} {
        fail "cannot read $what $path"
    }
    set interp [interp create -safe]
    interp limit $interp commands -value 1000000
    try {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[catch {$interp eval $text} message]} {
            fail "cannot read $what $path: $message"
        }
        if {![$interp eval [list info exists $variable]]} {
            fail "$what $path does not set the variable $variable"
        }
        return [$interp eval [list set $variable]]
    } finally {
        interp delete $interp
    }
}

# Read a target file
# The file is run in a safe interpreter and must set the dict target. The
# result holds the optional keys too, with their defaults where the file
# leaves them out.
proc duiren::sizing::read_target {path} {
    variable target_keys
    variable filter_keys
    variable optional_keys
    variable default_tolerance_pct
    variable default_headroom_min_v
    set target [read_script $path "the target" target]
    if {[catch {dict size $target}]} {
        fail "the target in $path is not a dict"
    }

    # Check the keys
    foreach key $target_keys {
        if {![dict exists $target $key]} {
            fail "the target in $path has no $key"
        }
    }
    foreach key [dict keys $target] {
        if {$key ni [concat $target_keys $filter_keys $optional_keys]} {
            fail "the target in $path has the unknown key $key"
        }
    }
    set given [lmap key $filter_keys {expr {[dict exists $target $key] ? $key : [continue]}}]
    if {[llength $given] > 0 && [llength $given] < [llength $filter_keys]} {
        set missing [lmap key $filter_keys {expr {$key in $given ? [continue] : $key}}]
        fail "the target in $path gives [join $given {, }] but not [join $missing {, }]: a band-pass target gives all of [join $filter_keys {, }], and an inductor target none"
    }

    # Check the values
    foreach key {l_uh q frequency_hz f0_mhz iref_ua supply_budget_ua vdd rf_kohm c_load_ff vov1_min_v} {
        if {![dict exists $target $key]} continue
        set value [dict get $target $key]
        if {![finite $value] || $value <= 0} {
            fail "the target's $key is '$value', not a positive number"
        }
    }
    foreach key {code i1_units i2_units} {
        set value [dict get $target $key]
        if {![string is integer -strict $value] || $value < 0} {
            fail "the target's $key is '$value', not a whole number"
        }
    }
    if {[dict get $target code] > 7} {
        fail "the target's code [dict get $target code] is not one of 0 to 7"
    }
    if {[dict get $target i1_units] < 1 || [dict get $target i2_units] < 1} {
        fail "the target must give at least one unit leg to I1 and I2"
    }
    if {[dict get $target c1] ni {moscap mim}} {
        fail "the target's c1 is '[dict get $target c1]', not moscap or mim"
    }
    if {[dict exists $target dr_budget_db] && ![finite [dict get $target dr_budget_db]]} {
        fail "the target's dr_budget_db is not a number"
    }
    set wiring [dict get $target wiring_ff]
    if {[catch {dict size $wiring}] || [llength $wiring] != 2 * [dict size $wiring]
            || [lsort [dict keys $wiring]] ni {{ind x} {ind x xi}}} {
        fail "the target's wiring_ff must give x and ind, and may give xi"
    }
    dict for {node value} $wiring {
        if {![finite $value] || $value < 0} {
            fail "the target's wiring_ff of $node is '$value', not a capacitance in fF"
        }
    }
    foreach key {core_lengths mirror_lengths} {
        if {[llength [dict get $target $key]] == 0} {
            fail "the target's $key is empty"
        }
        foreach value [dict get $target $key] {
            if {![finite $value] || $value <= 0} {
                fail "the target's $key holds '$value', not a length"
            }
        }
    }

    # Fill in the optional keys
    set tolerance $default_tolerance_pct
    if {[dict exists $target tolerance_pct]} {
        set given [dict get $target tolerance_pct]
        if {[catch {dict size $given}] || [llength $given] != 2 * [dict size $given]} {
            fail "the target's tolerance_pct is not a dict of figures (l, q, f0) and percentages"
        }
        dict for {name value} $given {
            if {![dict exists $default_tolerance_pct $name]} {
                fail "the target's tolerance_pct names '$name', not one of l, q and f0"
            }
            if {![finite $value] || $value <= 0 || $value >= 100} {
                fail "the target's tolerance_pct of $name is '$value', not a percentage above 0 and below 100"
            }
            dict set tolerance $name $value
        }
    }
    dict set target tolerance_pct $tolerance
    if {![dict exists $target headroom_min_v]} {
        dict set target headroom_min_v $default_headroom_min_v
    }
    set value [dict get $target headroom_min_v]
    if {![finite $value] || $value < 0} {
        fail "the target's headroom_min_v is '$value', not a voltage of 0 or more"
    }
    return $target
}

# Read a wiring file
# The file is run in a safe interpreter and must set the dict wiring_ff of
# x, ind and xi in fF, as sizing/wiring.tcl writes it.
proc duiren::sizing::read_wiring {path} {
    set wiring [read_script $path "the wiring file" wiring_ff]
    if {[catch {dict size $wiring}] || [lsort [dict keys $wiring]] ne {ind x xi}
            || [llength $wiring] != 6} {
        fail "the wiring file $path must give x, ind and xi"
    }
    dict for {node value} $wiring {
        if {![finite $value] || $value < 0} {
            fail "the wiring file $path gives $node as '$value', not a capacitance in fF"
        }
    }
    return $wiring
}

# Check the lengths against the tables
# The engine reads the tables at their own lengths only, so any other
# length is refused before the sizing starts.
proc duiren::sizing::check_lengths {target tables} {
    foreach {key devices} {core_lengths {nfet} mirror_lengths {nfet pfet}} {
        foreach device $devices {
            set lengths [dict get $tables $device lengths]
            foreach value [dict get $target $key] {
                if {[lsearch -exact -real $lengths $value] < 0} {
                    fail "the target's $key holds $value um, which is not a length of the $device tables ([join $lengths {, }] um)"
                }
            }
        }
    }
}

# Give the diode units of a stage at a code
# A group switched by a bit counts while its bit is 0.
proc duiren::sizing::stage_units {stage code} {
    set units 0
    dict for {group count} $stage {
        if {$group eq "fixed" || !(($code >> [string index $group end]) & 1)} {
            incr units $count
        }
    }
    return $units
}

# Give the mirror currents at a code
# The result is {I1 I2 unit}, with unit the current of one output finger
# (a pfet of the table width) and I1 and I2 i1_units and i2_units of them.
# Stage A takes iref through MN, its output MAO feeds stage B through MDB
# and MNB, and MQ feeds MD2, which MB2 mirrors finger for finger.
proc duiren::sizing::currents {target code} {
    variable stage_a
    variable stage_b
    variable stage_a_output
    variable stage_b_mirror
    variable diode_width
    variable pfet_finger
    set iref [expr {[dict get $target iref_ua] * 1e-6}]
    set stage_a_current [expr {$iref * $stage_a_output / [stage_units $stage_a $code]}]
    set diode_unit [expr {$stage_a_current * $stage_b_mirror / [stage_units $stage_b $code]}]
    set unit [expr {$diode_unit * $pfet_finger / $diode_width}]
    return [list [expr {[dict get $target i1_units] * $unit}] \
        [expr {[dict get $target i2_units] * $unit}] $unit]
}

# Give the currents of the reference chain at a code
# The result is {MN MAO MNB MQ}: iref in MN, stage A's output, the current
# into stage B, and MQ's current into MD2.
proc duiren::sizing::chain_currents {target code} {
    variable stage_a
    variable stage_a_output
    variable stage_b_mirror
    set iref [expr {[dict get $target iref_ua] * 1e-6}]
    set stage_a_current [expr {$iref * $stage_a_output / [stage_units $stage_a $code]}]
    lassign [currents $target $code] i1 i2 unit
    return [list $iref $stage_a_current [expr {$stage_a_current * $stage_b_mirror}] $unit]
}

# Give the supply current at a code
# vdd carries MN's, MAO's and MNB's currents, I1 through MB1 and MBR, MQ's
# and I2; iref adds its own.
proc duiren::sizing::supply_current {target code} {
    lassign [currents $target $code] i1 i2 unit
    lassign [chain_currents $target $code] mn mao mnb mq
    return [expr {[dict get $target iref_ua] * 1e-6 + $mn + $mao + $mnb + 2 * $i1 + $mq + $i2}]
}

# Give the on-resistance of a code switch
# The tables stop at VGS of 2.5 V, so the switch, fully on at VDS near 0,
# is taken as a square-law device in triode: beta from gm/Vov of the
# saturated row at the greatest VGS and the least length, and
# R = 1/(beta*(vdd - Vth)).
proc duiren::sizing::switch_resistance {tables vdd} {
    variable switch_width
    variable switch_length
    set table [dict get $tables pfet]
    set index [lsearch -exact -real [dict get $table lengths] $switch_length]
    if {$index < 0} {
        fail "the pfet tables have no length of $switch_length um for the code switches"
    }
    set l [lindex [dict get $table lengths] $index]
    set key [list $l [lindex [dict get $table vds] end] [lindex [dict get $table vsb] 0]]
    set row [lindex [dict get $table sweeps $key] end]
    lassign $row - vgs - - id_w gm_id - - - vth
    set beta_per_um [expr {$gm_id * $id_w * 1e-6 / ($vgs - $vth)}]
    return [expr {1.0 / ($beta_per_um * $switch_width * ($vdd - $vth))}]
}

# Find the DC operating point at one corner and code
# The bias comes first: every diode and mirror device of the chain at its
# own current density and VDS, and the switch drop, which lowers each diode
# unit's VSG and so raises the currents of the legs that mirror it. V(ind)
# is then VGS1 and V(x) is V(ind) + VGS2, with M2's body effect and M1's
# VDS at V(x). A bias that leaves a current source below the tables' least
# VDS is refused as a loss of headroom, because no table row can describe
# it.
proc duiren::sizing::operating_point {design tables code} {
    variable nfet_finger
    variable pfet_finger
    variable diode_width
    variable stage_a_output
    set target [dict get $design target]
    set vdd [dict get $target vdd]
    set corner [dict get $tables corner]
    set core [dict get $design core_l]
    set mirror [dict get $design mirror_l]
    set w1 [expr {[dict get $design nf1] * $nfet_finger}]
    set w2 [expr {[dict get $design nf2] * $nfet_finger}]
    set least_p [lindex [dict get $tables pfet vds] 0]
    set least_n [lindex [dict get $tables nfet vds] 0]

    # Bias the chain
    # Each diode is read at its own VGS as VDS, from a first guess of 1 V.
    set diode {{tables device l id_w} {
        set row [duiren::tables::at_current $tables $device $l 1.0 0 $id_w]
        duiren::tables::at_current $tables $device $l [dict get $row vgs_v] 0 $id_w
    }}
    lassign [currents $target $code] i1 i2 unit
    lassign [chain_currents $target $code] iref stage_a_current stage_b_current
    set unit_a [expr {$stage_a_current / $stage_a_output}]
    set unit_b [expr {$unit * $diode_width / $pfet_finger}]
    set md [apply $diode $tables nfet $mirror [expr {$iref / $nfet_finger * 1e6}]]
    set diode_a [apply $diode $tables pfet $mirror [expr {$unit_a / $diode_width * 1e6}]]
    set diode_b [apply $diode $tables pfet $mirror [expr {$unit_b / $diode_width * 1e6}]]
    set mdb [apply $diode $tables nfet $mirror [expr {$stage_a_current / $nfet_finger * 1e6}]]
    set mn [duiren::tables::at_current $tables nfet $mirror [expr {$vdd - [dict get $diode_a vgs_v]}] 0 \
        [expr {$iref / $nfet_finger * 1e6}]]
    set mao [duiren::tables::at_current $tables pfet $mirror [expr {$vdd - [dict get $mdb vgs_v]}] 0 \
        [expr {$unit_a / $diode_width * 1e6}]]
    set mnb [duiren::tables::at_current $tables nfet $mirror [expr {$vdd - [dict get $diode_b vgs_v]}] 0 \
        [expr {$stage_a_current / $nfet_finger * 1e6}]]

    # Raise the leg currents by the switch drop
    # Every diode unit has its own switch, so the ratios hold, but the legs
    # that mirror a diode have no switch and see its VSG plus the drop.
    set r_switch [switch_resistance $tables $vdd]
    set drop_a [expr {$unit_a * $r_switch}]
    set drop_b [expr {$unit_b * $r_switch}]
    set gain [expr {(1 + [dict get $diode_a gm_id_per_v] * $drop_a) * (1 + [dict get $diode_b gm_id_per_v] * $drop_b)}]
    set i1 [expr {$i1 * $gain}]
    set i2 [expr {$i2 * $gain}]
    set unit [expr {$unit * $gain}]
    set md2 [apply $diode $tables nfet $mirror [expr {$unit / $nfet_finger * 1e6}]]
    set mq [duiren::tables::at_current $tables pfet $mirror [expr {$vdd - [dict get $md2 vgs_v]}] 0 \
        [expr {$unit / $pfet_finger * 1e6}]]

    # Solve the core
    # Only M1's output conductance ties V(ind) to V(x), so the passes
    # settle fast. A bias that has not settled to 1 uV after 20 passes
    # fails.
    set vx [expr {$vdd / 2.0}]
    set settled 0
    for {set pass 0} {$pass < 20 && !$settled} {incr pass} {
        set m1 [duiren::tables::at_current $tables nfet $core $vx 0 [expr {$i1 / $w1 * 1e6}]]
        set vind [dict get $m1 vgs_v]
        set m2 [duiren::tables::at_current $tables nfet $core [expr {$vdd - $vind}] $vind \
            [expr {$i2 / $w2 * 1e6}]]
        set previous $vx
        set vx [expr {$vind + [dict get $m2 vgs_v]}]
        if {$vdd - $vx < $least_p} {
            refuse headroom "at $corner, code $code, V(x) = VGS1 + VGS2 = [figure $vind 3] + [figure [dict get $m2 vgs_v] 3] V = [figure $vx 3] V leaves MB1 [figure [expr {$vdd - $vx}] 3] V of the [figure $vdd 3] V supply, below the [figure $least_p 3] V at which it can still act as a current source"
        }
        set settled [expr {abs($vx - $previous) < 1e-6}]
    }
    if {!$settled} {
        fail "the operating point at $corner, code $code did not settle in 20 passes (V(x) moved by [figure [expr {$vx - $previous}] 3] V in the last)"
    }
    if {$vind < $least_n} {
        refuse headroom "at $corner, code $code, V(ind) = VGS1 = [figure $vind 3] V leaves MB2 below the [figure $least_n 3] V at which it can still act as a current source"
    }

    # Bias the output legs
    set mb1 [duiren::tables::at_current $tables pfet $mirror [expr {$vdd - $vx}] 0 [expr {$unit / $pfet_finger * 1e6}]]
    set mb2 [duiren::tables::at_current $tables nfet $mirror $vind 0 [expr {$unit / $nfet_finger * 1e6}]]

    return [dict create code $code vind $vind vx $vx i1 $i1 i2 $i2 unit $unit \
        unit_a $unit_a unit_b $unit_b stage_a $stage_a_current r_switch $r_switch \
        stage_b_total [expr {$stage_b_current * (1 + [dict get $diode_a gm_id_per_v] * $drop_a)}] \
        M1 $m1 M2 $m2 MD $md MN $mn MAD $diode_a MAO $mao MDB $mdb MNB $mnb MPD $diode_b \
        MQ $mq MD2 $md2 MB1 $mb1 MB2 $mb2 \
        headroom_mb1 [expr {$vdd - $vx - [dict get $mb1 vdsat_v]}] \
        headroom_mb2 [expr {$vind - [dict get $mb2 vdsat_v]}] \
        vov1 [expr {$vind - [dict get $m1 vth_v]}]]
}

# Give the least headroom of the current sources
# The result is {volts device}, for MB1 or MB2, whichever is less.
proc duiren::sizing::least_headroom {op} {
    set mb1 [dict get $op headroom_mb1]
    set mb2 [dict get $op headroom_mb2]
    return [expr {$mb2 < $mb1 ? [list $mb2 MB2] : [list $mb1 MB1]}]
}

# Give the capacitance of C1
# A MIM takes the kit's figures of the corner, with the fringe on each
# finger's width and length.
proc duiren::sizing::c1_value {design tables vx} {
    set w [dict get $design c1_w]
    set l [dict get $design c1_l]
    set fingers [dict get $design c1_nf]
    if {[dict get $design target c1] eq "mim"} {
        if {![dict exists $tables mim area_f_um2] || ![dict exists $tables mim fringe_um]} {
            fail "the tables of [dict get $tables corner] carry no MIM figures of the kit"
        }
        set fringe [dict get $tables mim fringe_um]
        return [expr {[dict get $tables mim area_f_um2] * ($w + $fringe) * ($l + $fringe) * $fingers}]
    }
    set area [expr {$w * $l * $fingers}]
    return [expr {[duiren::tables::moscap_at $tables $l $vx] * $area}]
}

# Give C1 its width
# A MOS-cap takes the width for each of its fingers. A MIM takes it as the
# sum of its fingers and is split into the fewest equal fingers that the
# generator draws. A grid in steps per um rounds the finger width, and a MIM
# finger that is still too narrow then fails.
proc duiren::sizing::c1_width {design width {grid 0}} {
    variable mim_width_min
    variable mim_width_max
    set mim [expr {[dict get $design target c1] eq "mim"}]
    if {$mim} {
        set fingers [expr {max(1, int(ceil($width / $mim_width_max)))}]
        dict set design c1_nf $fingers
        set width [expr {double($width) / $fingers}]
    }
    if {$grid > 0} {
        set width [expr {round($width * $grid) / $grid}]
        if {$mim && $width < $mim_width_min} {
            refuse inductance "C1 needs a MIM finger of [figure $width] um, narrower than the generator's $mim_width_min um, so the target L needs less capacitance than the least MIM gives"
        }
    }
    dict set design c1_w $width
    return $design
}

# Give the filter resistance
# One ngspice operating point of the kit's res_xhigh_po_0p35 model, 350 um
# long, gave 2.581 MOhm at tt at -40, 27 and 125 C, so the resistance
# scales with the length from that figure. The res corners move it, and so
# only the filters' corner frequency.
proc duiren::sizing::filter_resistance {} {
    variable filter_resistor_length
    return [expr {2.581363e6 * $filter_resistor_length / 350.0}]
}

# Give the small-signal parameters of the core
# The names are those of the equations. Each device's figures scale from its
# table row with its total width.
proc duiren::sizing::small_signal {design tables op} {
    variable nfet_finger
    variable pfet_finger
    variable diode_width
    variable stage_b
    variable filter_cap_width
    variable filter_cap_length
    set target [dict get $design target]
    set vdd [dict get $target vdd]
    set w1 [expr {[dict get $design nf1] * $nfet_finger * 1e-6}]
    set w2 [expr {[dict get $design nf2] * $nfet_finger * 1e-6}]
    set i1 [dict get $op i1]
    set i2 [dict get $op i2]
    set unit [dict get $op unit]
    set m1 [dict get $op M1]
    set m2 [dict get $op M2]
    set mb1 [dict get $op MB1]
    set mb2 [dict get $op MB2]
    set legs1 [dict get $target i1_units]
    set legs2 [dict get $target i2_units]

    # Scale the table rows
    set gm1 [expr {[dict get $m1 gm_id_per_v] * $i1}]
    set gm2 [expr {[dict get $m2 gm_id_per_v] * $i2}]
    set gm_mb1 [expr {[dict get $mb1 gm_id_per_v] * $legs1 * $unit}]
    set gm_mb2 [expr {[dict get $mb2 gm_id_per_v] * $legs2 * $unit}]
    set cap {{row width part} {expr {[dict get $row ${part}_w_ff_um] * $width * 1e-9}}}
    set cgs1 [apply $cap $m1 $w1 cgs]
    set cgd1 [apply $cap $m1 $w1 cgd]
    set cgb1 [expr {[apply $cap $m1 $w1 cgg] - $cgs1 - $cgd1}]
    set cgs2 [apply $cap $m2 $w2 cgs]
    set cgd2 [apply $cap $m2 $w2 cgd]
    set cgb2 [expr {[apply $cap $m2 $w2 cgg] - $cgs2 - $cgd2}]
    set cgd_mb1 [apply $cap $mb1 [expr {$legs1 * $pfet_finger * 1e-6}] cgd]
    set cgd_mb2 [apply $cap $mb2 [expr {$legs2 * $nfet_finger * 1e-6}] cgd]
    set c1 [c1_value $design $tables [dict get $op vx]]
    set parasitic [dict get $design parasitic]

    # Load the filtered gate lines
    # pbias_f carries the gates of MB1, MBR and MQ and the MOS-cap CP, and
    # nbias_f those of MB2 and CN. CN is a pfet MOS-cap, read from the nfet
    # MOS-cap curve at its own gate voltage magnitude, because both share
    # the gate oxide and sit in strong inversion there.
    set units_b [stage_units $stage_b [dict get $op code]]
    set diode_b [dict get $op MPD]
    set gm_pd [expr {[dict get $diode_b gm_id_per_v] * [dict get $op stage_b_total]}]
    set c_pd [apply $cap $diode_b [expr {$units_b * $diode_width * 1e-6}] cgg]
    set pbias_f [expr {$vdd - [dict get $mb1 vgs_v]}]
    set c_cp [expr {[duiren::tables::moscap_at $tables $filter_cap_length $pbias_f] * $filter_cap_width * $filter_cap_length}]
    set c_pf [expr {$c_cp + [apply $cap $mb1 [expr {(2 * $legs1 + 1) * $pfet_finger * 1e-6}] cgg]}]
    set md2 [dict get $op MD2]
    set gm_md2 [expr {[dict get $md2 gm_id_per_v] * $unit}]
    set c_nb [apply $cap $md2 [expr {$nfet_finger * 1e-6}] cgg]
    set nbias_f [dict get $mb2 vgs_v]
    set c_cn [expr {[duiren::tables::moscap_at $tables $filter_cap_length [expr {$vdd - $nbias_f}]] * $filter_cap_width * $filter_cap_length}]
    set c_nf [expr {$c_cn + [apply $cap $mb2 [expr {$legs2 * $nfet_finger * 1e-6}] cgg]}]
    set g_filter [expr {1.0 / [filter_resistance]}]

    return [dict create \
        gm1 $gm1 gds1 [expr {$gm1 / [dict get $m1 gm_gds]}] \
        gm2 $gm2 gmb2 [expr {$gm2 * [dict get $m2 gmb_gm]}] gds2 [expr {$gm2 / [dict get $m2 gm_gds]}] \
        g_x [expr {$gm_mb1 / [dict get $mb1 gm_gds]}] \
        g_ind [expr {$gm_mb2 / [dict get $mb2 gm_gds]}] \
        c_x [expr {$c1 + $cgd2 + $cgb2 + $cgd_mb1 + [dict get $parasitic x]}] \
        c_xi [expr {$cgs2 + $cgd1 + ([dict exists $parasitic xi] ? [dict get $parasitic xi] : 0.0)}] \
        c_ind [expr {$cgs1 + $cgb1 + $cgd_mb2 + [dict get $parasitic ind]}] \
        gm_mb1 $gm_mb1 cgd_mb1 $cgd_mb1 gm_pd $gm_pd c_pd $c_pd g_p $g_filter c_pf $c_pf \
        gm_mq [expr {[dict get $op MQ gm_id_per_v] * $unit}] \
        gm_md2 $gm_md2 c_nb $c_nb g_n $g_filter c_nf $c_nf \
        gm_mb2 $gm_mb2 cgd_mb2 $cgd_mb2 \
        c1 $c1]
}

# Predict L and Q at one corner and code
proc duiren::sizing::predict {design tables code} {
    set op [operating_point $design $tables $code]
    set p [small_signal $design $tables $op]
    set figures [duiren::equations::inductor_figures $p [dict get $design target frequency_hz]]
    return [dict merge $figures [dict create op $op p $p]]
}

# Run a step that may refuse
# The result is {1 value} or {0 message score stage}. Only the engine's own
# refusals and the table range errors are caught; any other error is a
# fault of the code and goes on up.
proc duiren::sizing::attempt {script} {
    try {
        return [list 1 [uplevel 1 $script]]
    } trap {DUIREN REFUSED} {message options} {
        lassign [dict get $options -errorcode] - - stage score
        return [list 0 $message [expr {$score eq "" ? 0 : $score}] $stage]
    } trap {DUIREN TABLE} {message} {
        return [list 0 $message 0 table]
    }
}

# Give the capacitance of C1 in pF at a width
proc duiren::sizing::c1_at_width {design tables width} {
    set design [c1_width $design $width]
    set op [operating_point $design $tables [dict get $design target code]]
    return [expr {[c1_value $design $tables [dict get $op vx]] * 1e12}]
}

# Size C1 for the target L at tt
# L at the target frequency rises with C1, so the width of its fingers is
# bisected on the rising branch. A target L that no width reaches is
# refused with the largest L seen and the reason.
proc duiren::sizing::solve_c1 {design tables} {
    set target [dict get $design target]
    set code [dict get $target code]
    set goal [expr {[dict get $target l_uh] * 1e-6}]
    set megahertz [figure [expr {[dict get $target frequency_hz] / 1e6}]]

    # Bracket the width on the rising branch
    # L peaks where Q falls to about 1 and then falls, so the width grows in
    # steps until L passes the goal, and a fall ends the search.
    set low ""
    set high ""
    set last 0.0
    set widest 400.0
    for {set width 1.0} {$width <= $widest} {set width [expr {$width * 1.25}]} {
        set design [c1_width $design $width]
        set l [dict get [predict $design $tables $code] l_h]
        if {$l < $last} {
            set design [c1_width $design $low]
            set p [dict get [predict $design $tables $code] p]
            set load [expr {[dict get $p gm2] + [dict get $p gmb2]}]
            set bound [expr {1e6 / (4 * acos(-1) * [dict get $target frequency_hz] * $load)}]
            refuse inductance "L at $megahertz MHz peaks at [figure [expr {$last * 1e6}]] uH (C1 [figure [c1_at_width $design $tables $low] 3] pF, Q near 1), below the target [dict get $target l_uh] uH: the conductance gm2 + gmb2 = [figure [expr {$load * 1e6}] 3] uS at ind holds L under 1/(2*w*(gm2 + gmb2)) = [figure $bound] uH, so a larger L needs a smaller I2 (i2_units) or a lower frequency" [expr {abs(log($goal / $last))}]
        }
        if {$l >= $goal} {
            set high $width
            break
        }
        set low $width
        set last $l
    }
    if {$high eq ""} {
        set design [c1_width $design $low]
        refuse inductance "C1 at its largest ([dict get $design c1_nf] fingers of [figure [dict get $design c1_w]] by [dict get $design c1_l] um, [figure [c1_at_width $design $tables $low] 3] pF) gives L at $megahertz MHz of [figure [expr {$last * 1e6}]] uH, below the target [dict get $target l_uh] uH" [expr {abs(log($goal / $last))}]
    }
    if {$low eq ""} {
        refuse inductance "C1 at its least ([figure [dict get [c1_width $design 1.0] c1_w]] um fingers, [figure [c1_at_width $design $tables 1.0] 3] pF with the device capacitance at x) already gives L at $megahertz MHz of [figure [expr {$l * 1e6}]] uH, above the target [dict get $target l_uh] uH: gm1*gm2 is too small for this L" [expr {abs(log($l / $goal))}]
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        set design [c1_width $design $middle]
        set result [predict $design $tables $code]
        if {[dict get $result l_h] < $goal} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set design [c1_width $design [expr {($low + $high) / 2.0}] 20.0]
    return $design
}

# Size the core for one pair of lengths
# M1 takes the most fingers that keep Vov1 at its least value at tt, M2 the
# finger count whose Q at the target L lies nearest the target Q. The
# result notes why Q can come no nearer, for the tolerance check.
proc duiren::sizing::solve_core {target tables core mirror} {
    variable moscap_length
    variable moscap_fingers
    variable nfet_finger
    variable mim_length
    set wiring [dict get $target wiring_ff]
    set design [dict create target $target core_l $core mirror_l $mirror \
        nf1 1 nf2 1 c1_w 10.0 c1_l $moscap_length c1_nf $moscap_fingers \
        parasitic [dict create x [expr {[dict get $wiring x] * 1e-15}] \
            ind [expr {[dict get $wiring ind] * 1e-15}] \
            xi [expr {([dict exists $wiring xi] ? [dict get $wiring xi] : 0) * 1e-15}]]]
    if {[dict get $target c1] eq "mim"} {
        dict set design c1_l $mim_length
        dict set design c1_nf 1
    }
    set code [dict get $target code]
    lassign [currents $target $code] i1

    # Choose the M1 fingers
    # One finger gives the most overdrive, so a first finger that misses
    # Vov1 refuses the pair; a later one ends the search. M2 stands in with
    # three times M1's fingers, or with its widest 32 where that narrow an
    # M2 leaves MB1 no headroom, because V(x) moves Vov1 only through M1's
    # VDS.
    set nf1 0
    for {set n 1} {$n <= 16} {incr n} {
        dict set design nf1 $n
        dict set design nf2 [expr {3 * $n}]
        lassign [attempt {operating_point $design $tables $code}] ok op
        if {!$ok} {
            dict set design nf2 32
            if {$n == 1} {
                set op [operating_point $design $tables $code]
            } else {
                lassign [attempt {operating_point $design $tables $code}] ok op
                if {!$ok} break
            }
        }
        if {[dict get $op vov1] < [dict get $target vov1_min_v]} {
            if {$n == 1} {
                refuse overdrive "one M1 finger of $nfet_finger/$core um at I1 = [figure [expr {$i1 * 1e6}] 3] uA (code $code) has Vov1 = [figure [dict get $op vov1] 3] V at tt, below the target's [dict get $target vov1_min_v] V: I1 is too small for this core length"
            }
            break
        }
        set nf1 $n
    }
    dict set design nf1 $nf1

    # Choose the M2 fingers and C1
    # One M2 finger gives the least gm2 and so the largest L, so its refusal
    # is the one that explains an L out of reach.
    set best {}
    set first_refusal ""
    set reached {}
    set goal [dict get $target q]
    for {set n 1} {$n <= 32} {incr n} {
        dict set design nf2 $n
        lassign [attempt {solve_c1 $design $tables}] ok sized score stage
        if {!$ok} {
            if {$first_refusal eq ""} {
                set first_refusal [list "with $n M2 finger[expr {$n > 1 ? "s" : ""}], $sized" $score $stage]
            }
            continue
        }
        set figures [predict $sized $tables $code]
        set q [dict get $figures q]
        lappend reached $n $q
        set miss [expr {abs($q / $goal - 1)}]
        if {$best eq "" || $miss < [lindex $best 0]} {
            set best [list $miss $sized $figures]
        }

        # Stop below the target
        # Q falls as M2 widens, so no wider M2 comes nearer.
        if {$q < $goal} {
            break
        }
    }
    if {$best eq ""} {
        lassign $first_refusal message score stage
        refuse [expr {$stage eq "headroom" ? "headroom" : "inductance"}] \
            "no M2 of L $core um and C1 reach L = [dict get $target l_uh] uH at tt; $message" $score
    }
    lassign $best miss design figures

    # Note why Q comes no nearer
    set counts [dict keys $reached]
    set n [dict get $design nf2]
    set q [dict get $figures q]
    set p [dict get $figures p]
    set load [expr {([dict get $p gm2] + [dict get $p gmb2]) * 1e6}]
    if {$q < $goal && $n == [lindex $counts 0]} {
        set note "the fewest M2 fingers that reach the target L ($n) still load ind with gm2 + gmb2 = [figure $load 3] uS against gm1 = [figure [expr {[dict get $p gm1] * 1e6}] 3] uS, so a higher Q needs more gm1 (a larger I1, i1_units) or a lower L or Q"
    } elseif {$q > $goal && $n == 32} {
        set note "even 32 M2 fingers leave Q above the target, so a lower Q needs a larger I2 (i2_units)"
    } else {
        set steps [lmap {count value} $reached {expr {abs($count - $n) <= 1 ? "[figure $value 3] with $count" : [continue]}}]
        set note "Q moves in steps with the M2 finger count ([join $steps {, }] fingers), and the target lies between two steps"
    }
    dict set design q_note $note
    return $design
}

# Size CF for the centre frequency at tt
# The peak of |H| falls as CF grows, so CF is bisected until the peak sits
# at f0. The peak is found on a fine logarithmic grid around f0.
proc duiren::sizing::solve_cf {design tables} {
    set target [dict get $design target]
    set p [dict get [predict $design $tables [dict get $target code]] p]
    set rf [expr {[dict get $target rf_kohm] * 1e3}]
    set c_load [expr {[dict get $target c_load_ff] * 1e-15}]
    set f0 [expr {[dict get $target f0_mhz] * 1e6}]
    set least 0.1e-12
    set largest 50e-12
    set low $least
    set high $largest
    for {set i 0} {$i < 30} {incr i} {
        set cf [expr {sqrt($low * $high)}]
        set peak [bandpass_peak $p $rf $cf $c_load $f0]
        if {[lindex $peak 0] > $f0} {
            set low $cf
        } else {
            set high $cf
        }
    }
    set cf [expr {sqrt($low * $high)}]
    lassign [bandpass_peak $p $rf $cf $c_load $f0] f_peak gain

    # Refuse a centre frequency out of reach
    set tolerance [dict get $target tolerance_pct f0]
    set miss [expr {abs($f_peak / $f0 - 1) * 100}]
    if {$miss > $tolerance} {
        set nearest "[figure [expr {$f_peak / 1e6}]] MHz with CF of [figure [expr {$cf * 1e12}] 3] pF"
        if {$f_peak > $f0} {
            set cause "CF would have to exceed [figure [expr {$largest * 1e12}]] pF, so L is too small for this centre frequency"
        } else {
            set cause "the inductor with the [dict get $target c_load_ff] fF load and the least CF of [figure [expr {$least * 1e12}]] pF already peaks below it, so L is too large for this centre frequency"
        }
        refuse centre_frequency "the centre frequency reaches [figure $miss 3] % from the target [dict get $target f0_mhz] MHz at best ($nearest), outside the tolerance of $tolerance %: $cause"
    }
    return [dict create rf $rf cf $cf c_load $c_load f_peak $f_peak gain $gain]
}

# Give the resistance of an RF bar
proc duiren::sizing::rf_value {length sheet} {
    variable rf_ohm_per_um
    variable rf_nominal_sheet
    variable rf_length_loss
    variable rf_heads_ohm
    return [expr {$rf_ohm_per_um * $sheet / $rf_nominal_sheet * ($length - $rf_length_loss) + $rf_heads_ohm}]
}

# Give the capacitance of a MIM of equal fingers
proc duiren::sizing::mim_value {mim width length fingers} {
    set fringe [dict get $mim fringe_um]
    return [expr {[dict get $mim area_f_um2] * ($width + $fringe) * ($length + $fringe) * $fingers}]
}

# Draw RF and CF for the sized filter
# The bar length and the MIM finger width are rounded to 0.01 um, and the
# filter then takes their values at tt, so that the peak and gain of the
# report are those of the drawn devices. Each corner later takes the kit's
# sheet resistance and MIM figures of its own resistor and capacitor
# corner.
proc duiren::sizing::draw_filter {design tables filter} {
    variable rf_length_loss
    variable rf_heads_ohm
    variable rf_ohm_per_um
    variable rf_nominal_sheet
    variable rf_length_min
    variable mim_width_min
    variable mim_width_max
    variable mim_length
    set sheet [dict get $tables res_sheet]
    set mim [dict get $tables mim]
    set length [expr {round((([dict get $filter rf] - $rf_heads_ohm) / ($rf_ohm_per_um * $sheet / $rf_nominal_sheet) + $rf_length_loss) * 100) / 100.0}]
    if {$length < $rf_length_min} {
        refuse centre_frequency "RF of [figure [expr {[dict get $filter rf] / 1e3}]] kOhm needs an xhigh_po bar of [figure $length] um, shorter than the $rf_length_min um that the layout draws"
    }
    set fringe [dict get $mim fringe_um]
    set total [expr {[dict get $filter cf] / ([dict get $mim area_f_um2] * ($mim_length + $fringe))}]
    set fingers [expr {max(1, int(ceil($total / ($mim_width_max + $fringe))))}]
    set width [expr {round(($total / $fingers - $fringe) * 100) / 100.0}]
    if {$width < $mim_width_min} {
        refuse centre_frequency "CF of [figure [expr {[dict get $filter cf] * 1e12}]] pF needs a MIM finger of [figure $width] um, narrower than the generator's $mim_width_min um"
    }
    set filter [dict merge $filter [dict create rf_l $length cf_w $width cf_l $mim_length cf_nf $fingers]]
    set filter [corner_filter $tables $filter]
    set p [dict get [predict $design $tables [dict get $design target code]] p]
    lassign [bandpass_peak $p [dict get $filter rf] [dict get $filter cf] [dict get $filter c_load] \
        [dict get $filter f_peak]] f_peak gain

    # Hold the drawn filter to the tolerance
    set target [dict get $design target]
    set tolerance [dict get $target tolerance_pct f0]
    set miss [expr {abs($f_peak / ([dict get $target f0_mhz] * 1e6) - 1) * 100}]
    if {$miss > $tolerance} {
        refuse centre_frequency "the centre frequency of the drawn RF and CF reaches [figure $miss 3] % from the target [dict get $target f0_mhz] MHz, outside the tolerance of $tolerance %"
    }
    return [dict merge $filter [dict create f_peak $f_peak gain $gain]]
}

# Give the filter at a corner
# A filter with drawn RF and CF takes the kit's figures of the corner; an
# ideal one stays as it is.
proc duiren::sizing::corner_filter {tables filter} {
    if {![dict exists $filter rf_l]} {
        return $filter
    }
    set rf [rf_value [dict get $filter rf_l] [dict get $tables res_sheet]]
    set cf [mim_value [dict get $tables mim] [dict get $filter cf_w] [dict get $filter cf_l] [dict get $filter cf_nf]]
    return [dict replace $filter rf $rf cf $cf]
}

# Find the peak of the band-pass near a frequency
# A grid of 3.9 % steps over a decade each side of f0 finds the highest
# point, and a golden-section search between its neighbours refines it to
# 1e-5 in frequency. The result is {frequency gain}.
proc duiren::sizing::bandpass_peak {p rf cf c_load f0} {
    set gain {{p rf cf c_load f} {
        duiren::equations::magnitude [duiren::equations::bandpass $p $rf $cf $c_load [expr {2 * acos(-1) * $f}]]
    }}

    # Search the grid
    set best {}
    for {set i -60} {$i <= 60} {incr i} {
        set h [apply $gain $p $rf $cf $c_load [expr {$f0 * 10.0 ** ($i / 60.0)}]]
        if {$best eq "" || $h > [lindex $best 1]} {
            set best [list $i $h]
        }
    }

    # Refine between the neighbours
    # The search runs on log10(f), where the grid is even.
    set low [expr {log10($f0) + ([lindex $best 0] - 1) / 60.0}]
    set high [expr {log10($f0) + ([lindex $best 0] + 1) / 60.0}]
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set ha [apply $gain $p $rf $cf $c_load [expr {10.0 ** $a}]]
    set hb [apply $gain $p $rf $cf $c_load [expr {10.0 ** $b}]]
    while {$high - $low > 4e-6} {
        if {$ha < $hb} {
            set low $a
            set a $b
            set ha $hb
            set b [expr {$low + $ratio * ($high - $low)}]
            set hb [apply $gain $p $rf $cf $c_load [expr {10.0 ** $b}]]
        } else {
            set high $b
            set b $a
            set hb $ha
            set a [expr {$high - $ratio * ($high - $low)}]
            set ha [apply $gain $p $rf $cf $c_load [expr {10.0 ** $a}]]
        }
    }
    set f [expr {10.0 ** (($low + $high) / 2)}]
    return [list $f [apply $gain $p $rf $cf $c_load $f]]
}

# Give the Q of the band-pass
# Q is the peak frequency over the bandwidth between the two points where
# the gain falls to the peak gain over sqrt(2). Each point is bisected on
# log10(f) within two decades of the peak to 1e-6 in frequency, and a point
# not found there is an error, so a filter that does not select is never
# given a Q.
proc duiren::sizing::bandpass_q {p rf cf c_load f_peak gain} {
    set level [expr {$gain / sqrt(2.0)}]
    set edges {}
    foreach far [list [expr {$f_peak / 100.0}] [expr {$f_peak * 100.0}]] {
        set near $f_peak
        set h [duiren::equations::magnitude [duiren::equations::bandpass $p $rf $cf $c_load [expr {2 * acos(-1) * $far}]]]
        if {!($h < $level)} {
            fail "the band-pass gain stays above the peak gain over sqrt(2) two decades from its peak at [figure [expr {$f_peak / 1e6}]] MHz"
        }
        while {abs(log10($far / $near)) > 4e-7} {
            set middle [expr {sqrt($far * $near)}]
            set h [duiren::equations::magnitude [duiren::equations::bandpass $p $rf $cf $c_load [expr {2 * acos(-1) * $middle}]]]
            if {$h < $level} {
                set far $middle
            } else {
                set near $middle
            }
        }
        lappend edges [expr {sqrt($far * $near)}]
    }
    lassign $edges low high
    return [dict create q [expr {$f_peak / ($high - $low)}] f_low $low f_high $high]
}

# Estimate the output noise of the band-pass at one corner and code
# Every device's input-referred noise from the tables becomes a current at
# out or x. The chain ahead of stage B's diode reaches the pbias line
# through its mirrors, and pbias reaches MB1 and, through MQ, MD2 and the
# nbias line, MB2, each through its filter. The poles of the chain's inner
# nodes (iref, abias, nmid) are left out, because the filters lie far below
# them. The band runs from 10 kHz to 1 GHz. MBR drives vcm only, and the
# switches and MOS-caps are left out.
proc duiren::sizing::output_noise {design tables op p filter} {
    variable nfet_finger
    variable pfet_finger
    variable diode_width
    variable stage_a
    variable stage_b
    variable stage_a_output
    variable stage_b_mirror
    set target [dict get $design target]
    set core [dict get $design core_l]
    set mirror [dict get $design mirror_l]
    set code [dict get $op code]
    set legs1 [dict get $target i1_units]
    set legs2 [dict get $target i2_units]
    set unit [dict get $op unit]
    set iref [expr {[dict get $target iref_ua] * 1e-6}]
    set stage_a_current [dict get $op stage_a]
    set w1 [expr {[dict get $design nf1] * $nfet_finger}]
    set w2 [expr {[dict get $design nf2] * $nfet_finger}]
    set units_a [stage_units $stage_a $code]
    set units_b [stage_units $stage_b $code]
    set gm {{op name current} {expr {[dict get $op $name gm_id_per_v] * $current}}}
    set gm1 [dict get $p gm1]
    set gm2 [dict get $p gm2]
    set gm_mb1 [dict get $p gm_mb1]
    set gm_mb2 [dict get $p gm_mb2]
    set gm_mq [dict get $p gm_mq]
    set gm_md2 [dict get $p gm_md2]
    set gm_pd [dict get $p gm_pd]
    set gm_mn [apply $gm $op MN $iref]
    set gm_ad [apply $gm $op MAD $iref]
    set gm_mao [apply $gm $op MAO $stage_a_current]
    set gm_mdb [apply $gm $op MDB $stage_a_current]
    set gm_mnb [apply $gm $op MNB [dict get $op stage_b_total]]

    # Give each chain device's current into pbias per volt
    set into_nmid [expr {$gm_mnb / $gm_mdb}]
    set into_abias [expr {$gm_mao * $into_nmid / $gm_ad}]
    set chain [dict create MPD $gm_pd MNB $gm_mnb MDB $gm_mnb MAO [expr {$gm_mao * $into_nmid}] \
        MAD [expr {$gm_ad * $into_abias}] MN [expr {$gm_mn * $into_abias}] MD [expr {$gm_mn * $into_abias}]]

    # List the sources
    # Each is {name device L density width path}, with the density in
    # uA/um, and the path naming how the noise reaches out and x.
    set density {{current width} {expr {$current / $width * 1e6}}}
    set sources [list \
        [list M1 nfet $core [apply $density [dict get $op i1] $w1] $w1 core_x] \
        [list M2 nfet $core [apply $density [dict get $op i2] $w2] $w2 core_out] \
        [list MB1 pfet $mirror [apply $density $unit $pfet_finger] [expr {$legs1 * $pfet_finger}] leg_x] \
        [list MB2 nfet $mirror [apply $density $unit $nfet_finger] [expr {$legs2 * $nfet_finger}] leg_out] \
        [list MQ pfet $mirror [apply $density $unit $pfet_finger] $pfet_finger nbias_mq] \
        [list MD2 nfet $mirror [apply $density $unit $nfet_finger] $nfet_finger nbias_md2] \
        [list MPD pfet $mirror [apply $density [dict get $op unit_b] $diode_width] [expr {$units_b * $diode_width}] pbias] \
        [list MNB nfet $mirror [apply $density [dict get $op stage_b_total] [expr {$stage_b_mirror * $nfet_finger}]] \
            [expr {$stage_b_mirror * $nfet_finger}] pbias] \
        [list MDB nfet $mirror [apply $density $stage_a_current $nfet_finger] $nfet_finger pbias] \
        [list MAO pfet $mirror [apply $density [dict get $op unit_a] $diode_width] [expr {$stage_a_output * $diode_width}] pbias] \
        [list MAD pfet $mirror [apply $density [expr {$iref / $units_a}] $diode_width] [expr {$units_a * $diode_width}] pbias] \
        [list MN nfet $mirror [apply $density $iref $nfet_finger] $nfet_finger pbias] \
        [list MD nfet $mirror [apply $density $iref $nfet_finger] $nfet_finger pbias] \
        [list RP {} {} {} {} filter_p] \
        [list RN {} {} {} {} filter_n] \
        [list RF {} {} {} {} rf]]

    # Integrate the output noise
    # Each source is integrated on its own, with the trapezoid rule on a
    # logarithmic grid.
    set rf [dict get $filter rf]
    set cf [dict get $filter cf]
    set c_load [dict get $filter c_load]
    set boltzmann [expr {1.380649e-23 * ([dict get $tables temp] + 273.15)}]
    set g_filter [expr {1.0 / [filter_resistance]}]
    set per_decade 40
    set terms {}
    set previous {}
    for {set i 0} {$i <= 5 * $per_decade} {incr i} {
        set f [expr {1e4 * 10.0 ** (double($i) / $per_decade)}]
        set omega [expr {2 * acos(-1) * $f}]
        lassign [duiren::equations::line_impedances $p $omega] z_pf t_pf z_nf t_nf

        # Give the gains of the paths
        # Each is {into out, into x} per volt of gate noise, or per ampere
        # for a resistor. A current into pbias_f moves MB1 and, through MQ,
        # MB2; a current into nbias_f moves MB2.
        set zero [duiren::equations::complex 0.0]
        set m duiren::equations::multiply
        set c duiren::equations::complex
        set x_per_pf [$c [expr {-$gm_mb1}]]
        set out_per_nf [$c [expr {-$gm_mb2}]]
        set out_per_pf [$m [$m $out_per_nf $t_nf] [$c [expr {-$gm_mq}]]]
        set lines {{x_per_pf out_per_pf v_pf} {list [duiren::equations::multiply $out_per_pf $v_pf] [duiren::equations::multiply $x_per_pf $v_pf]}}
        set gains [dict create \
            core_x [list $zero [$c $gm1]] \
            core_out [list [$c $gm2] $zero] \
            leg_x [list $zero [$c $gm_mb1]] \
            leg_out [list [$c $gm_mb2] $zero] \
            nbias_mq [list [$m [$m $out_per_nf $t_nf] [$c $gm_mq]] $zero] \
            nbias_md2 [list [$m [$m $out_per_nf $t_nf] [$c $gm_md2]] $zero] \
            filter_n [list [$m $out_per_nf [duiren::equations::subtract $z_nf $t_nf]] $zero] \
            filter_p [apply $lines $x_per_pf $out_per_pf [duiren::equations::subtract $z_pf $t_pf]] \
            rf [list [$c 1.0] $zero]]
        foreach name [dict keys $chain] {
            dict set gains chain_$name [apply $lines $x_per_pf $out_per_pf [$m $t_pf [$c [dict get $chain $name]]]]
        }

        # Add up the sources
        set injection [duiren::equations::injection $p $rf $cf $c_load $omega]
        set powers {}
        foreach source $sources {
            lassign $source name device l source_density width path
            switch -- $name {
                RF {set vn [expr {sqrt(4 * $boltzmann / $rf)}]}
                RP - RN {set vn [expr {sqrt(4 * $boltzmann * $g_filter)}]}
                default {set vn [duiren::tables::noise_at $tables $device $l $source_density $f $width]}
            }
            if {$path eq "pbias"} {
                set path chain_$name
            }
            lassign [dict get $gains $path] gain_out gain_x
            set v [duiren::equations::injected_by $injection \
                [$m $gain_out [$c $vn]] [$m $gain_x [$c $vn]]]
            dict set powers $name [expr {[duiren::equations::magnitude $v] ** 2}]
        }
        if {$previous ne ""} {
            lassign $previous f_last powers_last
            dict for {name power} $powers {
                if {![dict exists $terms $name]} {
                    dict set terms $name 0.0
                }
                dict set terms $name [expr {[dict get $terms $name] \
                    + 0.5 * ($power + [dict get $powers_last $name]) * ($f - $f_last)}]
            }
        }
        set previous [list $f $powers]
    }
    set total 0.0
    dict for {name power} $terms {
        set total [expr {$total + $power}]
        dict set terms $name [expr {sqrt($power)}]
    }
    return [list [expr {sqrt($total)}] $terms]
}

# Estimate the dynamic range and THD at one corner and code
# HD2 of M1 leads, about A*Vin/(4*Vov1) with A the peak gain, so THD at
# 60 mV is that in percent, the 5 % level lies at 0.2*Vov1/A, and
# DR = 20*log10(0.14*Vov1/vn_out).
proc duiren::sizing::dynamic_range {design tables code filter} {
    set filter [corner_filter $tables $filter]
    set op [operating_point $design $tables $code]
    set p [small_signal $design $tables $op]
    lassign [output_noise $design $tables $op $p $filter] vn terms
    set vov1 [dict get $op vov1]
    if {$vov1 <= 0} {
        fail "M1 has no overdrive at [dict get $tables corner], code $code (Vov1 = $vov1 V)"
    }
    lassign [bandpass_peak $p [dict get $filter rf] [dict get $filter cf] [dict get $filter c_load] \
        [expr {[dict get $design target f0_mhz] * 1e6}]] f_peak gain
    set selectivity [bandpass_q $p [dict get $filter rf] [dict get $filter cf] [dict get $filter c_load] $f_peak $gain]
    return [dict create dr_db [expr {20 * log10(0.14 * $vov1 / $vn)}] vn_out $vn vov1 $vov1 terms $terms op $op \
        f_peak $f_peak gain $gain q_filter [dict get $selectivity q] thd_pct [expr {100 * $gain * 0.06 / (4 * $vov1)}]]
}
