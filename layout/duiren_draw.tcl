# Duiren layout helpers for Magic (sky130A)
#
# Sourced by the cell scripts in layout/.  Every coordinate here is in Magic's
# internal units (magscale 1 2: one unit is 5 nm), so that all geometry stays on
# the manufacturing grid.  Devices are drawn only by the PDK's device generators
# (sky130::<model>_draw); this file adds rows, wiring, vias, guard rings and pins.

namespace eval duiren {
    # Wiring rules used throughout (internal units, 5 nm)
    variable TRK_W   60   ;# metal2 track width (0.30 um)
    variable TRK_P  140   ;# least metal2 track pitch (0.70 um)
    variable GATE_P 200   ;# pitch of the gate tracks above a row (1.0 um)
    variable V1      52   ;# via1 region (0.15 cut + 2 x 0.055)
    variable V1_EXT  30   ;# metal overlap of via1 in one direction
    variable V2      56   ;# via2 region (0.20 cut + 2 x 0.04)
    variable V2_M2   45   ;# metal2 overlap of via2 in one direction
    variable V2_M3   25   ;# metal3 overlap of via2 on all sides
    variable SPINE_W 80   ;# metal3 spine width (0.40 um)
    variable RING_W 100   ;# guard-ring tap width (0.50 um)
    variable CT      34   ;# licon / mcon width (0.17 um)
    variable STUB_W  46   ;# metal1 stub width (0.23 um), as the generators draw
    variable tracks
    array set tracks {}
    variable cells
    array set cells {}
}

proc duiren::u {um} {
    # microns to internal units, on the 5 nm grid
    return [expr {int(round($um * 200.0))}]
}

proc duiren::paint_box {layer x0 y0 x1 y1} {
    if {$x1 < $x0} {set t $x0; set x0 $x1; set x1 $t}
    if {$y1 < $y0} {set t $y0; set y0 $y1; set y1 $t}
    if {$x1 == $x0 || $y1 == $y0} {
        error "empty $layer box $x0 $y0 $x1 $y1"
    }
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# ---------------------------------------------------------------------------
# Vias.  m1dir / m2dir say along which axis each metal is extended past the
# via region ("h" or "v"), which meets the one-direction overlap rules.
# ---------------------------------------------------------------------------

proc duiren::via1 {x y {m1dir v} {m2dir h}} {
    variable V1
    variable V1_EXT
    set h [expr {$V1 / 2}]
    set e [expr {$h + $V1_EXT}]
    foreach {layer dir} [list metal1 $m1dir metal2 $m2dir] {
        if {$dir eq "v"} {
            paint_box $layer [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
        } else {
            paint_box $layer [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
        }
    }
    paint_box via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc duiren::via2 {x y {m2dir h}} {
    variable V2
    variable V2_M2
    variable V2_M3
    set h [expr {$V2 / 2}]
    set e [expr {$h + $V2_M2}]
    set m [expr {$h + $V2_M3}]
    if {$m2dir eq "v"} {
        paint_box metal2 [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
    } else {
        paint_box metal2 [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
    }
    paint_box metal3 [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    paint_box via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ---------------------------------------------------------------------------
# Devices: one cell per distinct generator call, drawn by the PDK's generator
# ---------------------------------------------------------------------------

proc duiren::read_mag {path} {
    # Rectangles of a saved .mag, by layer
    set f [open $path r]
    set layer ""
    set rects [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {continue}
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            dict lappend rects $layer [list $a $b $c $d]
        }
    }
    close $f
    return $rects
}

proc duiren::bbox_of {boxes} {
    set x0 {}; set y0 {}; set x1 {}; set y1 {}
    foreach b $boxes {
        lassign $b a c e g
        if {$x0 eq "" || $a < $x0} {set x0 $a}
        if {$y0 eq "" || $c < $y0} {set y0 $c}
        if {$x1 eq "" || $e > $x1} {set x1 $e}
        if {$y1 eq "" || $g > $y1} {set y1 $g}
    }
    return [list $x0 $y0 $x1 $y1]
}

proc duiren::device_cell {prefix model w l nf topc botc} {
    # Draw one device with the PDK generator in a cell of its own, and return
    # its geometry: diffusion extent, cell bbox, source/drain metal1 stripes
    # (left to right) and gate-contact metal1 bars, all in the cell's frame.
    variable cells
    set tag [string map {. p} "w${w}_l${l}"]
    set kind [expr {[string match pfet* $model] ? "pfet" : "nfet"}]
    set name "${prefix}_${kind}_${tag}_nf${nf}_t${topc}b${botc}"
    if {[info exists cells($name)]} {return $cells($name)}

    set gen sky130_fd_pr__${model}
    if {[info commands ::sky130::${gen}_draw] eq ""} {
        error "no device generator ::sky130::${gen}_draw"
    }
    set p [dict merge [::sky130::${gen}_defaults] \
               [dict create w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc]]
    set p [::sky130::${gen}_check $p]
    foreach key {w l nf} {
        if {[dict get $p $key] != [set $key]} {
            error "$gen: the generator changed $key from [set $key] to [dict get $p $key]"
        }
    }
    cellname create $name
    load $name
    box values 0 0 0 0
    ::sky130::${gen}_draw $p
    property library sky130
    property gencell $gen
    property parameters $p
    save $name
    set rects [read_mag $name.mag]

    set diffs {}
    foreach layer {mvndiff mvpdiff mvndiffc mvpdiffc mvnmos mvpmos} {
        if {[dict exists $rects $layer]} {lappend diffs {*}[dict get $rects $layer]}
    }
    set all {}
    dict for {layer boxes} $rects {
        if {$layer ne "checkpaint"} {lappend all {*}$boxes}
    }
    set stripes {}
    set bars {}
    foreach b [dict get $rects viali] {
        lassign $b x0 y0 x1 y1
        if {$y1 - $y0 > $x1 - $x0} {
            # diffusion contact: metal1 overlaps 0.03 across, 0.06 along
            lappend stripes [list [expr {$x0 - 6}] [expr {$y0 - 12}] [expr {$x1 + 6}] [expr {$y1 + 12}]]
        } else {
            # gate contact: metal1 overlaps 0.06 along, 0.03 across
            lappend bars [list [expr {$x0 - 12}] [expr {$y0 - 6}] [expr {$x1 + 12}] [expr {$y1 + 6}]]
        }
    }
    set stripes [lsort -integer -index 0 $stripes]
    set bars [lsort -integer -index 0 $bars]
    if {[llength $stripes] != $nf + 1} {
        error "$name: expected [expr {$nf + 1}] source/drain contacts, found [llength $stripes]"
    }
    set cells($name) [dict create name $name model $model w $w l $l nf $nf \
        diff [bbox_of $diffs] bbox [bbox_of $all] stripes $stripes bars $bars]
    return $cells($name)
}

proc duiren::place {cell x y instname} {
    # Place cell with its own origin at (x, y)
    set cb [dict get $cell bbox]
    box values [expr {$x + [lindex $cb 0]}] [expr {$y + [lindex $cb 1]}] \
        [expr {$x + [lindex $cb 0]}] [expr {$y + [lindex $cb 1]}]
    set inst [getcell [dict get $cell name]]
    select cell $inst
    identify $instname
    select clear
    return $instname
}

proc duiren::shift {b dx dy} {
    lassign $b x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# ---------------------------------------------------------------------------
# Metal2 tracks.  A track is registered with the x of every via on it and
# painted at the end, from its first to its last via.
# ---------------------------------------------------------------------------

proc duiren::track_new {key net y} {
    variable tracks
    set tracks($key) [list $net $y {}]
}

proc duiren::track_y {key} {
    variable tracks
    if {![info exists tracks($key)]} {error "no track $key"}
    return [lindex $tracks($key) 1]
}

proc duiren::track_reach {key x} {
    variable tracks
    lassign $tracks($key) net y xs
    lappend xs $x
    set tracks($key) [list $net $y $xs]
}

proc duiren::tracks_paint {} {
    variable tracks
    variable TRK_W
    set h [expr {$TRK_W / 2}]
    foreach key [lsort [array names tracks]] {
        lassign $tracks($key) net y xs
        if {[llength $xs] < 2} {
            error "track $key ($net) joins fewer than two points"
        }
        set xs [lsort -integer $xs]
        # 0.40 um past the outer vias covers their one-direction overlap
        paint_box metal2 [expr {[lindex $xs 0] - 80}] [expr {$y - $h}] \
            [expr {[lindex $xs end] + 80}] [expr {$y + $h}]
    }
}

# ---------------------------------------------------------------------------
# Finger order: each device's fingers mirrored about the row's centre, with
# the halves interleaved evenly; odd fingers left over go to the middle.
# ---------------------------------------------------------------------------

proc duiren::centroid_order {counts} {
    # counts: list of {name n}
    set half {}
    set total 0
    set halves {}
    foreach c $counts {
        lassign $c name n
        lappend halves [list $name [expr {$n / 2}]]
        incr total [expr {$n / 2}]
    }
    set placed [dict create]
    foreach c $halves {dict set placed [lindex $c 0] 0}
    for {set p 0} {$p < $total} {incr p} {
        # choose the device furthest behind its even share
        set best ""
        set lag -1e9
        foreach c $halves {
            lassign $c name n
            if {[dict get $placed $name] >= $n} {continue}
            set behind [expr {double($n) * ($p + 1) / $total - [dict get $placed $name]}]
            if {$behind > $lag + 1e-9} {set lag $behind; set best $name}
        }
        lappend half $best
        dict incr placed $best
    }
    # odd fingers: the device with fewest at the centre, the others
    # alternately left and right of it
    set odd {}
    foreach c $counts {
        if {[lindex $c 1] % 2} {lappend odd $c}
    }
    set middle {}
    set k 0
    foreach c [lsort -integer -index 1 $odd] {
        if {$k % 2} {set middle [concat [list [lindex $c 0]] $middle]} else {lappend middle [lindex $c 0]}
        incr k
    }
    return [concat $half $middle [lreverse $half]]
}

# ---------------------------------------------------------------------------
# A row of single-finger units, each drawn by the generator, with a dummy at
# each end.  Gates meet on metal2 tracks above the source/drain contacts;
# sources and drains on metal2 tracks over the diffusion.
#
# units: list of dicts {name inst cell d g s dummy}
# ---------------------------------------------------------------------------

proc duiren::row_plan {rowname units gap tie {sdorder {}}} {
    # sdorder: nets in the order their source/drain tracks take from the
    # gate bars down; nets not listed follow in order of appearance
    variable TRK_P
    variable GATE_P
    set gnets [dict create]
    set found {}
    foreach un $units {
        if {![dict get $un dummy]} {dict incr gnets [dict get $un g]}
        foreach t {d s} {
            set n [expr {[dict get $un dummy] ? $tie : [dict get $un $t]}]
            if {$n ni $found} {lappend found $n}
        }
    }
    set sdnets {}
    foreach n $sdorder {if {$n in $found} {lappend sdnets $n}}
    foreach n $found {if {$n ni $sdnets} {lappend sdnets $n}}
    # the gate net with most fingers sits on the contact bars themselves
    set glist {}
    dict for {n c} $gnets {lappend glist [list $n $c]}
    set glist [lsort -integer -decreasing -index 1 [lsort -index 0 $glist]]
    set gorder {}
    foreach g $glist {lappend gorder [lindex $g 0]}
    # extents relative to the gate bars' centre line
    set width 0
    set top 0
    set bot 0
    set stop {}
    set sbot {}
    foreach un $units {
        set c [dict get $un cell]
        lassign [dict get $c diff] dx0 dy0 dx1 dy1
        incr width [expr {$dx1 - $dx0 + $gap}]
        set bar [lindex [dict get $c bars] 0]
        set barc [expr {([lindex $bar 1] + [lindex $bar 3]) / 2}]
        lassign [dict get $c bbox] bx0 by0 bx1 by1
        if {$by0 - $barc < $bot} {set bot [expr {$by0 - $barc}]}
        if {$by1 - $barc > $top} {set top [expr {$by1 - $barc}]}
        foreach s [dict get $c stripes] {
            set t [expr {[lindex $s 3] - $barc}]
            set b [expr {[lindex $s 1] - $barc}]
            if {$stop eq "" || $t < $stop} {set stop $t}
            if {$sbot eq "" || $b > $sbot} {set sbot $b}
        }
    }
    incr width -$gap
    # source/drain tracks spread over the stripes where there is room
    set n [llength $sdnets]
    set first [expr {min(-$TRK_P, $stop - 56)}]
    set pitch $TRK_P
    if {$n > 1} {
        set room [expr {($first - ($sbot + 56)) / ($n - 1)}]
        if {$room > $pitch} {set pitch [expr {$room / 2 * 2}]}
    }
    set sdy {}
    for {set k 0} {$k < $n} {incr k} {lappend sdy [expr {$first - $k * $pitch}]}
    set tt [expr {([llength $gorder] - 1) * $GATE_P + 56}]
    if {$tt > $top} {set top $tt}
    set tb [expr {[lindex $sdy end] - 56}]
    if {$tb < $bot} {set bot $tb}
    return [dict create name $rowname units $units gap $gap tie $tie \
        gorder $gorder sdnets $sdnets sdy $sdy width $width top $top bot $bot]
}

proc duiren::row_draw {plan x0 ybar} {
    # Draw a planned row with the diffusion starting at x0 and the gate bars
    # centred on ybar.  Returns the plan with the placed units' positions.
    variable GATE_P
    variable STUB_W
    set rowname [dict get $plan name]
    set gorder [dict get $plan gorder]
    set sdnets [dict get $plan sdnets]
    set tie [dict get $plan tie]
    set k 0
    foreach n $gorder {
        track_new $rowname.g.$n $n [expr {$ybar + $k * $GATE_P}]
        incr k
    }
    foreach n $sdnets y [dict get $plan sdy] {
        track_new $rowname.sd.$n $n [expr {$ybar + $y}]
    }
    set x $x0
    set placed {}
    foreach un [dict get $plan units] {
        set c [dict get $un cell]
        lassign [dict get $c diff] dx0 dy0 dx1 dy1
        set bar [lindex [dict get $c bars] 0]
        set barc [expr {([lindex $bar 1] + [lindex $bar 3]) / 2}]
        set ox [expr {$x - $dx0}]
        set oy [expr {$ybar - $barc}]
        place $c $ox $oy [dict get $un inst]
        set bar [shift $bar $ox $oy]
        set stripes {}
        foreach s [dict get $c stripes] {lappend stripes [shift $s $ox $oy]}
        lassign $bar bx0 by0 bx1 by1
        set cx [expr {($bx0 + $bx1) / 2}]
        if {[dict get $un dummy]} {
            # dummy: gate, source and drain joined on metal1 to the tie net
            lassign [lindex $stripes 0] sx0 sy0 sx1 sy1
            lassign [lindex $stripes end] tx0 ty0 tx1 ty1
            paint_box metal1 $sx0 [expr {$sy1 - 40}] $tx1 $by1
            set nets [list $tie $tie]
        } else {
            set g [dict get $un g]
            set gk [lsearch $gorder $g]
            set gy [track_y $rowname.g.$g]
            if {$gk == 0} {
                # via on the bar itself, its bottom edge on the bar's
                via1 $cx [expr {$by0 + 26}] h h
            } else {
                set h [expr {$STUB_W / 2}]
                paint_box metal1 [expr {$cx - $h}] $by0 [expr {$cx + $h}] [expr {$gy + 56}]
                via1 $cx $gy v h
            }
            track_reach $rowname.g.$g $cx
            set nets [list [dict get $un d] [dict get $un s]]
        }
        foreach s $stripes n $nets {
            lassign $s sx0 sy0 sx1 sy1
            set sx [expr {($sx0 + $sx1) / 2}]
            set ty [track_y $rowname.sd.$n]
            if {$ty - 56 < $sy0} {
                paint_box metal1 $sx0 [expr {$ty - 56}] $sx1 $sy1
            }
            via1 $sx $ty v h
            track_reach $rowname.sd.$n $sx
        }
        lappend placed [dict merge $un [dict create x [expr {$x + ($dx1 - $dx0) / 2}] \
            cx $cx bar $bar stripes $stripes]]
        set x [expr {$x + $dx1 - $dx0 + [dict get $plan gap]}]
    }
    dict set plan units $placed
    dict set plan x0 $x0
    dict set plan x1 [expr {$x - [dict get $plan gap]}]
    dict set plan ybar $ybar
    return $plan
}

proc duiren::row_unit {plan name} {
    # The first placed unit of device name
    foreach un [dict get $plan units] {
        if {[dict get $un name] eq $name} {return $un}
    }
    error "no unit of $name in row [dict get $plan name]"
}

# ---------------------------------------------------------------------------
# Metal3 spines: a vertical wire with a via2 onto each named metal2 track
# ---------------------------------------------------------------------------

proc duiren::spine {x y0 y1 keys} {
    variable SPINE_W
    set h [expr {$SPINE_W / 2}]
    paint_box metal3 [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
    foreach key $keys {
        via2 $x [track_y $key] h
        track_reach $key $x
    }
}

# ---------------------------------------------------------------------------
# Guard rings.  A ring is a dict {type p|n x0 y0 x1 y1} giving the inner edge
# of the tap; ring_side draws one side, so that each side is its own step.
# Each side is a tap with a row of contacts, local interconnect and metal1.
# ---------------------------------------------------------------------------

proc duiren::ring_band {ring side} {
    variable RING_W
    set w $RING_W
    dict with ring {
        switch -- $side {
            bottom {return [list [expr {$x0 - $w}] [expr {$y0 - $w}] [expr {$x1 + $w}] $y0]}
            top    {return [list [expr {$x0 - $w}] $y1 [expr {$x1 + $w}] [expr {$y1 + $w}]]}
            left   {return [list [expr {$x0 - $w}] [expr {$y0 - $w}] $x0 [expr {$y1 + $w}]]}
            right  {return [list $x1 [expr {$y0 - $w}] [expr {$x1 + $w}] [expr {$y1 + $w}]]}
        }
    }
    error "no ring side $side"
}

proc duiren::ring_side {ring side} {
    variable RING_W
    variable CT
    set type [dict get $ring type]
    set tap  [expr {$type eq "p" ? "mvpsd" : "mvnsd"}]
    set cont [expr {$type eq "p" ? "mvpsc" : "mvnsc"}]
    lassign [ring_band $ring $side] x0 y0 x1 y1
    set in [expr {($RING_W - $CT) / 2}]
    paint_box $tap $x0 $y0 $x1 $y1
    paint_box locali $x0 $y0 $x1 $y1
    paint_box metal1 $x0 $y0 $x1 $y1
    paint_box $cont [expr {$x0 + $in}] [expr {$y0 + $in}] [expr {$x1 - $in}] [expr {$y1 - $in}]
    paint_box mcon [expr {$x0 + $in}] [expr {$y0 + $in}] [expr {$x1 - $in}] [expr {$y1 - $in}]
}

proc duiren::ring_bar {ring y} {
    # a tap bar across the ring from its left to its right side, its lower
    # edge at y, drawn like a side; returns the bar's box
    variable RING_W
    variable CT
    set type [dict get $ring type]
    set tap  [expr {$type eq "p" ? "mvpsd" : "mvnsd"}]
    set cont [expr {$type eq "p" ? "mvpsc" : "mvnsc"}]
    set x0 [dict get $ring x0]
    set x1 [dict get $ring x1]
    set y1 [expr {$y + $RING_W}]
    set in [expr {($RING_W - $CT) / 2}]
    paint_box $tap $x0 $y $x1 $y1
    paint_box locali $x0 $y $x1 $y1
    paint_box metal1 $x0 $y $x1 $y1
    paint_box $cont [expr {$x0 + $in}] [expr {$y + $in}] [expr {$x1 - $in}] [expr {$y1 - $in}]
    paint_box mcon [expr {$x0 + $in}] [expr {$y + $in}] [expr {$x1 - $in}] [expr {$y1 - $in}]
    return [list $x0 $y $x1 $y1]
}

proc duiren::ring_mid {ring side} {
    # centre line of one side (x for left/right, y for bottom/top)
    lassign [ring_band $ring $side] x0 y0 x1 y1
    if {$side in {left right}} {return [expr {($x0 + $x1) / 2}]}
    return [expr {($y0 + $y1) / 2}]
}

proc duiren::ring_outer {ring} {
    variable RING_W
    dict with ring {
        return [list [expr {$x0 - $RING_W}] [expr {$y0 - $RING_W}] \
            [expr {$x1 + $RING_W}] [expr {$y1 + $RING_W}]]
    }
}

# ---------------------------------------------------------------------------
# Pins: a label on metal in the top cell, made a port
# ---------------------------------------------------------------------------

proc duiren::pin {name layer x0 y0 x1 y1 index use class} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
    port use $use
    port class $class
}
