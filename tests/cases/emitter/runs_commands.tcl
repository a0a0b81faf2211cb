# Test input: a design file that runs a program (a harmless one). The
# emitter reads design files in a safe interpreter, so this must fail.
exec true
set design {cell duiren_inductor}
