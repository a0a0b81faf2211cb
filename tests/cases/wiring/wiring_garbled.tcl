# Wiring case: a file that is not valid Tcl
set wiring_ff {x 70 ind 33 xi 5
