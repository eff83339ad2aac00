# a small limits file for the README results generator's tests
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
name = "offset"
figure = "offset.offset_mv"
max = 3.0
unit = "mV"
samples = 30
statistic = "sigma"
about = "Buffer input offset, sigma"

[[spec]]
name = "settle"
figure = "settle.settle_us"
max = 2.5
unit = "us"
about = "99.9% settling at the far end"

[[spec]]
name = "logic_bench"
figure = "sequencer.failures"
max = 0
corners = ["tt"]
reason = "RTL"
about = "Sequencer bench mismatches"

[[spec]]
name = "settle_stretch"
figure = "settle.settle_us"
max = 1.5
unit = "us"
stretch = true
about = "Settling stretch goal"

[[spec]]
name = "model_agreement"
figure = "model.settle_error_pct"
max = 15
unit = "%"
about = "Model's settling against the transistors'"
