kimo_buffer boost onsets
* signoff adds the corner's models, temperature, vdd and vdd_logic, and the
* library's cells (cells.spice, schematics).
* The buffer follows mid-scale with its bias block while a load current is
* swept out of the output (the PMOS driver sources it) and then into it (the
* NMOS driver sinks it). The deck prints each driver's rest current, the
* driver current at which its boost (MNT1A or MPT1A) reaches 1 uA, and that
* current over the rest current.

.include ../lib/supplies.sp
Vvdd2 vdd2 0 {vdd2}
Vin inp 0 {vdd2 / 2}
Ibias ibias 0 1u
Viso iso 0 0
Visob iso_b 0 {vdd2}

xbias ibias iso iso_b vbn vbnc vbpc vabn vabp vdd2 0 kimo_bias
xbuffer inp out out iso iso_b vbn vbnc ibias vbpc vabn vabp vdd2 0 kimo_buffer
Iload out 0 0

.nodeset v(out)={vdd2 / 2}
.nodeset v(xbuffer.pup)={vdd2 - 1.05} v(xbuffer.pdn)=0.85
.option itl1=1000

.control
set num_threads=1
save all @m.xbuffer.xmpd1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xbuffer.xmnd1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xbuffer.xmnt1a.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xbuffer.xmpt1a.msky130_fd_pr__pfet_g5v0d10v5[id]
* the PMOS driver sources the load
dc Iload 0 300u 1u
let drive = abs(@m.xbuffer.xmpd1.msky130_fd_pr__pfet_g5v0d10v5[id])
let boost = abs(@m.xbuffer.xmnt1a.msky130_fd_pr__nfet_g5v0d10v5[id])
let rest = drive[0]
meas dc onset find drive when boost=1u cross=1
let rise_rest_ua = rest * 1e6
let rise_onset_ua = onset * 1e6
let rise_onset_ratio = onset / rest
echo "rise_rest_ua = $&rise_rest_ua"
echo "rise_onset_ua = $&rise_onset_ua"
echo "rise_onset_ratio = $&rise_onset_ratio"
* the NMOS driver sinks the load
dc Iload 0 -300u -1u
let drive = abs(@m.xbuffer.xmnd1.msky130_fd_pr__nfet_g5v0d10v5[id])
let boost = abs(@m.xbuffer.xmpt1a.msky130_fd_pr__pfet_g5v0d10v5[id])
let rest = drive[0]
meas dc onset find drive when boost=1u cross=1
let fall_rest_ua = rest * 1e6
let fall_onset_ua = onset * 1e6
let fall_onset_ratio = onset / rest
echo "fall_rest_ua = $&fall_rest_ua"
echo "fall_onset_ua = $&fall_onset_ua"
echo "fall_onset_ratio = $&fall_onset_ratio"
.endc
.end
