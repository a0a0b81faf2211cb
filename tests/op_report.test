# Operating-point report tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass skip error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases op_report]
cd $root
source [file join $root xschem tb op_report.tcl]

set devices [op_report::read_devices [file join $cases design.tcl]]

# Parse and classify one case
proc classify_case {name} {
    global cases devices
    set text [op_report::read_text [file join $cases $name.txt]]
    return [op_report::classify_all [op_report::parse_figures $text $devices] $devices]
}

# Give the region and headroom of one device
proc region_of {name device} {
    set entry [dict get [classify_case $name] $device]
    return [list [dict get $entry region] [format %.4f [dict get $entry headroom]]]
}

# Give the error of a call
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Read the corners

test corners-1 {the corners of a limits file in order} -body {
    op_report::parse_corners [op_report::read_text [file join $cases limits.toml]]
} -result {tt ss_cold fs_cold}

test corners-2 {the locked limits name the eleven sign-off corners} -body {
    op_report::parse_corners [op_report::read_text [file join $root signoff duiren.limits.toml]]
} -result {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}

test corners-3 {an unquoted corner name fails} -body {
    failure {op_report::parse_corners [op_report::read_text [file join $cases limits_unquoted.toml]]}
} -match glob -result {line 10: corner name ss_cold is not a plain quoted name}

test corners-4 {a corner without a name before another table fails} -body {
    failure {op_report::parse_corners [op_report::read_text [file join $cases limits_unnamed_middle.toml]]}
} -result {line 13: the corner before it has no name}

test corners-5 {a last corner without a name fails} -body {
    failure {op_report::parse_corners [op_report::read_text [file join $cases limits_unnamed_last.toml]]}
} -result {the last corner has no name}

test corners-6 {a corner named twice fails} -body {
    failure {op_report::parse_corners [op_report::read_text [file join $cases limits_duplicate.toml]]}
} -result {line 21: corner tt appears twice}

test corners-7 {a line of another form fails} -body {
    failure {op_report::parse_corners [op_report::read_text [file join $cases limits_multiline.toml]]}
} -result {line 18: cannot read ""tt","}

test corners-8 {two names in one corner fail} -body {
    failure {op_report::parse_corners [op_report::read_text [file join $cases limits_two_names.toml]]}
} -result {line 11: a second name in one corner}

test corners-9 {a limits file without corners fails} -body {
    failure {op_report::parse_corners [op_report::read_text [file join $cases limits_no_corner.toml]]}
} -result {no corner found}

test corners-10 {a missing limits file fails} -body {
    failure {op_report::read_text [file join $cases no_such_limits.toml]}
} -match glob -result {cannot read *no_such_limits.toml}

# Read the design

test design-1 {the devices of the design} -body {
    dict keys $devices
} -result {M1 M2 MR C1 MD MN MAF SAF MAC2 SAC2 MPF SPF MPC0 SPC0 MPC1 SPC1 MAO MDB MNB RP CP MB1 MBR MQ MD2 RN CN MB2}

test design-2 {a design without devices fails} -body {
    failure {op_report::read_devices [file join $cases design_no_devices.tcl]}
} -match glob -result {cannot read the devices of *design_no_devices.tcl: *}

test design-3 {a device without its drain fails} -body {
    failure {op_report::read_devices [file join $cases design_no_drain.tcl]}
} -result {device MB1 has no d}

test design-4 {a missing design fails} -body {
    failure {op_report::read_devices [file join $cases no_such_design.tcl]}
} -match glob -result {cannot read the devices of *: cannot read *no_such_design.tcl}

# Parse the figures

test figures-1 {a whole log gives every figure} -body {
    set text [op_report::read_text [file join $cases tt.txt]]
    set figures [op_report::parse_figures $text $devices]
    list [dict size $figures] [dict get $figures mb1_vds] [dict get $figures c1_vds]
} -result {104 0.7943 0.0}

test figures-2 {a missing figure fails} -body {
    failure {classify_case missing_figure}
} -result {missing figure mb2_vth}

test figures-3 {a garbled number fails} -body {
    failure {classify_case garbled_figure}
} -result {line 106: figure mb1_vdsat has no number: "2.0l00000000e-01"}

test figures-4 {a figure printed as nan fails} -body {
    failure {classify_case nan_figure}
} -result {line 17: figure m1_vds has no number: "nan"}

test figures-5 {a figure without a value fails} -body {
    failure {classify_case empty_figure}
} -result {line 105: figure mb1_vds has no number: ""}

test figures-6 {a figure line without an equals sign fails} -body {
    failure {classify_case cut_figure}
} -result {line 105: cannot read figure mb1_vds in "mb1_vds 7.9430000000e-01"}

test figures-7 {a figure of an unknown device fails} -body {
    failure {classify_case unexpected_figure}
} -result {line 121: unexpected figure mx_vds}

test figures-8 {a figure printed twice fails} -body {
    failure {classify_case duplicate_figure}
} -result {line 121: figure m1_vds is printed twice}

test figures-9 {a simulator error in the log fails} -body {
    failure {classify_case simulator_error}
} -match glob -result {line 121: the simulator reports "Error: no such device*}

test figures-10 {an empty log fails} -body {
    failure {classify_case empty}
} -result {missing figure m1_vds}

# Classify the regions

test region-1 {every device of the typical case is in its region} -body {
    set result {}
    dict for {name entry} [classify_case tt] {
        lappend result $name [dict get $entry region]
    }
    set result
} -result {M1 saturation M2 saturation MR saturation C1 inversion MD saturation MN saturation MAF saturation SAF closed MAC2 {open leg} SAC2 open MPF saturation SPF closed MPC0 saturation SPC0 closed MPC1 saturation SPC1 closed MAO saturation MDB saturation MNB saturation CP inversion MB1 saturation MBR saturation MQ saturation MD2 saturation CN inversion MB2 saturation}

test region-2 {MB1 with 1 mV less than VDS,sat is linear} -body {
    region_of mb1_linear MB1
} -result {linear -0.0010}

test region-3 {MB1 with 1 mV more than VDS,sat is saturated} -body {
    region_of mb1_saturated MB1
} -result {saturation 0.0010}

test region-4 {MB2 with 1 mV less than VDS,sat is linear} -body {
    region_of mb2_linear MB2
} -result {linear -0.0010}

test region-5 {MB2 with 1 mV more than VDS,sat is saturated} -body {
    region_of mb2_saturated MB2
} -result {saturation 0.0010}

test region-6 {M2 1 mV below its threshold is in subthreshold} -body {
    lindex [region_of m2_subthreshold M2] 0
} -result subthreshold

test region-7 {M2 1 mV above its threshold is saturated} -body {
    lindex [region_of m2_on M2] 0
} -result saturation

test region-8 {MPF 1 mV below its threshold is in subthreshold} -body {
    lindex [region_of mpf_subthreshold MPF] 0
} -result subthreshold

test region-9 {MPF 1 mV above its threshold is saturated} -body {
    lindex [region_of mpf_on MPF] 0
} -result saturation

test region-10 {C1 1 mV below its threshold is not inverted} -body {
    lindex [region_of c1_no_inversion C1] 0
} -result {no inversion}

test region-11 {C1 1 mV above its threshold is inverted} -body {
    lindex [region_of c1_inversion C1] 0
} -result inversion

# Classify the switches and the code legs

# Give the region and miss flag of one device
proc state_of {name device} {
    set entry [dict get [classify_case $name] $device]
    return [list [dict get $entry region] [dict get $entry miss]]
}

test switch-1 {the gate levels at code 4 and code 3 follow the bits of the code} -body {
    set result {}
    foreach code {4 3} {
        set op_report::code $code
        foreach net {code0 code1 code2 vss vdd pbias} {
            lappend result [op_report::gate_level $net]
        }
    }
    set op_report::code 4
    set result
} -result {0 0 1 0 1 {} 1 1 0 0 1 {}}

test switch-2 {SPC0, which code 4 closes, 1 mV above its threshold is closed and no miss} -body {
    state_of spc0_closed SPC0
} -result {closed 0}

test switch-3 {SPC0, which code 4 closes, 1 mV below its threshold is open and a miss} -body {
    state_of spc0_open SPC0
} -result {open 1}

test switch-4 {SAC2, which code 4 opens, 1 mV below its threshold is open and no miss} -body {
    state_of sac2_open SAC2
} -result {open 0}

test switch-5 {SAC2, which code 4 opens, 1 mV above its threshold is closed and a miss} -body {
    state_of sac2_closed SAC2
} -result {closed 1}

test switch-6 {MPC0 behind the closed SPC0, 1 mV below its threshold, is in subthreshold and a miss} -body {
    state_of mpc0_subthreshold MPC0
} -result {subthreshold 1}

test switch-7 {MPC0 behind the closed SPC0, 1 mV above its threshold, is saturated} -body {
    state_of mpc0_on MPC0
} -result {saturation 0}

test switch-8 {the code-4 log judged at code 3 misses the three code switches and the leg of SAC2} -body {
    set op_report::code 3
    set results [dict create tt [classify_case tt]]
    set op_report::code 4
    set found {}
    foreach miss [op_report::misses $results tt] {
        lassign $miss corner name region headroom
        lappend found [list $name $region]
    }
    set found
} -result {{MAC2 subthreshold} {SAC2 open} {SPC0 closed} {SPC1 closed}}

test switch-9 {the resistors are neither expected in the log nor classified} -body {
    set result [classify_case tt]
    list [dict exists $result RP] [dict exists $result RN] [dict size $result]
} -result {0 0 26}

# Pick the worst headroom and the misses

test worst-1 {the least headroom wins with the lower corner second} -body {
    set results [dict create a [classify_case corner_a] b [classify_case corner_b]]
    set mb1 [op_report::worst $results {a b} MB1]
    set mb2 [op_report::worst $results {a b} MB2]
    format "%s %.3f %s %.3f" {*}$mb1 {*}$mb2
} -result {b 0.380 a 0.700}

test worst-2 {the least headroom wins with the lower corner first} -body {
    set results [dict create a [classify_case corner_a] b [classify_case corner_b]]
    set mb1 [op_report::worst $results {b a} MB1]
    set mb2 [op_report::worst $results {b a} MB2]
    format "%s %.3f %s %.3f" {*}$mb1 {*}$mb2
} -result {b 0.380 a 0.700}

test worst-3 {a corner without results fails} -body {
    set results [dict create a [classify_case corner_a]]
    failure {op_report::worst $results {a b} MB1}
} -result {corner b has no headroom for MB1}

test misses-1 {every device out of its region is a miss} -body {
    set results [dict create tt [classify_case tt] ss_cold [classify_case mb1_linear] \
        fs_cold [classify_case c1_no_inversion]]
    set found {}
    foreach miss [op_report::misses $results {tt ss_cold fs_cold}] {
        lassign $miss corner name region headroom
        lappend found [list $corner $name $region]
    }
    set found
} -result {{ss_cold MB1 linear} {fs_cold C1 {no inversion}}}

test misses-2 {a missing corner fails} -body {
    set results [dict create tt [classify_case tt]]
    failure {op_report::misses $results {tt ss_cold}}
} -result {missing corner ss_cold}

# Run signoff

test run-1 {a corner that signoff does not know fails} -body {
    set folder [file join $root build op_report_test]
    failure {op_report::run_corner [file join $root signoff duiren.toml] nosuch $folder $devices}
} -match glob -result {signoff sim failed at nosuch: *}

test run-2 {a missing configuration fails} -body {
    set folder [file join $root build op_report_test]
    failure {op_report::run_corner [file join $cases no_such.toml] tt $folder $devices}
} -match glob -result {signoff sim failed at tt: *}

# Report and set the exit status
set failed $::tcltest::numTests(Failed)
cleanupTests
if {[file normalize $argv0] eq [file normalize [info script]] && $failed > 0} {
    exit 1
}
