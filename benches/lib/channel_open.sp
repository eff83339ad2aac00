* kimo_channel with its buffer's loop open
* The netlist of kimo_channel, line for line, except that the buffer's
* inverting input is the port inn, so that a stability bench can break the
* loop there with the DAC at the tap as in the channel (tests/test_stability_bench.py
* holds the two netlists equal).

.subckt kimo_channel_open code0 code1 code2 code3 code4 code5 code6 code7 iso cs out nbr vrefh vrefl ibias vdd vdd2 vss inn

* code level shifters
xls0 code0 b0 bb0 vss vss vss vss vdd vdd2 vss kimo_level_shifter
xls1 code1 b1 bb1 vss vss vss vss vdd vdd2 vss kimo_level_shifter
xls2 code2 b2 bb2 vss vss vss vss vdd vdd2 vss kimo_level_shifter
xls3 code3 b3 bb3 vss vss vss vss vdd vdd2 vss kimo_level_shifter
xls4 code4 b4 bb4 vss vss vss vss vdd vdd2 vss kimo_level_shifter
xls5 code5 b5 bb5 vss vss vss vss vdd vdd2 vss kimo_level_shifter
xls6 code6 b6 bb6 vss vss vss vss vdd vdd2 vss kimo_level_shifter
xls7 code7 b7 bb7 vss vss vss vss vdd vdd2 vss kimo_level_shifter

* mode level shifters, preset and held safe while vdd is absent
xsense vdd vdd_low ibias vdd2 vss kimo_vdd_sense
xls_iso iso iso_h iso_hb vdd_low vss vdd2 vss vdd vdd2 vss kimo_level_shifter
xls_cs cs cs_h cs_hb vss vdd_low vss vdd2 vdd vdd2 vss kimo_level_shifter

* string dac
xdac vrefh vrefl b0 bb0 b1 bb1 b2 bb2 b3 bb3 b4 bb4 b5 bb5 b6 bb6 b7 bb7 tap vdd2 vss kimo_rdac

* bias and buffer
xbias ibias iso_h iso_hb vbn vbnc vbpc vabn vabp vdd2 vss kimo_bias
xbuf tap inn out iso_h iso_hb vbn vbnc ibias vbpc vabn vabp vdd2 vss kimo_buffer

* charge share
xshare out nbr cs_h cs_hb vdd2 vss kimo_share

* wire loads
Cwire_tap tap vss 20f
Cwire_out out vss 50f
Cwire_iso iso_h vss 15f
Cwire_isob iso_hb vss 15f
Cwire_vbn vbn vss 15f
Cwire_ibias ibias vss 15f
.ends kimo_channel_open
