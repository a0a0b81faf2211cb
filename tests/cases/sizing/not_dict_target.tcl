# Test input: a target that is a list of odd length, not a dict.
set target {cell duiren_inductor l_uh}
