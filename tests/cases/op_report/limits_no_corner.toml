# Test limits without corners
kind = "analog"

[[spec]]
name = "thd"
max = 5
