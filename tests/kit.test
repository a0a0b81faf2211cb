# Kit reading tests

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $duiren::root sizing size.tcl]

# Name the cases and the kit's generator Tcl
# The kit comes from PDK_ROOT, as in the Makefile, so an unset PDK_ROOT
# fails these tests.
set cases [file join $duiren::cases kit]
set generator_tcl [file join [duiren::kit::folder] libs.tech magic sky130A.tcl]
puts "kit.test: reading the kit in [duiren::kit::folder]"

# Check a refusal of the kit reading
proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message options]} {
        return "accepted: $message"
    }
    set code [dict get $options -errorcode]
    if {[lrange $code 0 1] ne {DUIREN KIT} || ![regexp -- $pattern $message]} {
        return "wrong failure ($code): $message"
    }
    return refused
}

# Give the capacitance of one finger
proc finger {figures w l} {
    set fringe [dict get $figures fringe_um]
    return [expr {[dict get $figures area_f_um2] * ($w + $fringe) * ($l + $fringe)}]
}

test kit-1.1 {the three capacitor corners read as the kit's files do by hand} -body {
    # parameters_cap_nom.spice:  sw_cap_mim_ca = {2e-15+corner_factor*0.0}
    #                            sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}
    # parameters_cap_high.spice: sw_cap_mim_ca = {2e-15+corner_factor*2.299999999999998e-16}
    #                            sw_cap_mim_dw = {1.5e-07+corner_factor*9.499999999999999e-08}
    # parameters_cap_low.spice:  sw_cap_mim_ca = {2e-15+corner_factor*-2.2000000000000002e-16}
    #                            sw_cap_mim_dw = {1.5e-07+corner_factor*-9.499999999999999e-08}
    # With corner_factor = 1 and dw in um:
    #   nom  2.00e-15 F/um2, 0.150 um
    #   high 2.23e-15 F/um2, 0.245 um
    #   low  1.78e-15 F/um2, 0.055 um
    set found {}
    foreach {cap area fringe} {nom 2.0e-15 0.150 high 2.23e-15 0.245 low 1.78e-15 0.055} {
        set figures [duiren::kit::mim $cap]
        lappend found $cap [duiren::near [dict get $figures area_f_um2] $area 1e-9] \
            [duiren::near [dict get $figures fringe_um] $fringe 1e-9]
    }
    set found
} -result {nom 1 1 high 1 1 low 1 1}

test kit-1.2 {a finger at the high corner holds more than at nominal, and at the low corner less} -body {
    # A 20 x 30 um finger: high 2.23e-15*20.245*30.245 = 1.3655 pF,
    # nominal 2e-15*20.15*30.15 = 1.2150 pF, low 1.78e-15*20.055*30.055 = 1.0729 pF.
    set high [finger [duiren::kit::mim high] 20 30]
    set nominal [finger [duiren::kit::mim nom] 20 30]
    set low [finger [duiren::kit::mim low] 20 30]
    list [duiren::near $high 1.3655e-12 1e-4] [duiren::near $nominal 1.2150e-12 1e-4] \
        [duiren::near $low 1.0729e-12 1e-4]
} -result {1 1 1}

test kit-1.3 {a corner term of either sign and the statistical term are read as written} -body {
    # {3e-15+corner_factor*-5e-16} is 2.5e-15, and {2e-07+corner_factor*1e-08}
    # is 2.1e-07 m, 0.21 um.
    set figures [duiren::kit::mim nom [file join $cases partial]]
    list [duiren::near [dict get $figures area_f_um2] 2.5e-15 1e-12] \
        [duiren::near [dict get $figures fringe_um] 0.21 1e-12]
} -result {1 1}

test kit-2.1 {a missing capacitor corner file fails} -body {
    refused {duiren::kit::mim high [file join $cases partial]} \
        {^cannot read the kit's capacitor corner .*/partial/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice$}
} -result refused

test kit-2.2 {a garbled value fails} -body {
    refused {duiren::kit::mim nom [file join $cases garbled]} \
        {^cannot read sw_cap_mim_ca in .*parameters_cap_nom.spice: '.param sw_cap_mim_ca = \{2e-15x\+corner_factor\*0.0\}'$}
} -result refused

test kit-2.3 {a missing parameter fails} -body {
    refused {duiren::kit::mim nom [file join $cases no_parameter]} \
        {^.*parameters_cap_nom.spice does not set sw_cap_mim_dw$}
} -result refused

test kit-2.4 {a parameter set twice fails} -body {
    refused {duiren::kit::mim nom [file join $cases twice]} \
        {^.*parameters_cap_nom.spice sets sw_cap_mim_ca twice$}
} -result refused

test kit-2.5 {a value past the floating-point range fails} -body {
    refused {duiren::kit::mim nom [file join $cases overflow]} \
        {^cannot read sw_cap_mim_ca in .*: '.param sw_cap_mim_ca = \{1e400\+corner_factor\*0.0\}'$}
} -result refused

test kit-2.6 {a capacitance of zero fails} -body {
    refused {duiren::kit::mim nom [file join $cases zero]} \
        {^.*parameters_cap_nom.spice gives a MIM capacitance of 0.0 F/um2, which is not positive$}
} -result refused

test kit-2.7 {a kit name that is not installed fails} -body {
    refused {duiren::kit::mim nom {} nokit} {^there is no kit nokit in }
} -result refused

test kit-2.8 {an unset PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set result [refused {duiren::kit::mim nom} {^PDK_ROOT is not set, so the kit cannot be found$}]
    set ::env(PDK_ROOT) $saved
    set result
} -result refused

test kit-2.9 {a capacitor setting other than nom, high or low fails} -body {
    refused {duiren::kit::mim typical} {^the capacitor corner 'typical' is not nom, high or low$}
} -result refused

test kit-3.1 {the MIM limits of the engine and the emitter are the kit generator's} -body {
    # The generator's defaults proc returns a dict with wmin, wmax, lmin and
    # lmax, and its check proc clamps a finger to them.
    set text [duiren::slurp $generator_tcl]
    if {![regexp {proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults \{\} \{\s*return \{([^\}]*)\}} $text -> defaults]} {
        error "no defaults of sky130_fd_pr__cap_mim_m3_1 in $generator_tcl"
    }
    set defaults [string map {\\\n " "} $defaults]
    set emitter [duiren::slurp [file join $duiren::root sizing emit_schematics.tcl]]
    if {![regexp {\n\s*cap_mim_m3_1\s+(\{[^\}]*\})} $emitter -> emitted]} {
        error "no cap_mim_m3_1 in the emitter's models"
    }
    set emitted [lindex $emitted 0]
    list [expr {[dict get $defaults wmin] == $duiren::sizing::mim_width_min}] \
        [expr {[dict get $defaults wmax] == $duiren::sizing::mim_width_max}] \
        [expr {[dict get $defaults lmax] == $duiren::sizing::mim_length}] \
        [expr {[dict get $defaults wmin] == [dict get $emitted wmin]}] \
        [expr {[dict get $defaults wmax] == [dict get $emitted wmax]}] \
        [expr {[dict get $defaults lmin] == [dict get $emitted lmin]}] \
        [expr {[dict get $defaults lmax] == [dict get $emitted lmax]}]
} -result {1 1 1 1 1 1 1}

test kit-3.2 {each corner takes its capacitor setting from the corner list, and an unlisted corner fails} -body {
    set found {}
    foreach corner {tt ss_hot ff_cold fs_cold} {
        lappend found $corner [duiren::sizing::corner_cap $duiren::root $corner]
    }
    lappend found [catch {duiren::sizing::corner_cap $duiren::root nocorner} message] $message
} -result {tt nom ss_hot high ff_cold low fs_cold nom 1 {the corner list gives no capacitor setting for nocorner}}

test kit-4.1 {the temperature models of the kit's xhigh_po bar read as its file gives them} -body {
    # models_resistors.spice, in sky130_fd_pr__res_xhigh_po:
    #   .model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
    #   .model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
    duiren::kit::xhigh_temperature
} -result {body {tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25} head {tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25}}

test kit-4.2 {the models of the bar are taken from its own subcircuit, not from another resistor's} -body {
    duiren::kit::xhigh_temperature [file join $cases res_models_good]
} -result {body {tc1 = -2e-3 tc2 = 1e-6 tnom = 25} head {tc1 = -4e-4 tc2 = -1e-5 tnom = 25}}

foreach {name pattern} {
    res_models_no_tnom    {gives the model resbody of sky130_fd_pr__res_xhigh_po no tnom$}
    res_models_head_twice {gives sky130_fd_pr__res_xhigh_po 2 models reshead, not one$}
    res_models_no_bar     {holds no whole subcircuit sky130_fd_pr__res_xhigh_po$}
    res_models_open       {holds no whole subcircuit sky130_fd_pr__res_xhigh_po$}
    partial               {^cannot read the kit's resistor models .*/partial/sky130A/libs.tech/combined/continuous/models_resistors.spice$}
} {
    test kit-4.3.$name "the temperature models of the bar fail: $name" -body {
        refused {duiren::kit::xhigh_temperature [file join $cases $name]} $pattern
    } -result refused
}

cleanupTests
