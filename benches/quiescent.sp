kimo quiescent: VDD2 current at code 128, driving and then isolated
* signoff adds the corner's models, temperature, seed, vdd and vdd_logic, and
* the library's cells (cells.spice; the buffer extracted from its layout unless
* run with --schematic).

.include ../cells/kimo_channel.spice
.include lib/panel.sp
.include lib/supplies.sp
.include lib/steady_supplies.sp
.include lib/code_inputs.sp
.include lib/buffer_start.sp

* code 128
Vk0 k0 0 0
Vk1 k1 0 0
Vk2 k2 0 0
Vk3 k3 0 0
Vk4 k4 0 0
Vk5 k5 0 0
Vk6 k6 0 0
Vk7 k7 0 1
* iso rises at 22 us, after the driving read
Vkiso kiso 0 pwl(0 0 22u 0 22.01u 1)
Vkcs kcs 0 0

xchannel code0 code1 code2 code3 code4 code5 code6 code7 iso cs out nbr vrefh vrefl ibias vdd vdd2 0 kimo_channel
xline out far panel_line
xneighbour nbr nfar panel_line
Rneighbour nsrc nbr 1k
Vneighbour nsrc 0 {vdd2 / 2}

* A transient, not an operating point, so every latch has settled from a
* real start. The string's current flows in vrefh and vrefl, not in vdd2.
.tran 50n 32u
.control
run
meas tran idd2_mean avg i(vdd2) from=20u to=22u
meas tran iso_mean avg i(vdd2) from=30u to=32u
let idd2_ua = -idd2_mean * 1e6
let iso_idd2_ua = -iso_mean * 1e6
print idd2_ua iso_idd2_ua
.endc
.end
