kimo line: isolate, share, release and drive alternating full-scale codes
* signoff adds the corner's models, temperature, seed, vdd and vdd_logic, and
* the library's cells (cells.spice; the buffer extracted from its layout unless
* run with --schematic).

.include ../cells/kimo_channel.spice
.include lib/panel.sp
.include lib/supplies.sp
.include lib/sequencer.sp

* supplies, references and bias current from zero
* The run starts with every supply at 0 V, where the operating point is
* trivial, and ramps them over the first microsecond, as at power-up. An
* operating point at full supply has every latch and the class-AB loop to
* place at once, and ngspice then settles it only by its transient fallback.
* The first line is not measured.
Vdd2 vdd2 0 pwl(0 0 1u {vdd2})
Vdd vdd 0 pwl(0 0 1u {vdd_logic})
Vrefh vrefh 0 pwl(0 0 1u {vdd2 - 0.2})
Vrefl vrefl 0 pwl(0 0 1u 0.2)
Bibias ibias 0 I = 1u * min(1, max(v(ibias), 0) / 0.3)

* timing controller: a 5 us line, code and iso up at 0, cs from 0.2 to
* 1.2 us, release at 1.4 us; codes 255, 0, 255, 0, 255
* The test clock only runs in test mode, so it is held low here.
Vclk clk 0 0
Vrst rst_n 0 pwl(0 0 1u 0 1.0002u {vdd_logic})
Vtest test 0 0
Vcode kcode 0 pwl(0 1 5u 1 5.0002u 0 10u 0 10.0002u 1 15u 1 15.0002u 0 20u 0 20.0002u 1)
Viso_in iso_in 0 pulse(0 {vdd_logic} 0 0.2n 0.2n 1.4u 5u)
Vcs_in cs_in 0 pulse(0 {vdd_logic} 0.2u 0.2n 0.2n 1u 5u)
Bcode kdrive 0 V = {vdd_logic} * v(kcode)
Rcode7 kdrive code_in7 100
Rcode6 kdrive code_in6 100
Rcode5 kdrive code_in5 100
Rcode4 kdrive code_in4 100
Rcode3 kdrive code_in3 100
Rcode2 kdrive code_in2 100
Rcode1 kdrive code_in1 100
Rcode0 kdrive code_in0 100

xchannel code0 code1 code2 code3 code4 code5 code6 code7 iso cs out nbr vrefh vrefl ibias vdd vdd2 0 kimo_channel
xline out far panel_line

* neighbour column at the opposite full-scale level, cut off while isolated
xneighbour nbr nfar panel_line
Bnsrc nsrc 0 V = 0.2 + (v(vdd2) - 0.4) * (1 - v(kcode))
Rnsrc nsrc ndrv 1k
Snbr ndrv nbr 0 iso_in bench_switch
.model bench_switch sw vt={-vdd_logic / 2} vh=0.1 ron=1 roff=1e12

.tran 10n 24.2u
.control
run
* references at the end of the run, after the supply ramp
let last = length(v(vrefh)) - 1
let level0 = v(vrefl)[last]
let level255 = v(vrefh)[last]
let lsb = (level255 - level0) / 255
let error_lsb = 0
let release_worst = 0
let line = 1
while line < 5
  let start = line * 5e-6
  let sample = start + 3.9e-6
  let release = start + 1.4e-6
  * codes 0 on odd lines, 255 on even ones
  let target = level255 - (level255 - level0) * (line - 2 * floor(line / 2))
  meas tran far_at find v(far) at=$&sample
  let error = abs(far_at - target) / lsb
  if error > error_lsb
    let error_lsb = error
  end
  meas tran shared find v(far) at=$&release
  meas tran near_at find v(out) at=$&release
  let moved = near_at + (target - near_at) / abs(target - near_at) * lsb
  meas tran drive_at when v(out)=$&moved cross=1 from=$&release
  let release_to_drive = drive_at - release
  if release_to_drive > release_worst
    let release_worst = release_to_drive
  end
  print line far_at shared release_to_drive
  let line = line + 1
end
let release_to_drive_us = release_worst * 1e6
print error_lsb release_to_drive_us

* static error at the far end, over the line's last 0.2 us (from 2.55 us
* after release, when the settling residue is far below 0.1 mV), apart from
* the settling error above
meas tran static0_a avg v(far) from=8.95u to=9.15u
meas tran static255_a avg v(far) from=13.95u to=14.15u
meas tran static0_b avg v(far) from=18.95u to=19.15u
meas tran static255_b avg v(far) from=23.95u to=24.15u
let static_error_code0_mv = 1000 * max(abs(static0_a - level0), abs(static0_b - level0))
let static_error_code255_mv = 1000 * max(abs(static255_a - level255), abs(static255_b - level255))
let static_signed_code0_mv = 1000 * (static0_b - level0)
let static_signed_code255_mv = 1000 * (static255_b - level255)
print static_error_code0_mv static_error_code255_mv static_signed_code0_mv static_signed_code255_mv

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata line_plot.txt v(code0) v(iso) v(cs) v(out) v(far) v(nbr)
.endc
.end
