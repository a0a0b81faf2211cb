# Band-pass RF and CF tests

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $duiren::root sizing size.tcl]

# Name the cases and load the tt tables
set cases [file join $duiren::cases kit]
set tt [duiren::tables::load [file join $duiren::cases char] tt]
dict set tt mim [duiren::kit::mim nom]
dict set tt res_sheet [duiren::kit::xhigh_sheet nom]
set target [duiren::sizing::read_target [file join $duiren::root targets bandpass_5mhz.tcl]]
puts "filter.test: tables and target loaded"

# Check a refusal
proc refused {script pattern {codes {DUIREN KIT}}} {
    if {![catch {uplevel 1 $script} message options]} {
        return "accepted"
    }
    set code [dict get $options -errorcode]
    if {[lrange $code 0 1] ni [list $codes {DUIREN REFUSED}] || ![regexp -- $pattern $message]} {
        return "wrong failure ($code): $message"
    }
    return refused
}

# Run one ngspice deck of a bar and a MIM finger
# The result is {ohms farads} of an RF bar of the given length and a MIM
# finger of the given width and 30 um, from an operating point and an AC
# point at 1 MHz, with the kit's section of the corner.
proc kit_figures {section length width} {
    set folder [duiren::fresh filter_kit_$section]
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    duiren::spit [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\n"
    duiren::spit [file join $folder deck.spice] [join [list \
        "* Duiren filter test: one RF bar and one CF finger" \
        ".lib $kit $section" \
        ".temp 27" \
        "va a 0 0.01" \
        "xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=$length mult=1" \
        "vb b 0 dc 0 ac 1" \
        "xc b 0 sky130_fd_pr__cap_mim_m3_1 W=$width L=30 MF=1" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let ohms = 0.01 / abs(i(va))" \
        "print ohms" \
        "ac lin 1 1e6 1e6" \
        "let farads = abs(i(vb)) / (2 * pi * 1e6)" \
        "print farads" \
        ".endc" \
        ".end"] \n]
    set home [pwd]
    cd $folder
    lassign [duiren::run ngspice -b deck.spice] code output error
    cd $home
    if {$code != 0 || ![regexp -line {^ohms = (\S+)$} $output -> ohms] || ![regexp -line {^farads = (\S+)$} $output -> farads]} {
        error "ngspice exited $code without both figures: $output$error"
    }
    return [list $ohms $farads]
}

test filter-1.1 {the xhigh_po sheet resistance of the three resistor corners reads as the kit's files do by hand} -body {
    # parameters_res_nom.spice:  sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0}
    # parameters_res_high.spice: sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0}
    # parameters_res_low.spice:  sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*-300.0}
    list [duiren::kit::xhigh_sheet nom] [duiren::kit::xhigh_sheet high] [duiren::kit::xhigh_sheet low]
} -result {2000.0 2300.0 1700.0}

test filter-1.2 {a resistor corner other than nom, high or low, an absent kit, a garbled and a zero sheet fail} -body {
    list [refused {duiren::kit::xhigh_sheet typical} {^the resistor corner 'typical' is not nom, high or low$}] \
        [refused {duiren::kit::xhigh_sheet nom {} nokit} {^there is no kit nokit in }] \
        [refused {duiren::kit::xhigh_sheet high [file join $cases res_zero]} {^cannot read the kit's resistor corner }] \
        [refused {duiren::kit::xhigh_sheet nom [file join $cases res_garbled]} {^cannot read sw_sky130_fd_pr__res_xhigh_po_rs in }] \
        [refused {duiren::kit::xhigh_sheet nom [file join $cases res_zero]} {is not positive$}]
} -result {refused refused refused refused refused}

test filter-2.1 {RF and CF of the engine are within 0.5 % of the kit's models in ngspice at the three resistor and capacitor corners} -body {
    # The sections tt, hh and ll of sky130.lib.spice carry the nominal, high
    # and low resistor and capacitor corners with the typical transistors.
    set misses {}
    foreach {section corner} {tt nom hh high ll low} {
        foreach {length width} {2.74 15.92 20 4} {
            lassign [kit_figures $section $length $width] ohms farads
            set rf [duiren::sizing::rf_value $length [duiren::kit::xhigh_sheet $corner]]
            set cf [duiren::sizing::mim_value [duiren::kit::mim $corner] $width 30 1]
            puts [format "filter.test:   %s, %g um bar %.5g Ohm from ngspice, %.5g from the engine; %g um finger %.5g F, %.5g" \
                $section $length $ohms $rf $width $farads $cf]
            if {![duiren::near $rf $ohms 0.005] || ![duiren::near $cf $farads 0.005]} {
                lappend misses $section/$length
            }
        }
    }
    set misses
} -result {}

# Size the committed core once
set design [duiren::sizing::solve_core $target $tt 8 8]
set ideal [duiren::sizing::solve_cf $design $tt]
set loose [dict replace $design target [dict replace $target tolerance_pct {l 5 q 10 f0 1000}]]

test filter-3.1 {an RF bar just under the least length is refused and one just over is drawn} -body {
    set under [dict replace $ideal rf [duiren::sizing::rf_value 0.99 2000.0]]
    set over [dict replace $ideal rf [duiren::sizing::rf_value 1.01 2000.0]]
    list [refused {duiren::sizing::draw_filter $loose $tt $under} {needs an xhigh_po bar of 0\.99 um, shorter than}] \
        [dict get [duiren::sizing::draw_filter $loose $tt $over] rf_l]
} -result {refused 1.01}

test filter-3.2 {a CF finger just under the generator's least width is refused and one just over is drawn} -body {
    set mim [dict get $tt mim]
    set under [dict replace $ideal cf [duiren::sizing::mim_value $mim 1.99 30 1]]
    set over [dict replace $ideal cf [duiren::sizing::mim_value $mim 2.01 30 1]]
    set drawn [duiren::sizing::draw_filter $loose $tt $over]
    list [refused {duiren::sizing::draw_filter $loose $tt $under} {needs a MIM finger of 1\.99 um, narrower than}] \
        [dict get $drawn cf_w] [dict get $drawn cf_nf]
} -result {refused 2.01 1}

test filter-3.3 {the drawn filter of the committed core takes its corner's RF and CF} -body {
    set drawn [duiren::sizing::draw_filter $design $tt $ideal]
    set high [dict replace $tt res_sheet 2300.0 mim [duiren::kit::mim high]]
    set corner [duiren::sizing::corner_filter $high $drawn]
    list [duiren::near [dict get $corner rf] [duiren::sizing::rf_value [dict get $drawn rf_l] 2300.0] 1e-12] \
        [duiren::near [dict get $corner cf] [duiren::sizing::mim_value [duiren::kit::mim high] [dict get $drawn cf_w] 30.0 [dict get $drawn cf_nf]] 1e-12] \
        [expr {[dict get $corner rf] > [dict get $drawn rf] && [dict get $corner cf] > [dict get $drawn cf]}]
} -result {1 1 1}

# Stand in an ideal parallel tank for the band-pass
# H = G/(G + g + j*w*C + 1/(j*w*L)) has its -3 dB points where the
# imaginary part equals G + g, so f0/bandwidth = w0*C/(G + g) exactly.
proc ideal_tank {body} {
    rename duiren::equations::bandpass duiren::equations::bandpass_kept
    proc duiren::equations::bandpass {p rf cf c_load omega} {
        set g [expr {1.0 / $rf + [dict get $p g]}]
        set im [expr {$omega * $cf - 1.0 / ($omega * [dict get $p l])}]
        return [duiren::equations::divide [duiren::equations::complex [expr {1.0 / $rf}]] \
            [duiren::equations::complex $g $im]]
    }
    set status [catch {uplevel 1 $body} result options]
    rename duiren::equations::bandpass {}
    rename duiren::equations::bandpass_kept duiren::equations::bandpass
    return -options $options $result
}

test filter-4.1 {the filter Q of an ideal tank is w0*C/(G + g) by hand, for a wide and a narrow band} -body {
    # L 300 uH and C 3.377 pF give 5.000 MHz. With RF 20 kOhm and g 30 uS,
    # Q = 2*pi*5e6*3.377e-12/80e-6 = 1.3262; with g 250 uS, 0.35366.
    ideal_tank {
        set found {}
        foreach {g want} {30e-6 1.3262 250e-6 0.35366} {
            set p [dict create g $g l 300e-6]
            lassign [duiren::sizing::bandpass_peak $p 20e3 3.377e-12 0.0 5e6] f0 gain
            set q [dict get [duiren::sizing::bandpass_q $p 20e3 3.377e-12 0.0 $f0 $gain] q]
            lappend found [duiren::near $q $want 1e-3] [duiren::near $f0 5.0e6 1e-3]
        }
        set found
    }
} -result {1 1 1 1}

test filter-4.2 {a response that never falls 3 dB within two decades has no filter Q} -body {
    # A tank of 1 kH and 1e-18 F stays above 1 MOhm from 50 kHz to
    # 500 MHz, far above RF, so the gain stays near 1.
    ideal_tank {
        set p [dict create g 0.0 l 1e3]
        list [catch {duiren::sizing::bandpass_q $p 20e3 1e-18 0.0 5e6 1.0} message] \
            [regexp {stays above the peak gain over sqrt\(2\) two decades from its peak} $message]
    }
} -result {1 1}

cleanupTests
