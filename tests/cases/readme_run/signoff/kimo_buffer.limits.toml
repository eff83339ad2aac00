kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[spec]]
name = "phase_margin"
figure = "stability.phase_margin_deg"
min = 45
unit = "deg"
about = "Phase margin of the extracted buffer"
