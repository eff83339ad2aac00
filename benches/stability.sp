kimo stability: loop gain of the channel's buffer, broken at inn, with the DAC at the tap
* signoff adds the corner's models, temperature, seed, vdd and vdd_logic, and
* the library's cells (cells.spice; the buffer extracted from its layout unless
* run with --schematic).

* The buffer's margin depends on the source impedance at inp, about 40 kohm of
* string and tree at mid-scale, so the channel drives it as in kimo_channel:
* level shifters, the string and tree at the code, the bias block from a 1 uA
* sink and the share switch.
* The channel's blocks are included here, so that the drawn buffer's own
* configuration can list the buffer alone.
.include ../cells/kimo_level_shifter.spice
.include ../cells/kimo_vdd_sense.spice
.include ../cells/kimo_rdac.spice
.include ../cells/kimo_bias.spice
.include ../cells/kimo_share.spice
.include lib/channel_open.sp
.include lib/panel.sp
.include lib/supplies.sp
.include lib/steady_supplies.sp
.include lib/code_inputs.sp
.param code=128 lumped=0
* the code's bits, one LSB and the ideal tap
.param bit0={floor(code / 1) - 2 * floor(code / 2)} bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)} bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit4={floor(code / 16) - 2 * floor(code / 32)} bit5={floor(code / 32) - 2 * floor(code / 64)}
.param bit6={floor(code / 64) - 2 * floor(code / 128)} bit7={floor(code / 128) - 2 * floor(code / 256)}
.param lsb_v={(vdd2 - 0.4) / 255} tap_v={0.2 + code * lsb_v}

* code bits, iso and cs low
Vk0 k0 0 {bit0}
Vk1 k1 0 {bit1}
Vk2 k2 0 {bit2}
Vk3 k3 0 {bit3}
Vk4 k4 0 {bit4}
Vk5 k5 0 {bit5}
Vk6 k6 0 {bit6}
Vk7 k7 0 {bit7}
Vkiso kiso 0 0
Vkcs kcs 0 0

* the code's ideal tap and one LSB, for the tap check
Vtap_ideal tap_ideal 0 {tap_v}
Vlsb lsb 0 {lsb_v}

xchannel code0 code1 code2 code3 code4 code5 code6 code7 iso cs out nbr vrefh vrefl ibias vdd vdd2 0 inn kimo_channel_open
xneighbour nbr nfar panel_line

* loop break at inn, by voltage and current injection
* The loop stays closed at DC, and the two runs together give the loop gain
* free of the loading of out by inn's gates (Middlebrook's double injection).
Vinj inn out dc 0 ac 1
Iinj 0 out dc 0 ac 0

* line (lumped = 0) or 10 pF at the pad (lumped = 1)
Rline out line {1e-3 + lumped * 1e12}
xline line far panel_line
Clumped out 0 {lumped * 10p + 1f}

* Start from the follower's own state: the tap and the output at the code,
* the driver gates near their rest, each shifter latch in its code's state and
* the supply sensor's output low. From zero, ngspice's gmin and source
* stepping find no operating point for some extracted netlists.
.nodeset v(out)={tap_v} v(inn)={tap_v}
.nodeset v(xchannel.tap)={tap_v} v(xchannel.vdd_low)=0
.nodeset v(xchannel.xbuf.pup)={vdd2 - 1.05} v(xchannel.xbuf.pdn)=0.85
.nodeset v(xchannel.xls0.lat)={vdd2 * bit0} v(xchannel.xls0.lat_b)={vdd2 * (1 - bit0)}
.nodeset v(xchannel.xls1.lat)={vdd2 * bit1} v(xchannel.xls1.lat_b)={vdd2 * (1 - bit1)}
.nodeset v(xchannel.xls2.lat)={vdd2 * bit2} v(xchannel.xls2.lat_b)={vdd2 * (1 - bit2)}
.nodeset v(xchannel.xls3.lat)={vdd2 * bit3} v(xchannel.xls3.lat_b)={vdd2 * (1 - bit3)}
.nodeset v(xchannel.xls4.lat)={vdd2 * bit4} v(xchannel.xls4.lat_b)={vdd2 * (1 - bit4)}
.nodeset v(xchannel.xls5.lat)={vdd2 * bit5} v(xchannel.xls5.lat_b)={vdd2 * (1 - bit5)}
.nodeset v(xchannel.xls6.lat)={vdd2 * bit6} v(xchannel.xls6.lat_b)={vdd2 * (1 - bit6)}
.nodeset v(xchannel.xls7.lat)={vdd2 * bit7} v(xchannel.xls7.lat_b)={vdd2 * (1 - bit7)}
.nodeset v(xchannel.xls_iso.lat)=0 v(xchannel.xls_iso.lat_b)={vdd2} v(xchannel.xls_cs.lat)=0 v(xchannel.xls_cs.lat_b)={vdd2}
.option itl1=1000 rshunt=1e12

.control
* the tap against its code, a check of the shifters' states
op
let tap_error_lsb = (v(xchannel.tap) - v(tap_ideal)) / v(lsb)
print tap_error_lsb
ac dec 50 1k 1g
let tv = -v(out) / v(inn)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 50 1k 1g
* Iinj's current into out splits between the buffer's side and Vinj to inn
let ti = 1 / (-i(vinj)) - 1
let tv = ac1.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossing_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg at=crossing_hz
let phase_margin_deg = 180 + loop_phase
print phase_margin_deg

* loop gain for the datasheet
set wr_singlescale
set wr_vecnames
wrdata stability_plot.txt loop_db loop_deg
.endc
.end
