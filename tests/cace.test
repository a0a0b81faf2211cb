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
testConstraint netlist [file isfile [file join $duiren::root build netlist duiren_bandpass.spice]]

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

# Write the netlists with plain bars of a cell netlist
# The corner library is written from the specification's corners, as make
# cace writes it. The result is {exit-code stderr folder}.
source [file join $duiren::root xschem tb plain_bars.tcl]
set plain_cases [file join $cases plain_bars]
proc plain_bars {name netlist {library ""}} {
    set folder [duiren::fresh cace/plain_$name]
    if {$library eq ""} {
        set library [file join $folder corners.lib]
        lassign [duiren::tcl cace/corners.tcl [file join $duiren::root signoff duiren.limits.toml] $library] code stdout stderr
        if {$code != 0} {
            error "corners.tcl failed: $stderr"
        }
    }
    set out [file join $folder plain]
    lassign [duiren::tcl cace/plain_bars.tcl $netlist $library $out] code stdout stderr
    return [list $code $stderr $out]
}

# Read the resistors and bars of a netlist by name
proc resistors {text} {
    set found {}
    foreach {all name value} [regexp -all -inline -line {^(R\S+)\s+\S+\s+\S+\s+(\S+)$} $text] {
        dict set found $name $value
    }
    return $found
}

test cace-6.1 {every bar becomes a resistor of the bar's value at each corner's sheet, with its nodes, and nothing else changes} -body {
    lassign [plain_bars cell [file join $plain_cases cell.spice]] code stderr out
    set input [duiren::slurp [file join $plain_cases cell.spice]]
    set result [list $code [lsort [glob -nocomplain -tails -directory $out *.spice]]]
    foreach {corner res} {tt nom ss_hot high ff_cold low} {
        set text [duiren::slurp [file join $out $corner.spice]]
        set sheet [duiren::kit::xhigh_sheet $res]
        set found [resistors $text]
        set misses {}
        foreach {name length} {RRF 2.74 R6 35 RRP 350} {
            set want [duiren::sizing::rf_value $length $sheet]
            if {![dict exists $found $name] || ![duiren::near [dict get $found $name] $want 1e-9]} {
                lappend misses "$name [expr {[dict exists $found $name] ? [dict get $found $name] : {missing}}], not $want"
            }
        }
        set kept [lsearch -all -inline -not -regexp [split $input \n] {sky130_fd_pr__res_xhigh_po}]
        set body [lsearch -all -inline -not -regexp [lrange [split $text \n] 2 end] {^R(RF|6|RP) }]
        puts [format "cace.test:   %s at %s Ohm a square: RRF %s, R6 %s, RRP %s" $corner $sheet \
            [dict get $found RRF] [dict get $found R6] [dict get $found RRP]]
        lappend result [list $corner $misses [regexp {sky130_fd_pr__res_xhigh} $text] \
            [regexp -line {^RRF out in } $text] [regexp -line {^R6 bias bias_f } $text] [regexp -line {^RRP pbias_f pbias } $text] \
            [expr {$body eq $kept}] [regexp {^\* generated by cace/plain_bars\.tcl from \S+cell\.spice for corner } $text]]
    }
    set result
} -result {0 {ff_cold.spice ff_hot.spice fs_cold.spice fs_hot.spice sf_cold.spice sf_hot.spice ss_cold.spice ss_hot.spice tt.spice tt_cold.spice tt_hot.spice} {tt {} 0 1 1 1 1 1} {ss_hot {} 0 1 1 1 1 1} {ff_cold {} 0 1 1 1 1 1}}

# A 2.74 um bar at the nominal sheet of 2000 Ohm a square is
# 7375.9*(2.74 - 0.0592) + 223.6 = 19996.9 Ohm, and the high and low sheets
# scale its body only. filter-2.1 holds the engine's value within 0.5 % of
# the kit's bar in ngspice.
test cace-6.2 {RF of the committed cell netlist is 19996.9 Ohm at tt, and RP and RN are replaced too} -constraints netlist -body {
    lassign [plain_bars committed [file join $duiren::root build netlist duiren_bandpass.spice]] code stderr out
    set found [resistors [duiren::slurp [file join $out tt.spice]]]
    list $code [lsort [dict keys $found]] [format %.1f [dict get $found RRF]] \
        [regexp {sky130_fd_pr__res_xhigh} [duiren::slurp [file join $out tt.spice]]]
} -result {0 {RRF RRN RRP} 19996.9 0}

foreach {name input message} {
    no_netlist   no_such.spice     {no cell netlist at }
    no_bar       no_bar.spice      {holds no xhigh_po bar}
    multiplier   garbled.spice     {unparsed bar line: XRF out in vss sky130_fd_pr__res_xhigh_po_0p35 L=2.74 mult=2 m=1}
    bad_length   bad_length.spice  {bar XRF has the length '\{lrf\}'}
} {
    test cace-6.3.$name "a cell netlist fails: $name, and nothing is written" -body {
        lassign [plain_bars $name [file join $plain_cases $input]] code stderr out
        list $code [string match "*$message*" $stderr] [file exists $out]
    } -result {1 1 0}
}

foreach {name library message} {
    no_library   no_such.lib     {no corner library at }
    no_section   no_section.lib  {holds no corner section}
    no_res       no_res.lib      {corner tt: the deck includes no parameters_res file of the kit}
    two_res      two_res.lib     {corner tt: the deck includes parameters_res files of more than one corner}
} {
    test cace-6.4.$name "a corner library fails: $name, and nothing is written" -body {
        lassign [plain_bars lib_$name [file join $plain_cases cell.spice] [file join $plain_cases $library]] code stderr out
        list $code [string match "*$message*" $stderr] [file exists $out]
    } -result {1 1 0}
}

# Write the pex netlist of an extraction folder
proc pex_netlist {name {schematic schematic.spice}} {
    global cases
    set out [file join [duiren::fresh cace/pex_$name] duiren_bandpass.spice]
    lassign [duiren::tcl cace/pex_netlist.tcl [file join $cases pex $schematic] [file join $cases pex $name] $out] code stdout stderr
    return [list $code $stderr $out]
}

test cace-7.1 {the pex netlist holds both extracted cells, their ports on continuation lines and before a parameter read as the schematic's} -body {
    lassign [pex_netlist good] code stderr out
    set text [duiren::slurp $out]
    list $code [regexp {^\* generated by cace/pex_netlist\.tcl from } $text] \
        [llength [regexp -all -inline -line {^\.subckt duiren_bandpass } $text]] \
        [llength [regexp -all -inline -line {^\.subckt duiren_inductor } $text]] \
        [string match "*X0 out in vss sky130_fd_pr__res_xhigh_po_0p35 l=2.74*" $text]
} -result {0 1 1 1 1}

foreach {name schematic message} {
    swapped  schematic.spice   {gives duiren_bandpass the ports 'out in vcm iref code0 code1 code2 vdd vss', and the schematic 'in out vcm}
    extra    schematic.spice   {holds 2 subcircuits, not only duiren_bandpass}
    open     schematic.spice   {does not end duiren_bandpass with .ends}
    missing  schematic.spice   {no extracted duiren_inductor at }
    good     no_such.spice     {no schematic netlist at }
} {
    test cace-7.2.$name "an extraction fails: $name, and nothing is written" -body {
        lassign [pex_netlist $name $schematic] code stderr out
        list $code [string match "*$message*" $stderr] [file exists $out]
    } -result {1 1 0}
}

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

# Check the netlists that CACE read, in a folder of its own
# The folder stands for the project root: the datasheet lies in cace/, the
# netlists in netlist/SOURCE/ and the copies with plain bars in
# build/cace/plain/SOURCE/. The check is called in the system's Python,
# because it needs no CACE.
proc netlist_check {name source files} {
    global runner system_python
    set folder [duiren::fresh cace/netlists_$name]
    foreach {path text} $files {
        duiren::spit [file join $folder $path] $text
    }
    set script [join {
        "import sys"
        "sys.path.insert(0, sys.argv[1])"
        "import run_cace"
        "datasheet = {'name': 'duiren_bandpass', 'paths': {'root': '..', 'netlist': 'netlist'}}"
        "for problem in run_cace.check_netlists(sys.argv[2], sys.argv[3], datasheet):"
        "    print(problem)"
    } \n]
    return [duiren::run $system_python -c $script [file dirname $runner] $source [file join $folder cace duiren_bandpass.yaml]]
}

set cell_text ".subckt duiren_bandpass in out\nR1 in out 1k\n.ends\n"
set pex_text "* generated by cace/pex_netlist.tcl from the extraction of signoff extract in x, do not edit\n$cell_text"
set copy_text "* generated by cace/plain_bars.tcl from netlist/pex/duiren_bandpass.spice for corner tt, do not edit\n* 1 bars\n$cell_text"

test cace-8.1 {the netlist check passes a pex netlist of pex_netlist.tcl with a copy made from it} -body {
    lassign [netlist_check good pex [list netlist/pex/duiren_bandpass.spice $pex_text build/cace/plain/pex/tt.spice $copy_text]] code stdout stderr
    list $code [string trim $stdout] $stderr
} -result {0 {} {}}

test cace-8.1.1 {the netlist check sets the bars aside, so a copy in which a bar became a plain resistor passes} -body {
    set bar_cell [string map [list "R1 in out 1k" "XRF in out vss sky130_fd_pr__res_xhigh_po_0p35 L=2.74 mult=1 m=1\nC1 out 0 1p"] $pex_text]
    set bar_copy [string map [list "R1 in out 1k" "RRF in out 19996.9\nC1 out 0 1p"] $copy_text]
    set moved_copy [string map [list "RRF in out 19996.9\nC1 out 0 1p" "RRF in out 19996.9\nC1 out 0 2p"] $bar_copy]
    lassign [netlist_check bar pex [list netlist/pex/duiren_bandpass.spice $bar_cell build/cace/plain/pex/tt.spice $bar_copy]] code stdout stderr
    lassign [netlist_check bar_changed pex [list netlist/pex/duiren_bandpass.spice $bar_cell build/cace/plain/pex/tt.spice $moved_copy]] code2 stdout2 stderr2
    list $code [string trim $stdout] $code2 [regexp {bars aside} $stdout2]
} -result {0 {} 0 1}

foreach {name files pattern} [list \
    extracted_again [list netlist/pex/duiren_bandpass.spice "* extracted by CACE\n$cell_text" build/cace/plain/pex/tt.spice $copy_text] \
        {was not written by cace/pex_netlist.tcl, so CACE extracted the layout itself} \
    older_netlist [list netlist/pex/duiren_bandpass.spice [string map {1k 2k} $pex_text] build/cace/plain/pex/tt.spice $copy_text] \
        {tt.spice does not hold the netlist .* that CACE read, bars aside, so it was made from an older one} \
    other_netlist [list netlist/pex/duiren_bandpass.spice $pex_text netlist/schematic/duiren_bandpass.spice [string map {1k 3k} $cell_text] \
        build/cace/plain/pex/tt.spice [string map {pex/duiren schematic/duiren} $copy_text]] \
        {tt.spice was made from netlist/schematic/duiren_bandpass.spice, which is not the netlist } \
    no_copy [list netlist/pex/duiren_bandpass.spice $pex_text] \
        {no netlist with plain bars in build/cace/plain/pex} \
    unnamed_copy [list netlist/pex/duiren_bandpass.spice $pex_text build/cace/plain/pex/tt.spice "* a copy\n$cell_text"] \
        {tt.spice names no netlist that it was made from} \
    no_netlist [list build/cace/plain/pex/tt.spice $copy_text] \
        {no netlist .*netlist/pex/duiren_bandpass.spice} \
] {
    test cace-8.2.$name "the netlist check names a problem: $name" -body {
        lassign [netlist_check $name pex $files] code stdout stderr
        list $code [regexp -- $pattern $stdout]
    } -result {0 1}
}

cleanupTests
