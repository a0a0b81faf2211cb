# Limits without a corner
kind = "analog"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 1
