kimo model: buffer and bias on the line, full-scale code edges and releases from isolation

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/supplies.sp
.include @ROOT@/benches/lib/panel.sp

Vdd2 vdd2 0 {vdd2}
Ibias ibias 0 1u

* the settle bench's timing: code edges at 1 and 6 us, releases at 12.4
* and 18.4 us onto a tap that changed while isolated
.param low=@TAP_LOW@ high=@TAP_HIGH@
Vin inp 0 pwl(0 {low} 1u {low} 1.01u {high} 6u {high} 6.01u {low}
+ 11.2u {low} 11.21u {high} 17.2u {high} 17.21u {low})
Viso iso_source 0 pwl(0 0 11u 0 11.002u {vdd2} 12.4u {vdd2} 12.402u 0
+ 17u 0 17.002u {vdd2} 18.4u {vdd2} 18.402u 0)
Bisob iso_b_source 0 V = {vdd2} - v(iso_source)
Riso iso_source iso 2k
Risob iso_b_source iso_b 2k

xbias ibias iso iso_b vbn vbnc vbpc vabn vabp vdd2 0 kimo_bias
xbuffer inp out out iso iso_b vbn vbnc ibias vbpc vabn vabp vdd2 0 kimo_buffer
.nodeset v(xbuffer.pup)={vdd2 - 1.05} v(xbuffer.pdn)=0.85
xline out far panel_line

.tran 10n 23u
.control
save out far
run
wrdata @WAVE@ v(out) v(far)
.endc
.end
