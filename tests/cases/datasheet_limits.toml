# Limits for the datasheet table's tests: two corners, a max row, a min row with
# points, a pending row and a stretch row.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 4.5
temp = 85

[[spec]]
name = "settle"
figure = "settle.settle_us"
max = 2.5
unit = "us"
about = "Settling at the far end"

[[spec]]
name = "phase_margin"
figure = "stability.phase_margin_deg"
min = 45
unit = "deg"
at = { code = [0, 255] }
about = "Phase margin"

[[spec]]
name = "model_agreement"
figure = "model.settle_error_pct"
max = 15
unit = "%"
about = "Model agreement"

[[spec]]
name = "settle_stretch"
figure = "settle.settle_us"
max = 1.5
unit = "us"
stretch = true
about = "Settling stretch goal"
