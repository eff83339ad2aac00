kimo_level_shifter block check: delay into 0.5 pF and static current
* signoff adds the corner's models, temperature, vdd and vdd_logic, and the
* library's cells (cells.spice, schematics).

.include ../lib/supplies.sp

* supplies
Vvdd vdd 0 {vdd_logic}
Vvdd2 vdd2 0 {vdd2}

* input through 2 kOhm, 0.2 ns edges
Vsource source 0 pulse(0 {vdd_logic} 200n 0.2n 0.2n 400n 2u)
Rsource source in 2k

* dut, set and reset unused as in a code bit
Xdut in out out_b vss vss vss vss vdd vdd2 0 kimo_level_shifter
Vvss vss 0 0

* load: 256 switch gates and routing
Cload_out out 0 0.55p
Cload_out_b out_b 0 0.55p

.control
set num_threads=1
save v(in) v(out) v(out_b) v(vdd) v(vdd2) i(Vvdd) i(Vvdd2)
tran 0.02n 1000n 0 0.1n
let half_vdd = mean(v(vdd))/2
let half_vdd2 = mean(v(vdd2))/2

meas tran rise_s trig v(in) val=$&half_vdd rise=1 targ v(out) val=$&half_vdd2 rise=1
meas tran fall_s trig v(in) val=$&half_vdd fall=1 targ v(out) val=$&half_vdd2 fall=1
meas tran rise_b_s trig v(in) val=$&half_vdd rise=1 targ v(out_b) val=$&half_vdd2 fall=1
meas tran fall_b_s trig v(in) val=$&half_vdd fall=1 targ v(out_b) val=$&half_vdd2 rise=1
meas tran idd2_high_a avg i(Vvdd2) from=450n to=550n
meas tran idd2_low_a avg i(Vvdd2) from=850n to=950n
meas tran idd_high_a avg i(Vvdd) from=450n to=550n
meas tran idd_low_a avg i(Vvdd) from=850n to=950n
meas tran out_high_v find v(out) at=550n
meas tran out_low_v find v(out) at=950n

let delay_rise_ns = rise_s*1e9
let delay_fall_ns = fall_s*1e9
let delay_b_rise_ns = rise_b_s*1e9
let delay_b_fall_ns = fall_b_s*1e9
let idd2_in_high_na = abs(idd2_high_a)*1e9
let idd2_in_low_na = abs(idd2_low_a)*1e9
let idd_in_high_na = abs(idd_high_a)*1e9
let idd_in_low_na = abs(idd_low_a)*1e9
print delay_rise_ns delay_fall_ns delay_b_rise_ns delay_b_fall_ns
print idd2_in_high_na idd2_in_low_na idd_in_high_na idd_in_low_na
.endc
.end
