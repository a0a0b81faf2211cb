# duiren_inductor layout

set cellname duiren_inductor

proc layout_main {cellname} {
    # Read the sized design
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {![file exists $root/layout/duiren_draw.tcl]} {
        error "cannot find the project root from [info script]"
    }
    source $root/layout/duiren_draw.tcl

    # Find the build folder
    # DUIREN_BUILD names it relative to the project root, so that a user's
    # own target builds apart from the committed one.
    set build [file join $root build]
    if {[info exists ::env(DUIREN_BUILD)] && $::env(DUIREN_BUILD) ne ""} {
        set build [file join $root $::env(DUIREN_BUILD)]
    }
    set sized $build/sizing/design.tcl
    if {![file readable $sized]} {
        error "missing $sized: run `make size` first"
    }
    namespace eval ::sized {}
    namespace eval ::sized [list source $sized]
    if {![info exists ::sized::design]} {
        error "$sized does not set the variable design"
    }
    set design $::sized::design

    # Check the devices
    set devices [dict get $design devices]
    set drawn {M1 M2 MR C1 MD MN MAF SAF MAC2 SAC2 MPF SPF MPC0 SPC0 MPC1 SPC1 MAO MDB MNB
               RP CP MB1 MBR MQ MD2 RN CN MB2}
    foreach key [dict keys $devices] {
        if {$key ni $drawn} {error "design.tcl has a device $key that the layout does not draw"}
    }
    foreach key $drawn {
        if {![dict exists $devices $key]} {error "design.tcl has no device $key"}
        foreach field {block model d g s b w l nf} {
            if {![dict exists $devices $key $field]} {
                error "design.tcl: device $key has no $field"
            }
        }
        set fingers [dict get $devices $key nf]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "design.tcl: device $key has nf $fingers"
        }
    }

    # Delete the old views
    # A failed run then leaves no stale view behind.
    file mkdir $build/layout $build/gds $build/lef
    file delete -force $build/gds/$cellname.gds $build/lef/$cellname.lef
    foreach path [glob -nocomplain $build/layout/*.mag] {file delete $path}
    cd $build/layout

    # Open the top cell
    drc off
    units internal
    snap internal
    cellname create $cellname
    load $cellname
    box values 0 0 0 0

    # Draw the unit finger of a device
    proc unit_cell {name} {
        upvar 1 devices devices
        dict with devices $name {}
        return [duiren::device_cell duiren_ind $model $w $l 1 1 0]
    }

    # List a group's fingers in common-centroid order
    # A dummy closes each end of the group. pairs name devices whose
    # centroids must coincide.
    proc group_units {rowname index names tie {pairs {}}} {
        upvar 1 devices devices
        set counts {}
        foreach name $names {lappend counts [list $name [dict get $devices $name nf]]}
        set order [duiren::centroid_refine [duiren::centroid_order $counts] $pairs]
        set units {}
        set seen [dict create]
        foreach name $order {
            set k [expr {[dict exists $seen $name] ? [dict get $seen $name] : 0}]
            dict set seen $name [expr {$k + 1}]
            lappend units [dict create name $name inst ${name}_f$k cell [unit_cell $name] \
                d [dict get $devices $name d] g [dict get $devices $name g] \
                s [dict get $devices $name s] dummy 0]
        }
        set left [dict create name dummy inst ${rowname}_${index}_dummy_l \
            cell [dict get [lindex $units 0] cell] d $tie g $tie s $tie dummy 1]
        set right [dict create name dummy inst ${rowname}_${index}_dummy_r \
            cell [dict get [lindex $units end] cell] d $tie g $tie s $tie dummy 1]
        return [dict create order $order units [concat [list $left] $units [list $right]]]
    }

    # Plan a row of groups and report its order and centroids
    proc plan_row {rowname groups tie sdorder {pairs {}}} {
        upvar 1 devices devices
        set gap [duiren::u 0.35]
        set units {}
        set index 0
        foreach names $groups {
            set group [group_units $rowname $index $names $tie $pairs]
            lappend units {*}[dict get $group units]
            set order [dict get $group order]
            puts "row $rowname, group $index: dummy $order dummy"
            set pitch [dict get [lindex [dict get $group units] 1] cell]
            lassign [dict get $pitch diff] x0 - x1
            set pitch [expr {$x1 - $x0 + $gap}]
            dict for {name offset} [duiren::centroids $order] {
                puts [format "  centroid of %-4s %+.3f pitch (%+.3f um from the group's centre)" \
                    $name $offset [duiren::um [expr {$offset * $pitch}]]]
            }
            incr index
        }
        return [duiren::row_plan $rowname $units $gap $tie $sdorder]
    }

    # Check the nets that the layout draws by itself
    # C1 joins its gate or top plate to x and the rest to vss, CP its gate to
    # pbias_f and the rest to vss, and CN its gate to nbias_f and the rest to
    # vdd. Only these ties are drawn without a track.
    foreach {name terminal net} {C1 d vss C1 s vss C1 b vss CP d vss CP s vss CP b vss
                                 CN d vdd CN s vdd CN b vdd RP b vss RN b vss} {
        if {[dict get $devices $name $terminal] ne $net} {
            error "design.tcl: $name has $terminal on [dict get $devices $name $terminal], where the layout draws $net"
        }
    }
    foreach name {CP CN} model {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        if {[dict get $devices $name model] ne $model} {
            error "design.tcl: $name is a [dict get $devices $name model], where the layout draws a $model MOS-cap"
        }
    }
    foreach name {RP RN} {
        if {[dict get $devices $name model] ne "res_xhigh_po_0p35"} {
            error "design.tcl: $name is a [dict get $devices $name model], where the layout draws a res_xhigh_po_0p35"
        }
    }
    set c1_model [dict get $devices C1 model]
    if {$c1_model ni {nfet_g5v0d10v5 cap_mim_m3_1}} {
        error "design.tcl: C1 is a $c1_model, and the layout draws only a MOS-cap or a MIM"
    }
    set c1_mim [expr {$c1_model eq "cap_mim_m3_1"}]

    # Plan the rows
    # The core shares its row with the first mirror diodes. Each stage's
    # diode units form one group, the switches sit at the end of stage A's
    # row under stage B's, and MB1, MBR and MQ share one centroid. Each
    # mirror's diode and output are paired, so their centroids come together.
    set rows [dict create]
    dict set rows nlow [plan_row nlow {{M1 M2 MR} {MD MN MDB MNB}} vss \
        {vdd x vss ind vcm iref abias nmid pbias} {{M1 MR} {MD MN} {MDB MNB}}]
    dict set rows nmir [plan_row nmir {{MD2 MB2}} vss {nbias vss ind} {{MD2 MB2}}]
    dict set rows pa [plan_row pa {{MAF MAC2 MAO} {SAF SAC2} {SPF SPC0 SPC1}} vdd \
        {abias vdd sa_fixed sa_code2 nmid sp_fixed sp_code0 sp_code1} {{MAF MAC2} {MAF MAO}}]
    dict set rows pb [plan_row pb {{MPF MPC0 MPC1}} vdd {pbias sp_fixed sp_code0 sp_code1 vdd}]
    dict set rows pout [plan_row pout {{MB1 MBR MQ}} vdd {vdd x vcm nbias} {{MB1 MBR}}]

    # Set the floorplan spacings
    # The P+ ring's inner edge is at 0, 0.
    set margin          [duiren::u 0.5]   ;# device to ring
    set block_gap       [duiren::u 1.0]   ;# between blocks, and resistor to diffusion
    set nwell_gap       [duiren::u 0.47]  ;# P+ ring to N-well (N+ ring to P+ ring 0.8 um, diff/tap.20)
    set nwell_enclosure [duiren::u 0.33]  ;# N-well past the N+ ring
    set ring_width      $duiren::ring_width
    set right_edge 0

    # Draw a MOS-cap with its diffusion ties down to the bar below
    # Its gate contacts are joined on metal1 and carry a via1, whose place is
    # returned for the gate's track.
    proc moscap_draw {name x y tie_y} {
        upvar 1 devices devices
        dict with devices $name {}
        set cell [duiren::device_cell duiren_ind $model $w $l $nf 1 0]
        load [uplevel 1 {set cellname}]
        lassign [dict get $cell bbox] bx0 by0 bx1 by1
        set ox [expr {$x - $bx0}]
        set oy [expr {$y - $by0}]
        duiren::place $cell $ox $oy $name
        foreach stripe [dict get $cell stripes] {
            lassign [duiren::shift $stripe $ox $oy] stripe_left stripe_bottom stripe_right
            duiren::paint_box metal1 $stripe_left [expr {$tie_y - [duiren::u 0.1]}] \
                $stripe_right $stripe_bottom
        }
        set bars {}
        foreach bar [dict get $cell bars] {lappend bars [duiren::shift $bar $ox $oy]}
        lassign [duiren::bbox_of $bars] gate_left gate_bottom gate_right gate_top
        duiren::paint_box metal1 $gate_left $gate_bottom $gate_right $gate_top
        set join_x [expr {$gate_right - [duiren::u 0.3]}]
        set join_y [expr {$gate_bottom + [duiren::u 0.13]}]
        duiren::via1 $join_x $join_y h h
        return [dict create x0 $x y0 $y x1 [expr {$ox + $bx1}] y1 [expr {$oy + $by1}] \
            join_x $join_x join_y $join_y]
    }

    # Draw a resistor turned to lie along x, with a via1 on each end
    # Its segments' links are painted here, in the top cell.
    proc resistor_draw {name x y} {
        upvar 1 devices devices
        dict with devices $name {}
        set cell [duiren::resistor_cell duiren_ind $model $w $l $nf]
        load [uplevel 1 {set cellname}]
        duiren::place_turned $cell $x $y $name
        lassign [dict get $cell bbox] bx0 by0 bx1 by1
        foreach link [dict get $cell links] {
            duiren::paint_box metal1 {*}[duiren::turn_box $cell $x $y $link]
        }
        foreach head [dict get $cell terminals] net [list $d $s] terminal {d s} {
            lassign [duiren::turn_box $cell $x $y $head] hx0 hy0 hx1 hy1
            set cx [expr {($hx0 + $hx1) / 2}]
            set cy [expr {($hy0 + $hy1) / 2}]
            duiren::via1 $cx $cy h h
            duiren::track_new blk.$name.$terminal $net $cy
            duiren::track_reach blk.$name.$terminal $cx
        }
        return [dict create x0 $x y0 $y x1 [expr {$x + $by1 - $by0}] y1 [expr {$y + $bx1 - $bx0}]]
    }

    # Draw the capacitor band
    # A MIM has a band of its own at the bottom left, where its bottom plates
    # reach the ring's left side. No N-diffusion may lie 15 um or more from a
    # P+ tap (latch-up), so a tall MIM shares no band with a MOS-cap.
    set pbars {}
    set y [expr {$margin}]
    if {$c1_mim} {
        set c1 [duiren::mim_cell duiren_ind [dict get $devices C1 w] [dict get $devices C1 l] \
            [dict get $devices C1 nf]]
        load $cellname
        lassign [dict get $c1 bbox] bx0 by0 bx1 by1
        set c1_x [expr {$margin - $bx0}]
        set c1_y [expr {$y - $by0}]
        duiren::place $c1 $c1_x $c1_y C1
        set c1_top [expr {$c1_y + $by1}]
        set c1_join_y [expr {$c1_top + [duiren::u 0.6]}]
        set right_edge [expr {max($right_edge, $c1_x + $bx1)}]
        duiren::obstacle [expr {-$ring_width - [duiren::u 1.0]}] [expr {$c1_y + $by0}] \
            [expr {$c1_x + $bx1}] $c1_top
        set y [expr {$c1_join_y + [duiren::u 0.2] + $margin}]
        lappend pbars $y
        set y [expr {$y + $ring_width + $margin}]
    }

    # Draw the MOS-caps and the resistors
    set tie_y [expr {[lindex [concat [list [expr {-$ring_width}]] $pbars] end] + $ring_width / 2}]
    set x $margin
    set band_top $y
    if {!$c1_mim} {
        set c1_block [moscap_draw C1 $x $y $tie_y]
        set x [expr {[dict get $c1_block x1] + $block_gap}]
        set band_top [expr {max($band_top, [dict get $c1_block y1])}]

        # Join C1's gate to the x spine
        duiren::track_new blk.C1.g x [dict get $c1_block join_y]
        duiren::track_reach blk.C1.g [dict get $c1_block join_x]
    }
    set cp_block [moscap_draw CP $x $y $tie_y]
    duiren::track_new blk.CP.g [dict get $devices CP g] [dict get $cp_block join_y]
    duiren::track_reach blk.CP.g [dict get $cp_block join_x]
    set x [expr {[dict get $cp_block x1] + $block_gap}]
    set band_top [expr {max($band_top, [dict get $cp_block y1])}]
    set rp_block [resistor_draw RP $x [expr {$y + $block_gap - $margin}]]
    set rn_block [resistor_draw RN $x [expr {[dict get $rp_block y1] + $block_gap}]]
    set band_top [expr {max($band_top, [dict get $rn_block y1] + $block_gap - $margin)}]
    set right_edge [expr {max($right_edge, [dict get $rp_block x1] + $block_gap - $margin, \
        [dict get $rn_block x1] + $block_gap - $margin)}]

    # Draw the NMOS rows
    # A P+ tap bar lies below each, so that every N-diffusion stays near a tap.
    set y [expr {$band_top + $margin}]
    foreach rowname {nlow nmir} {
        lappend pbars $y
        set y [expr {$y + $ring_width + $margin}]
        set row [dict get $rows $rowname]
        set row [duiren::row_draw $row $margin [expr {$y - [dict get $row bot]}]]
        dict set rows $rowname $row
        set right_edge [expr {max($right_edge, [dict get $row x1])}]
        set y [expr {[dict get $row ybar] + [dict get $row top] + $margin}]
    }
    set ptap_top $y

    # Draw the PMOS rows in the N-well above
    set ntap_bottom [expr {$ptap_top + $ring_width + $nwell_gap + $nwell_enclosure + $ring_width}]
    set nbars {}
    set y [expr {$ntap_bottom + $margin}]
    foreach rowname {pa pb pout} {
        if {$rowname ne "pa"} {
            lappend nbars $y
            set y [expr {$y + $ring_width + $margin}]
        }
        set row [dict get $rows $rowname]
        set row [duiren::row_draw $row $margin [expr {$y - [dict get $row bot]}]]
        dict set rows $rowname $row
        set right_edge [expr {max($right_edge, [dict get $row x1])}]
        set band_bottom $y
        set y [expr {[dict get $row ybar] + [dict get $row top] + $margin}]
    }

    # Draw CN beside MB1's row
    set cn_block [moscap_draw CN [expr {[dict get $rows pout x1] + $block_gap}] $band_bottom \
        [expr {[lindex $nbars end] + $ring_width / 2}]]
    duiren::track_new blk.CN.g [dict get $devices CN g] [dict get $cn_block join_y]
    duiren::track_reach blk.CN.g [dict get $cn_block join_x]
    set right_edge [expr {max($right_edge, [dict get $cn_block x1])}]
    set y [expr {max($y, [dict get $cn_block y1] + $margin)}]
    set ntap_top $y

    # Draw the P+ guard ring around the NMOS devices, tied to vss
    set ring_right [expr {$right_edge + $margin}]
    set ptap_ring [dict create type p x0 0 y0 0 x1 $ring_right y1 $ptap_top]
    foreach side {bottom top left right} {duiren::ring_side $ptap_ring $side}
    foreach bar_y $pbars {duiren::ring_bar $ptap_ring $bar_y}

    # Draw the N+ guard ring around the PMOS devices, tied to vdd
    set ntap_ring [dict create type n x0 0 y0 $ntap_bottom x1 $ring_right y1 $ntap_top]
    foreach side {bottom top left right} {duiren::ring_side $ntap_ring $side}
    foreach bar_y $nbars {duiren::ring_bar $ntap_ring $bar_y}

    # Paint the N-well over the PMOS rows and the N+ ring
    lassign [duiren::ring_outer $ntap_ring] well_left well_bottom well_right well_top
    duiren::paint_box nwell [expr {$well_left - $nwell_enclosure}] [expr {$well_bottom - $nwell_enclosure}] \
        [expr {$well_right + $nwell_enclosure}] [expr {$well_top + $nwell_enclosure}]

    if {$c1_mim} {
        # Tie each MIM finger's bottom plate to the ring's left side
        # Each bottom plate reaches the ring on metal3 at the height of its
        # finger and drops to the ring's metal1.
        set plate_left [expr {$c1_x + [lindex [dict get $c1 bottom_plate] 0]}]
        set ring_left_x [duiren::ring_mid $ptap_ring left]
        foreach plate [dict get $c1 plates] {
            set tie_y [expr {$c1_y + ([lindex $plate 1] + [lindex $plate 3]) / 2}]
            duiren::paint_box metal3 [expr {$ring_left_x - [duiren::u 0.265]}] [expr {$tie_y - [duiren::u 0.5]}] \
                [expr {$plate_left + [duiren::u 1.0]}] [expr {$tie_y + [duiren::u 0.5]}]
            duiren::via2 $ring_left_x $tie_y v
            duiren::via1 $ring_left_x $tie_y v v
        }
    }

    # Sort the tracks by net
    set ring_bottom [expr {-$ring_width}]
    set ring_top [expr {$ntap_top + $ring_width}]
    set by_net [dict create]
    foreach {key value} [array get duiren::tracks] {
        dict lappend by_net [lindex $value 0] $key
    }
    proc in_p {key} {
        upvar 1 ptap_top ptap_top
        return [expr {[duiren::track_y $key] < $ptap_top}]
    }

    # Join the supply tracks to the rings
    # A row beside a block reaches the ring's left side. A supply track in the
    # other ring's region joins the nearest track of its net there by a spine.
    set supply_spines {}
    foreach {net ring own} [list vss $ptap_ring 1 vdd $ntap_ring 0] {
        set local {}
        set remote {}
        foreach key [lsort [dict get $by_net $net]] {
            if {[in_p $key] == $own} {lappend local $key} else {lappend remote $key}
        }
        foreach key $local {
            set side [expr {[string match pout.* $key] ? "left" : "right"}]
            set ring_x [duiren::ring_mid $ring $side]
            duiren::via1 $ring_x [duiren::track_y $key] v h
            duiren::track_reach $key $ring_x
        }
        if {$remote ne ""} {
            set nearest ""
            foreach key $local {
                set distance [expr {abs([duiren::track_y $key] - $ptap_top)}]
                if {$nearest eq "" || $distance < $best} {
                    set nearest $key
                    set best $distance
                }
            }
            lappend supply_spines $net [concat $remote [list $nearest]]
        }
    }

    # Find the spines' spans
    # A pin's spine runs on to the edge, ind, vcm and iref to the bottom and
    # the code bits to the top.
    set spine_nets {}
    dict for {net keys} $by_net {
        if {$net in {vss vdd}} {continue}
        lappend spine_nets $net $keys
    }
    lappend spine_nets {*}$supply_spines
    set xmin $margin
    set xmax [expr {$ring_right - $margin}]
    set placed_x [dict create]
    set order {}
    foreach {net keys} $spine_nets {lappend order [list $net $keys]}
    set order [lsort -index 0 $order]
    set first [lsearch -index 0 $order x]
    set order [concat [list [lindex $order $first]] [lreplace $order $first $first]]
    foreach entry $order {
        lassign $entry net keys
        set pin [expr {$net in {ind vcm iref code0 code1 code2}}]
        if {[llength $keys] < 2 && !$pin} {
            if {[llength [lindex $duiren::tracks([lindex $keys 0]) 2]] < 2} {
                error "net $net has one track ([lindex $keys 0]) with one via and no pin"
            }
            continue
        }
        set levels {}
        set xs {}
        foreach key $keys {
            lappend levels [duiren::track_y $key]
            lappend xs {*}[lindex $duiren::tracks($key) 2]
        }
        if {$net eq "x" && $c1_mim} {lappend levels $c1_join_y}
        set levels [lsort -integer $levels]
        set pad [duiren::u 0.265]
        set y0 [expr {[lindex $levels 0] - $pad}]
        set y1 [expr {[lindex $levels end] + $pad}]
        if {$net in {ind vcm iref}} {set y0 $ring_bottom}
        if {$net in {code0 code1 code2}} {set y1 $ring_top}
        set xs [lsort -integer $xs]
        set preferred [lindex $xs [expr {[llength $xs] / 2}]]
        set preferred [expr {$preferred / 10 * 10}]
        set spine_x [duiren::spine_auto $net $keys $y0 $y1 $preferred $xmin $xmax]
        dict set placed_x $net $spine_x
        puts "spine $net at [duiren::um $spine_x] um, [duiren::um $y0] to [duiren::um $y1] um"
    }

    if {$c1_mim} {
        # Join the MIM's top plate to the x spine
        # A metal4 riser leaves the highest finger's top plate and crosses
        # above the bottom plate's contacts, and a via3 drops onto the spine.
        set top_plate [duiren::shift [lindex [dict get $c1 plates] end] $c1_x $c1_y]
        set riser_x [expr {([lindex $top_plate 0] + [lindex $top_plate 2]) / 2}]
        duiren::paint_box metal4 [expr {$riser_x - [duiren::u 0.3]}] [expr {[lindex $top_plate 3] - [duiren::u 0.3]}] \
            [expr {$riser_x + [duiren::u 0.3]}] [expr {$c1_join_y + [duiren::u 0.2]}]
        duiren::paint_box metal4 [expr {$riser_x - [duiren::u 0.3]}] [expr {$c1_join_y - [duiren::u 0.2]}] \
            [expr {[dict get $placed_x x] + [duiren::u 0.2]}] [expr {$c1_join_y + [duiren::u 0.2]}]
        duiren::via3 [dict get $placed_x x] $c1_join_y
    }

    # Paint the tracks
    duiren::tracks_check
    duiren::tracks_paint

    # Place the pins on metal in this cell
    set half_width [expr {$duiren::spine_width / 2}]
    lassign [duiren::ring_band $ntap_ring top] x0 y0 x1 y1
    duiren::pin vdd metal1 [expr {$x0 + [duiren::u 1.0]}] $y0 [expr {$x0 + [duiren::u 2.0]}] $y1 \
        1 power inout
    lassign [duiren::ring_band $ptap_ring bottom] x0 y0 x1 y1
    duiren::pin vss metal1 [expr {$x0 + [duiren::u 1.0]}] $y0 [expr {$x0 + [duiren::u 2.0]}] $y1 \
        2 ground inout
    set k 3
    foreach {net class} {ind inout vcm output iref input} {
        set x [dict get $placed_x $net]
        duiren::pin $net metal3 [expr {$x - $half_width}] $ring_bottom [expr {$x + $half_width}] \
            [expr {$ring_bottom + [duiren::u 0.4]}] $k signal $class
        incr k
    }
    foreach net {code0 code1 code2} {
        set x [dict get $placed_x $net]
        duiren::pin $net metal3 [expr {$x - $half_width}] [expr {$ring_top - [duiren::u 0.4]}] \
            [expr {$x + $half_width}] $ring_top $k signal input
        incr k
    }

    # Write the views
    select top cell
    lassign [box values] x0 y0 x1 y1
    set width [duiren::um [expr {$x1 - $x0}]]
    set height [duiren::um [expr {$y1 - $y0}]]
    puts "duiren_inductor: $width x $height um, [format %.0f [expr {$width * $height}]] um2"
    save $cellname
    gds write $build/gds/$cellname.gds
    lef write $build/lef/$cellname.lef -hide
    foreach view [list $build/layout/$cellname.mag $build/gds/$cellname.gds $build/lef/$cellname.lef] {
        if {![file exists $view] || [file size $view] == 0} {error "Magic did not write $view"}
    }
}

if {[catch {layout_main $cellname} err]} {
    puts stderr "duiren_inductor layout failed: $err"
    puts stderr $::errorInfo
    exit 1
}
exit 0
