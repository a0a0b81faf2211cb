# Test input: a design file that is not valid Tcl (an unclosed brace).
set design {
    cell duiren_inductor
    blocks {
        core {ports {vdd vss ind x vcm}}
