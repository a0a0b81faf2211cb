# Limits with a corner that sets res but not cap
kind = "analog"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 125
res = "high"
