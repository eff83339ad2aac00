# Configuration for the datasheet table's tests: it includes the test limits
# and adds a row of its own.
include = "datasheet_limits.toml"

[[spec]]
name = "own_slew"
figure = "model.slew_vus"
min = 4.6
unit = "V/us"
about = "Own slew row"
