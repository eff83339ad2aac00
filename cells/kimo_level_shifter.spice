* kimo_level_shifter: 1.8 V to VDD2 level shifter with set and reset

.subckt kimo_level_shifter in out out_b set reset up down vdd vdd2 vss

* input inverter, VDD domain
XMNI in_b in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  $ long for leakage
XMPI in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  $ long for leakage

* latch pull-downs
XMNA lat_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  $ 290 uA at 1.62 V ss cold, 9x load
XMNB lat in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  $ matches XMNA

* cross-coupled loads
XMPA lat lat_b vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ 30 uA at ss cold, loses to XMNB
XMPB lat_b lat vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ matches XMPA

* overrides, VDD2 domain
XMNS lat_b set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  $ gate at VDD2, 17x load
XMNR lat reset vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  $ matches XMNS

* output inverters
XMNO out lat_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1  $ 0.5 pF in about 5 ns
XMPO out lat_b vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1  $ balances XMNO
XMNOB out_b lat vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1  $ as XMNO
XMPOB out_b lat vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1  $ as XMPO

* power-up preset
* Below about 1.1 V of VDD2 at -30 C no transistor here conducts, so the sensor
* cannot hold the latch yet. Tying up to VDD2 and down to ground makes lat and
* out follow the VDD2 ramp through these capacitors; the iso shifter wakes
* with out high and the cs shifter, tied the other way, with out low.
XCP1 up lat sky130_fd_pr__cap_mim_m3_1 w=3 l=3   $ about 20 fF, 4x the latch node
XCP2 down lat_b sky130_fd_pr__cap_mim_m3_1 w=3 l=3   $ as XCP1
XCP3 up out sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ about 55 fF, keeps out above VDD2/2 against its load
XCP4 down out_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ as XCP3

* wire loads, our routing estimate
Cwire_in_b in_b vss 1f
Cwire_lat lat vss 2f
Cwire_lat_b lat_b vss 2f
Cwire_out out vss 5f
Cwire_out_b out_b vss 5f

.ends kimo_level_shifter
