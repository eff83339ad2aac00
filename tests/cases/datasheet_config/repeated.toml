# Configuration for the datasheet table's tests: a row that the included
# limits already name.
include = "datasheet_limits.toml"

[[spec]]
name = "settle"
figure = "settle.settle_us"
max = 2.0
unit = "us"
