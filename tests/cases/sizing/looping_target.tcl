# Test input: a target whose loop never ends; every pass runs a command.
while 1 {incr passes}
