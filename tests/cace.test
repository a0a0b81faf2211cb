# Tests of the CACE datasheet run

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Name the inputs
set cases [file join $duiren::cases cace]
set datasheet [file join $duiren::root cace duiren_bandpass.yaml]
set templates [file join $duiren::root cace templates]
set runner [file join $duiren::root cace run_cace.py]
set venv_python [file join $duiren::root build cace-venv bin python]
set system_python /usr/bin/python3
if {![file executable $venv_python]} {
    puts "cace.test: no $venv_python: run make cace-venv first"
}
testConstraint venv [file executable $venv_python]

# Make a folder of tools on a PATH of its own
# Each named tool is a link to the real one, so a missing tool is missing
# from this PATH only.
proc tool_folder {name tools} {
    set folder [duiren::fresh cace/$name]
    foreach tool $tools {
        set real [auto_execok $tool]
        if {$real eq ""} {
            error "$tool is not on this machine's PATH"
        }
        file link -symbolic [file join $folder $tool] [lindex $real 0]
    }
    return $folder
}

# Run the tool check with a PATH and PDK_ROOT of its own
# Only the two entries are saved and put back, because unsetting the whole
# env array cuts Tcl's link to the environment of later commands.
proc check_tools {path pdk_root} {
    global runner system_python env
    set saved_path $env(PATH)
    set saved_root [expr {[info exists env(PDK_ROOT)] ? [list $env(PDK_ROOT)] : ""}]
    set env(PATH) $path
    if {$pdk_root eq ""} {
        unset -nocomplain env(PDK_ROOT)
    } else {
        set env(PDK_ROOT) $pdk_root
    }
    set result [duiren::run $system_python $runner --check-tools]
    set env(PATH) $saved_path
    if {$saved_root eq ""} {
        unset -nocomplain env(PDK_ROOT)
    } else {
        set env(PDK_ROOT) [lindex $saved_root 0]
    }
    return $result
}

set kit_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]

test cace-1.1 {the tool check passes with ngspice, xschem and magic on the PATH and PDK_ROOT exported} -body {
    lassign [check_tools [tool_folder all {ngspice xschem magic}] $kit_root] code stdout stderr
    list $code [string match "*tools found*" $stdout]
} -result {0 1}

test cace-1.2 {a missing ngspice fails the check and is named, and the tools found are not} -body {
    lassign [check_tools [tool_folder no_ngspice {xschem magic}] $kit_root] code stdout stderr
    list $code [string match "*ngspice is not on the PATH*" $stderr] [string match "*xschem is not*" $stderr] \
        [string match "*CACE was not started*" $stderr]
} -result {1 1 0 1}

test cace-1.3 {a missing magic fails the check and is named} -body {
    lassign [check_tools [tool_folder no_magic {ngspice xschem}] $kit_root] code stdout stderr
    list $code [string match "*magic is not on the PATH*" $stderr] [string match "*ngspice is not*" $stderr]
} -result {1 1 0}

test cace-1.4 {a missing xschem fails the check and is named} -body {
    lassign [check_tools [tool_folder no_xschem {ngspice magic}] $kit_root] code stdout stderr
    list $code [string match "*xschem is not on the PATH*" $stderr]
} -result {1 1}

test cace-1.5 {PDK_ROOT not exported fails the check} -body {
    lassign [check_tools [tool_folder all_unset {ngspice xschem magic}] ""] code stdout stderr
    list $code [string match "*PDK_ROOT is not exported*" $stderr]
} -result {1 1}

test cace-1.6 {a PDK_ROOT without sky130A fails the check} -body {
    set empty [duiren::fresh cace/nokit_root]
    lassign [check_tools [tool_folder all_nokit {ngspice xschem magic}] $empty] code stdout stderr
    list $code [string match "*holds no sky130A*" $stderr]
} -result {1 1}

# Read the templates that the datasheet names
proc named_templates {path} {
    set names {}
    foreach {all name} [regexp -all -inline -line {^\s*template:\s*(\S+)\s*$} [duiren::slurp $path]] {
        lappend names $name
    }
    return [lsort -unique $names]
}

test cace-2.1 {every template that the datasheet names exists} -body {
    set names [named_templates $datasheet]
    set missing {}
    foreach name $names {
        if {![file isfile [file join $templates $name]]} {
            lappend missing $name
        }
    }
    list [expr {[llength $names] >= 6}] $missing
} -result {1 {}}

test cace-2.2 {every template is an xschem schematic whose control block ends with quit 1 after a failure and writes its row to the CACE data file} -body {
    set problems {}
    foreach name [named_templates $datasheet] {
        set text [duiren::slurp [file join $templates $name]]
        if {[file extension $name] ne ".sch" || ![string match "v \{xschem version=*" $text]} {
            lappend problems "$name is no xschem schematic"
            continue
        }
        if {![regexp {\.control\n(.*)\n\.endc} $text -> control]} {
            lappend problems "$name has no control block"
            continue
        }
        set lines [split [string trim $control] \n]
        if {[lindex $lines end] ne "quit 1"} {
            lappend problems "$name ends its control block with '[lindex $lines end]'"
        }
        if {![string match {*CACE\\\{simpath\\\}/CACE\\\{filename\\\}_CACE\\\{N\\\}.data*} $control]} {
            lappend problems "$name writes no CACE data file"
        }
        if {[string match "*num_threads*" $control]} {
            lappend problems "$name sets its own thread count"
        }
    }
    set problems
} -result {}

test cace-2.3 {the committed primitive symbol of the inductor equals a fresh copy of the emitted symbol} -body {
    set fresh [file join [duiren::fresh cace/symbol] duiren_inductor.sym]
    lassign [duiren::tcl cace/primitive_symbol.tcl xschem/duiren_inductor.sym $fresh] code stdout stderr
    set committed [duiren::slurp [file join $templates duiren_inductor.sym]]
    list $code [expr {[duiren::slurp $fresh] eq $committed}] [string match "*type=primitive*" $committed]
} -result {0 1 1}

test cace-2.4 {the primitive copy refuses a symbol that is no subcircuit} -body {
    set folder [duiren::fresh cace/symbol_primitive]
    set input [file join $folder primitive.sym]
    duiren::spit $input [string map {type=subcircuit type=primitive} [duiren::slurp [file join $duiren::root xschem duiren_inductor.sym]]]
    lassign [duiren::tcl cace/primitive_symbol.tcl $input [file join $folder out.sym]] code stdout stderr
    list $code [string match "*type=subcircuit exactly once*" $stderr] [file exists [file join $folder out.sym]]
} -result {1 1 0}

# Write the corner library of a limits file
proc corners {limits} {
    set out [file join [duiren::fresh cace/corners] corners.lib]
    lassign [duiren::tcl cace/corners.tcl $limits $out] code stdout stderr
    set text [expr {[file exists $out] ? [duiren::slurp $out] : ""}]
    return [list $code $text $stderr]
}

test cace-3.1 {the corner library has one section a corner of the specification, with its temperature and its resistor and capacitor corner} -body {
    lassign [corners [file join $duiren::root signoff duiren.limits.toml]] code text stderr
    set sections [regexp -all -inline -line {^\.lib (\S+)$} $text]
    regexp {\.lib ss_hot\n(.*?)\.endl ss_hot} $text -> ss_hot
    regexp {\.lib ff_cold\n(.*?)\.endl ff_cold} $text -> ff_cold
    regexp {\.lib sf_hot\n(.*?)\.endl sf_hot} $text -> sf_hot
    list $code [expr {[llength $sections] / 2}] \
        [regexp {parameters_fet_ss\.spice} $ss_hot] [regexp {parameters_res_high} $ss_hot] [regexp {res_high__cap_high\.spice} $ss_hot] [regexp {\.temp 125\n} $ss_hot] \
        [regexp {parameters_fet_ff\.spice} $ff_cold] [regexp {res_low__cap_low\.spice} $ff_cold] [regexp {\.temp -40\n} $ff_cold] \
        [regexp {parameters_fet_sf\.spice} $sf_hot] [regexp {res_typical__cap_typical\.spice} $sf_hot] [regexp {parameters_res_nom} $sf_hot]
} -result {0 11 1 1 1 1 1 1 1 1 1 1}

test cace-3.2 {a corner without a temperature, of a process that is no SKY130 corner, or with res but no cap is refused, and so is a file without corners} -body {
    set result {}
    foreach {name message} {
        limits_no_temp.toml {has no temp}
        limits_nokit_process.toml {not one of tt ss ff sf fs}
        limits_res_only.toml {sets only one of res and cap}
        limits_no_corner.toml {holds no}
        no_such_file.toml {no limits file}
    } {
        lassign [corners [file join $cases $name]] code text stderr
        lappend result [list $name $code [string match "*$message*" $stderr] [expr {$text eq ""}]]
    }
    set result
} -result {{limits_no_temp.toml 1 1 1} {limits_nokit_process.toml 1 1 1} {limits_res_only.toml 1 1 1} {limits_no_corner.toml 1 1 1} {no_such_file.toml 1 1 1}}

# Write the prediction parameters of a table
proc prediction {tsv} {
    set out [file join [duiren::fresh cace/prediction] prediction.spice]
    lassign [duiren::tcl cace/prediction.tcl $tsv $out] code stdout stderr
    set text [expr {[file exists $out] ? [duiren::slurp $out] : ""}]
    return [list $code $text $stderr]
}

test cace-4.1 {the prediction parameters give the frequency and each corner's L and Q as in the table} -body {
    lassign [prediction [file join $cases prediction_good.tsv]] code text stderr
    list $code [regexp -line {^\.param frequency_hz=1000000$} $text] \
        [regexp -line {^\.param l_predicted_uh_tt=300\.07 q_predicted_tt=2\.3637$} $text] \
        [regexp -line {^\.param l_predicted_uh_ss_hot=461\.16 q_predicted_ss_hot=1\.8696$} $text] \
        [regexp -line {^\.csparam q_predicted_ss_hot=\{q_predicted_ss_hot\}$} $text]
} -result {0 1 1 1 1}

test cace-4.2 {a garbled row, a negative L, a wrong header, two frequencies and a missing table are refused} -body {
    set result {}
    foreach {name message} {
        prediction_garbled.tsv {3 fields, not 4}
        prediction_negative.tsv {not a positive number}
        prediction_wrong_header.tsv {header is}
        prediction_two_frequencies.tsv {and another at}
        no_such_file.tsv {no prediction table}
    } {
        lassign [prediction [file join $cases $name]] code text stderr
        lappend result [list $name $code [string match "*$message*" $stderr] [expr {$text eq ""}]]
    }
    set result
} -result {{prediction_garbled.tsv 1 1 1} {prediction_negative.tsv 1 1 1} {prediction_wrong_header.tsv 1 1 1} {prediction_two_frequencies.tsv 1 1 1} {no_such_file.tsv 1 1 1}}

# Run the wrapper on a stand-in for cace
proc wrapper {stand_in} {
    global venv_python runner cases datasheet
    set folder [duiren::fresh cace/wrapper_[file rootname $stand_in]]
    return [duiren::run $venv_python $runner --cace [file join $cases $stand_in] --datasheet $datasheet \
        --schematic-parameters supply_current --runs [file join $folder runs] --out [file join $folder doc]]
}

test cace-5.1 {a cace that exits 0 but makes no run, as cace 2.13 does on a datasheet that it cannot read, is no pass} -constraints venv -body {
    lassign [wrapper cace_exit0_no_run.sh] code stdout stderr
    list $code [string match "*cace made no run folder*" $stdout] [string match "*FAIL on schematic*" $stdout]
} -result {1 1 1}

test cace-5.2 {a cace that exits 0 with a failed row is no pass} -constraints venv -body {
    lassign [wrapper cace_exit0_failed_row.sh] code stdout stderr
    list $code [string match "*supply_current.idd is 'Fail*" $stdout]
} -result {1 1}

test cace-5.3 {a cace that exits 2 is no pass} -constraints venv -body {
    lassign [wrapper cace_exit2.sh] code stdout stderr
    list $code [string match "*cace exited 2, and only 0 is a pass*" $stdout]
} -result {1 1}

test cace-5.4 {a cace that exits 0 with every expected row passed is a pass, and the datasheet records the run} -constraints venv -body {
    lassign [wrapper cace_exit0_passed_row.sh] code stdout stderr
    set page [duiren::slurp [file join $duiren::work cace wrapper_cace_exit0_passed_row doc datasheet.md]]
    list $code [string match "*PASS on schematic*" $stdout] [string match "*| schematic |*| 0 | pass |*" $page] \
        [string match "*91.393 uA*" $page] [string match "*not the typical corner*" $page]
} -result {0 1 1 1 1}

cleanupTests
