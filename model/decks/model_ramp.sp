kimo model: the full code ramp, one code a line period, each after isolation and sharing

* what signoff would add to a deck at this corner
.param vdd=@VDD@ vdd_logic=@VDD_LOGIC@

.include @MODEL@
.include @ROOT@/benches/lib/panel.sp
.include @ROOT@/benches/lib/supplies.sp
.include @ROOT@/benches/lib/steady_supplies.sp
.include @ROOT@/benches/lib/code_inputs.sp

* code k in period k; iso from its start to 1.4 us, cs from 0.2 to 1.2 us
Vk0 k0 0 pwl(@K0@)
Vk1 k1 0 pwl(@K1@)
Vk2 k2 0 pwl(@K2@)
Vk3 k3 0 pwl(@K3@)
Vk4 k4 0 pwl(@K4@)
Vk5 k5 0 pwl(@K5@)
Vk6 k6 0 pwl(@K6@)
Vk7 k7 0 pwl(@K7@)
Vkiso kiso 0 pwl(@KISO@)
Vkcs kcs 0 pwl(@KCS@)

xchannel code0 code1 code2 code3 code4 code5 code6 code7 iso cs out nbr vrefh vrefl ibias vdd vdd2 0 kimo_channel
xline out far panel_line

* neighbour at the full-scale level opposite the column's half of the range,
* cut off while isolated, as in the line bench
xneighbour nbr nfar panel_line
Vnsrc nsrc 0 pwl(@NEIGHBOUR@)
Rnsrc nsrc ndrv 1k
Snbr ndrv nbr 0 kiso bench_switch
.model bench_switch sw vt=-0.5 vh=0.1 ron=1 roff=1e12

.tran 10n @STOP@
.control
save far
run
wrdata @WAVE@ v(far)
.endc
.end
