kimo linearity: far-end voltage at every code, from the string's operating point and a buffer sweep through its taps
* signoff adds the corner's models, temperature, seed, vdd and vdd_logic, and
* the library's cells (cells.spice; the buffer extracted from its layout unless
* run with --schematic).

.include ../cells/kimo_channel.spice
.include lib/panel.sp
.include lib/supplies.sp
.include lib/steady_supplies.sp
.include lib/code_inputs.sp
.include lib/buffer_start.sp

* No DC current flows in the switch tree, so each tap equals its string node.
* One operating point of the channel gives all 256 taps, and a second buffer,
* with the line and the neighbour, is then swept through those voltages. This
* takes one to three minutes a corner, where 256 operating points of the whole
* channel took 20 to 40.

* channel at code 0, for its string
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
xchannel code0 code1 code2 code3 code4 code5 code6 code7 iso cs channel_out channel_nbr vrefh vrefl ibias vdd vdd2 0 kimo_channel
Rchannel_nbr nsrc channel_nbr 1k

* every shifter latch in its code-0 state, iso and cs low
* Without these guesses and a 1 Tohm shunt on every node, the operating point
* at ss_cold falls back to ngspice's transient start, which leaves latches
* unsettled. The shunt carries 5 pA at most, far below any current here.
.option rshunt=1e12
.nodeset v(xchannel.xls0.lat)=0 v(xchannel.xls0.lat_b)={vdd2}
.nodeset v(xchannel.xls1.lat)=0 v(xchannel.xls1.lat_b)={vdd2}
.nodeset v(xchannel.xls2.lat)=0 v(xchannel.xls2.lat_b)={vdd2}
.nodeset v(xchannel.xls3.lat)=0 v(xchannel.xls3.lat_b)={vdd2}
.nodeset v(xchannel.xls4.lat)=0 v(xchannel.xls4.lat_b)={vdd2}
.nodeset v(xchannel.xls5.lat)=0 v(xchannel.xls5.lat_b)={vdd2}
.nodeset v(xchannel.xls6.lat)=0 v(xchannel.xls6.lat_b)={vdd2}
.nodeset v(xchannel.xls7.lat)=0 v(xchannel.xls7.lat_b)={vdd2}
.nodeset v(xchannel.xls_iso.lat)=0 v(xchannel.xls_iso.lat_b)={vdd2}
.nodeset v(xchannel.xls_cs.lat)=0 v(xchannel.xls_cs.lat_b)={vdd2}

* buffer at the tap voltages, line and neighbour
Vtap tap_source 0 pwl(0 0 1 0)
Rtap tap_source tap 40k  $ tree on-resistance
Ibias_buffer ibias_buffer 0 1u
Riso_h iso_h 0 2k
Riso_hb vdd2 iso_hb 2k
Rcs_h cs_h 0 2k
Rcs_hb vdd2 cs_hb 2k
xbias ibias_buffer iso_h iso_hb vbn vbnc vbpc vabn vabp vdd2 0 kimo_bias
xbuffer tap out out iso_h iso_hb vbn vbnc ibias_buffer vbpc vabn vabp vdd2 0 kimo_buffer
.nodeset v(xbuffer.pup)={vdd2 - 1.05} v(xbuffer.pdn)=0.85  $ as lib/buffer_start.sp
xshare out nbr cs_h cs_hb vdd2 0 kimo_share
xline out far panel_line
xneighbour nbr nfar panel_line
Rneighbour nsrc nbr 1k
Vneighbour nsrc 0 {vdd2 / 2}

.control
* vectors made before the first analysis stay readable after it
let taps = vector(256)
let steps = vector(514)

* string node of each code
* Code c sits in the low or high half of each segment by its bits, from bit 7
* down, and the two middle nodes of a segment are its low_last and high_first.
set tap_nodes = ( )
let code = 0
while code < 256
  set node = vrefl
  if code = 255
    set node = vrefh
  end
  if code > 0
    if code < 255
      set node = xchannel.xdac.xstring
      let base = 0
      let half = 128
      while half > 0
        if code = base + half - 1
          set node = {$node}.low_last
          let half = 0
        else
          if code = base + half
            set node = {$node}.high_first
            let half = 0
          else
            if code < base + half
              set node = {$node}.xlow
            else
              set node = {$node}.xhigh
              let base = base + half
            end
            let half = half / 2
          end
        end
      end
    end
  end
  set tap_nodes = ( $tap_nodes $node )
  let code = code + 1
end

* string operating point
op
let code = 0
foreach node $tap_nodes
  let taps[$&code] = v($node)
  let code = code + 1
end

* buffer swept through the taps
* A DC sweep of the buffer does not carry its solution from one point to the
* next here: every point falls back to a gmin-stepped operating point of the
* whole circuit, about 3 s with the channel in it. So the source ramps from tap
* to tap over 1 ms in a transient, which under backward Euler follows the DC
* solution to within the ramp rate times the buffer's microsecond time constant.
* Code c is read at c + 1 ms, after a first millisecond at tap 0, so that the
* transient's own start has settled before the first sample.
let steps[0] = 0
let steps[1] = taps[0]
let code = 0
while code < 256
  let steps[2 * code + 2] = (code + 1) * 1m
  let steps[2 * code + 3] = taps[code]
  let code = code + 1
end
alter @vtap[pwl] = steps
option method=gear maxord=1 noinit
tran 1m 256m 0 0.5m
linearize far tap vrefl vrefh

* one sample at each tap
* A buffer input off its tap prints no codes, which fails the post script.
let far_volts = v(far)[1, 256]
let input_error = vecmax(abs(v(tap)[1, 256] - taps))
let vlow = v(vrefl)[256]
let vhigh = v(vrefh)[256]
if input_error < 1e-6
  let code = 0
  while code < 256
    let volts = far_volts[code]
    let tap_volts = taps[code]
    echo "lincode $&code $&volts $&vlow $&vhigh"
    echo "lintap $&code $&tap_volts"
    let code = code + 1
  end
else
  echo "linearity: buffer input off its tap by $&input_error V"
end
.endc
.end
