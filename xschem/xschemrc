# Duiren xschemrc: the kit's xschemrc, then the project's own symbols.
#
#   xschem --rcfile xschem/xschemrc ...
#
# PDK_ROOT comes from the environment (default /opt/pdk, as in the Makefile).
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(PDK)] || $env(PDK) eq {}} {
    set env(PDK) sky130A
}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# The project's xschem/ folder (this file's folder): the emitted block
# schematics and symbols, duiren_inductor.sym, and tb/ beneath it.
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]

# A user's own target: its emitted schematics and symbols, ahead of the
# committed ones, from the folder that DUIREN_SCHEMATICS names.
if {[info exists env(DUIREN_SCHEMATICS)] && $env(DUIREN_SCHEMATICS) ne {}} {
    set XSCHEM_LIBRARY_PATH [file normalize $env(DUIREN_SCHEMATICS)]:$XSCHEM_LIBRARY_PATH
}

set netlist_type spice
# Undo in memory: with undo on disk, many xschem runs started in one second
# can clash over their undo folders.
set undo_type memory
