# duiren_bandpass layout

set cellname duiren_bandpass

# Check the band-pass entry of the sized design
# The result maps the inductor's pins to their nets and gives RF and CF.
proc bandpass_check {bandpass cellname} {
    if {[catch {dict size $bandpass}]} {
        error "design.tcl: bandpass is not a dict"
    }
    foreach key {cell ports inductor devices} {
        if {![dict exists $bandpass $key]} {error "design.tcl: bandpass has no $key"}
    }
    if {[dict get $bandpass cell] ne $cellname} {
        error "design.tcl: bandpass is the cell [dict get $bandpass cell], where the layout draws $cellname"
    }

    # Check the ports
    set drawn {in out vcm iref code0 code1 code2 vdd vss}
    set ports [dict get $bandpass ports]
    if {[catch {lsort $ports} sorted] || $sorted ne [lsort $drawn] || [llength $ports] != [llength $drawn]} {
        error "design.tcl: bandpass has the ports {$ports}, where the layout draws {$drawn}"
    }

    # Check the inductor's pins
    # The layout joins ind to out and every other pin to the port of its name.
    set inductor [dict get $bandpass inductor]
    if {[catch {dict size $inductor}] || ![dict exists $inductor cell] || ![dict exists $inductor pins]} {
        error "design.tcl: the band-pass inductor must name its cell and its pins"
    }
    if {[dict get $inductor cell] ne "duiren_inductor"} {
        error "design.tcl: the band-pass inductor is [dict get $inductor cell], where the layout places duiren_inductor"
    }
    set pins [dict get $inductor pins]
    if {[catch {dict size $pins}]} {
        error "design.tcl: the band-pass inductor's pins are not a dict"
    }
    set joined {vdd vdd vss vss ind out vcm vcm iref iref code0 code0 code1 code1 code2 code2}
    if {[lsort [dict keys $pins]] ne [lsort [dict keys $joined]]} {
        error "design.tcl: the band-pass inductor has the pins {[dict keys $pins]}, where the layout joins {[dict keys $joined]}"
    }
    dict for {pin net} $joined {
        if {[dict get $pins $pin] ne $net} {
            error "design.tcl: the inductor's pin $pin is on [dict get $pins $pin], where the layout draws $net"
        }
    }

    # Check RF and CF
    set devices [dict get $bandpass devices]
    if {[catch {dict size $devices}]} {
        error "design.tcl: the band-pass devices are not a dict"
    }
    foreach key [dict keys $devices] {
        if {$key ni {RF CF}} {error "design.tcl: bandpass has a device $key that the layout does not draw"}
    }
    foreach key {RF CF} {
        if {![dict exists $devices $key]} {error "design.tcl: bandpass has no device $key"}
        set device [dict get $devices $key]
        if {[catch {dict size $device}]} {error "design.tcl: device $key is not a dict"}
        foreach field {model d g s b w l nf} {
            if {![dict exists $device $field]} {error "design.tcl: device $key has no $field"}
        }
        foreach field {w l} {
            set value [dict get $device $field]
            if {![string is double -strict $value] || $value <= 0} {
                error "design.tcl: device $key has $field $value, which is not a positive size"
            }
        }
        set fingers [dict get $device nf]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "design.tcl: device $key has nf $fingers, which is not a positive whole number"
        }
    }
    set rf [dict get $devices RF]
    set cf [dict get $devices CF]
    if {[dict get $rf model] ne "res_xhigh_po_0p35"} {
        error "design.tcl: RF is a [dict get $rf model], where the layout draws a res_xhigh_po_0p35"
    }
    if {[lsort [list [dict get $rf d] [dict get $rf s]]] ne {in out} || [dict get $rf g] ne [dict get $rf d]
            || [dict get $rf b] ne "vss"} {
        error "design.tcl: RF has d [dict get $rf d], g [dict get $rf g], s [dict get $rf s] and b [dict get $rf b], where the layout draws it from in to out over vss"
    }
    if {[dict get $cf model] ne "cap_mim_m3_1"} {
        error "design.tcl: CF is a [dict get $cf model], where the layout draws a cap_mim_m3_1"
    }
    if {[dict get $cf g] ne "out" || [dict get $cf d] ne "vss" || [dict get $cf s] ne "vss" || [dict get $cf b] ne "vss"} {
        error "design.tcl: CF has its top plate on [dict get $cf g] and d, s, b on [dict get $cf d], [dict get $cf s], [dict get $cf b], where the layout draws out over vss"
    }
    return [dict create pins $pins RF $rf CF $cf]
}

# Read the pins of a saved .mag
# The result maps each port's name to {layer x0 y0 x1 y1}.
proc bandpass_ports {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set ports [dict create]
    set label {}
    foreach line $lines {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x0 y0 x1 y1 name]} {
            set label [list $name [list $layer $x0 $y0 $x1 $y1]]
        } elseif {[string match "port *" $line] && $label ne ""} {
            dict set ports {*}$label
            set label {}
        } else {
            set label {}
        }
    }
    return $ports
}

# List the edges of the gaps in the band
# The result pairs up into gaps, from the first edge right of CF through
# the bottom pins to the band's inner right edge.
proc bandpass_edges {first columns inner_right} {
    set edges [list $first]
    foreach column $columns {lappend edges [lindex $column 1] [lindex $column 2]}
    lappend edges $inner_right
    return $edges
}

# Pick the gap that takes RF nearest the out pin
# The result is {left right}, or empty where no gap is wide enough.
proc bandpass_gap {edges need out_x} {
    set chosen {}
    foreach {a b} $edges {
        if {$b - $a < $need} {continue}
        set distance [expr {abs(($a + $b) / 2 - $out_x)}]
        if {$chosen eq "" || $distance < $best} {
            set chosen [list $a $b]
            set best $distance
        }
    }
    return $chosen
}

proc layout_main {cellname} {
    # Read the sized design
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {![file exists $root/layout/duiren_draw.tcl]} {
        error "cannot find the project root from [info script]"
    }
    source $root/layout/duiren_draw.tcl

    # Find the build folder
    set build [file join $root build]
    if {[info exists ::env(DUIREN_BUILD)] && $::env(DUIREN_BUILD) ne ""} {
        set build [file join $root $::env(DUIREN_BUILD)]
    }

    # Delete the old views
    # A failed run then leaves no stale view behind, and the inductor's
    # views in the same folders stay.
    file delete -force $build/gds/$cellname.gds $build/lef/$cellname.lef $build/layout/$cellname.mag
    foreach path [glob -nocomplain $build/layout/duiren_bp_*.mag] {file delete $path}

    # Read the band-pass entry
    set sized $build/sizing/design.tcl
    if {![file readable $sized]} {
        error "missing $sized: run `make size` first"
    }
    namespace eval ::sized {}
    namespace eval ::sized [list source $sized]
    if {![info exists ::sized::bandpass]} {
        error "$sized does not set the variable bandpass, so its target has no filter to draw"
    }
    set checked [bandpass_check $::sized::bandpass $cellname]
    set rf [dict get $checked RF]
    set cf [dict get $checked CF]
    puts "bandpass: RF of [dict get $rf l] um with nf [dict get $rf nf],\
        CF [dict get $cf nf] fingers of [dict get $cf w] x [dict get $cf l] um"

    # Read the inductor's pins and its ring
    # The P+ ring's bottom side carries the vss pin, and its tap strip on
    # that side gives the ring's outer left and right edges.
    set inductor_mag $build/layout/duiren_inductor.mag
    if {![file readable $inductor_mag]} {
        error "missing $inductor_mag: draw the inductor first (layout/duiren_inductor.tcl)"
    }
    set pins [bandpass_ports $inductor_mag]
    if {[lsort [dict keys $pins]] ne [lsort [dict keys [dict get $checked pins]]]} {
        error "$inductor_mag has the pins {[dict keys $pins]}, where design.tcl joins {[dict keys [dict get $checked pins]]}"
    }
    set ring_width $duiren::ring_width
    lassign [dict get $pins vss] layer vss_x0 vss_y0 vss_x1 vss_y1
    if {$layer ne "metal1" || $vss_y1 - $vss_y0 != $ring_width} {
        error "$inductor_mag: the vss pin is not on a ring side of [duiren::um $ring_width] um"
    }
    set ring_left {}
    set ring_right {}
    set rects [duiren::read_mag $inductor_mag]
    if {[dict exists $rects mvpsubdiff]} {
        foreach strip [dict get $rects mvpsubdiff] {
            lassign $strip x0 y0 x1 y1
            if {$y0 == $vss_y0 && $x0 <= $vss_x0 && $x1 >= $vss_x1} {
                set ring_left $x0
                set ring_right $x1
            }
        }
    }
    if {$ring_left eq ""} {
        error "$inductor_mag: no P+ tap strip under the vss pin"
    }

    # List the pins on the inductor's bottom edge
    # Their metal3 runs on through the band to the cell's bottom edge.
    set columns {}
    dict for {name box} $pins {
        lassign $box layer x0 y0 x1 y1
        if {$layer eq "metal3" && $y0 == $vss_y0} {lappend columns [list $name $x0 $x1]}
    }
    set columns [lsort -integer -index 1 $columns]
    set out_column [lsearch -inline -index 0 $columns ind]
    if {$out_column eq ""} {
        error "$inductor_mag: the ind pin is not on metal3 at the bottom edge"
    }
    set out_x [expr {([lindex $out_column 1] + [lindex $out_column 2]) / 2}]
    puts "bandpass: inductor ring [duiren::um $ring_left] to [duiren::um $ring_right] um,\
        bottom pins [join [lmap column $columns {lindex $column 0}] {, }]"

    cd $build/layout

    # Set the band's spacings
    set margin        [duiren::u 0.5]   ;# device or spine to tap
    set resistor_gap  [duiren::u 1.0]   ;# resistor to tap
    set half_spine    [expr {$duiren::spine_width / 2}]
    set inner_left    [expr {$ring_left + $ring_width}]
    set inner_right   [expr {$ring_right - $ring_width}]
    set band_top      $vss_y0

    # Split CF into rows left of the bottom pins
    # A finger turned to lie along x takes its length plus 1.6 um of plate
    # and spacing. A row that the generator draws wider than the estimate
    # stops the run below.
    set cf_left [expr {$inner_left + $margin}]
    set cf_limit [expr {[lindex $columns 0 1] - 2 * $margin - $ring_width}]
    set finger_pitch [duiren::u [expr {[dict get $cf l] + 1.6}]]
    set per_row [expr {($cf_limit - $cf_left) / $finger_pitch}]

    # Widen the band past the inductor's left side where no finger fits
    # The band's top side there is a tap of its own beside the inductor's
    # ring, so the band reaches out by at least a tap's width, which leaves
    # that tap room for its contacts.
    set extension 0
    if {$per_row < 1} {
        set extension [expr {max($finger_pitch - ($cf_limit - $cf_left), $ring_width)}]
        set cf_left [expr {$cf_left - $extension}]
        set per_row 1
        puts "bandpass: no CF finger fits left of the pin [lindex $columns 0 0],\
            so the band reaches [duiren::um $extension] um past the inductor's left side"
    }
    set fingers [dict get $cf nf]
    set rows [expr {($fingers + $per_row - 1) / $per_row}]
    set per_row [expr {($fingers + $rows - 1) / $rows}]
    set counts {}
    for {set left $fingers} {$left > 0} {incr left -$per_row} {
        lappend counts [expr {min($left, $per_row)}]
    }
    puts "bandpass: CF in rows of {$counts} fingers"

    # Draw the MIM rows
    set row_cells {}
    set cf_length 0
    foreach count $counts {
        set mim [duiren::mim_cell duiren_bp [dict get $cf w] [dict get $cf l] $count]
        lassign [dict get $mim bbox] bx0 by0 bx1 by1
        if {$cf_left + $by1 - $by0 > $cf_limit} {
            error "CF row of $count fingers is [duiren::um [expr {$by1 - $by0}]] um long, past the pin [lindex $columns 0 0]"
        }
        set cf_length [expr {max($cf_length, $by1 - $by0)}]
        lappend row_cells $mim
    }

    # Draw RF
    set rf_cell [duiren::resistor_cell duiren_bp [dict get $rf model] [dict get $rf w] [dict get $rf l] [dict get $rf nf]]
    lassign [dict get $rf_cell bbox] rx0 ry0 rx1 ry1
    set rf_length [expr {$ry1 - $ry0}]
    set rf_height [expr {$rx1 - $rx0}]
    set need [expr {2 * ($margin + $ring_width + $resistor_gap) + $rf_length}]

    # Plan RF in the gap between bottom pins that lies nearest the out pin
    # Tap bars close a ring around it on both sides. Where no gap takes it,
    # the band reaches further left, so that the gap between CF and the
    # first pin does.
    set edges [bandpass_edges [expr {$cf_left + $cf_length + $margin + $ring_width}] $columns $inner_right]
    set rf_gap [bandpass_gap $edges $need $out_x]
    if {$rf_gap eq ""} {
        set widen [expr {$need - ([lindex $edges 1] - [lindex $edges 0])}]
        if {$extension == 0} {set widen [expr {max($widen, $ring_width)}]}
        incr extension $widen
        set cf_left [expr {$cf_left - $widen}]
        puts "bandpass: no gap between the bottom pins takes RF,\
            so the band reaches [duiren::um $extension] um past the inductor's left side"
        set edges [bandpass_edges [expr {$cf_left + $cf_length + $margin + $ring_width}] $columns $inner_right]
        set rf_gap [bandpass_gap $edges $need $out_x]
        if {$rf_gap eq ""} {
            error "no gap between the bottom pins takes RF of [duiren::um $rf_length] um"
        }
    }
    set cf_right [expr {$cf_left + $cf_length}]
    set band_left [expr {$inner_left - $extension}]

    # Open the top cell and place the inductor at its own origin
    drc off
    units internal
    snap internal
    load duiren_inductor
    select top cell
    lassign [box values] ix0 iy0 ix1 iy1
    cellname create $cellname
    load $cellname
    box values $ix0 $iy0 $ix0 $iy0
    select cell [getcell duiren_inductor]
    identify x1
    select clear

    # Stack the rows down from the inductor's ring
    # A tap bar lies between rows, and each row's bottom plates reach the
    # bar or the ring side below it. The row under a bar keeps 1.5 um from
    # it, because the ties of the row above reach the bar's lower edge on
    # metal3 and a MIM must keep 1.34 um from other metal3 (capm.11).
    set y [expr {$band_top - $margin}]
    set row_places {}
    set cf_bars {}
    foreach mim $row_cells count $counts {
        if {$row_places ne ""} {
            set y [expr {$y - $margin - $ring_width}]
            lappend cf_bars $y
            set y [expr {$y - [duiren::u 1.5]}]
        }
        lassign [dict get $mim bbox] bx0 by0 bx1 by1
        set y [expr {$y - ($bx1 - $bx0)}]
        duiren::place_turned $mim $cf_left $y CF_[llength $row_places]
        lappend row_places $y
    }
    set cf_bottom [expr {$y - $margin}]

    # Place RF in its gap below the inductor's ring
    set rf_bar_left [expr {[lindex $rf_gap 0] + $margin}]
    set rf_x [expr {$rf_bar_left + $ring_width + $resistor_gap}]
    set rf_bar_right [expr {$rf_x + $rf_length + $resistor_gap}]
    set rf_y [expr {$band_top - $resistor_gap - $rf_height}]
    set band_bottom [expr {min($cf_bottom, $rf_y - $resistor_gap)}]
    puts "bandpass: RF at [duiren::um $rf_x] um, [duiren::um $rf_length] um long"

    # Draw RF turned to lie along x
    # The end nearer the out pin takes out and the other end takes in.
    duiren::place_turned $rf_cell $rf_x $rf_y RF
    foreach link [dict get $rf_cell links] {
        duiren::paint_box metal1 {*}[duiren::turn_box $rf_cell $rf_x $rf_y $link]
    }
    set heads {}
    foreach head [dict get $rf_cell terminals] {
        lassign [duiren::turn_box $rf_cell $rf_x $rf_y $head] hx0 hy0 hx1 hy1
        lappend heads [list [expr {($hx0 + $hx1) / 2}] [expr {($hy0 + $hy1) / 2}]]
    }
    set heads [lsort -integer -index 0 $heads]
    if {abs([lindex $heads 0 0] - $out_x) > abs([lindex $heads 1 0] - $out_x)} {
        set heads [lreverse $heads]
    }
    lassign $heads out_head in_head

    # Join RF's out end to the out spine on metal2
    lassign $out_head hx hy
    duiren::via1 $hx $hy h h
    duiren::track_new bp.RF.out out $hy
    duiren::track_reach bp.RF.out $hx
    duiren::via2 $out_x $hy h
    duiren::track_reach bp.RF.out $out_x

    # Drop RF's in end to the bottom edge on metal3
    lassign $in_head in_x in_y
    duiren::via1 $in_x $in_y h h
    duiren::via2 $in_x $in_y h
    set cell_bottom [expr {$band_bottom - $ring_width}]
    duiren::paint_box metal3 [expr {$in_x - $half_spine}] $cell_bottom [expr {$in_x + $half_spine}] \
        [expr {$in_y + $half_spine}]

    # Extend the inductor's bottom pins to the bottom edge
    foreach column $columns {
        lassign $column name x0 x1
        duiren::paint_box metal3 $x0 $cell_bottom $x1 [lindex [dict get $pins $name] 4]
    }

    # Join each row's top plates to the out spine on metal4
    # The strap leaves the last finger's plate along its centre line, where
    # the generator's own top-plate join runs, clear of the bottom plates'
    # metal4 along the row's lower edge.
    set strap_half [duiren::u 0.3]
    foreach mim $row_cells row_y $row_places {
        set plate [duiren::turn_box $mim $cf_left $row_y [lindex [dict get $mim plates] end]]
        lassign $plate px0 py0 px1 py1
        set strap_y [expr {($py0 + $py1) / 2}]
        duiren::paint_box metal4 [expr {$px1 - [duiren::u 1.0]}] [expr {$strap_y - $strap_half}] \
            [expr {$out_x + $strap_half}] [expr {$strap_y + $strap_half}]
        duiren::via3 $out_x $strap_y
    }

    # Tie each finger's bottom plate to the tap below its row
    set tie_levels [concat $cf_bars [list [expr {$band_bottom - $ring_width}]]]
    foreach mim $row_cells row_y $row_places tie_bottom $tie_levels {
        set tie_y [expr {$tie_bottom + $ring_width / 2}]
        foreach plate [dict get $mim plates] {
            lassign [duiren::turn_box $mim $cf_left $row_y $plate] px0 py0 px1 py1
            set tie_x [expr {($px0 + $px1) / 2}]
            duiren::paint_box metal3 [expr {$tie_x - [duiren::u 0.5]}] [expr {$tie_y - $half_spine}] \
                [expr {$tie_x + [duiren::u 0.5]}] [expr {$row_y + [duiren::u 1.0]}]
            duiren::via2 $tie_x $tie_y h
            duiren::via1 $tie_x $tie_y h h
        }
    }

    # Draw the P+ ring around the band, tied to vss
    # The inductor's ring side above closes it, so the sides stop where that
    # side begins and nothing is painted over the inductor.
    set band [dict create type p x0 $band_left y0 $band_bottom x1 $inner_right y1 $band_top]
    set band_outer [expr {$band_left - $ring_width}]
    duiren::ring_side $band bottom
    duiren::tap_band p $band_outer $cell_bottom $band_left $band_top
    duiren::tap_band p $inner_right $cell_bottom $ring_right $band_top

    # Close the band's top side left of the inductor
    if {$extension > 0} {
        duiren::tap_band p $band_outer $band_top $ring_left [expr {$band_top + $ring_width}]
    }

    # Draw the tap bars between the rows and beside CF and RF
    set cf_bar [expr {$cf_right + $margin}]
    foreach bar_y $cf_bars {
        duiren::tap_band p $band_left $bar_y $cf_bar [expr {$bar_y + $ring_width}]
    }
    foreach bar_x [list $cf_bar $rf_bar_left $rf_bar_right] {
        duiren::tap_band p $bar_x $band_bottom [expr {$bar_x + $ring_width}] $band_top
    }

    # Paint the tracks
    duiren::tracks_check
    duiren::tracks_paint

    # Place the pins on metal in this cell
    # Pins that the inductor carries are painted again on the same box here.
    set pin_height [duiren::u 0.4]
    set index 1
    foreach {net use class} {in signal input out signal output vcm signal output iref signal input
                             code0 signal input code1 signal input code2 signal input
                             vdd power inout vss ground inout} {
        switch -- $net {
            in {
                set layer metal3
                set box [list [expr {$in_x - $half_spine}] $cell_bottom [expr {$in_x + $half_spine}] \
                    [expr {$cell_bottom + $pin_height}]]
            }
            out - vcm - iref {
                set name [expr {$net eq "out" ? "ind" : $net}]
                set column [lsearch -inline -index 0 $columns $name]
                if {$column eq ""} {error "$inductor_mag: the $name pin is not on the bottom edge"}
                set layer metal3
                set box [list [lindex $column 1] $cell_bottom [lindex $column 2] [expr {$cell_bottom + $pin_height}]]
            }
            vss {
                set layer metal1
                set box [list [expr {$band_outer + [duiren::u 1.0]}] $cell_bottom \
                    [expr {$band_outer + [duiren::u 2.0]}] $band_bottom]
            }
            default {
                lassign [dict get $pins $net] layer x0 y0 x1 y1
                set box [list $x0 $y0 $x1 $y1]
            }
        }
        duiren::paint_box $layer {*}$box
        duiren::pin $net $layer {*}$box $index $use $class
        incr index
    }

    # Write the views
    select top cell
    lassign [box values] x0 y0 x1 y1
    set width [duiren::um [expr {$x1 - $x0}]]
    set height [duiren::um [expr {$y1 - $y0}]]
    puts "$cellname: $width x $height um, [format %.0f [expr {$width * $height}]] um2"
    save $cellname
    gds write $build/gds/$cellname.gds
    lef write $build/lef/$cellname.lef -hide
    foreach view [list $build/layout/$cellname.mag $build/gds/$cellname.gds $build/lef/$cellname.lef] {
        if {![file exists $view] || [file size $view] == 0} {error "Magic did not write $view"}
    }
}

if {[catch {layout_main $cellname} err]} {
    puts stderr "duiren_bandpass layout failed: $err"
    puts stderr $::errorInfo
    exit 1
}
exit 0
