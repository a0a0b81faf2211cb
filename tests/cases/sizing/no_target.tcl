# Test input: valid Tcl that sets no variable 'target' (a misspelt name).
set taget {cell duiren_inductor l_uh 300 q 2.4}
