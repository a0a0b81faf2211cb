# Limits with a corner that has no temperature
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
