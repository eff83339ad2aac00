# a corner cut off mid-table
[[corner]]
name = "slow_cold
process = "ss"
