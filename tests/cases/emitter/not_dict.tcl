# Test input: 'design' is an odd-length list, so not a dict.
set design {cell duiren_inductor blocks}
