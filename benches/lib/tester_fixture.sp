* production tester around the channel and its sequencer
* Reset ends at 20 ns and test rises at 0.5 us; the mission inputs are held
* low. The pad carries 10 pF, and a 1 kohm force path from force_src is
* switched in while the sequencer isolates the channel. Each deck gives the
* test clock, the neighbour (nbr) and force_src.
Vrst rst_n 0 pwl(0 0 20n 0 20.2n {vdd_logic})
Vtest test 0 pwl(0 0 0.5u 0 0.5002u {vdd_logic})
Vcode code_in0 0 0
Rcode1 code_in0 code_in1 1
Rcode2 code_in0 code_in2 1
Rcode3 code_in0 code_in3 1
Rcode4 code_in0 code_in4 1
Rcode5 code_in0 code_in5 1
Rcode6 code_in0 code_in6 1
Rcode7 code_in0 code_in7 1
Viso_in iso_in 0 0
Vcs_in cs_in 0 0

xchannel code0 code1 code2 code3 code4 code5 code6 code7 iso cs out nbr vrefh vrefl ibias vdd vdd2 0 kimo_channel
Cpad out 0 10p

Rforce force_src force 1k
Sforce force out siso 0 tester_switch
.model tester_switch sw vt={vdd_logic / 2} vh=0.1 ron=1 roff=1e12
