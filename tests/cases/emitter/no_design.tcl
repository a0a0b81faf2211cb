# Test input: valid Tcl that sets no variable 'design' (a misspelt name).
set desing {cell duiren_inductor}
