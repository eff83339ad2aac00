kimo_buffer summing-stage headroom
* signoff adds the corner's models, temperature, vdd and vdd_logic, and the
* library's cells (cells.spice, schematics).
* The buffer follows its input at codes 0, 128 and 255 with its bias block. For
* each summing and cascode device the deck prints Vds - Vdsat in mV, magnitudes
* for the pmos, and the worst of them at each code and over all three.

.include ../lib/supplies.sp
.param code=0
Vvdd2 vdd2 0 {vdd2}
Vin inp 0 {0.2 + code * (vdd2 - 0.4) / 255}
Ibias ibias 0 1u
Viso iso 0 0
Visob iso_b 0 {vdd2}

xbias ibias iso iso_b vbn vbnc vbpc vabn vabp vdd2 0 kimo_bias
xbuffer inp out out iso iso_b vbn vbnc ibias vbpc vabn vabp vdd2 0 kimo_buffer
Cout out 0 10p

.nodeset v(out)={0.2 + code * (vdd2 - 0.4) / 255}
.nodeset v(xbuffer.pup)={vdd2 - 1.05} v(xbuffer.pdn)=0.85
.option itl1=1000

.control
set num_threads=1
let worst = 1e6
foreach c 0 128 255
  alterparam code = $c
  reset
  op
  let mp5 = (abs(@m.xbuffer.xmp5.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbuffer.xmp5.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1000
  let mp6 = (abs(@m.xbuffer.xmp6.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbuffer.xmp6.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1000
  let mp7 = (abs(@m.xbuffer.xmp7.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbuffer.xmp7.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1000
  let mp8 = (abs(@m.xbuffer.xmp8.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbuffer.xmp8.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1000
  let mn5 = (@m.xbuffer.xmn5.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xbuffer.xmn5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]) * 1000
  let mn6 = (@m.xbuffer.xmn6.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xbuffer.xmn6.msky130_fd_pr__nfet_g5v0d10v5[vdsat]) * 1000
  let mn7 = (@m.xbuffer.xmn7.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xbuffer.xmn7.msky130_fd_pr__nfet_g5v0d10v5[vdsat]) * 1000
  let mn8 = (@m.xbuffer.xmn8.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xbuffer.xmn8.msky130_fd_pr__nfet_g5v0d10v5[vdsat]) * 1000
  let imp5 = abs(@m.xbuffer.xmp5.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
  let imn5 = abs(@m.xbuffer.xmn5.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e6
  let err = (v(out) - v(inp)) * 1000
  echo "mp5_margin_mv_code$c = $&mp5"
  echo "mp6_margin_mv_code$c = $&mp6"
  echo "mp7_margin_mv_code$c = $&mp7"
  echo "mp8_margin_mv_code$c = $&mp8"
  echo "mn5_margin_mv_code$c = $&mn5"
  echo "mn6_margin_mv_code$c = $&mn6"
  echo "mn7_margin_mv_code$c = $&mn7"
  echo "mn8_margin_mv_code$c = $&mn8"
  echo "mp5_id_ua_code$c = $&imp5"
  echo "mn5_id_ua_code$c = $&imn5"
  echo "follower_error_mv_code$c = $&err"
  let low = mp5
  foreach d mp6 mp7 mp8 mn5 mn6 mn7 mn8
    let low = (low lt $d) * low + (low ge $d) * $d
  end
  echo "margin_worst_mv_code$c = $&low"
  let worst = (worst lt low) * worst + (worst ge low) * low
end
echo "margin_worst_mv = $&worst"
let supply = v(vdd2)
echo "vdd2_v = $&supply"
.endc
.end
