# Band-pass layout tests

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Name the script, the cases and Magic's start-up file
set layout_script [file join $duiren::root layout duiren_bandpass.tcl]
set cases [file join $duiren::cases layout]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Read the band-pass entry of a design file
proc bandpass_of {path} {
    set child [interp create -safe]
    $child eval [duiren::slurp $path]
    set bandpass [$child eval {set bandpass}]
    interp delete $child
    return $bandpass
}

# Draw the band-pass from a design file in a build folder of its own
# The result is {exit-code stderr views}, where views lists what Magic
# wrote to gds and lef.
proc draw {name text} {
    set build [duiren::fresh layout/$name]
    duiren::spit [file join $build sizing design.tcl] $text
    set ::env(DUIREN_BUILD) [file join build tests layout $name]
    puts "bandpass_layout.test: drawing $name"
    try {
        lassign [duiren::run magic -dnull -noconsole -rcfile $::magicrc $::layout_script] code stdout stderr
    } finally {
        unset ::env(DUIREN_BUILD)
    }
    set views [glob -nocomplain -tails -directory $build gds/* lef/*]
    return [list $code $stderr $views]
}

# Draw a variant of the committed band-pass entry
proc variant {name script} {
    set bandpass [bandpass_of [file join $::cases bandpass.tcl]]
    set bandpass [apply [list {bandpass} "$script\nreturn \$bandpass"] $bandpass]
    return [draw $name "set bandpass [list $bandpass]\n"]
}

# Check a refusal
# A refused design must give exit 1, the message on stderr and no view.
proc refused {result pattern} {
    lassign $result code stderr views
    if {$code != 1 || ![regexp -- "duiren_bandpass layout failed: \[^\n\]*$pattern" $stderr] || $views ne ""} {
        return "code $code, views {$views}, stderr: $stderr"
    }
    return refused
}

test bandpass_layout-1.1 {a design file without bandpass, as an inductor target writes, is refused} -body {
    refused [draw no_bandpass [duiren::slurp [file join $cases no_bandpass.tcl]]] \
        {does not set the variable bandpass, so its target has no filter to draw}
} -result refused

test bandpass_layout-1.2 {a bandpass that is not a dict is refused} -body {
    refused [draw garbled [duiren::slurp [file join $cases garbled.tcl]]] {design.tcl: bandpass is not a dict}
} -result refused

test bandpass_layout-1.3 {a bandpass with no devices is refused} -body {
    refused [variant no_devices {dict unset bandpass devices}] {design.tcl: bandpass has no devices}
} -result refused

test bandpass_layout-1.4 {the committed entry with no inductor layout beside it is refused} -body {
    refused [draw no_inductor [duiren::slurp [file join $cases bandpass.tcl]]] \
        {missing \S+/duiren_inductor.mag: draw the inductor first}
} -result refused

# Leave out each field of RF, and CF's finger count
foreach field {model d g s b w l nf} {
    test bandpass_layout-2.$field "RF with no $field is refused" -body {
        refused [variant rf_no_$field "dict unset bandpass devices RF $field"] "design.tcl: device RF has no $field"
    } -result refused
}

test bandpass_layout-2.cf_nf {CF with no nf is refused} -body {
    refused [variant cf_no_nf {dict unset bandpass devices CF nf}] {design.tcl: device CF has no nf}
} -result refused

# Refuse sizes that are not positive
set n 0
foreach {name script pattern} {
    rf_l_zero      {dict set bandpass devices RF l 0}      {device RF has l 0, which is not a positive size}
    rf_l_negative  {dict set bandpass devices RF l -2.74}  {device RF has l -2.74, which is not a positive size}
    rf_l_text      {dict set bandpass devices RF l long}   {device RF has l long, which is not a positive size}
    cf_w_zero      {dict set bandpass devices CF w 0.0}    {device CF has w 0.0, which is not a positive size}
    cf_nf_zero     {dict set bandpass devices CF nf 0}     {device CF has nf 0, which is not a positive whole number}
    cf_nf_fraction {dict set bandpass devices CF nf 1.5}   {device CF has nf 1.5, which is not a positive whole number}
} {
    incr n
    test bandpass_layout-3.$n "a band-pass with $name is refused" -body {
        refused [variant $name $script] $pattern
    } -result refused
}

# Refuse nets that the layout does not draw
set n 0
foreach {name script pattern} {
    ind_on_in     {dict set bandpass inductor pins ind in}  {the inductor's pin ind is on in, where the layout draws out}
    cf_top_vss    {dict set bandpass devices CF g vss}      {CF has its top plate on vss}
    rf_body_vdd   {dict set bandpass devices RF b vdd}      {RF has d in, g in, s out and b vdd}
    ports_short   {dict set bandpass ports {in out vcm iref code0 code1 code2 vdd}} {bandpass has the ports}
} {
    incr n
    test bandpass_layout-4.$n "a band-pass with $name is refused" -body {
        refused [variant $name $script] $pattern
    } -result refused
}

cleanupTests
