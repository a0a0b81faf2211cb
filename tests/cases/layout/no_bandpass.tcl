# Test input: the design file of an inductor target, which sets no bandpass.
set design {cell duiren_inductor code 4}
