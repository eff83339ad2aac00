kimo_share on-resistance and open leakage
* signoff adds the corner's models, temperature, vdd and vdd_logic, and the
* library's cells (cells.spice, schematics).

.include ../lib/supplies.sp
.param dv=10m

Vvdd2 vdd2 0 {vdd2}
Vvss vss 0 0

* closed, nbr dv above and below out
Vcs_on cs_on 0 {vdd2}
Vcsb_on csb_on 0 0
Vin vin 0 {vdd2/2}
Vabove above vin {dv}
Vbelow below vin {-dv}
Xabove vin above cs_on csb_on vdd2 vss kimo_share
Xbelow vin below cs_on csb_on vdd2 vss kimo_share

* open, out forced to each rail, nbr at the other
Vcs_off cs_off 0 0
Vcsb_off csb_off 0 {vdd2}
Vout_low out_low 0 0
Vnbr_high nbr_high 0 {vdd2}
Xopen_low out_low nbr_high cs_off csb_off vdd2 vss kimo_share
Vout_high out_high 0 {vdd2}
Vnbr_low nbr_low 0 0
Xopen_high out_high nbr_low cs_off csb_off vdd2 vss kimo_share

.control
set num_threads=1
op
let supply = v(vdd2)
echo "vdd2_v = $&supply"

* open leakage, current from the forcing source into out
let leak_low = abs(i(vout_low)) * 1e9
let leak_high = abs(i(vout_high)) * 1e9
let leak_worst = (leak_low gt leak_high) * leak_low + (leak_low le leak_high) * leak_high
echo "leak_out_0v_na = $&leak_low"
echo "leak_out_vdd2_na = $&leak_high"
echo "leak_worst_na = $&leak_worst"

* on-resistance at 0.2 V, mid-supply and VDD2 - 0.2 V
let point = 0.2
alter vin dc = $&point
op
let ron = 2 * (v(above) - v(vin)) / (i(vbelow) - i(vabove))
echo "ron_low_ohm = $&ron"

let point = v(vdd2) / 2
alter vin dc = $&point
op
let ron = 2 * (v(above) - v(vin)) / (i(vbelow) - i(vabove))
echo "ron_mid_ohm = $&ron"

let point = v(vdd2) - 0.2
alter vin dc = $&point
op
let ron = 2 * (v(above) - v(vin)) / (i(vbelow) - i(vabove))
echo "ron_high_ohm = $&ron"
.endc

.end
