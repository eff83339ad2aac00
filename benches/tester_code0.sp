kimo tester code 0: tap 0 read at the pad with the test clock stopped after the first window
* signoff adds the corner's models, temperature, seed, vdd and vdd_logic, and
* the library's cells (cells.spice; the buffer extracted from its layout unless
* run with --schematic).

.include ../cells/kimo_channel.spice
.include lib/supplies.sp
.include lib/steady_supplies.sp
.include lib/sequencer.sp
.include lib/tester_fixture.sp
.include lib/buffer_start.sp

* test clock, 10 MHz, stopped low after its 135th edge
* test rises at 0.5 us and the first window opens on the second edge after it
* (0.65 us). At the 129th edge of the window (13.45 us) iso falls with code 0
* held, and the next edge would step the code to 1, so the clock stops there
* and the channel drives tap 0 onto the pad for the rest of the run.
Vclk clk 0 pulse(0 {vdd_logic} 50n 0.2n 0.2n 49.8n 100n 135)

* neighbour at the rail opposite the force, as in the leakage bench's first
* window
Vnbr nbr_src 0 pwl(0 {vdd2} 7.05u {vdd2} 7.0502u 0)
Rnbr nbr_src nbr 1k

* force through 1 kohm while the sequencer isolates the channel, 0 V for the
* first half of the window and VDD2 for the second, so the buffer starts
* its drive to tap 0 from the far rail
Vforce force_src 0 pwl(0 0 7.05u 0 7.0502u {vdd2})

.tran 20n 17u
.control
save vdd out vrefl vrefh xchannel.tap iso code0 code1 code2 code3 code4 code5 code6 code7
run
let half = v(vdd)[0] / 2

* iso is low in mission mode until test_sync rises at 0.65 us, so the
* window's own fall is the first one after 1 us
meas tran iso_fall when v(iso)=$&half fall=1 from=1e-6
meas tran pad_at_fall_v find v(out) at=$&iso_fall
let read_start = iso_fall + 3e-6
let read_end = iso_fall + 3.5e-6
meas tran pad_v avg v(out) from=$&read_start to=$&read_end
meas tran dac_out_v avg v(xchannel.tap) from=$&read_start to=$&read_end

* Tap 0 is the string's bottom end, the vrefl net itself, and tap 255 its top
* end, vrefh. The LSB is taken from these two ends.
meas tran tap0_v avg v(vrefl) from=$&read_start to=$&read_end
meas tran tap255_v avg v(vrefh) from=$&read_start to=$&read_end
let lsb = (tap255_v - tap0_v) / 255

* mode at the end of the read
meas tran iso_at_read_v find v(iso) at=$&read_end
let code_at_read = 0
let bit = 0
while bit < 8
  meas tran bit_v find v(code$&bit) at=$&read_end
  if bit_v > half
    let code_at_read = code_at_read + 2 ^ bit
  end
  let bit = bit + 1
end

let iso_fall_us = iso_fall * 1e6
let lsb_mv = lsb * 1e3
print iso_fall_us pad_at_fall_v iso_at_read_v code_at_read
print pad_v tap0_v dac_out_v lsb_mv

* no figure unless the read was in the code-0 slot
if iso_at_read_v < half
  if code_at_read = 0
    let error_lsb = abs(pad_v - tap0_v) / lsb
    print error_lsb
  else
    echo "tester_code0: code $&code_at_read at the read, not 0"
  end
else
  echo "tester_code0: iso high at the read"
end
.endc
.end
