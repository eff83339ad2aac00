kimo model: the model on the line, with the block run's code edges and releases

* what signoff would add to a deck at this corner
.param vdd=@VDD@ vdd_logic=@VDD_LOGIC@

.include @MODEL@
.include @ROOT@/benches/lib/panel.sp
.include @ROOT@/benches/lib/supplies.sp
.include @ROOT@/benches/lib/steady_supplies.sp
.include @ROOT@/benches/lib/code_inputs.sp

Vcode kcode 0 pwl(0 0 1u 0 1.0002u 1 6u 1 6.0002u 0 11.2u 0 11.2002u 1 17.2u 1 17.2002u 0)
Vk0 k0 kcode 0
Vk1 k1 kcode 0
Vk2 k2 kcode 0
Vk3 k3 kcode 0
Vk4 k4 kcode 0
Vk5 k5 kcode 0
Vk6 k6 kcode 0
Vk7 k7 kcode 0
Vkiso kiso 0 pwl(0 0 11u 0 11.0002u 1 12.4u 1 12.4002u 0 17u 0 17.0002u 1 18.4u 1 18.4002u 0)
Vkcs kcs 0 0

xchannel code0 code1 code2 code3 code4 code5 code6 code7 iso cs out nbr vrefh vrefl ibias vdd vdd2 0 kimo_channel
xline out far panel_line
Rnbr nbr 0 1g

.tran 10n 23u
.control
save out far
run
wrdata @WAVE@ v(out) v(far)
.endc
.end
