# Test limits with three corners
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
temp = 27

[[corner]]
name = "ss_cold"
name = "ss_hot"
process = "ss"
res = "high"

[[spec]]
name = "thd"
max = 5
corners = ["tt"]

[[corner]]
process = "fs"
name = "fs_cold"
