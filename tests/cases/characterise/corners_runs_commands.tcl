# Test input: a corner list that tries to run a program.
set corners [exec date]
