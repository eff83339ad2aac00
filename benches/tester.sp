kimo tester: isolated output leakage read through the sequencer's strobes
* signoff adds the corner's models, temperature, seed, vdd and vdd_logic, and
* the library's cells (cells.spice; the buffer extracted from its layout unless
* run with --schematic).

.include ../cells/kimo_channel.spice
.include lib/supplies.sp
.include lib/steady_supplies.sp
.include lib/sequencer.sp
.include lib/tester_fixture.sp

* test clock, 10 MHz in the windows; test rises at 0.5 us, so the first window
* opens on the second clock edge after it (0.65 us) and closes at 13.45 us
* The 256 ramp clocks run at 250 MHz. The ramp carries no measurement, and
* each code step costs the simulator its switching transient at any rate, so
* at 10 MHz about half the ramp's time points traced the quiet tail of each
* step. The windows, strobes and force steps keep their 10 MHz clock, and the
* ramp ends with the edge that opens window 2.
.param ramp_period=4n
.param window2={13.55u + 255 * ramp_period}
Vclk_window1 clk clk_ramp pulse(0 {vdd_logic} 50n 0.2n 0.2n 49.8n 100n 135)
Vclk_ramp clk_ramp clk_window2 pulse(0 {vdd_logic} 13.55u 0.2n 0.2n {ramp_period / 2 - 0.2n} {ramp_period} 256)
Vclk_window2 clk_window2 0 pulse(0 {vdd_logic} {window2 + 100n} 0.2n 0.2n 49.8n 100n 131)

* neighbour through 1 kohm: at the rail opposite the force in the first
* window, the full rail across the open share switch, and at the force's own
* level in the second, with no voltage across the switch
Vnbr nbr_src 0 pwl(0 {vdd2} 7.05u {vdd2} 7.0502u 0 {window2 + 6.4u} 0 {window2 + 6.4002u} {vdd2})
Rnbr nbr_src nbr 1k

* force: 0 V for the first half of each window and VDD2 for the second,
* through 1 kohm, switched in while the sequencer isolates the channel
Vforce force_src 0 pwl(0 0 7.05u 0 7.0502u {vdd2} {window2 - 50n} {vdd2} {window2 - 49.8n} 0 {window2 + 6.4u} 0 {window2 + 6.4002u} {vdd2})

.tran 20n {window2 + 13.15u}
.control
* ngspice cuts the truncation tolerance from 7 to 1 once event models are in a
* deck. At 20 the ramp's code steps take less than half the time points, and
* the four strobe currents agree with a run at 7 to five digits.
set xtrtol=20
save strobe vdd vforce#branch vdd2#branch
run
let half = v(vdd)[0] / 2
let leak_worst = 0
let strobe_number = 1
while strobe_number < 5
  meas tran strobe_on when v(strobe)=$&half rise=$&strobe_number
  meas tran strobe_off when v(strobe)=$&half fall=$&strobe_number
  meas tran force_current avg i(vforce) from=$&strobe_on to=$&strobe_off
  if strobe_number = 1
    meas tran isolated_supply avg i(vdd2) from=$&strobe_on to=$&strobe_off
  end
  let leak = abs(force_current) * 1e9
  print strobe_number strobe_on strobe_off leak
  if leak > leak_worst
    let leak_worst = leak
  end
  let strobe_number = strobe_number + 1
end
let leak_na = leak_worst
* VDD2 current while isolated, which an open floating control keeps low
let iso_idd2_ua = -isolated_supply * 1e6
print leak_na iso_idd2_ua
.endc
.end
