* kimo_share: charge-sharing switch from the column to its neighbour
.subckt kimo_share out nbr cs cs_b vdd2 vss

* pass gate
XMN1 out cs nbr vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1  $ build/gmid/tg_ron_ss_cold.csv pair 5/10, W/L kept
XMP1 out cs_b nbr vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1  $ build/gmid/tg_ron_ss_cold.csv pair 5/10

* The nfet is drawn at L 0.6 rather than the table's 0.5 to cut its subthreshold
* leakage. share_check on the schematic at ff_hot reads 0.38 nA open leakage against
* 0.88 nA at L 0.5, for 7% more on-resistance at ss_cold.

* wire load, our routing estimate
Cwire_out out vss 5f
Cwire_nbr nbr vss 10f

.ends kimo_share
