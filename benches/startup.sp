kimo startup: VDD2 first, then VDD, code 128, latches started in each state
* signoff adds the corner's models, temperature, seed, vdd and vdd_logic, and
* the library's cells (cells.spice; the buffer extracted from its layout unless
* run with --schematic).

.include ../cells/kimo_channel.spice
.include lib/panel.sp
.include lib/supplies.sp
.include lib/code_inputs.sp
.param start=0

* VDD2 over 10 us with VDD at 0 V, then VDD over 5 us
Vdd2 vdd2 0 pwl(0 0 10u {vdd2})
Vdd vdd 0 pwl(0 0 10u 0 15u {vdd_logic})
Vrefh vrefh 0 pwl(0 0 10u {vdd2 - 0.2})
Vrefl vrefl 0 pwl(0 0 10u 0.2)
* The reference sink gives way below 0.3 V, as a transistor sink would.
Bibias ibias 0 I = 1u * min(1, max(v(ibias), 0) / 0.3)

* code 128; the timing controller holds iso high until VDD is up, as the
* sequencer does in reset, and the channel must cover the time before that
Vk0 k0 0 0
Vk1 k1 0 0
Vk2 k2 0 0
Vk3 k3 0 0
Vk4 k4 0 0
Vk5 k5 0 0
Vk6 k6 0 0
Vk7 k7 0 1
Vkiso kiso 0 pwl(0 1 15u 1 15.0002u 0)
Vkcs kcs 0 0

xchannel code0 code1 code2 code3 code4 code5 code6 code7 iso cs out nbr vrefh vrefl ibias vdd vdd2 0 kimo_channel
xline out far panel_line
xneighbour nbr nfar panel_line
Rneighbour nsrc nbr 1k
Vneighbour nsrc 0 pwl(0 0 10u {vdd2 - 0.2})

* every latch starts with lat above lat_b (start = 0) or below it (start = 1)
.ic v(xchannel.xls0.lat)={0.2 * (1 - start)} v(xchannel.xls0.lat_b)={0.2 * start}
.ic v(xchannel.xls1.lat)={0.2 * (1 - start)} v(xchannel.xls1.lat_b)={0.2 * start}
.ic v(xchannel.xls2.lat)={0.2 * (1 - start)} v(xchannel.xls2.lat_b)={0.2 * start}
.ic v(xchannel.xls3.lat)={0.2 * (1 - start)} v(xchannel.xls3.lat_b)={0.2 * start}
.ic v(xchannel.xls4.lat)={0.2 * (1 - start)} v(xchannel.xls4.lat_b)={0.2 * start}
.ic v(xchannel.xls5.lat)={0.2 * (1 - start)} v(xchannel.xls5.lat_b)={0.2 * start}
.ic v(xchannel.xls6.lat)={0.2 * (1 - start)} v(xchannel.xls6.lat_b)={0.2 * start}
.ic v(xchannel.xls7.lat)={0.2 * (1 - start)} v(xchannel.xls7.lat_b)={0.2 * start}
.ic v(xchannel.xls_iso.lat)={0.2 * start} v(xchannel.xls_iso.lat_b)={0.2 * (1 - start)}
.ic v(xchannel.xls_cs.lat)={0.2 * (1 - start)} v(xchannel.xls_cs.lat_b)={0.2 * start}

.tran 10n 28u
.control
let unsafe_total = 0
let startup_worst = 0
let run = 0
while run < 2
  if run = 1
    alterparam start=1
    reset
  end
  tran 10n 28u
  let supply_high = v(vdd2)[length(v(vdd2)) - 1]
  let logic_high = v(vdd)[length(v(vdd)) - 1]
  let target = 0.2 + 128 * (supply_high - 0.4) / 255
  let lsb = (supply_high - 0.4) / 255

  * iso low or cs high at the buffer while VDD is below 90 percent, counted
  * once VDD2 reaches 1 V, near the 5 V devices' thresholds over the corners
  let watched = (v(vdd) lt 0.9 * logic_high) * (v(vdd2) gt 1)
  let unsafe = ((v(xchannel.iso_h) lt 0.5 * v(vdd2)) + (v(xchannel.cs_h) gt 0.5 * v(vdd2)) gt 0) * watched
  meas tran unsafe_s integ unsafe from=0 to=28u
  let unsafe_total = unsafe_total + unsafe_s

  * from VDD at 90 percent to the far end held within 1 LSB of code 128
  meas tran logic_ready when v(vdd)=$&logic_high*0.9 rise=1
  let far_error = abs(v(far) - target)
  meas tran far_last_out when far_error=$&lsb cross=last from=0 to=28u
  let startup_run_us = (far_last_out - logic_ready) * 1e6
  print startup_run_us unsafe_s
  if startup_run_us > startup_worst
    let startup_worst = startup_run_us
  end
  let run = run + 1
end
let startup_us = startup_worst
let unsafe_ns = unsafe_total * 1e9
print startup_us unsafe_ns
.endc
.end
