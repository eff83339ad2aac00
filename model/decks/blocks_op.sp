kimo model: string table, offset, isolated leakage and share switch at their operating points

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/supplies.sp

Vdd2 vdd2 0 {vdd2}
Vrefh vrefh 0 {vdd2 - 0.2}
Vrefl vrefl 0 0.2
.param lsb={(vdd2 - 0.4) / 255}

* string at code 0
Vsel_low sel_low 0 0
Vsel_high sel_high 0 {vdd2}
xdac vrefh vrefl sel_low sel_high sel_low sel_high sel_low sel_high sel_low sel_high
+ sel_low sel_high sel_low sel_high sel_low sel_high sel_low sel_high tap vdd2 0 kimo_rdac

* buffer offset in unity gain at codes 0, 128 and 255
Vdrive iso_drive 0 0
Vdrive_b iso_drive_b 0 {vdd2}
Vin0 in0 0 {0.2}
Vin128 in128 0 {0.2 + 128 * lsb}
Vin255 in255 0 {0.2 + 255 * lsb}
Ibias0 ibias0 0 1u
Ibias128 ibias128 0 1u
Ibias255 ibias255 0 1u
xbias0 ibias0 iso_drive iso_drive_b vbn0 vbnc0 vbpc0 vabn0 vabp0 vdd2 0 kimo_bias
xbuf0 in0 out0 out0 iso_drive iso_drive_b vbn0 vbnc0 ibias0 vbpc0 vabn0 vabp0 vdd2 0 kimo_buffer
xbias128 ibias128 iso_drive iso_drive_b vbn128 vbnc128 vbpc128 vabn128 vabp128 vdd2 0 kimo_bias
xbuf128 in128 out128 out128 iso_drive iso_drive_b vbn128 vbnc128 ibias128 vbpc128 vabn128 vabp128 vdd2 0 kimo_buffer
xbias255 ibias255 iso_drive iso_drive_b vbn255 vbnc255 vbpc255 vabn255 vabp255 vdd2 0 kimo_bias
xbuf255 in255 out255 out255 iso_drive iso_drive_b vbn255 vbnc255 ibias255 vbpc255 vabn255 vabp255 vdd2 0 kimo_buffer
.nodeset v(xbuf0.pup)={vdd2 - 1.05} v(xbuf0.pdn)=0.85
.nodeset v(xbuf128.pup)={vdd2 - 1.05} v(xbuf128.pdn)=0.85
.nodeset v(xbuf255.pup)={vdd2 - 1.05} v(xbuf255.pdn)=0.85

* isolated buffer and open share switch, the pad forced to 0 V with the
* neighbour at VDD2 and to VDD2 with the neighbour at 0 V, as in the leakage
* bench's first window
Viso_drive iso_on 0 {vdd2}
Viso_drive_b iso_on_b 0 0
Ibias_low ibias_low 0 1u
Ibias_high ibias_high 0 1u
xbias_low ibias_low iso_on iso_on_b vbn_low vbnc_low vbpc_low vabn_low vabp_low vdd2 0 kimo_bias
xbuf_low in0 forced_low forced_low iso_on iso_on_b vbn_low vbnc_low ibias_low vbpc_low vabn_low vabp_low vdd2 0 kimo_buffer
xshare_low forced_low nbr_low 0 vdd2 vdd2 0 kimo_share
Vnbr_low nbr_low 0 {vdd2}
Vforce_low forced_low 0 0
xbias_high ibias_high iso_on iso_on_b vbn_high vbnc_high vbpc_high vabn_high vabp_high vdd2 0 kimo_bias
xbuf_high in0 forced_high forced_high iso_on iso_on_b vbn_high vbnc_high ibias_high vbpc_high vabn_high vabp_high vdd2 0 kimo_buffer
xshare_high forced_high nbr_high 0 vdd2 vdd2 0 kimo_share
Vnbr_high nbr_high 0 0
Vforce_high forced_high 0 {vdd2}

* share switch on, 100 mV across it at mid-supply
Vshare_out share_out 0 {vdd2 / 2}
Vshare_nbr share_nbr 0 {vdd2 / 2 - 0.1}
xshare share_out share_nbr vdd2 0 vdd2 0 kimo_share

.control
op
@TAP_PRINTS@
let offset_low = v(out0) - v(in0)
let offset_mid = v(out128) - v(in128)
let offset_high = v(out255) - v(in255)
print offset_low offset_mid offset_high
* pad current out of the pad at 0 V, and into it at VDD2
let leak_at_vss = i(vforce_low)
let leak_at_vdd2 = -i(vforce_high)
print leak_at_vss leak_at_vdd2
let share_resistance = 0.1 / i(vshare_nbr)
print share_resistance
.endc
.end
