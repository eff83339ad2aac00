# Configuration for the datasheet table's tests: its include does not exist.
include = "no_such_limits.toml"
