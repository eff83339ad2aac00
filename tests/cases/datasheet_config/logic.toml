# Configuration for the datasheet table's tests: a row of a bench that
# simulates no corner.
include = "datasheet_limits.toml"

[[spec]]
name = "logic_bench"
figure = "sequencer.failures"
max = 0
about = "Sequencer mismatches"
