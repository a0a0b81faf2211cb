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
    foreach key {M1 M2 MR C1 MD MN MB2 MP MB1 MBR} {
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

    # List the fingers of a row in common-centroid order
    proc row_units {rowname names tie} {
        upvar 1 devices devices
        set counts {}
        foreach name $names {lappend counts [list $name [dict get $devices $name nf]]}
        set order [duiren::centroid_order $counts]
        set units {}
        set seen [dict create]
        foreach name $order {
            set k [expr {[dict exists $seen $name] ? [dict get $seen $name] : 0}]
            dict set seen $name [expr {$k + 1}]
            lappend units [dict create name $name inst ${name}_f$k cell [unit_cell $name] \
                d [dict get $devices $name d] g [dict get $devices $name g] \
                s [dict get $devices $name s] dummy 0]
        }
        set left [dict create name dummy inst ${rowname}_dummy_l \
            cell [dict get [lindex $units 0] cell] d $tie g $tie s $tie dummy 1]
        set right [dict create name dummy inst ${rowname}_dummy_r \
            cell [dict get [lindex $units end] cell] d $tie g $tie s $tie dummy 1]
        return [concat [list $left] $units [list $right]]
    }

    # Plan the rows
    # The source and drain tracks are listed from the gate bars down. x and ind
    # each lie between quiet nets, to keep the coupling into them small.
    set gap [duiren::u 0.35]
    set core_row [duiren::row_plan core [row_units core {M1 M2 MR} vss] $gap vss \
        {vdd x vss ind vcm}]
    set nmos_row [duiren::row_plan nmir [row_units nmir {MD MN MB2} vss] $gap vss \
        {pbias iref vss ind}]
    set pmos_row [duiren::row_plan pmir [row_units pmir {MP MB1 MBR} vdd] $gap vdd \
        {vdd x pbias vcm}]

    # Report the finger order
    foreach row [list $core_row $nmos_row $pmos_row] {
        set names {}
        foreach unit [dict get $row units] {lappend names [dict get $unit name]}
        puts "row [dict get $row name]: $names"
    }

    # Check C1's nets
    # The layout joins a MOS-cap's gate or a MIM's top plate to x, and the
    # rest to vss.
    foreach {terminal net} {g x d vss s vss b vss} {
        if {[dict get $devices C1 $terminal] ne $net} {
            error "design.tcl: C1 has $terminal on [dict get $devices C1 $terminal], where the layout draws $net"
        }
    }

    # Draw C1
    set c1_model [dict get $devices C1 model]
    if {$c1_model ni {nfet_g5v0d10v5 cap_mim_m3_1}} {
        error "design.tcl: C1 is a $c1_model, and the layout draws only a MOS-cap or a MIM"
    }
    set c1_mim [expr {$c1_model eq "cap_mim_m3_1"}]
    if {$c1_mim} {
        set c1 [duiren::mim_cell duiren_ind [dict get $devices C1 w] [dict get $devices C1 l] \
            [dict get $devices C1 nf]]
    } else {
        dict with devices C1 {}
        set c1 [duiren::device_cell duiren_ind $model $w $l $nf 1 0]
    }
    load $cellname

    # Set the floorplan spacings
    # The P+ ring's inner edge is at 0, 0.
    set margin          [duiren::u 0.5]   ;# device to ring
    set spine_pitch     [duiren::u 1.0]   ;# spine pitch in the channel
    set nwell_gap       [duiren::u 0.47]  ;# P+ ring to N-well (N+ ring to P+ ring 0.8 um, diff/tap.20)
    set nwell_enclosure [duiren::u 0.33]  ;# N-well past the N+ ring
    set ring_width      $duiren::ring_width

    # Place C1 at the bottom left
    # A MOS-cap's diffusion and a MIM's metal keep the margin from the ring.
    set c1_extent [dict get $c1 [expr {$c1_mim ? "bbox" : "diff"}]]
    set c1_bottom [lindex [dict get $c1 bbox] 1]
    set c1_top [lindex [dict get $c1 bbox] 3]
    set c1_x [expr {$margin - [lindex $c1_extent 0]}]
    set c1_y [expr {$margin - $c1_bottom}]
    duiren::place $c1 $c1_x $c1_y C1
    set c1_right [expr {$c1_x + [lindex $c1_extent 2]}]

    # Lay out the spine channel right of C1
    set channel {}
    set k 0
    foreach net {x vdd vcm ind} {
        dict set channel $net [expr {$c1_right + [duiren::u 1.0] + $k * $spine_pitch}]
        incr k
    }
    set core_left [expr {[dict get $channel ind] + [duiren::u 1.0]}]

    # Draw the core row
    # It sits at the top of the band, next to the mirrors, which keeps the x
    # and vdd spines short.
    set core_height [expr {[dict get $core_row top] - [dict get $core_row bot]}]
    set band_top [expr {max($c1_y + $c1_top, $margin + $core_height)}]
    set core_row [duiren::row_draw $core_row $core_left [expr {$band_top - [dict get $core_row top]}]]

    # Draw the NMOS mirror row
    # A tap bar of the P+ ring lies between the band and this row, because no
    # N-diffusion of C1 may lie 15 um or more from a P+ tap (latch-up).
    set tap_bar_y [expr {$band_top + $margin}]
    set nmos_row [duiren::row_draw $nmos_row $margin \
        [expr {$tap_bar_y + $ring_width + $margin - [dict get $nmos_row bot]}]]

    set ptap_right [expr {max([dict get $core_row x1], [dict get $nmos_row x1]) + $margin}]
    set ptap_top [expr {[dict get $nmos_row ybar] + [dict get $nmos_row top] + $margin}]
    set ptap_ring [dict create type p x0 0 y0 0 x1 $ptap_right y1 $ptap_top]

    # Draw the PMOS mirror row in the N-well above
    set ntap_bottom [expr {$ptap_top + $ring_width + $nwell_gap + $nwell_enclosure + $ring_width}]
    set pmos_row [duiren::row_draw $pmos_row $margin \
        [expr {$ntap_bottom + $margin - [dict get $pmos_row bot]}]]
    set ntap_top [expr {[dict get $pmos_row ybar] + [dict get $pmos_row top] + $margin}]
    set ntap_right [expr {[dict get $pmos_row x1] + $margin}]
    set ntap_ring [dict create type n x0 0 y0 $ntap_bottom x1 $ntap_right y1 $ntap_top]

    # Draw the P+ guard ring around the NMOS devices, tied to vss
    duiren::ring_side $ptap_ring bottom
    duiren::ring_side $ptap_ring top
    duiren::ring_side $ptap_ring left
    duiren::ring_side $ptap_ring right
    duiren::ring_bar $ptap_ring $tap_bar_y

    # Draw the N+ guard ring around the PMOS devices, tied to vdd
    duiren::ring_side $ntap_ring bottom
    duiren::ring_side $ntap_ring top
    duiren::ring_side $ntap_ring left
    duiren::ring_side $ntap_ring right

    # Paint the N-well over the PMOS row and the N+ ring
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

        # Join the MIM's top plate to the x spine
        # A metal4 riser leaves the highest finger's top plate and crosses
        # above the bottom plate's contacts, and a via3 drops onto the spine.
        set top_plate [duiren::shift [lindex [dict get $c1 plates] end] $c1_x $c1_y]
        set riser_x [expr {([lindex $top_plate 0] + [lindex $top_plate 2]) / 2}]
        set c1_join_y [expr {$c1_y + $c1_top + [duiren::u 0.6]}]
        duiren::paint_box metal4 [expr {$riser_x - [duiren::u 0.3]}] [expr {[lindex $top_plate 3] - [duiren::u 0.3]}] \
            [expr {$riser_x + [duiren::u 0.3]}] [expr {$c1_join_y + [duiren::u 0.2]}]
        duiren::paint_box metal4 [expr {$riser_x - [duiren::u 0.3]}] [expr {$c1_join_y - [duiren::u 0.2]}] \
            [expr {[dict get $channel x] + [duiren::u 0.2]}] [expr {$c1_join_y + [duiren::u 0.2]}]
        duiren::via3 [dict get $channel x] $c1_join_y
    } else {
        # Tie C1's source and drain to the ring's bottom side
        set ring_bottom_y [duiren::ring_mid $ptap_ring bottom]
        foreach stripe [dict get $c1 stripes] {
            lassign [duiren::shift $stripe $c1_x $c1_y] stripe_left stripe_bottom stripe_right
            duiren::paint_box metal1 $stripe_left [expr {$ring_bottom_y - [duiren::u 0.1]}] \
                $stripe_right $stripe_bottom
        }

        # Join C1's gate contacts on metal1
        set bars {}
        foreach bar [dict get $c1 bars] {lappend bars [duiren::shift $bar $c1_x $c1_y]}
        lassign [duiren::bbox_of $bars] gate_left gate_bottom gate_right gate_top
        duiren::paint_box metal1 $gate_left $gate_bottom $gate_right $gate_top
        set c1_join_x [expr {$gate_right - [duiren::u 0.3]}]
        set c1_join_y [expr {$gate_bottom + [duiren::u 0.13]}]
        duiren::via1 $c1_join_x $c1_join_y h h
        duiren::via2 [dict get $channel x] $c1_join_y h

        # Join C1's gate to the x spine
        duiren::paint_box metal2 $c1_join_x [expr {$c1_join_y - [duiren::u 0.2]}] \
            [dict get $channel x] [expr {$c1_join_y + [duiren::u 0.2]}]
    }

    # Draw the metal3 spines between the rows
    set bottom [expr {-$ring_width}]
    proc span {keys {from {}}} {
        set levels {}
        foreach key $keys {lappend levels [duiren::track_y $key]}
        if {$from ne ""} {lappend levels $from}
        set levels [lsort -integer $levels]
        set pad [duiren::u 0.265]
        return [list [expr {[lindex $levels 0] - $pad}] [expr {[lindex $levels end] + $pad}]]
    }
    set keys {core.sd.x core.g.x pmir.sd.x}
    lassign [span $keys $c1_join_y] y0 y1
    duiren::spine [dict get $channel x] $y0 $y1 $keys
    set keys {core.sd.vdd pmir.sd.vdd}
    lassign [span $keys] y0 y1
    duiren::spine [dict get $channel vdd] $y0 $y1 $keys
    set keys {core.sd.vcm core.g.vcm pmir.sd.vcm}
    lassign [span $keys] y0 y1
    duiren::spine [dict get $channel vcm] $bottom $y1 $keys
    set keys {core.sd.ind core.g.ind nmir.sd.ind}
    lassign [span $keys] y0 y1
    duiren::spine [dict get $channel ind] $bottom $y1 $keys

    # Draw the iref and pbias spines
    # iref runs beside MD's finger down to the bottom edge, and pbias beside
    # MN's up to the PMOS row, both clear of the channel's spines.
    proc clear_x {x avoid} {
        set step [duiren::u 1.0]
        for {set k 0} {$k < 40} {incr k} {
            foreach candidate [list [expr {$x + $k * $step}] [expr {$x - $k * $step}]] {
                set free 1
                foreach taken $avoid {if {abs($candidate - $taken) < $step} {set free 0}}
                if {$free} {return $candidate}
            }
        }
        error "no room for a spine near $x"
    }
    set avoid [dict values $channel]
    set iref_x [clear_x [expr {[dict get [duiren::row_unit $nmos_row MD] x] + [duiren::u 1.5]}] $avoid]
    lappend avoid $iref_x
    set pbias_x [clear_x [expr {[dict get [duiren::row_unit $nmos_row MN] x] + [duiren::u 1.5]}] $avoid]
    set keys {nmir.g.iref nmir.sd.iref}
    lassign [span $keys] y0 y1
    duiren::spine $iref_x $bottom $y1 $keys
    set keys {nmir.sd.pbias pmir.g.pbias pmir.sd.pbias}
    lassign [span $keys] y0 y1
    duiren::spine $pbias_x $y0 $y1 $keys

    # Join the supply tracks to the rings' right sides
    set ring_right_x [duiren::ring_mid $ptap_ring right]
    foreach key {core.sd.vss nmir.sd.vss} {
        duiren::via1 $ring_right_x [duiren::track_y $key] v h
        duiren::track_reach $key $ring_right_x
    }
    set ring_right_x [duiren::ring_mid $ntap_ring right]
    duiren::via1 $ring_right_x [duiren::track_y pmir.sd.vdd] v h
    duiren::track_reach pmir.sd.vdd $ring_right_x

    # Paint the tracks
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
    foreach {net x class} [list ind [dict get $channel ind] inout \
                               vcm [dict get $channel vcm] output iref $iref_x input] {
        duiren::pin $net metal3 [expr {$x - $half_width}] $bottom [expr {$x + $half_width}] \
            [expr {$bottom + [duiren::u 0.4]}] $k signal $class
        incr k
    }

    # Write the views
    select top cell
    lassign [box values] x0 y0 x1 y1
    puts "duiren_inductor: [duiren::um [expr {$x1 - $x0}]] x [duiren::um [expr {$y1 - $y0}]] um"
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
