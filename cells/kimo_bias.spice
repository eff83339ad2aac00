* kimo_bias: bias voltages of kimo_buffer from the 1 uA reference
* Sizes come from build/gmid tables (tools/gmid.py), tt.
* Cwire_* are estimated routing loads of the first floorplan.

.subckt kimo_bias ibias iso iso_b vbn vbnc vbpc vabn vabp vdd2 vss

* reference, drawn from vdd2 by the bench sink on ibias
* ibias is also vbp, the gate of every pmos mirror
XMPB0 ibias ibias vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1 uA, gm/ID 8, pmos mirror unit

* nmos reference
XMPB1 vbn ibias vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1 uA
XMNB1 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 uA, unit of every nmos mirror

* cascode gates
* Each gate is a replica of its cascode at the cascode's peak current density
* over a long triode device, whose drop follows Vdsat over the corners and sets
* the summing devices' Vds at least 100 mV above their own Vdsat.
XMPB2 vbnc ibias vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.5 uA
XMNB2 vbnc vbnc nbn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ replica of MN7 at twice its density
XMNB2T nbn vbnc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ triode, MN5's Vds
XMNB3 vbpc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ 0.5 uA
XMPB3 vbpc vbpc nbp vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=1.62 l=1 nf=1 ad=0.4698 as=0.4698 pd=3.82 ps=3.82   $ replica of MP7, a little denser than at its peak
XMPB3T nbp vbpc vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ triode, MP5's Vds

* class-AB reference legs, opened during isolation
* Each leg feeds a stack of replicas drawn beside the drivers in kimo_buffer.
* The switches open each stack's main leg while isolated. A trickle leg of a
* sixth to a ninth of it stays on, so the stack holds within about 0.35 V
* however long the isolation lasts; without it vabn falls to about 0.2 V.
XMPB4 ab1 ibias vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 0.48 uA, 0.55 uA with the trickle, 13 uA in the drivers
XMPBS1 vabn iso ab1 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cut switch
XMPBT vabn ibias vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ 70 nA trickle, holds vabn while cut
XMNB7 ab3 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.43 uA, 0.52 uA with the trickle
XMNBS2 vabp iso_b ab3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cut switch
XMNBT1 vabp vbn ab5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 90 nA trickle, holds vabp while cut
XMNBT2 ab5 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ second half of the 40 um trickle

* hold capacitors
XCH1 vabn vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6   $ 70 fF slows vabn's droop while cut
XCH2 vabp vdd2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6   $ 70 fF slows vabp's droop while cut

* wire loads
Cwire_vbn vbn vss 20f
Cwire_ibias ibias vss 20f
Cwire_vabn vabn vss 10f
Cwire_vabp vabp vss 10f
.ends kimo_bias
