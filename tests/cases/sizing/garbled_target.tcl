# Test input: a target file that is not valid Tcl (an unclosed brace).
set target {
    cell duiren_inductor
    l_uh 300
    q 2.4
