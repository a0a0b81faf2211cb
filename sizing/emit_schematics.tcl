#!/usr/bin/env tclsh
# Duiren schematic emitter

# Name the generator and the xschem version
set generator sizing/emit_schematics.tcl
set xschem_version 3.4.7

# List the pins of the known cells in port order
set known_ports {
    duiren_inductor {vdd vss ind vcm iref code0 code1 code2}
    duiren_bandpass {in out vcm iref code0 code1 code2 vdd vss}
}

# Give the port directions
# A net that is not listed is inout.
set port_dirs {iref in vcm out code0 in code1 in code2 in in in out out}
set device_fields {block model d g s b w l nf}

# Give the kit's symbols and sizes
# wmin and lmin are the finger width and length in um that the kit's fet_drc
# checks. The MIM's limits are those of the kit's Magic generator, which
# clamps a finger outside them.
set models {
    nfet_g5v0d10v5 {symbol sky130_fd_pr/nfet_g5v0d10v5.sym kind fet wmin 0.42 lmin 0.5}
    pfet_g5v0d10v5 {symbol sky130_fd_pr/pfet_g5v0d10v5.sym kind fet wmin 0.42 lmin 0.5}
    cap_mim_m3_1   {symbol sky130_fd_pr/cap_mim_m3_1.sym kind mim wmin 2 lmin 2 wmax 30 lmax 30}
    res_xhigh_po_0p35 {symbol sky130_fd_pr/res_xhigh_po_0p35.sym kind res wmin 0.35 lmin 0.5 wmax 0.35}
}

# Stop with an error
proc fail {message} {
    puts stderr "emit_schematics: error: $message"
    exit 1
}

# Test for a plain name
proc is_net {name} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]
}

# Test for a dict
proc is_dict {value} {
    return [expr {![catch {dict size $value}]}]
}

# Format a size
# It keeps at most 6 significant digits and no trailing zeros, so 3.5*6 gives
# 21 and 0.42*3 gives 1.26.
proc num {value} {
    set text [format %.6g $value]
    if {[string first e $text] >= 0} {
        fail "size $value is out of the range that the emitter writes"
    }
    return $text
}

# Read the design file
# It is evaluated in a safe interpreter, so that it can set variables but can
# neither touch files nor run programs.
proc read_design {path} {
    if {![file exists $path]} {
        fail "design file '$path' does not exist"
    }
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read design file '$path': $message"
    }
    set child [interp create -safe]
    # Bound the file's work by a command count, so that a design file that
    # loops fails instead of hanging the emitter.
    interp limit $child commands -value 1000000
    if {[catch {$child eval $text} message]} {
        interp delete $child
        fail "design file '$path' is not valid Tcl: $message"
    }
    if {![$child eval {info exists design}]} {
        interp delete $child
        fail "design file '$path' does not set the variable 'design'"
    }
    set design [$child eval {set design}]
    global bandpass_raw
    set bandpass_raw {}
    if {[$child eval {info exists bandpass}]} {
        set bandpass_raw [$child eval {set bandpass}]
    }
    interp delete $child
    return $design
}

# Check the design
# It is returned in a normal form with the keys cell, code, ports, blocks
# {name {cell ports}} and devices {name {... W L nf}}.
proc check_design {design path} {
    global known_ports device_fields models
    if {![is_dict $design]} {
        fail "in '$path': 'design' is not a dict"
    }
    foreach key {cell blocks devices} {
        if {![dict exists $design $key]} {
            fail "in '$path': design has no '$key' entry"
        }
    }
    set cell [dict get $design cell]
    if {![is_net $cell]} {
        fail "in '$path': cell name '$cell' is not a plain name"
    }
    set prefix [lindex [split $cell _] 0]

    # Check the blocks
    # Block core becomes the cell <cell>_core and any other block the cell
    # <prefix>_<block>, unless the block names its own cell.
    set blocks [dict get $design blocks]
    if {![is_dict $blocks] || [dict size $blocks] == 0} {
        fail "in '$path': 'blocks' is not a non-empty dict of blocks"
    }
    set normal_blocks {}
    set block_cells {}
    foreach {block info} $blocks {
        if {![is_net $block]} {
            fail "in '$path': block name '$block' is not a plain name"
        }
        if {![is_dict $info] || ![dict exists $info ports]} {
            fail "in '$path': block '$block' has no 'ports' list"
        }
        set ports [dict get $info ports]
        if {[llength $ports] == 0} {
            fail "in '$path': block '$block' has an empty port list"
        }
        foreach port $ports {
            if {![is_net $port]} {
                fail "in '$path': block '$block' has a port '$port' that is not a plain net name"
            }
        }
        if {[llength [lsort -unique $ports]] != [llength $ports]} {
            fail "in '$path': block '$block' lists a port twice: $ports"
        }
        if {[dict exists $info cell]} {
            set subcell [dict get $info cell]
        } elseif {$block eq "core"} {
            set subcell ${cell}_core
        } else {
            set subcell ${prefix}_$block
        }
        if {![is_net $subcell] || $subcell eq $cell || $subcell in $block_cells} {
            fail "in '$path': block '$block' would be the cell '$subcell', which is not a name of its own"
        }
        lappend block_cells $subcell
        dict set normal_blocks $block [list cell $subcell ports $ports]
    }

    # Check the top cell's ports
    if {[dict exists $design ports]} {
        set top_ports [dict get $design ports]
    } elseif {[dict exists $known_ports $cell]} {
        set top_ports [dict get $known_ports $cell]
    } else {
        fail "in '$path': design has no 'ports' entry, and '$cell' is not a cell whose pins the emitter knows"
    }
    if {[llength $top_ports] == 0 || [llength [lsort -unique $top_ports]] != [llength $top_ports]} {
        fail "in '$path': the ports of '$cell' are empty or list a port twice: $top_ports"
    }

    # Check that the blocks join
    # Every top port must reach a block, and every other block port must join
    # two blocks.
    set users {}
    dict for {block info} $normal_blocks {
        foreach port [dict get $info ports] {
            dict lappend users $port $block
        }
    }
    foreach port $top_ports {
        if {![is_net $port]} {
            fail "in '$path': port '$port' of '$cell' is not a plain net name"
        }
        if {![dict exists $users $port]} {
            fail "in '$path': port '$port' of '$cell' is a port of no block"
        }
    }
    dict for {net list} $users {
        if {$net ni $top_ports && [llength $list] < 2} {
            fail "in '$path': net '$net' is a port of block '[lindex $list 0]' only and not a port of '$cell', so it would float"
        }
    }

    # Check the devices
    set devices [dict get $design devices]
    if {![is_dict $devices] || [dict size $devices] == 0} {
        fail "in '$path': 'devices' is not a non-empty dict of devices"
    }
    set normal_devices {}
    set terminals {}
    foreach {name info} $devices {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            fail "in '$path': device name '$name' is not a plain name"
        }
        if {![is_dict $info]} {
            fail "in '$path': device '$name' is not a dict of fields"
        }
        foreach field $device_fields {
            if {![dict exists $info $field]} {
                fail "in '$path': device '$name' has no '$field' field (it needs: $device_fields)"
            }
        }
        set block [dict get $info block]
        if {![dict exists $normal_blocks $block]} {
            fail "in '$path': device '$name' is in block '$block', which 'blocks' does not list"
        }
        set model [dict get $info model]
        if {![dict exists $models $model]} {
            fail "in '$path': device '$name' has model '$model'; the emitter draws only: [dict keys $models]"
        }
        set kind [dict get $models $model kind]
        foreach terminal {d g s b} {
            set net [dict get $info $terminal]
            if {![is_net $net]} {
                fail "in '$path': device '$name' has terminal $terminal on '$net', which is not a plain net name"
            }
            # Count a MIM's two plates and a resistor's ends and body only
            if {($kind eq "mim" && $terminal in {s b}) || ($kind eq "res" && $terminal eq "g")} {
                continue
            }
            dict lappend terminals $block $net
        }
        foreach field {w l} {
            set value [dict get $info $field]
            if {![string is double -strict $value] || $value <= 0} {
                fail "in '$path': device '$name' has $field = '$value', which is not a positive number of um"
            }
        }
        set nf [dict get $info nf]
        if {![string is integer -strict $nf] || $nf < 1} {
            fail "in '$path': device '$name' has nf = '$nf', which is not a whole number of fingers of 1 or more"
        }
        set w [dict get $info w]
        set l [dict get $info l]
        set limits [dict get $models $model]
        if {$w < [dict get $limits wmin]} {
            fail "in '$path': device '$name' has a finger width of $w um, under the kit's [dict get $limits wmin] um for $model"
        }
        if {$l < [dict get $limits lmin]} {
            fail "in '$path': device '$name' has a length of $l um, under the kit's [dict get $limits lmin] um for $model"
        }
        if {$kind eq "fet"} {
            set W [num [expr {double($w) * $nf}]]
        } elseif {$kind eq "res"} {
            # Check a resistor against its model's width
            if {$w > [dict get $limits wmax]} {
                fail "in '$path': device '$name' is $w um wide, where $model is [dict get $limits wmax] um"
            }
            if {[dict get $info g] ne [dict get $info d]} {
                fail "in '$path': device '$name' is a resistor, so its g must be its d (it has no gate)"
            }
            set W [num $w]
        } else {
            # Check a MIM finger against the generator
            if {$w > [dict get $limits wmax]} {
                fail "in '$path': device '$name' has a finger width of $w um, over the generator's [dict get $limits wmax] um for $model"
            }
            if {$l > [dict get $limits lmax]} {
                fail "in '$path': device '$name' has a length of $l um, over the generator's [dict get $limits lmax] um for $model"
            }
            if {[dict get $info s] ne [dict get $info d] || [dict get $info b] ne [dict get $info d]} {
                fail "in '$path': device '$name' is a MIM, so its s and b must be its d (the bottom plate)"
            }
            set W [num $w]
        }
        dict set normal_devices $name [list block $block model $model kind $kind \
            d [dict get $info d] g [dict get $info g] s [dict get $info s] b [dict get $info b] \
            W $W L [num $l] nf [expr {int($nf)}]]
    }

    # Check the nets of each block
    # Every port must reach a device, and no inner net may float.
    dict for {block info} $normal_blocks {
        if {![dict exists $terminals $block]} {
            fail "in '$path': block '$block' has no devices"
        }
        set nets [dict get $terminals $block]
        foreach port [dict get $info ports] {
            if {$port ni $nets} {
                fail "in '$path': port '$port' of block '$block' reaches no device"
            }
        }
        foreach net [lsort -unique $nets] {
            if {$net ni [dict get $info ports] && [llength [lsearch -all -exact $nets $net]] < 2} {
                fail "in '$path': net '$net' in block '$block' touches one terminal only and is not a port, so it floats"
            }
        }
    }

    set code {}
    if {[dict exists $design code]} {
        set code [dict get $design code]
    }
    return [list cell $cell code $code ports $top_ports blocks $normal_blocks devices $normal_devices]
}

# Give the direction of a port
proc pin_dir {net} {
    global port_dirs
    if {[dict exists $port_dirs $net]} {
        return [dict get $port_dirs $net]
    }
    return inout
}

# Write the header of a schematic
proc header {} {
    global xschem_version
    return "v {xschem version=$xschem_version file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
}

# Write the note that names the generator
proc note {what cell code} {
    global generator
    set text "Emitted by $generator from the sized design of $cell"
    if {$code ne ""} {
        append text " (tuning code $code)"
    }
    return "$text: $what. Do not edit; run make schematics and make refresh-schematics."
}

# Draw the column of ports at the left of a schematic
proc port_column {ports x y} {
    set text ""
    set n 0
    foreach port $ports {
        incr n
        set symbol [dict get {in ipin out opin inout iopin} [pin_dir $port]]
        append text "C {devices/$symbol.sym} $x [expr {$y + 40 * ($n - 1)}] 0 0 {name=p$n lab=$port}\n"
    }
    return $text
}

# Give the pin places of the kit's fet symbols
# Each terminal has {dx dy side} relative to the instance at rotation 0, and
# side left puts the label's text to the left.
set fet_pins {
    nfet_g5v0d10v5 {d {20 -30 right} g {-20 0 left} s {20 30 right} b {20 0 right}}
    pfet_g5v0d10v5 {d {20 30 right} g {-20 0 left} s {20 -30 right} b {20 0 right}}
}

# Give the pin places of the kit's MIM symbol
# The gate net takes the top plate (c0) and the drain net the bottom plate
# (c1), because the bottom plate lies nearer the substrate and carries most
# of the parasitic capacitance, which then sits on vss and not on x.
set mim_pins {g {0 -30 right} d {0 30 right}}

# Give the pin places of the kit's resistor symbol
# d takes the end P and s the end M, and b the body.
set res_pins {d {0 -30 right} s {0 30 right} b {-20 0 left}}

# Draw a net label
proc label {x y side net n} {
    set flip [expr {$side eq "right" ? 1 : 0}]
    return "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$n sig_type=std_logic lab=$net}\n"
}

# Draw the schematic of a block
proc block_schematic {design block} {
    set cell [dict get $design cell]
    set info [dict get $design blocks $block]
    set subcell [dict get $info cell]
    set text [header]
    append text "T {[note "block $block, cell $subcell" $cell [dict get $design code]]} -400 -360 0 0 0.3 0.3 {}\n"
    append text [port_column [dict get $info ports] -400 -280]
    append text [draw_devices $design $block 0 0]
    return $text
}

# Draw the devices of a block
# The devices go in rows of four from the first place given, and the labels
# are numbered on from the count given.
proc draw_devices {design block i n} {
    global models fet_pins mim_pins res_pins
    set text ""
    dict for {name device} [dict get $design devices] {
        if {[dict get $device block] ne $block} {
            continue
        }
        set model [dict get $device model]
        if {[dict get $device kind] eq "mim"} {
            # Repeat the MIM finger
            for {set k 0} {$k < [dict get $device nf]} {incr k} {
                set x [expr {($i % 4) * 320}]
                set y [expr {($i / 4) * 240 - 200}]
                incr i
                append text "C {[dict get $models $model symbol]} $x $y 0 0 {name=${name}_$k\nW=[dict get $device W]\nL=[dict get $device L]\nMF=1\nmodel=$model\nspiceprefix=X\n}\n"
                foreach terminal {g d} {
                    lassign [dict get $mim_pins $terminal] dx dy side
                    incr n
                    append text [label [expr {$x + $dx}] [expr {$y + $dy}] $side [dict get $device $terminal] $n]
                }
            }
            continue
        }
        if {[dict get $device kind] eq "res"} {
            # Draw the resistor as one bar of its whole length
            # The layout splits it into nf segments in series, which LVS
            # merges into one.
            set x [expr {($i % 4) * 320}]
            set y [expr {($i / 4) * 240 - 200}]
            incr i
            append text "C {[dict get $models $model symbol]} $x $y 0 0 {name=$name\nL=[dict get $device L]\nmodel=$model\nspiceprefix=X\nmult=1}\n"
            foreach terminal {d s b} {
                lassign [dict get $res_pins $terminal] dx dy side
                incr n
                append text [label [expr {$x + $dx}] [expr {$y + $dy}] $side [dict get $device $terminal] $n]
            }
            continue
        }
        set x [expr {($i % 4) * 320}]
        set y [expr {($i / 4) * 240 - 200}]
        incr i
        append text "C {[dict get $models $model symbol]} $x $y 0 0 {name=$name\nL=[dict get $device L]\nW=[dict get $device W]\nnf=[dict get $device nf]\nmult=1\nmodel=$model\nspiceprefix=X\n}\n"
        foreach terminal {d g s b} {
            lassign [dict get $fet_pins $model $terminal] dx dy side
            incr n
            append text [label [expr {$x + $dx}] [expr {$y + $dy}] $side [dict get $device $terminal] $n]
        }
    }
    return $text
}

# Check the band-pass cell
# Its RF and CF are checked as the devices of a block, and its inductor
# instance must join every pin of the inductor to a net of the band-pass.
proc check_bandpass {bandpass design path} {
    global known_ports
    if {![is_dict $bandpass]} {
        fail "in '$path': 'bandpass' is not a dict"
    }
    foreach key {cell ports inductor devices} {
        if {![dict exists $bandpass $key]} {
            fail "in '$path': bandpass has no '$key' entry"
        }
    }
    set cell [dict get $bandpass cell]
    if {![dict exists $known_ports $cell] || [dict get $bandpass ports] ne [dict get $known_ports $cell]} {
        fail "in '$path': the band-pass cell '$cell' must have the ports [dict get $known_ports duiren_bandpass]"
    }
    set inductor [dict get $bandpass inductor]
    if {![is_dict $inductor] || ![dict exists $inductor cell] || ![dict exists $inductor pins]
            || [dict get $inductor cell] ne [dict get $design cell] || ![is_dict [dict get $inductor pins]]} {
        fail "in '$path': the band-pass inductor must name the cell [dict get $design cell] and its pins"
    }
    set pins [dict get $inductor pins]
    if {[lsort [dict keys $pins]] ne [lsort [dict get $design ports]]} {
        fail "in '$path': the band-pass inductor joins the pins [dict keys $pins], not [dict get $design ports]"
    }
    set nets [dict values $pins]
    dict for {pin net} $pins {
        if {$net ni [dict get $bandpass ports]} {
            fail "in '$path': the band-pass inductor joins its pin $pin to '$net', which is not a port of '$cell'"
        }
    }
    set devices {}
    dict for {name device} [dict get $bandpass devices] {
        if {![is_dict $device]} {
            fail "in '$path': band-pass device '$name' is not a dict of fields"
        }
        dict set devices $name [dict merge $device {block filter}]
    }
    set used {}
    dict for {name device} $devices {
        foreach terminal {d g s b} {
            if {[dict exists $device $terminal] && [dict get $device $terminal] in [dict get $bandpass ports]} {
                lappend used [dict get $device $terminal]
            }
        }
    }
    set used [lsort -unique $used]
    set filter [check_design [dict create cell $cell code [dict get $design code] ports $used \
        blocks [dict create filter [dict create cell ${cell}_filter ports $used]] \
        devices $devices] $path]
    foreach port [dict get $bandpass ports] {
        if {$port ni $used && $port ni $nets} {
            fail "in '$path': port '$port' of '$cell' reaches neither the inductor nor RF or CF"
        }
    }
    return [dict create cell $cell code [dict get $design code] ports [dict get $bandpass ports] pins $pins \
        inductor [dict get $inductor cell] inductor_ports [dict get $design ports] devices [dict get $filter devices]]
}

# Draw the schematic of the band-pass cell
proc bandpass_schematic {bandpass} {
    set cell [dict get $bandpass cell]
    set text [header]
    append text "T {[note "band-pass cell $cell, the inductor x1 with RF and CF" $cell [dict get $bandpass code]]} -400 -360 0 0 0.3 0.3 {}\n"
    append text [port_column [dict get $bandpass ports] -400 -280]
    set n 0
    append text "C {[dict get $bandpass inductor].sym} 0 0 0 0 {name=x1}\n"
    set pins [dict get $bandpass pins]
    dict for {port place} [symbol_pins [dict get $bandpass inductor_ports]] {
        lassign $place dx dy side
        incr n
        append text [label $dx $dy $side [dict get $pins $port] $n]
    }
    append text [draw_devices [dict create devices [dict get $bandpass devices]] filter 8 $n]
    return $text
}

# Place a symbol's pins
# Inputs go on the left and the rest on the right, 20 apart. The result is
# {port {x y side}} in port order.
proc symbol_pins {ports} {
    set pins {}
    set left 0
    set right 0
    foreach port $ports {
        if {[pin_dir $port] eq "in"} {
            dict set pins $port [list -100 [expr {20 * $left}] left]
            incr left
        } else {
            dict set pins $port [list 100 [expr {20 * $right}] right]
            incr right
        }
    }
    return $pins
}

# Draw a symbol
proc symbol {design cell ports what} {
    global xschem_version
    set pins [symbol_pins $ports]
    set rows 1
    foreach side {left right} {
        set count 0
        dict for {port place} $pins {
            if {[lindex $place 2] eq $side} {
                incr count
            }
        }
        if {$count > $rows} {
            set rows $count
        }
    }
    set bottom [expr {20 * $rows}]
    set text "v {xschem version=$xschem_version file_version=1.2}\nG {}\n"
    append text "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append text "T {[note $what [dict get $design cell] [dict get $design code]]} -80 [expr {$bottom + 10}] 0 0 0.1 0.1 {hide=instance}\n"
    append text "L 4 -80 -20 80 -20 {}\nL 4 80 -20 80 $bottom {}\nL 4 80 $bottom -80 $bottom {}\nL 4 -80 $bottom -80 -20 {}\n"
    dict for {port place} $pins {
        lassign $place x y side
        set inner [expr {$side eq "left" ? -80 : 80}]
        append text "L 7 $x $y $inner $y {}\n"
        append text "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=[pin_dir $port]}\n"
        if {$side eq "left"} {
            append text "T {$port} -75 [expr {$y - 6}] 0 0 0.2 0.2 {}\n"
        } else {
            append text "T {$port} 75 [expr {$y - 6}] 0 1 0.2 0.2 {}\n"
        }
    }
    append text "T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}\nT {@name} 0 [expr {$bottom + 5}] 0 0 0.2 0.2 {hcenter=true}\n"
    return $text
}

# Draw the schematic of the top cell
proc top_schematic {design} {
    set cell [dict get $design cell]
    set text [header]
    append text "T {[note "top cell $cell, joining its blocks" $cell [dict get $design code]]} -400 -360 0 0 0.3 0.3 {}\n"
    append text [port_column [dict get $design ports] -400 -280]
    set i 0
    set n 0
    dict for {block info} [dict get $design blocks] {
        set x [expr {$i * 480}]
        incr i
        append text "C {[dict get $info cell].sym} $x 0 0 0 {name=x$i}\n"
        dict for {port place} [symbol_pins [dict get $info ports]] {
            lassign $place dx dy side
            incr n
            append text [label [expr {$x + $dx}] $dy $side $port $n]
        }
    }
    return $text
}

# Write one file
proc write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# Read and check the design
if {$argc != 2} {
    puts stderr "usage: tclsh sizing/emit_schematics.tcl DESIGN OUTDIR"
    exit 2
}
lassign $argv design_path outdir
set design [check_design [read_design $design_path] $design_path]
set cell [dict get $design cell]

# Build every text
# All texts are built before any is written, so that a failure leaves no
# partial set behind. They hold no date, path or host, so that the same dict
# gives byte-identical files.
set files {}
dict for {block info} [dict get $design blocks] {
    set subcell [dict get $info cell]
    dict set files $subcell.sch [block_schematic $design $block]
    dict set files $subcell.sym [symbol $design $subcell [dict get $info ports] "symbol of block $block"]
}
dict set files $cell.sch [top_schematic $design]
dict set files $cell.sym [symbol $design $cell [dict get $design ports] "symbol of the top cell, for the testbenches"]

# Build the band-pass cell
# A design file without a band-pass (an inductor target) gives none.
if {$bandpass_raw ne ""} {
    set bandpass [check_bandpass $bandpass_raw $design $design_path]
    set bandpass_cell [dict get $bandpass cell]
    dict set files $bandpass_cell.sch [bandpass_schematic $bandpass]
    dict set files $bandpass_cell.sym [symbol $bandpass $bandpass_cell [dict get $bandpass ports] "symbol of the band-pass cell, for the testbenches"]
}

# Write the files
if {[catch {file mkdir $outdir} message]} {
    fail "cannot make the folder '$outdir': $message"
}
dict for {name text} $files {
    if {[catch {write_file [file join $outdir $name] $text} message]} {
        fail "cannot write '[file join $outdir $name]': $message"
    }
    puts "emit_schematics: wrote [file join $outdir $name]"
}
