[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.4
temp = 0

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.95
temp = 70

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.4
temp = 0

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.95
temp = 70
