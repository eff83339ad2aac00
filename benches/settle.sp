kimo settle: full-scale edges at the far end, from the code and from release
* signoff adds the corner's models, temperature, seed, vdd and vdd_logic, and
* the library's cells (cells.spice; the buffer extracted from its layout unless
* run with --schematic).

.include ../cells/kimo_channel.spice
.include lib/panel.sp
.include lib/supplies.sp
.include lib/steady_supplies.sp
.include lib/code_inputs.sp
.include lib/buffer_start.sp

* edges
* code 0 to 255 at 1 us and back at 6 us; a release onto 255 at 12.4 us and
* onto 0 at 18.4 us, each after 1.4 us of isolation; a release onto 255 at
* 64.4 us after 41.4 us of isolation, as a panel refreshed slowly holds its
* columns. The column shares with a neighbour at its own level each time.
Vcode kcode 0 pwl(0 0 1u 0 1.0002u 1 6u 1 6.0002u 0 11u 0 11.0002u 1 17u 1 17.0002u 0 24u 0 24.0002u 1)
Vk0 k0 kcode 0
Vk1 k1 kcode 0
Vk2 k2 kcode 0
Vk3 k3 kcode 0
Vk4 k4 kcode 0
Vk5 k5 kcode 0
Vk6 k6 kcode 0
Vk7 k7 kcode 0
Vkiso kiso 0 pwl(0 0 11u 0 11.0002u 1 12.4u 1 12.4002u 0 17u 0 17.0002u 1 18.4u 1 18.4002u 0 23u 0 23.0002u 1 64.4u 1 64.4002u 0)
Vkcs kcs 0 pwl(0 0 11.2u 0 11.2002u 1 12.2u 1 12.2002u 0 17.2u 0 17.2002u 1 18.2u 1 18.2002u 0 23.2u 0 23.2002u 1 24.2u 1 24.2002u 0)

xchannel code0 code1 code2 code3 code4 code5 code6 code7 iso cs out nbr vrefh vrefl ibias vdd vdd2 0 kimo_channel
xline out far panel_line

* neighbour column, connected while this column is isolated, at this column's level
xneighbour nbr nfar panel_line
Vnsrc nsrc 0 pwl(0 0.2 14u 0.2 15u {vdd2 - 0.2} 21u {vdd2 - 0.2} 22u 0.2)
Rnsrc nsrc ndrv 1k
Snbr ndrv nbr kiso 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.tran 10n 69u
.control
run
let step = v(vrefh)[0] - v(vrefl)[0]
let logic_half = v(vdd)[0] / 2
let level20 = v(vrefl)[0] + 0.2 * step
let level80 = v(vrefl)[0] + 0.8 * step

* edge starts and windows
meas tran start_code_rise when v(code0)=$&logic_half rise=1
meas tran start_code_fall when v(code0)=$&logic_half fall=1
meas tran start_release_rise when v(iso)=$&logic_half fall=1
meas tran start_release_fall when v(iso)=$&logic_half fall=2
meas tran start_release_long when v(iso)=$&logic_half fall=3
let end_code_rise = 5.95e-6
let end_code_fall = 10.95e-6
let end_release_rise = 16.95e-6
let end_release_fall = 22.95e-6
let end_release_long = 68.95e-6

* per edge: 99.9 % far-end settling, dead time, 20-80 % near-end slew, loop
* time constant from the far end's 1 % and 0.1 % entries, overshoot
* The dead time runs from the edge to where the 20-80 % slew line leaves the
* starting level.
let settle_us = 0
let overshoot_near_rise_pct = 0
let overshoot_near_fall_pct = 0
let overshoot_far_rise_pct = 0
let overshoot_far_fall_pct = 0
let band1 = 0.01 * step
let band01 = 0.001 * step
foreach edge code_rise release_rise release_long
  let t0 = start_$edge
  let t1 = end_$edge
  let from = t1 - 0.15e-6
  meas tran final avg v(far) from=$&from to=$&t1
  meas tran initial find v(out) at=$&t0
  let error = abs(v(far) - final)
  meas tran enter1 when error=$&band1 cross=last from=$&t0 to=$&t1
  meas tran enter01 when error=$&band01 cross=last from=$&t0 to=$&t1
  meas tran t20 when v(out)=$&level20 rise=1 from=$&t0
  meas tran t80 when v(out)=$&level80 rise=1 from=$&t0
  meas tran near_peak max v(out) from=$&t0 to=$&t1
  meas tran far_peak max v(far) from=$&t0 to=$&t1
  let near_over = 100 * (near_peak - final) / step
  let far_over = 100 * (far_peak - final) / step
  let overshoot_near_rise_pct = max(overshoot_near_rise_pct, near_over)
  let overshoot_far_rise_pct = max(overshoot_far_rise_pct, far_over)
  let slew = 0.6 * step / (t80 - t20)
  let dead = t20 - abs(level20 - initial) / slew - t0
  let settle_{$edge}_us = (enter01 - t0) * 1e6
  let dead_{$edge}_us = dead * 1e6
  let slew_{$edge}_vus = slew * 1e-6
  let tau_{$edge}_us = (enter01 - enter1) / ln(10) * 1e6
  let settle_us = max(settle_us, settle_{$edge}_us)
  print settle_{$edge}_us dead_{$edge}_us slew_{$edge}_vus tau_{$edge}_us near_over far_over
end
foreach edge code_fall release_fall
  let t0 = start_$edge
  let t1 = end_$edge
  let from = t1 - 0.15e-6
  meas tran final avg v(far) from=$&from to=$&t1
  meas tran initial find v(out) at=$&t0
  let error = abs(v(far) - final)
  meas tran enter1 when error=$&band1 cross=last from=$&t0 to=$&t1
  meas tran enter01 when error=$&band01 cross=last from=$&t0 to=$&t1
  meas tran t20 when v(out)=$&level80 fall=1 from=$&t0
  meas tran t80 when v(out)=$&level20 fall=1 from=$&t0
  meas tran near_peak min v(out) from=$&t0 to=$&t1
  meas tran far_peak min v(far) from=$&t0 to=$&t1
  let near_over = 100 * (final - near_peak) / step
  let far_over = 100 * (final - far_peak) / step
  let overshoot_near_fall_pct = max(overshoot_near_fall_pct, near_over)
  let overshoot_far_fall_pct = max(overshoot_far_fall_pct, far_over)
  let slew = 0.6 * step / (t80 - t20)
  let dead = t20 - abs(level80 - initial) / slew - t0
  let settle_{$edge}_us = (enter01 - t0) * 1e6
  let dead_{$edge}_us = dead * 1e6
  let slew_{$edge}_vus = slew * 1e-6
  let tau_{$edge}_us = (enter01 - enter1) / ln(10) * 1e6
  let settle_us = max(settle_us, settle_{$edge}_us)
  print settle_{$edge}_us dead_{$edge}_us slew_{$edge}_vus tau_{$edge}_us near_over far_over
end
let slew_rise_vus = min(slew_code_rise_vus, min(slew_release_rise_vus, slew_release_long_vus))
let slew_fall_vus = min(slew_code_fall_vus, slew_release_fall_vus)
print settle_us slew_rise_vus slew_fall_vus
print overshoot_near_rise_pct overshoot_near_fall_pct overshoot_far_rise_pct overshoot_far_fall_pct

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata settle_plot.txt v(code0) v(iso) v(out) v(far)
.endc
.end
