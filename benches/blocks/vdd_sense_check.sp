kimo_vdd_sense block check: supply ramps, trip, current, forced latches
* signoff adds the corner's models, temperature, vdd and vdd_logic, and the
* library's cells (cells.spice, schematics).

.include ../lib/supplies.sp

* Every bias reference is the 1 uA bench current through the W=4 L=4 diode.
* The sink gives way below 0.3 V, as a transistor sink would, so vbp stays
* near ground while VDD2 is too low to carry 1 uA.
.subckt reference vbp vdd2
XMPREF vbp vbp vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
Bsink vbp 0 I = 1u*min(1, max(v(vbp), 0)/0.3)
.ends reference

* VDD2 over 10 us with VDD at 0, then VDD over 5 us
Vvdd2_ramp vdd2_ramp 0 pwl(0 0 10u {vdd2})
Vvdd_ramp vdd_ramp 0 pwl(0 0 12u 0 17u {vdd_logic})
Xreference_ramp vbp_ramp vdd2_ramp reference
Vsense_ramp vdd2_ramp vdd2_sense_ramp 0
Xsense_ramp vdd_ramp low_ramp vbp_ramp vdd2_sense_ramp 0 kimo_vdd_sense

* iso and cs shifters as in the channel, iso input high, cs input low
* Each output carries what it drives in kimo_channel: 15 fF of wire, the
* switch gates in kimo_buffer and kimo_bias, and margin, 40 fF in all.
Riso_ramp vdd_ramp in_iso_ramp 2k
Xiso_ramp in_iso_ramp iso_ramp iso_b_ramp low_ramp 0 vdd2_ramp 0 vdd_ramp vdd2_ramp 0 kimo_level_shifter
Rcs_ramp 0 in_cs_ramp 2k
Xcs_ramp in_cs_ramp cs_ramp cs_b_ramp 0 low_ramp 0 vdd2_ramp vdd_ramp vdd2_ramp 0 kimo_level_shifter
Ciso_ramp iso_ramp 0 40f
Ciso_b_ramp iso_b_ramp 0 40f
Ccs_ramp cs_ramp 0 40f
Ccs_b_ramp cs_b_ramp 0 40f

* trip points, VDD up and down over 50 us each
Vvdd2_slow vdd2_slow 0 {vdd2}
Vvdd_slow vdd_slow 0 pwl(0 0 5u 0 55u {vdd_logic} 60u {vdd_logic} 110u 0)
Xreference_slow vbp_slow vdd2_slow reference
Xsense_slow vdd_slow low_slow vbp_slow vdd2_slow 0 kimo_vdd_sense
Cset_slow low_slow 0 6f

* VDD2 up, VDD at 0 V, latches started wrong
Vvdd2_held vdd2_held 0 {vdd2}
Vvdd_held vdd_held 0 0
Xreference_held vbp_held vdd2_held reference
Xsense_held vdd_held low_held vbp_held vdd2_held 0 kimo_vdd_sense
Riso_held 0 in_iso_held 2k
Xiso_held in_iso_held iso_held iso_b_held low_held 0 vdd2_held 0 vdd_held vdd2_held 0 kimo_level_shifter
Rcs_held 0 in_cs_held 2k
Xcs_held in_cs_held cs_held cs_b_held 0 low_held 0 vdd2_held vdd_held vdd2_held 0 kimo_level_shifter
Ciso_held iso_held 0 0.1p
Ciso_b_held iso_b_held 0 0.1p
Ccs_held cs_held 0 0.1p
Ccs_b_held cs_b_held 0 0.1p
.ic v(xiso_held.lat)=0 v(xiso_held.lat_b)={vdd2}
.ic v(xcs_held.lat)={vdd2} v(xcs_held.lat_b)=0

.control
set num_threads=1
save v(vdd2_ramp) v(vdd_ramp) v(low_ramp) v(iso_ramp) v(cs_ramp) i(Vsense_ramp) v(vdd_slow) v(low_slow) v(vdd2_held) v(low_held) v(iso_held) v(cs_held)
tran 1n 110u 0 20n
let half = mean(v(vdd2_held))/2
let vdd_full = vecmax(v(vdd_ramp))

* trips
meas tran up_s when v(low_slow)=$&half fall=1
meas tran down_s when v(low_slow)=$&half rise=1 td=60u
meas tran trip_up_v find v(vdd_slow) at=up_s
meas tran trip_down_v find v(vdd_slow) at=down_s
meas tran low_fall_s when v(low_ramp)=$&half fall=1
meas tran trip_ramp_v find v(vdd_ramp) at=low_fall_s
meas tran vdd_trip_s when v(vdd_ramp)=trip_up_v rise=1

* quiescent, VDD valid
meas tran idd2_a avg i(Vsense_ramp) from=20u to=25u

* forced latches
meas tran iso_force_s when v(iso_held)=$&half rise=1
meas tran cs_force_s when v(cs_held)=$&half fall=1
meas tran iso_held_v find v(iso_held) at=110u
meas tran cs_held_v find v(cs_held) at=110u

* time iso or cs reads unsafe, VDD2 above 1 V and VDD below 90%
let half_ramp = v(vdd2_ramp)/2
let window = (v(vdd2_ramp) gt 1) and (v(vdd_ramp) lt 0.9*vdd_full)
let unsafe = ((v(iso_ramp) lt half_ramp) or (v(cs_ramp) gt half_ramp)) and window
meas tran unsafe_s integ unsafe from=0 to=20u
let low_margin = v(low_ramp) - half_ramp
meas tran low_valid_s when low_margin=0 rise=last
meas tran low_valid_vdd2_v find v(vdd2_ramp) at=low_valid_s
let window_low = (v(vdd2_ramp) gt 1) and (v(vdd_ramp) lt 0.8)
let low_missing = (v(low_ramp) lt half_ramp) and window_low
meas tran low_missing_s integ low_missing from=0 to=20u

let trip_delay_us = (low_fall_s - vdd_trip_s)*1e6
let idd2_sense_na = abs(idd2_a)*1e9
let unsafe_ns = unsafe_s*1e9
let low_missing_ns = low_missing_s*1e9
let force_iso_ns = iso_force_s*1e9
let force_cs_ns = cs_force_s*1e9
print trip_up_v trip_down_v trip_ramp_v trip_delay_us idd2_sense_na
print low_valid_vdd2_v unsafe_ns low_missing_ns force_iso_ns force_cs_ns iso_held_v cs_held_v
.endc
.end
