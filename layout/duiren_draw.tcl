# Duiren layout drawing procedures

# Set the wiring rules
# Every coordinate is in Magic's internal units (magscale 1 2, 5 nm a unit),
# which keeps all geometry on the manufacturing grid.
namespace eval duiren {
    variable track_width         60   ;# metal2 track width (0.30 um)
    variable track_pitch        140   ;# least metal2 track pitch (0.70 um)
    variable gate_pitch         200   ;# pitch of the gate tracks above a row (1.0 um)
    variable via1_size           52   ;# via1 region (0.15 cut + 2 x 0.055)
    variable via1_extension      30   ;# metal overlap of via1 in one direction
    variable via2_size           56   ;# via2 region (0.20 cut + 2 x 0.04)
    variable via2_metal2_overlap 45   ;# metal2 overlap of via2 in one direction
    variable via2_metal3_overlap 25   ;# metal3 overlap of via2 on all sides
    variable via3_size           64   ;# via3 region (0.20 cut + 2 x 0.06)
    variable via3_metal4_overlap  1   ;# metal4 overlap of via3 on all sides (0.005 um)
    variable spine_width        108   ;# metal3 spine width (0.54 um), as wide as a via2's metal3
    variable ring_width         100   ;# guard-ring tap width (0.50 um)
    variable contact_width       34   ;# licon / mcon width (0.17 um)
    variable stub_width          46   ;# metal1 stub width (0.23 um), as the generators draw
    variable spine_pitch        200   ;# least pitch of the metal3 spines (1.0 um)
    variable metal2_space        28   ;# metal2 spacing (0.14 um)
    variable tracks
    array set tracks {}
    variable cells
    array set cells {}
    variable spines {}
    variable obstacles {}
}

# Convert um to internal units
proc duiren::u {um} {
    return [expr {int(round($um * 200.0))}]
}

# Convert internal units to um
proc duiren::um {units} {
    return [expr {$units / 200.0}]
}

# Paint one box
proc duiren::paint_box {layer x0 y0 x1 y1} {
    if {$x1 < $x0} {set t $x0; set x0 $x1; set x1 $t}
    if {$y1 < $y0} {set t $y0; set y0 $y1; set y1 $t}
    if {$x1 == $x0 || $y1 == $y0} {
        error "empty $layer box $x0 $y0 $x1 $y1"
    }
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Paint a via1
# m1dir and m2dir give the axis (h or v) along which each metal extends past
# the via region, which meets the one-direction overlap rules.
proc duiren::via1 {x y {m1dir v} {m2dir h}} {
    variable via1_size
    variable via1_extension
    set h [expr {$via1_size / 2}]
    set e [expr {$h + $via1_extension}]
    foreach {layer dir} [list metal1 $m1dir metal2 $m2dir] {
        if {$dir eq "v"} {
            paint_box $layer [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
        } else {
            paint_box $layer [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
        }
    }
    paint_box via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Paint a via2
proc duiren::via2 {x y {m2dir h}} {
    variable via2_size
    variable via2_metal2_overlap
    variable via2_metal3_overlap
    set h [expr {$via2_size / 2}]
    set e [expr {$h + $via2_metal2_overlap}]
    set m [expr {$h + $via2_metal3_overlap}]
    if {$m2dir eq "v"} {
        paint_box metal2 [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
    } else {
        paint_box metal2 [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
    }
    paint_box metal3 [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    paint_box via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Read the rectangles of a saved .mag by layer
proc duiren::read_mag {path} {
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

# Bound a list of boxes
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

# Draw one device in a cell of its own
# The PDK's generator draws it once for each distinct call. The returned dict
# gives the diffusion extent, the cell's bbox, the source and drain metal1
# stripes (left to right) and the gate-contact metal1 bars, in the cell's frame.
proc duiren::device_cell {prefix model w l nf topc botc} {
    variable cells
    set tag [string map {. p} "w${w}_l${l}"]
    set kind [expr {[string match pfet* $model] ? "pfet" : "nfet"}]
    set name "${prefix}_${kind}_${tag}_nf${nf}_t${topc}b${botc}"
    if {[info exists cells($name)]} {return $cells($name)}

    # Check the generator's parameters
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

    # Draw and save the cell
    cellname create $name
    load $name
    box values 0 0 0 0
    ::sky130::${gen}_draw $p
    property library sky130
    property gencell $gen
    property parameters $p
    save $name
    set rects [read_mag $name.mag]

    # Take the diffusion and the contact metal from the saved cell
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
            # Diffusion contact, metal1 0.03 across and 0.06 along
            lappend stripes [list [expr {$x0 - 6}] [expr {$y0 - 12}] [expr {$x1 + 6}] [expr {$y1 + 12}]]
        } else {
            # Gate contact, metal1 0.06 along and 0.03 across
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

# Draw a MIM capacitor in a cell of its own
# The kit's generator stacks the fingers in a column and joins their top
# plates and their bottom plates. The returned dict gives the cell's bbox,
# the top-plate contact of each finger from the lowest up and the extent of
# the bottom plates' metal3, in the cell's frame.
proc duiren::mim_cell {prefix w l fingers} {
    variable cells
    set name [string map {. p} "${prefix}_mim_w${w}_l${l}_n${fingers}"]
    if {[info exists cells($name)]} {return $cells($name)}

    # Check the generator's parameters
    set generator sky130_fd_pr__cap_mim_m3_1
    if {[info commands ::sky130::${generator}_draw] eq ""} {
        error "no device generator ::sky130::${generator}_draw"
    }
    set parameters [dict merge [::sky130::${generator}_defaults] \
        [dict create w $w l $l nx 1 ny $fingers]]
    set parameters [::sky130::${generator}_check $parameters]
    foreach {key value} [list w $w l $l ny $fingers] {
        if {[dict get $parameters $key] != $value} {
            error "$generator: the generator changed $key from $value to [dict get $parameters $key]"
        }
    }

    # Draw and save the cell
    # The generator fixes the cell's bbox to one finger, so the property is
    # cleared and placement takes the drawn extent.
    cellname create $name
    load $name
    box values 0 0 0 0
    ::sky130::${generator}_draw $parameters
    property FIXED_BBOX {}
    property library sky130
    property gencell $generator
    property parameters $parameters
    save $name
    set rects [read_mag $name.mag]

    # Find the plates
    foreach layer {mimcap mimcapcontact metal3 metal4} {
        if {![dict exists $rects $layer]} {
            error "$name: the generator drew no $layer"
        }
    }
    set all {}
    dict for {layer boxes} $rects {
        if {$layer ne "checkpaint"} {lappend all {*}$boxes}
    }
    set contacts [lsort -integer -index 3 [dict get $rects mimcapcontact]]
    if {[llength $contacts] != $fingers} {
        error "$name: expected $fingers top-plate contacts, found [llength $contacts]"
    }
    set cells($name) [dict create name $name model cap_mim_m3_1 w $w l $l nf $fingers \
        bbox [bbox_of $all] plates $contacts \
        bottom_plate [bbox_of [dict get $rects metal3]]]
    return $cells($name)
}

# Paint a via3
# The metal3 below must reach 0.03 um past the via region in one direction.
proc duiren::via3 {x y} {
    variable via3_size
    variable via3_metal4_overlap
    set half [expr {$via3_size / 2}]
    set cover [expr {$half + $via3_metal4_overlap}]
    paint_box metal4 [expr {$x - $cover}] [expr {$y - $cover}] [expr {$x + $cover}] [expr {$y + $cover}]
    paint_box via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place a cell with its origin at x, y
proc duiren::place {cell x y instname} {
    set cb [dict get $cell bbox]
    box values [expr {$x + [lindex $cb 0]}] [expr {$y + [lindex $cb 1]}] \
        [expr {$x + [lindex $cb 0]}] [expr {$y + [lindex $cb 1]}]
    set inst [getcell [dict get $cell name]]
    select cell $inst
    identify $instname
    select clear
    return $instname
}

# Move a box
proc duiren::shift {b dx dy} {
    lassign $b x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Register a metal2 track
# A track collects the x of every via on it and is painted at the end, so
# that it runs from its first to its last via.
proc duiren::track_new {key net y} {
    variable tracks
    set tracks($key) [list $net $y {}]
}

# Give the y of a track
proc duiren::track_y {key} {
    variable tracks
    if {![info exists tracks($key)]} {error "no track $key"}
    return [lindex $tracks($key) 1]
}

# Extend a track to x
proc duiren::track_reach {key x} {
    variable tracks
    lassign $tracks($key) net y xs
    lappend xs $x
    set tracks($key) [list $net $y $xs]
}

# Paint every track
proc duiren::tracks_paint {} {
    variable tracks
    variable track_width
    set h [expr {$track_width / 2}]
    foreach key [lsort [array names tracks]] {
        lassign $tracks($key) net y xs
        if {[llength $xs] < 2} {
            error "track $key ($net) joins fewer than two points"
        }
        set xs [lsort -integer $xs]
        # Run 0.40 um past the outer vias to cover their one-direction overlap
        paint_box metal2 [expr {[lindex $xs 0] - 80}] [expr {$y - $h}] \
            [expr {[lindex $xs end] + 80}] [expr {$y + $h}]
    }
}

# Order fingers about a common centroid
# Each device's fingers are mirrored about the row's centre, with the halves
# interleaved evenly, and odd fingers left over go to the middle. counts is a
# list of {name n}.
proc duiren::centroid_order {counts} {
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
        # Choose the device furthest behind its even share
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
    # Put odd fingers in the middle
    # The device with the fewest fingers takes the centre, and the others
    # alternate left and right of it.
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

# Measure how far each device's centroid lies from the row's centre
# The result maps each name to its offset in unit pitches.
proc duiren::centroids {order} {
    set centre [expr {([llength $order] - 1) / 2.0}]
    set sums [dict create]
    set counts [dict create]
    set k 0
    foreach name $order {
        dict set sums $name [expr {([dict exists $sums $name] ? [dict get $sums $name] : 0.0) + $k - $centre}]
        dict incr counts $name
        incr k
    }
    set result [dict create]
    dict for {name sum} $sums {
        dict set result $name [expr {$sum / [dict get $counts $name]}]
    }
    return $result
}

# Score an order by its centroid offsets
# Each pair in pairs must share its centroid, so their distance weighs ten
# times as much as an offset from the centre.
proc duiren::centroid_cost {order pairs} {
    set offsets [centroids $order]
    set cost 0.0
    dict for {name offset} $offsets {set cost [expr {$cost + $offset * $offset}]}
    foreach pair $pairs {
        lassign $pair a b
        if {[dict exists $offsets $a] && [dict exists $offsets $b]} {
            set d [expr {[dict get $offsets $a] - [dict get $offsets $b]}]
            set cost [expr {$cost + 10.0 * $d * $d}]
        }
    }
    return $cost
}

# Swap fingers until no swap moves a centroid nearer the centre
# The mirrored order leaves a device with an odd count off the centre by a
# fraction of a pitch, which one or two swaps of neighbours remove.
proc duiren::centroid_refine {order {pairs {}}} {
    set cost [centroid_cost $order $pairs]
    set n [llength $order]
    while 1 {
        set best ""
        set best_cost [expr {$cost - 1e-9}]
        for {set i 0} {$i < $n} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                if {[lindex $order $i] eq [lindex $order $j]} {continue}
                set trial [lreplace $order $i $i [lindex $order $j]]
                set trial [lreplace $trial $j $j [lindex $order $i]]
                set trial_cost [centroid_cost $trial $pairs]
                if {$trial_cost < $best_cost} {
                    set best $trial
                    set best_cost $trial_cost
                }
            }
        }
        if {$best eq ""} {return $order}
        set order $best
        set cost $best_cost
    }
}

# Plan a row of single-finger units
# units is a list of dicts {name inst cell d g s dummy}, with a dummy at each
# end. Gates meet on metal2 tracks above the source and drain contacts, and
# sources and drains on metal2 tracks over the diffusion. sdorder lists nets in
# the order of their source and drain tracks from the gate bars down, and nets
# not listed follow in order of appearance.
proc duiren::row_plan {rowname units gap tie {sdorder {}}} {
    variable track_pitch
    variable gate_pitch

    # Collect the gate and source/drain nets
    set gate_fingers [dict create]
    set found {}
    foreach un $units {
        if {![dict get $un dummy]} {dict incr gate_fingers [dict get $un g]}
        foreach t {d s} {
            set n [expr {[dict get $un dummy] ? $tie : [dict get $un $t]}]
            if {$n ni $found} {lappend found $n}
        }
    }
    set sdnets {}
    foreach n $sdorder {if {$n in $found} {lappend sdnets $n}}
    foreach n $found {if {$n ni $sdnets} {lappend sdnets $n}}

    # Order the gate tracks
    # The gate net with the most fingers sits on the contact bars themselves.
    set gate_counts {}
    dict for {n c} $gate_fingers {lappend gate_counts [list $n $c]}
    set gate_counts [lsort -integer -decreasing -index 1 [lsort -index 0 $gate_counts]]
    set gorder {}
    foreach g $gate_counts {lappend gorder [lindex $g 0]}

    # Find the span of each net along the row
    set sd_spans [dict create]
    set gate_spans [dict create]
    set x 0
    foreach un $units {
        lassign [dict get $un cell diff] dx0 - dx1
        set span [list $x [expr {$x + $dx1 - $dx0}]]
        foreach t {d s} {
            set n [expr {[dict get $un dummy] ? $tie : [dict get $un $t]}]
            dict set sd_spans $n [span_join [expr {[dict exists $sd_spans $n] ? [dict get $sd_spans $n] : ""}] $span]
        }
        if {![dict get $un dummy]} {
            set n [dict get $un g]
            dict set gate_spans $n [span_join [expr {[dict exists $gate_spans $n] ? [dict get $gate_spans $n] : ""}] $span]
        }
        set x [expr {$x + $dx1 - $dx0 + $gap}]
    }
    set sd_levels [share_levels $sd_spans $sdnets]
    set gate_levels [share_levels $gate_spans $gorder]

    # Measure the row about the gate bars' centre line
    set top 0
    set bot 0
    set stripe_top {}
    set stripe_bottom {}
    foreach un $units {
        set c [dict get $un cell]
        set bar [lindex [dict get $c bars] 0]
        set barc [expr {([lindex $bar 1] + [lindex $bar 3]) / 2}]
        lassign [dict get $c bbox] bx0 by0 bx1 by1
        if {$by0 - $barc < $bot} {set bot [expr {$by0 - $barc}]}
        if {$by1 - $barc > $top} {set top [expr {$by1 - $barc}]}
        foreach s [dict get $c stripes] {
            set t [expr {[lindex $s 3] - $barc}]
            set b [expr {[lindex $s 1] - $barc}]
            if {$stripe_top eq "" || $t < $stripe_top} {set stripe_top $t}
            if {$stripe_bottom eq "" || $b > $stripe_bottom} {set stripe_bottom $b}
        }
    }

    # Spread the source and drain tracks over the stripes where there is room
    set n [expr {[tcl::mathfunc::max 0 {*}[dict values $sd_levels]] + 1}]
    set first [expr {min(-$track_pitch, $stripe_top - 56)}]
    set pitch $track_pitch
    if {$n > 1} {
        set room [expr {($first - ($stripe_bottom + 56)) / ($n - 1)}]
        if {$room > $pitch} {set pitch [expr {$room / 2 * 2}]}
    }
    set sdy {}
    foreach net $sdnets {lappend sdy [expr {$first - [dict get $sd_levels $net] * $pitch}]}

    # Make room for the tracks
    set gate_top [expr {[tcl::mathfunc::max 0 {*}[dict values $gate_levels]] * $gate_pitch + 56}]
    if {$gate_top > $top} {set top $gate_top}
    set track_bottom [expr {[tcl::mathfunc::min {*}$sdy] - 56}]
    if {$track_bottom < $bot} {set bot $track_bottom}
    return [dict create name $rowname units $units gap $gap tie $tie \
        gorder $gorder glevels $gate_levels sdnets $sdnets sdy $sdy top $top bot $bot]
}

# Join two spans
proc duiren::span_join {a b} {
    if {$a eq ""} {return $b}
    return [list [expr {min([lindex $a 0], [lindex $b 0])}] [expr {max([lindex $a 1], [lindex $b 1])}]]
}

# Give each net its own track level
# Nets whose spans lay apart once shared a level, but a shared level can
# leave a spine no free column on a wide row, so every net takes a level of
# its own, in order.
proc duiren::share_levels {spans order} {
    set levels [dict create]
    set level 0
    foreach net $order {
        if {![dict exists $spans $net]} {
            error "no span for the net $net"
        }
        dict set levels $net $level
        incr level
    }
    return $levels
}

# Draw a planned row
proc duiren::row_draw {plan x0 ybar} {
    variable gate_pitch
    variable stub_width
    set rowname [dict get $plan name]
    set glevels [dict get $plan glevels]
    set sdnets [dict get $plan sdnets]
    set tie [dict get $plan tie]
    dict for {n level} $glevels {
        track_new $rowname.g.$n $n [expr {$ybar + $level * $gate_pitch}]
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
            # Join a dummy's gate, source and drain to the tie net on metal1
            lassign [lindex $stripes 0] sx0 sy0 sx1 sy1
            lassign [lindex $stripes end] tx0 ty0 tx1 ty1
            paint_box metal1 $sx0 [expr {$sy1 - 40}] $tx1 $by1
            set nets [list $tie $tie]
        } else {
            set g [dict get $un g]
            set gk [dict get $glevels $g]
            set gy [track_y $rowname.g.$g]
            if {$gk == 0} {
                # Put the via on the bar, their bottom edges together
                via1 $cx [expr {$by0 + 26}] h h
            } else {
                set h [expr {$stub_width / 2}]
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

# Find the first placed unit of a device
proc duiren::row_unit {plan name} {
    foreach un [dict get $plan units] {
        if {[dict get $un name] eq $name} {return $un}
    }
    error "no unit of $name in row [dict get $plan name]"
}

# Draw a metal3 spine onto tracks
proc duiren::spine {x y0 y1 keys} {
    variable spine_width
    set h [expr {$spine_width / 2}]
    paint_box metal3 [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
    foreach key $keys {
        via2 $x [track_y $key] h
        track_reach $key $x
    }
}

# Give the tap band of a ring side
# A ring is a dict {type p|n x0 y0 x1 y1} that gives the inner edge of its tap.
proc duiren::ring_band {ring side} {
    variable ring_width
    set w $ring_width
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

# Paint a tap band with its contacts
proc duiren::tap_band {type x0 y0 x1 y1} {
    variable ring_width
    variable contact_width
    set tap  [expr {$type eq "p" ? "mvpsd" : "mvnsd"}]
    set cont [expr {$type eq "p" ? "mvpsc" : "mvnsc"}]
    set in [expr {($ring_width - $contact_width) / 2}]
    paint_box $tap $x0 $y0 $x1 $y1
    paint_box locali $x0 $y0 $x1 $y1
    paint_box metal1 $x0 $y0 $x1 $y1
    paint_box $cont [expr {$x0 + $in}] [expr {$y0 + $in}] [expr {$x1 - $in}] [expr {$y1 - $in}]
    paint_box mcon [expr {$x0 + $in}] [expr {$y0 + $in}] [expr {$x1 - $in}] [expr {$y1 - $in}]
}

# Draw one side of a guard ring
proc duiren::ring_side {ring side} {
    lassign [ring_band $ring $side] x0 y0 x1 y1
    tap_band [dict get $ring type] $x0 $y0 $x1 $y1
}

# Draw a tap bar across a guard ring
proc duiren::ring_bar {ring y} {
    variable ring_width
    set x0 [dict get $ring x0]
    set x1 [dict get $ring x1]
    set y1 [expr {$y + $ring_width}]
    tap_band [dict get $ring type] $x0 $y $x1 $y1
    return [list $x0 $y $x1 $y1]
}

# Give the centre line of a ring side
proc duiren::ring_mid {ring side} {
    lassign [ring_band $ring $side] x0 y0 x1 y1
    if {$side in {left right}} {return [expr {($x0 + $x1) / 2}]}
    return [expr {($y0 + $y1) / 2}]
}

# Give the outer edge of a ring
proc duiren::ring_outer {ring} {
    variable ring_width
    dict with ring {
        return [list [expr {$x0 - $ring_width}] [expr {$y0 - $ring_width}] \
            [expr {$x1 + $ring_width}] [expr {$y1 + $ring_width}]]
    }
}

# Label a pin and make it a port
proc duiren::pin {name layer x0 y0 x1 y1 index use class} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
    port use $use
    port class $class
}

# Draw a segmented poly resistor in a cell of its own
# The kit's generator draws the segments side by side, each with a contact
# head at both ends, and joins none of them. The returned dict gives the
# cell's bbox, the two end terminals as the bbox of each head's metal1, and
# the metal1 links that join neighbours at alternate ends, so that the
# segments run in series. The parent paints the links, which leaves the
# generated cell as the generator drew it.
proc duiren::resistor_cell {prefix model w l segments} {
    variable cells
    set each [expr {$l / double($segments)}]
    if {abs($each * 200 - round($each * 200)) > 1e-6} {
        error "$model: $l um in $segments segments is off the 5 nm grid"
    }
    set each [expr {round($each * 200) / 200.0}]
    set name [string map {. p} "${prefix}_${model}_w${w}_l${each}_n${segments}"]
    if {[info exists cells($name)]} {return $cells($name)}

    # Check the generator's parameters
    set generator sky130_fd_pr__${model}
    if {[info commands ::sky130::${generator}_draw] eq ""} {
        error "no device generator ::sky130::${generator}_draw"
    }
    set parameters [dict merge [::sky130::${generator}_defaults] \
        [dict create w $w l $each nx $segments m 1 guard 0]]
    set parameters [::sky130::${generator}_check $parameters]
    foreach {key value} [list w $w l $each nx $segments] {
        if {[dict get $parameters $key] != $value} {
            error "$generator: the generator changed $key from $value to [dict get $parameters $key]"
        }
    }

    # Draw the segments
    cellname create $name
    load $name
    box values 0 0 0 0
    ::sky130::${generator}_draw $parameters
    property library sky130
    property gencell $generator
    property parameters $parameters
    save $name
    set rects [read_mag $name.mag]

    # Find each segment's two heads
    if {![dict exists $rects xpolycontact] || ![dict exists $rects metal1]} {
        error "$name: the generator drew no contact heads"
    }
    set heads {}
    foreach head [dict get $rects xpolycontact] {
        set metal {}
        foreach m [dict get $rects metal1] {
            lassign $m a b c d
            if {$a < [lindex $head 2] && $c > [lindex $head 0] && $b < [lindex $head 3] && $d > [lindex $head 1]} {
                lappend metal $m
            }
        }
        if {$metal eq ""} {error "$name: a contact head has no metal1"}
        lappend heads [bbox_of $metal]
    }
    set heads [lsort -integer -index 0 [lsort -integer -index 1 $heads]]
    if {[llength $heads] != 2 * $segments} {
        error "$name: expected [expr {2 * $segments}] contact heads, found [llength $heads]"
    }

    # List the links that join the segments in series
    set links {}
    for {set k 0} {$k < $segments - 1} {incr k} {
        set end [expr {$k % 2 ? 0 : 1}]
        lassign [lindex $heads [expr {2 * $k + $end}]] x0 y0
        lassign [lindex $heads [expr {2 * ($k + 1) + $end}]] - - x1 y1
        lappend links [list $x0 $y0 $x1 $y1]
    }

    set first [lindex $heads 0]
    set last [lindex $heads [expr {2 * ($segments - 1) + ($segments % 2 ? 1 : 0)}]]
    set all {}
    dict for {layer boxes} $rects {
        if {$layer ne "checkpaint"} {lappend all {*}$boxes}
    }
    set cells($name) [dict create name $name model $model w $w l $l nf $segments \
        bbox [bbox_of $all] terminals [list $first $last] links $links]
    return $cells($name)
}

# Place a cell turned a quarter clockwise with its bbox's corner at x, y
proc duiren::place_turned {cell x y instname} {
    box values $x $y $x $y
    set inst [getcell [dict get $cell name] 90]
    select cell $inst
    identify $instname
    select clear
    return $instname
}

# Map a box of a turned cell into the parent's frame
proc duiren::turn_box {cell x y b} {
    lassign [dict get $cell bbox] bx0 by0 bx1 by1
    lassign $b x0 y0 x1 y1
    return [list [expr {$x + $y0 - $by0}] [expr {$y + $bx1 - $x1}] \
        [expr {$x + $y1 - $by0}] [expr {$y + $bx1 - $x0}]]
}

# Keep spines away from an area
proc duiren::obstacle {x0 y0 x1 y1} {
    variable obstacles
    lappend obstacles [list $x0 $y0 $x1 $y1]
}

# Give the metal2 box a track would cover, with optional extra points
proc duiren::track_box {key {extra {}}} {
    variable tracks
    variable track_width
    lassign $tracks($key) net y xs
    set xs [concat $xs $extra]
    if {$xs eq ""} {return {}}
    set xs [lsort -integer $xs]
    set h [expr {$track_width / 2}]
    return [list [expr {[lindex $xs 0] - 80}] [expr {$y - $h}] [expr {[lindex $xs end] + 80}] [expr {$y + $h}]]
}

# Tell whether a metal2 box of one net keeps its spacing from other nets
proc duiren::metal2_clear {net b {skip {}}} {
    variable tracks
    variable metal2_space
    lassign $b x0 y0 x1 y1
    foreach key [array names tracks] {
        if {$key eq $skip || [lindex $tracks($key) 0] eq $net} {continue}
        set other [track_box $key]
        if {$other eq ""} {continue}
        lassign $other a c e g
        if {$x0 < $e + $metal2_space && $x1 > $a - $metal2_space &&
            $y0 < $g + $metal2_space && $y1 > $c - $metal2_space} {
            return 0
        }
    }
    return 1
}

# Find a free column for a spine and draw it
# The spine runs from y0 to y1 and lands a via2 on each track in keys. The
# search steps out from preferred by the spine pitch, and a column is free
# when no other spine or obstacle lies within reach over the same height and
# no track, carried to the column, comes too near another net's metal2.
proc duiren::spine_auto {net keys y0 y1 preferred xmin xmax} {
    variable spines
    variable obstacles
    variable spine_pitch
    variable spine_width
    set reach [expr {$spine_width / 2 + [u 0.5]}]
    for {set k 0} {$k < 400} {incr k} {
        set step [expr {($k + 1) / 2 * $spine_pitch}]
        set x [expr {$k % 2 ? $preferred + $step : $preferred - $step}]
        if {$x < $xmin || $x > $xmax} {continue}
        set free 1
        foreach spine $spines {
            lassign $spine - sx sy0 sy1
            if {abs($sx - $x) < $spine_pitch && $sy0 < $y1 + [u 0.3] && $sy1 > $y0 - [u 0.3]} {
                set free 0
                break
            }
        }
        if {!$free} {continue}
        foreach o $obstacles {
            lassign $o ox0 oy0 ox1 oy1
            if {$x + $reach > $ox0 && $x - $reach < $ox1 && $oy0 < $y1 && $oy1 > $y0} {
                set free 0
                break
            }
        }
        if {!$free} {continue}
        foreach key $keys {
            if {![metal2_clear $net [track_box $key $x] $key]} {
                set free 0
                break
            }
        }
        if {!$free} {continue}
        lappend spines [list $net $x $y0 $y1]
        spine $x $y0 $y1 $keys
        return $x
    }
    error "no free column for the spine of $net near [um $preferred] um"
}

# Check the metal2 of every track against the other nets
proc duiren::tracks_check {} {
    variable tracks
    foreach key [array names tracks] {
        set b [track_box $key]
        if {$b eq ""} {continue}
        if {![metal2_clear [lindex $tracks($key) 0] $b $key]} {
            error "track $key ([lindex $tracks($key) 0]) comes too near the metal2 of another net"
        }
    }
}
