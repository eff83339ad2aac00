# Configuration for the datasheet table's tests: the model bench's own rows.
include = "datasheet_limits.toml"

[[spec]]
name = "model_ramp_settle"
figure = "model.ramp_settle_us"
max = 2.5
unit = "us"
about = "Model ramp settling"

[[spec]]
name = "model_slew"
figure = "model.slew_vus"
min = 4.6
unit = "V/us"
about = "Model bench slew"
