kimo_buffer input transconductance over the code range
* signoff adds the corner's models, temperature, vdd and vdd_logic, and the
* library's cells (cells.spice, schematics).
* The buffer follows its input, swept over the codes' range with its bias
* block. The deck prints the input pairs' summed gm (MN1's and MP1's, each
* its pair's differential gm) at code 0, 128 and 255, its least and greatest
* over the range, and the greatest against the lesser of the rails' values.

.include ../lib/supplies.sp
Vvdd2 vdd2 0 {vdd2}
Vcode code 0 0
Bin inp 0 V = 0.2 + v(code) * ({vdd2} - 0.4) / 255
Ibias ibias 0 1u
Viso iso 0 0
Visob iso_b 0 {vdd2}

xbias ibias iso iso_b vbn vbnc vbpc vabn vabp vdd2 0 kimo_bias
xbuffer inp out out iso iso_b vbn vbnc ibias vbpc vabn vabp vdd2 0 kimo_buffer
Cout out 0 10p

.nodeset v(out)=0.2
.nodeset v(xbuffer.pup)={vdd2 - 1.05} v(xbuffer.pdn)=0.85
.option itl1=1000

.control
set num_threads=1
save all @m.xbuffer.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xbuffer.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
dc vcode 0 255 1
let gm = (@m.xbuffer.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xbuffer.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]) * 1e6
meas dc gm_code0_us find gm at=0
meas dc gm_code128_us find gm at=128
meas dc gm_code255_us find gm at=255
let gm_least_us = vecmin(gm)
let gm_most_us = vecmax(gm)
let gm_peak_ratio = gm_most_us / min(gm_code0_us, gm_code255_us)
print gm_least_us gm_most_us gm_peak_ratio
.endc
.end
