include = "signoff/kimo_buffer.limits.toml"

[[cell]]
name = "kimo_buffer"
schematic = "cells/kimo_buffer.spice"
layout = "build/gds/kimo_buffer.gds"

[[bench]]
name = "stability"
deck = "benches/stability.sp"
