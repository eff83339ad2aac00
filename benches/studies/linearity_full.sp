kimo linearity, full: far-end voltage at every code, one channel operating point each
* signoff adds the corner's models, temperature, seed, vdd and vdd_logic, and
* the library's cells (cells.spice; the buffer extracted from its layout unless
* run with --schematic).

.include ../../cells/kimo_channel.spice
.include ../lib/panel.sp
.include ../lib/supplies.sp
.include ../lib/steady_supplies.sp
.include ../lib/code_inputs.sp
Vk0 k0 0 0
Vk1 k1 0 0
Vk2 k2 0 0
Vk3 k3 0 0
Vk4 k4 0 0
Vk5 k5 0 0
Vk6 k6 0 0
Vk7 k7 0 0
Vkiso kiso 0 0
Vkcs kcs 0 0

xchannel code0 code1 code2 code3 code4 code5 code6 code7 iso cs out nbr vrefh vrefl ibias vdd vdd2 0 kimo_channel
xline out far panel_line
xneighbour nbr nfar panel_line
Rneighbour nsrc nbr 1k
Vneighbour nsrc 0 {vdd2 / 2}

.control
let code = 0
while code < 256
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16) - 2 * floor(code / 32)
  let bit5 = floor(code / 32) - 2 * floor(code / 64)
  let bit6 = floor(code / 64) - 2 * floor(code / 128)
  let bit7 = floor(code / 128)
  alter vk0 dc = $&bit0
  alter vk1 dc = $&bit1
  alter vk2 dc = $&bit2
  alter vk3 dc = $&bit3
  alter vk4 dc = $&bit4
  alter vk5 dc = $&bit5
  alter vk6 dc = $&bit6
  alter vk7 dc = $&bit7
  op
  let vfar = v(far)
  let vhigh = v(vrefh)
  let vlow = v(vrefl)
  echo "lincode $&code $&vfar $&vlow $&vhigh"
  let code = code + 1
end
.endc
.end
