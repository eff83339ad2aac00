# two corners for the gm/ID script's reader
kind = "models"
kit = "sky130"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 4.5
temp = -30

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 5.5
temp = 85
