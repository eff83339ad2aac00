kimo stability: loop gain of the buffer, broken at inn
* signoff adds the corner's models, temperature, seed, vdd and vdd_logic, and
* the library's cells (cells.spice; the buffer extracted from its layout unless
* run with --schematic).

* The bias block and the share switch are included here, so that the drawn
* buffer's own configuration can list it alone.
.include lib/panel.sp
.include lib/supplies.sp
.include ../cells/kimo_bias.spice
.include ../cells/kimo_share.spice
.param code=128 lumped=0
Vdd2 vdd2 0 {vdd2}
Vin inp 0 {0.2 + code * (vdd2 - 0.4) / 255}
Ibias ibias 0 1u
Viso iso 0 0
Visob iso_b 0 {vdd2}
Vcs cs 0 0
Vcsb cs_b 0 {vdd2}

xbias ibias iso iso_b vbn vbnc vbpc vabn vabp vdd2 0 kimo_bias
xbuffer inp inn out iso iso_b vbn vbnc ibias vbpc vabn vabp vdd2 0 kimo_buffer
xshare out nbr cs cs_b vdd2 0 kimo_share
xneighbour nbr nfar panel_line

* The inductor closes the loop at DC only, and the capacitor feeds the
* test signal to inn only.
Lbreak out inn 1e6
Cinject inn test 1
Vtest test 0 dc 0 ac 1

* line (lumped = 0) or 10 pF at the pad (lumped = 1)
Rline out line {1e-3 + lumped * 1e12}
xline line far panel_line
Clumped out 0 {lumped * 10p + 1f}

* Start from the follower's own state, the output at the input and the driver
* gates near their rest. From zero, ngspice's gmin and source stepping find no
* operating point for some extracted netlists, and its transient fallback can't
* settle through the loop break.
.nodeset v(out)={0.2 + code * (vdd2 - 0.4) / 255} v(inn)={0.2 + code * (vdd2 - 0.4) / 255}
.nodeset v(xbuffer.pup)={vdd2 - 1.05} v(xbuffer.pdn)=0.85
.option itl1=1000

.ac dec 50 1k 1g
.control
run
let loop = -v(out) / v(inn)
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
