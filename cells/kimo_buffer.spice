* kimo_buffer: rail-to-rail class-AB column buffer with embedded isolation switches
* Sizes come from build/gmid tables (tools/gmid.py), tt, VDS = VDD2/2.
* Drawn by layout/kimo_buffer.py; the benches simulate its extracted netlist.

.subckt kimo_buffer inp inn out iso iso_b vbn vbnc vbp vbpc vabn vabp vdd2 vss

* nmos input pair
XMN1 f2 inp csn vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 96 um2 for offset, gm/ID 14 at 1 uA
XMN2 f1 inn csn vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 96 um2 for offset, gm/ID 14 at 1 uA
XMNT1 ct vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2 uA, twice the vbn reference
XMNTS csn iso_b ct vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail cut while isolated, which saves 2 uA, MNT1's width

* pmos input pair
XMP1 g2 inp csp vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58   $ 240 um2 for offset, gm/ID 13 at 1 uA
XMP2 g1 inn csp vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58   $ 240 um2 for offset, gm/ID 13 at 1 uA
XMPT1 pt vbp vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 2 uA, twice the vbp reference
XMPTS csp iso pt vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ tail cut while isolated, which saves 2 uA, half MPT1's width

* top summing mirror
XMP5 f1 x1 vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=14 l=8 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ W/L 1.75 for 170 mV over Vdsat at ss_cold, 112 um2 for offset
XMP6 f2 x1 vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=14 l=8 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ as XMP5
XMP7 x1 vbpc f1 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=9.16 ps=9.16   $ cascode, wide so that f1 holds at an edge's 10 uA
XMP8 pm vbpc f2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=9.16 ps=9.16   $ as XMP7

* top Miller plate hold
* While isolated MPCS opens MP8's drain, so the pinned pup cannot drive MP8
* backwards and lift f2, and MPEQ ties f2 to f1, so f2 stays near its rest
* for the release and MP6's current returns through MP7.
XMPCS pup iso pm vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ opens MP8's drain while isolated, MP8's width
XMPEQ f2 iso_b f1 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ f2 to f1 while isolated

* bottom summing sources
* MNS sets their gate at a quarter of vbn's density, which keeps Vdsat low
* enough for 100 mV of headroom under MN7 and MN8 at ss_cold.
XMPS vs vbp vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 0.25 uA, the vbp unit's width; a narrower copy runs 60 % high
XMNS vs vs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ an eighth of MN5 at 0.25 uA
XMN5 g1 vs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 2 uA, 256 um2 for offset
XMN6 g2 vs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ as XMN5
XMN7 y1 vbnc g1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode, gm/ID 14
XMN8 pn vbnc g2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode, gm/ID 14

* bottom Miller plate hold, as the top one
XMNCS pdn iso_b pn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ opens MN8's drain while isolated, MN8's width
XMNEQ g2 iso g1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ g2 to g1 while isolated

* bottom fold clamps
* On a falling edge the boosted PMOS pair drives g2 up to MP1's drain; the
* diodes stop it near one threshold, so MN8 takes pdn back within 30 ns.
XMGC1 g1 g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ off at 0.4 V rest, matches XMGC2
XMGC2 g2 g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ about 1 V at 12 uA

* summing branches' link
* MN9 passes the left branch's current from x1 to y1 and sets y1 a gate-source
* drop below vabn, near pdn's level, so MN7 and MN8 work at about the same
* drain voltage. A PMOS beside it with its gate on vabp would sit with its
* source at x1, half a volt below MP10's, and never conduct.
XMN9 x1 vabn y1 vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ three MN10s, so y1 sits at pdn's level

* floating class-AB control
* MPFS and MNFS open the control during isolation, because the rails on pup and
* pdn would otherwise turn MP10 and MN10 hard on.
* MP10 and its replica MPB8 each sit in a well of their own tied to the source:
* with the well on vdd2, MP10's 2.4 to 3.4 V drain-to-well drop drives up to
* 90 nA of impact-ionisation current into fb at ss, -30 C, which MN8 must sink,
* and the buffer settles short of its input by up to 7 mV.
XMPFS ft iso pup vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1 uA at a few mV
XMP10 fb vabp ft ft sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 0.5 uA, pairs with MPB8
XMN10 ft vabn fb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.5 uA, pairs with MNB5
XMNFS pdn iso_b fb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 uA at a few mV

* class-AB reference stacks, fed by kimo_bias
* Drawn inside the driver rows and beside MP10 and MN10, so that the drivers'
* 12 uA follows the copies they are drawn with.
XMNB5 vabn vabn ab2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ replica of MN10
XMNB6 ab2 ab2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16   $ two MND1 fingers, MND1/24 sets 12 uA
XMPB8 vabp vabp ab4 ab4 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ replica of MP10
XMPB9 ab4 ab4 vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16   $ two MPD1 fingers, MPD1/24 sets 12 uA

* output drivers
XMPD1 out pup vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 nf=48 ad=6.96 as=7.25 pd=61.92 ps=64.5   $ 12 uA at gm/ID 15, 3 mA at full drive, L=1 keeps DIBL off the ratio, 1 um fingers as MPC
XMND1 out pdn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 nf=48 ad=3.48 as=3.625 pd=37.92 ps=39.5   $ 12 uA at gm/ID 15, 3 mA at full drive, L=1 keeps DIBL off the ratio, 0.5 um fingers as MNC

* embedded isolation switches
XMPISW pup iso_b vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pins pup while MPCS holds MP8's drain open
XMNISW pdn iso vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pins pdn while MNCS holds MN8's drain open

* cascoded miller compensation
XCC1 f2 out sky130_fd_pr__cap_mim_m3_1 w=29 l=29   $ 1.7 pF, most of Cc
XCC2 g2 out sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ 0.3 pF, so MN6 alone carries it on a rising edge

* rising-edge boost: MNT1A adds to MNT1 past MNTH's three rest copies of MPD1
* MPC copies one finger of MPD1, so the copy tracks it over corners. MPL runs in
* triode below its limit and its drop spoils the copy: the boost reaches 1 uA
* only at 5 to 6 rest currents (benches/blocks/boost_check.sp).
XMPL xr vbp vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=9 l=4 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58   $ 2.25 uA copy limit, 15 uA of boost
XMPC na pup xr vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one MPD1 finger, 0.25 uA at rest
XMNTH na vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.8 uA threshold, three rest copies
XMNAD na na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ takes the excess
XMNT1A csn na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=10 ad=0.725 as=0.87 pd=7.9 ps=9.48   $ times 10, 14.5 uA at the limit

* top fold sources follow the boost, so its common-mode part cannot latch the stage
XMNT1B pc na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=10 ad=0.725 as=0.87 pd=7.9 ps=9.48   $ equal to MNT1A
XMPCD pc pc vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16   $ gm/ID 10 at the limit
XMPF1 m1 pc vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half of MNT1B
XMPF2 f2 pc vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half of MNT1B

* On a rising edge MN2 is off, so f1 cannot take MPF1's share. MPF1C, gated
* like the mirror, chokes that share as soon as x1 rises, which keeps x1 and
* the top mirror in range instead of letting them run to VDD2.
XMPF1C f1 x1 m1 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ weak inversion at 7.5 uA, cuts within 0.3 V of x1's rest

* falling-edge boost: MPT1A adds to MPT1 past MPTH's two rest copies of MND1
* MNC copies one finger of MND1; MNL's drop delays the boost as MPL's does, to
* 3 to 6 rest currents for 1 uA.
XMNL yf vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.6 l=8 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78   $ 2.6 uA copy limit, 19.5 uA of boost
XMNC pa pdn yf vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ one MND1 finger, 0.25 uA at rest
XMPTH pa vbp vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.5 uA threshold, two rest copies, fast onset
XMPAD pa pa vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ takes the excess
XMPT1A csp pa vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48   $ times 10, 15 uA at the limit

* bottom fold sources follow the boost
XMPT1B nc pa vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48   $ equal to MPT1A
XMNCD nc nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16   $ gm/ID 10 at the limit
XMNG1 g1 nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ half of MPT1B
XMNG2 g2 nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ half of MPT1B
.ends kimo_buffer
