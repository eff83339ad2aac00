kimo offset: buffer input offset in unity gain at one code
* signoff adds the corner's models, temperature, seed, vdd and vdd_logic, and
* the library's cells (cells.spice; the buffer extracted from its layout unless
* run with --schematic).

.include lib/panel.sp
.include lib/supplies.sp
.param code=128
Vdd2 vdd2 0 {vdd2}
Vin inp 0 {0.2 + code * (vdd2 - 0.4) / 255}
Ibias ibias 0 1u
Viso iso 0 0
Visob iso_b 0 {vdd2}

xbias ibias iso iso_b vbn vbnc vbpc vabn vabp vdd2 0 kimo_bias
xbuffer inp out out iso iso_b vbn vbnc ibias vbpc vabn vabp vdd2 0 kimo_buffer
xline out far panel_line

.control
op
let offset = (v(out) - v(inp)) * 1000
echo "offset_mv = $&offset"
.endc
.end
