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
        set nf [dict get $devices $key nf]
        if {![string is integer -strict $nf] || $nf < 1} {
            error "design.tcl: device $key has nf $nf"
        }
    }

    # Delete the old views
    # A failed run then leaves no stale view behind.
    file mkdir $build/layout $build/gds $build/lef
    file delete -force $build/gds/$cellname.gds $build/lef/$cellname.lef
    foreach f [glob -nocomplain $build/layout/*.mag] {file delete $f}
    cd $build/layout

    # Open the top cell
    drc off
    units internal
    snap internal
    cellname create $cellname
    load $cellname
    box values 0 0 0 0

    # Draw the unit finger of a device
    proc unit_cell {dev} {
        upvar 1 devices devices
        dict with devices $dev {}
        return [duiren::device_cell duiren_ind $model $w $l 1 1 0]
    }

    # List the fingers of a row in common-centroid order
    proc row_units {rowname devs tie} {
        upvar 1 devices devices
        set counts {}
        foreach d $devs {lappend counts [list $d [dict get $devices $d nf]]}
        set order [duiren::centroid_order $counts]
        set units {}
        set seen [dict create]
        foreach d $order {
            set k [expr {[dict exists $seen $d] ? [dict get $seen $d] : 0}]
            dict set seen $d [expr {$k + 1}]
            lappend units [dict create name $d inst ${d}_f$k cell [unit_cell $d] \
                d [dict get $devices $d d] g [dict get $devices $d g] \
                s [dict get $devices $d s] dummy 0]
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
    set core [duiren::row_plan core [row_units core {M1 M2 MR} vss] $gap vss \
        {vdd x vss ind vcm}]
    set nmir [duiren::row_plan nmir [row_units nmir {MD MN MB2} vss] $gap vss \
        {pbias iref vss ind}]
    set pmir [duiren::row_plan pmir [row_units pmir {MP MB1 MBR} vdd] $gap vdd \
        {vdd x pbias vcm}]

    # Report the finger order
    foreach row [list $core $nmir $pmir] {
        set names {}
        foreach un [dict get $row units] {lappend names [dict get $un name]}
        puts "row [dict get $row name]: $names"
    }

    # Draw C1
    dict with devices C1 {}
    set c1 [duiren::device_cell duiren_ind $model $w $l $nf 1 0]
    load $cellname

    # Set the floorplan spacings
    # The P+ ring's inner edge is at 0, 0.
    set margin          [duiren::u 0.5]   ;# device to ring
    set spine_pitch     [duiren::u 1.0]   ;# spine pitch in the channel
    set nwell_gap       [duiren::u 0.47]  ;# P+ ring to N-well (N+ ring to P+ ring 0.8 um, diff/tap.20)
    set nwell_enclosure [duiren::u 0.33]  ;# N-well past the N+ ring
    set ring_width      $duiren::ring_width

    # Place C1 at the bottom left
    lassign [dict get $c1 diff] cdx0 cdy0 cdx1 cdy1
    lassign [dict get $c1 bbox] cbx0 cby0 cbx1 cby1
    set c1x [expr {$margin - $cdx0}]
    set c1y [expr {$margin - $cby0}]
    duiren::place $c1 $c1x $c1y C1
    set c1right [expr {$c1x + $cdx1}]

    # Lay out the spine channel right of C1
    set chan {}
    set k 0
    foreach net {x vdd vcm ind} {
        dict set chan $net [expr {$c1right + [duiren::u 1.0] + $k * $spine_pitch}]
        incr k
    }
    set corex0 [expr {[dict get $chan ind] + [duiren::u 1.0]}]

    # Draw the core row
    # It sits at the top of the band, next to the mirrors, which keeps the x
    # and vdd spines short.
    set coreh [expr {[dict get $core top] - [dict get $core bot]}]
    set bandtop [expr {max($c1y + $cby1, $margin + $coreh)}]
    set core [duiren::row_draw $core $corex0 [expr {$bandtop - [dict get $core top]}]]

    # Draw the NMOS mirror row
    # A tap bar of the P+ ring lies between the band and this row, because no
    # N-diffusion of C1 may lie 15 um or more from a P+ tap (latch-up).
    set pbar [expr {$bandtop + $margin}]
    set nmir [duiren::row_draw $nmir $margin \
        [expr {$pbar + $ring_width + $margin - [dict get $nmir bot]}]]

    set xi1 [expr {max([dict get $core x1], [dict get $nmir x1]) + $margin}]
    set yi1 [expr {[dict get $nmir ybar] + [dict get $nmir top] + $margin}]
    set pring [dict create type p x0 0 y0 0 x1 $xi1 y1 $yi1]

    # Draw the PMOS mirror row in the N-well above
    set ny0 [expr {$yi1 + $ring_width + $nwell_gap + $nwell_enclosure + $ring_width}]
    set pmir [duiren::row_draw $pmir $margin [expr {$ny0 + $margin - [dict get $pmir bot]}]]
    set ny1 [expr {[dict get $pmir ybar] + [dict get $pmir top] + $margin}]
    set nx1 [expr {[dict get $pmir x1] + $margin}]
    set nring [dict create type n x0 0 y0 $ny0 x1 $nx1 y1 $ny1]

    # Draw the P+ guard ring around the NMOS devices, tied to vss
    duiren::ring_side $pring bottom
    duiren::ring_side $pring top
    duiren::ring_side $pring left
    duiren::ring_side $pring right
    duiren::ring_bar $pring $pbar

    # Draw the N+ guard ring around the PMOS devices, tied to vdd
    duiren::ring_side $nring bottom
    duiren::ring_side $nring top
    duiren::ring_side $nring left
    duiren::ring_side $nring right

    # Paint the N-well over the PMOS row and the N+ ring
    lassign [duiren::ring_outer $nring] wx0 wy0 wx1 wy1
    duiren::paint_box nwell [expr {$wx0 - $nwell_enclosure}] [expr {$wy0 - $nwell_enclosure}] \
        [expr {$wx1 + $nwell_enclosure}] [expr {$wy1 + $nwell_enclosure}]

    # Tie C1's source and drain to the ring's bottom side
    set ringbot [duiren::ring_mid $pring bottom]
    foreach s [dict get $c1 stripes] {
        lassign [duiren::shift $s $c1x $c1y] sx0 sy0 sx1 sy1
        duiren::paint_box metal1 $sx0 [expr {$ringbot - 20}] $sx1 $sy0
    }

    # Join C1's gate contacts on metal1
    set bars {}
    foreach b [dict get $c1 bars] {lappend bars [duiren::shift $b $c1x $c1y]}
    lassign [duiren::bbox_of $bars] gx0 gy0 gx1 gy1
    duiren::paint_box metal1 $gx0 $gy0 $gx1 $gy1
    set c1gx [expr {$gx1 - 60}]
    set c1gy [expr {$gy0 + 26}]
    duiren::via1 $c1gx $c1gy h h
    duiren::via2 [dict get $chan x] $c1gy h

    # Join C1's gate to the x spine
    duiren::paint_box metal2 $c1gx [expr {$c1gy - 40}] [dict get $chan x] [expr {$c1gy + 40}]

    # Draw the metal3 spines between the rows
    set bottom [expr {-$ring_width}]
    proc span {keys {from {}}} {
        set ys {}
        foreach k $keys {lappend ys [duiren::track_y $k]}
        if {$from ne ""} {lappend ys $from}
        set ys [lsort -integer $ys]
        return [list [expr {[lindex $ys 0] - 53}] [expr {[lindex $ys end] + 53}]]
    }
    set keys {core.sd.x core.g.x pmir.sd.x}
    lassign [span $keys $c1gy] y0 y1
    duiren::spine [dict get $chan x] $y0 $y1 $keys
    set keys {core.sd.vdd pmir.sd.vdd}
    lassign [span $keys] y0 y1
    duiren::spine [dict get $chan vdd] $y0 $y1 $keys
    set keys {core.sd.vcm core.g.vcm pmir.sd.vcm}
    lassign [span $keys] y0 y1
    duiren::spine [dict get $chan vcm] $bottom $y1 $keys
    set keys {core.sd.ind core.g.ind nmir.sd.ind}
    lassign [span $keys] y0 y1
    duiren::spine [dict get $chan ind] $bottom $y1 $keys

    # Draw the iref and pbias spines
    # iref runs beside MD's finger down to the bottom edge, and pbias beside
    # MN's up to the PMOS row, both clear of the channel's spines.
    proc clear_x {x avoid} {
        set step [duiren::u 1.0]
        for {set k 0} {$k < 40} {incr k} {
            foreach cand [list [expr {$x + $k * $step}] [expr {$x - $k * $step}]] {
                set ok 1
                foreach a $avoid {if {abs($cand - $a) < $step} {set ok 0}}
                if {$ok} {return $cand}
            }
        }
        error "no room for a spine near $x"
    }
    set avoid [dict values $chan]
    set xiref [clear_x [expr {[dict get [duiren::row_unit $nmir MD] x] + [duiren::u 1.5]}] $avoid]
    lappend avoid $xiref
    set xpbias [clear_x [expr {[dict get [duiren::row_unit $nmir MN] x] + [duiren::u 1.5]}] $avoid]
    set keys {nmir.g.iref nmir.sd.iref}
    lassign [span $keys] y0 y1
    duiren::spine $xiref $bottom $y1 $keys
    set keys {nmir.sd.pbias pmir.g.pbias pmir.sd.pbias}
    lassign [span $keys] y0 y1
    duiren::spine $xpbias $y0 $y1 $keys

    # Join the supply tracks to the rings' right sides
    set xr [duiren::ring_mid $pring right]
    foreach key {core.sd.vss nmir.sd.vss} {
        duiren::via1 $xr [duiren::track_y $key] v h
        duiren::track_reach $key $xr
    }
    set xr [duiren::ring_mid $nring right]
    duiren::via1 $xr [duiren::track_y pmir.sd.vdd] v h
    duiren::track_reach pmir.sd.vdd $xr

    # Paint the tracks
    duiren::tracks_paint

    # Place the pins on metal in this cell
    set h [expr {$duiren::spine_width / 2}]
    lassign [duiren::ring_band $nring top] x0 y0 x1 y1
    duiren::pin vdd metal1 [expr {$x0 + 200}] $y0 [expr {$x0 + 400}] $y1 1 power inout
    lassign [duiren::ring_band $pring bottom] x0 y0 x1 y1
    duiren::pin vss metal1 [expr {$x0 + 200}] $y0 [expr {$x0 + 400}] $y1 2 ground inout
    set k 3
    foreach {net x class} [list ind [dict get $chan ind] inout \
                               vcm [dict get $chan vcm] output iref $xiref input] {
        duiren::pin $net metal3 [expr {$x - $h}] $bottom [expr {$x + $h}] [expr {$bottom + 80}] \
            $k signal $class
        incr k
    }

    # Write the views
    select top cell
    set bb [box values]
    puts "duiren_inductor: [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] x\
        [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}] um"
    save $cellname
    gds write $build/gds/$cellname.gds
    lef write $build/lef/$cellname.lef -hide
    foreach f [list $build/layout/$cellname.mag $build/gds/$cellname.gds $build/lef/$cellname.lef] {
        if {![file exists $f] || [file size $f] == 0} {error "Magic did not write $f"}
    }
}

if {[catch {layout_main $cellname} err]} {
    puts stderr "duiren_inductor layout failed: $err"
    puts stderr $::errorInfo
    exit 1
}
exit 0
