schema = 1
[corners.tt]
process = "tt"
temp_c = 27.0
vdda = 1.8
vddd = 1.8
[montecarlo]
samples = 3
first_seed = 1
[[row]]
id = "fs_power"
title = "a revision field, limit equal to the brief"
brief = -6.0
limit = -6.0
m1_revision = "a revision with enough words to look like a reason, which the table no longer takes at all"
unit = "dBm"
direction = "min"
statistic = "value"
corners = ["tt"]
views = ["schematic"]
bench = "rfdac_fft"
