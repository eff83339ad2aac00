# a corner without its temperature
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 4.5
