# Datasheet case: three corners and four rows
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.3
temp = -40

[[spec]]
name = "rising"
figure = "bench.rising"
min = 1
unit = "MHz"
about = "Figure that is greatest at ff_cold"

[[spec]]
name = "falling"
figure = "bench.falling"
max = 10
unit = "uA"
about = "Figure that is greatest at ss_hot"

[[spec]]
name = "sampled"
figure = "bench.sampled"
min = 4
max = 6
unit = "MHz"
about = "Figure of mismatch samples | with a bar"
corners = ["tt"]
samples = 3

[[spec]]
name = "stretch_area"
figure = "cell.area_um2"
max = 100
unit = "um2"
stretch = true
