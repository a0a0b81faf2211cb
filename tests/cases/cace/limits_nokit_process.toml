# Limits with a corner of a process that is no SKY130 corner
kind = "analog"

[[corner]]
name = "tt"
process = "nokit"
vdd = 3.3
temp = 27
