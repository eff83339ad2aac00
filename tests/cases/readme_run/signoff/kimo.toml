include = "signoff/kimo.limits.toml"

[library]
cells = ["kimo_share", "kimo_buffer"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "kimo_buffer"
layout = "build/gds/kimo_buffer.gds"
parasitics = "c"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "settle"
deck = "benches/settle.sp"

[[bench]]
name = "line"
deck = "benches/line.sp"

[[bench]]
name = "model"
command = "python3 model/model_bench.py"
cell = ["kimo_share", "kimo_buffer"]

[[bench]]
name = "sequencer"
command = "bash benches/sequencer/run.sh"
no_corners = "RTL"

[[spec]]
name = "model_ramp_settle"
figure = "model.ramp_settle_us"
max = 2.5
unit = "us"
about = "Model's settling over the code ramp"

[[spec]]
name = "model_slew"
figure = "model.slew_vus"
min = 4.6
unit = "V/us"
about = "Slew that the model bench extracts"
