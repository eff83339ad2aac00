kimo model test: code steps, slew and leakage of the Verilog-A channel

.include @MODEL@
.param vdd=5 vdd_logic=1.8
Vdd2 vdd2 0 5
Vdd vdd 0 1.8

* code 1 from 0 to 10 us, code 128 from 10 to 20 us, code 255 after
Vb0 code0 0 pwl(0 1.8 10u 1.8 10.001u 0 20u 0 20.001u 1.8)
Vb1 code1 0 pwl(0 0 20u 0 20.001u 1.8)
Vb2 code2 0 pwl(0 0 20u 0 20.001u 1.8)
Vb3 code3 0 pwl(0 0 20u 0 20.001u 1.8)
Vb4 code4 0 pwl(0 0 20u 0 20.001u 1.8)
Vb5 code5 0 pwl(0 0 20u 0 20.001u 1.8)
Vb6 code6 0 pwl(0 0 20u 0 20.001u 1.8)
Vb7 code7 0 pwl(0 0 10u 0 10.001u 1.8)
* isolated from 30 us on, the pad then forced through 1 kohm to 0 V, and to
* VDD2 from 45 us
Viso iso 0 pwl(0 0 30u 0 30.001u 1.8)
Vcs cs 0 0
xchannel code0 code1 code2 code3 code4 code5 code6 code7 iso cs out nbr vrefh vrefl ibias vdd vdd2 0 kimo_channel
Cload out 0 10p
Rnbr nbr 0 1g
Sforce out force iso 0 force_switch
.model force_switch sw vt=0.9 vh=0.1 ron=1e3 roff=1e15
Vforce force 0 pwl(0 0 45u 0 45.001u 5)

.tran 10n 60u
.control
run
meas tran code1 avg v(out) from=9u to=9.9u
meas tran code128 avg v(out) from=19u to=19.9u
meas tran code255 avg v(out) from=29u to=29.9u
meas tran t_low when v(out)=3.0 rise=1 from=20u
meas tran t_high when v(out)=4.2 rise=1 from=20u
let slew_vus = 1.2 / (t_high - t_low) * 1e-6
meas tran forced_low avg i(vforce) from=40u to=44u
meas tran forced_high avg i(vforce) from=55u to=59u
print code1 code128 code255 slew_vus forced_low forced_high
.endc
.end
