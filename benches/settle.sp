kimo settle: full-scale edges at the far end, from the code and from release

.include ../cells/kimo_channel.spice
.include lib/panel.sp
.include lib/supplies.sp
.include lib/code_inputs.sp
.include lib/buffer_start.sp
.param vdd=5 vdd_logic=1.8

* edges: code 0 to 255 at 1 us and back at 6 us; then a release onto
* 255 at 12.4 us and onto 0 at 18.4 us, each after isolation and sharing
* with a neighbour at the column's own level
Vcode kcode 0 pwl(0 0 1u 0 1.0002u 1 6u 1 6.0002u 0 11u 0 11.0002u 1 17u 1 17.0002u 0)
Vk0 k0 kcode 0
Vk1 k1 kcode 0
Vk2 k2 kcode 0
Vk3 k3 kcode 0
Vk4 k4 kcode 0
Vk5 k5 kcode 0
Vk6 k6 kcode 0
Vk7 k7 kcode 0
Vkiso kiso 0 pwl(0 0 11u 0 11.0002u 1 12.4u 1 12.4002u 0 17u 0 17.0002u 1 18.4u 1 18.4002u 0)
Vkcs kcs 0 pwl(0 0 11.2u 0 11.2002u 1 12.2u 1 12.2002u 0 17.2u 0 17.2002u 1 18.2u 1 18.2002u 0)

xchannel code0 code1 code2 code3 code4 code5 code6 code7 iso cs out nbr vrefh vrefl ibias vdd vdd2 0 kimo_channel
xline out far panel_line

* neighbour column, driven while this column drives, at this column's level
xneighbour nbr nfar panel_line
Vnsrc nsrc 0 pwl(0 0.2 14u 0.2 15u {vdd - 0.2})
Rnsrc nsrc ndrv 1k
Snbr ndrv nbr kiso 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.tran 10n 23u
.control
run
let step = v(vrefh)[0] - v(vrefl)[0]
let band = 0.001 * step
let logic_half = v(vdd)[0] / 2
let level20 = v(vrefl)[0] + 0.2 * step
let level80 = v(vrefl)[0] + 0.8 * step
meas tran code_rise when v(code0)=$&logic_half rise=1
meas tran code_fall when v(code0)=$&logic_half fall=1
meas tran release_rise when v(iso)=$&logic_half fall=1
meas tran release_fall when v(iso)=$&logic_half fall=2
meas tran final_high avg v(far) from=5.8u to=5.95u
meas tran final_low avg v(far) from=10.8u to=10.95u
meas tran final_high2 avg v(far) from=16.8u to=16.95u
meas tran final_low2 avg v(far) from=22.8u to=22.95u
let error_a = abs(v(far) - final_high)
let error_b = abs(v(far) - final_low)
let error_c = abs(v(far) - final_high2)
let error_d = abs(v(far) - final_low2)
meas tran enter_a when error_a=band cross=last from=1u to=5.95u
meas tran enter_b when error_b=band cross=last from=6u to=10.95u
meas tran enter_c when error_c=band cross=last from=12.4u to=16.95u
meas tran enter_d when error_d=band cross=last from=18.4u to=22.95u
let settle_code_rise_us = (enter_a - code_rise) * 1e6
let settle_code_fall_us = (enter_b - code_fall) * 1e6
let settle_release_rise_us = (enter_c - release_rise) * 1e6
let settle_release_fall_us = (enter_d - release_fall) * 1e6
let settle_us = max(max(settle_code_rise_us, settle_code_fall_us), max(settle_release_rise_us, settle_release_fall_us))
print settle_code_rise_us settle_code_fall_us settle_release_rise_us settle_release_fall_us
print settle_us

* slew of the near end, 20 to 80 percent
meas tran t20_rise when v(out)=$&level20 rise=1 from=1u
meas tran t80_rise when v(out)=$&level80 rise=1 from=1u
meas tran t80_fall when v(out)=$&level80 fall=1 from=6u
meas tran t20_fall when v(out)=$&level20 fall=1 from=6u
let slew_rise_vus = 0.6 * step / (t80_rise - t20_rise) * 1e-6
let slew_fall_vus = 0.6 * step / (t20_fall - t80_fall) * 1e-6
print slew_rise_vus slew_fall_vus

* overshoot past the final level, near and far end, worse of the code
* edge and the release edge in each direction, in percent of the step
meas tran near_max_a max v(out) from=1u to=5.95u
meas tran near_min_b min v(out) from=6u to=10.95u
meas tran near_max_c max v(out) from=12.4u to=16.95u
meas tran near_min_d min v(out) from=18.4u to=22.95u
meas tran far_max_a max v(far) from=1u to=5.95u
meas tran far_min_b min v(far) from=6u to=10.95u
meas tran far_max_c max v(far) from=12.4u to=16.95u
meas tran far_min_d min v(far) from=18.4u to=22.95u
let overshoot_near_rise_pct = 100 * max(near_max_a - final_high, near_max_c - final_high2) / step
let overshoot_near_fall_pct = 100 * max(final_low - near_min_b, final_low2 - near_min_d) / step
let overshoot_far_rise_pct = 100 * max(far_max_a - final_high, far_max_c - final_high2) / step
let overshoot_far_fall_pct = 100 * max(final_low - far_min_b, final_low2 - far_min_d) / step
print overshoot_near_rise_pct overshoot_near_fall_pct overshoot_far_rise_pct overshoot_far_fall_pct

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata settle_plot.txt v(code0) v(iso) v(out) v(far)
.endc
.end
