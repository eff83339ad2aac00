Crossings
=========

The locked corners of the specification pair slow transistors with low VDD2
and fast transistors with high VDD2 (tt, ss_cold, ss_hot, ff_hot). The
crossings run takes each block's shortest bench once more to the corners that
the specification's ranges also allow but that the locked set does not hold:
slow and cold at the highest VDD2, fast and hot at the lowest VDD2, the skewed
processes sf and fs at both temperature ends, and high and low passives
against typical transistors. The run is made by hand before the corners count
as closed, and it is not part of CI.

The crossings
-------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temp (C)
     - VDD2 (V)
     - VDD (V)
     - Passives
     - Benches
   * - ss_cold_5v5
     - ss
     - -30
     - 5.5
     - 1.62
     - high
     - all
   * - ff_hot_4v5
     - ff
     - 85
     - 4.5
     - 1.98
     - low
     - all
   * - sf_cold
     - sf
     - -30
     - 5
     - 1.8
     - typical
     - all
   * - sf_hot
     - sf
     - 85
     - 5
     - 1.8
     - typical
     - all
   * - fs_cold
     - fs
     - -30
     - 5
     - 1.8
     - typical
     - all
   * - fs_hot
     - fs
     - 85
     - 5
     - 1.8
     - typical
     - all
   * - tt_passives_high
     - tt
     - 27
     - 5
     - 1.8
     - high
     - all
   * - tt_passives_low
     - tt
     - 27
     - 5
     - 1.8
     - low
     - all
   * - sf_cold_4v5
     - sf
     - -30
     - 4.5
     - 1.62
     - typical
     - all
   * - sf_hot_4v5
     - sf
     - 85
     - 4.5
     - 1.62
     - typical
     - all
   * - fs_cold_4v5
     - fs
     - -30
     - 4.5
     - 1.62
     - typical
     - all
   * - fs_hot_4v5
     - fs
     - 85
     - 4.5
     - 1.62
     - typical
     - all
   * - sf_cold_5v5
     - sf
     - -30
     - 5.5
     - 1.62
     - typical
     - stability and the block decks
   * - sf_hot_5v5
     - sf
     - 85
     - 5.5
     - 1.62
     - typical
     - stability and the block decks
   * - fs_cold_5v5
     - fs
     - -30
     - 5.5
     - 1.62
     - typical
     - stability and the block decks
   * - fs_hot_5v5
     - fs
     - 85
     - 5.5
     - 1.62
     - typical
     - stability and the block decks
   * - tt_passives_high_5v5
     - tt
     - 27
     - 5.5
     - 1.62
     - high
     - stability and the block decks
   * - tt_passives_low_5v5
     - tt
     - 27
     - 5.5
     - 1.62
     - low
     - stability and the block decks


How it is run
-------------

::

    make crossings

The target runs ``tools/crossings.py``, which calls ``signoff sim
benches/crossings/crossings.toml BENCH --corner CROSSING -j 1`` once for each
bench and crossing, two calls at a time, so at most two cores and one ngspice
thread each are busy. Each call writes its decks and logs under
``build/crossings/sim/``. The configuration lists the same cells, benches and
SPICE options as the channel's own configuration and includes its locked
limits, so the decks, the kit's model sections and the rows are the same as
in CI. Only its corners are new. It lies outside ``signoff/``, so CI does not
run it.

The channel's benches are stability (phase margin at codes 0, 128 and 255,
with the line and with 10 pF), settle (99.9 % settling of the code and release
edges, slew and overshoot), startup (start-up time and unsafe time at
power-up) and line (the line sequence). The four block check decks of
``benches/blocks`` (level shifter, VDD sensor, DAC and share switch) go to
signoff as they are, since they set no temperature, models or cells of their
own and take their supplies from benches/lib/supplies.sp, and signoff runs
them with the crossing's models, passives and temperature.

The script reads every figure from each run's log and exits non-zero when a
bench does not run, when signoff voids a run, or when a figure is missing,
garbled or printed twice with different values. For the stability bench it
reports the case with the least phase margin. It marks each figure against
the specification's limit where a locked row holds at every corner (settle
2.5 us, phase margin 45 deg, start-up 10 us, unsafe time 0 ns, line error
1 LSB) and otherwise against the plan's targets: overshoot under 1 % of the
step at the near and the far end, release to drive 0.2 us, DAC tap settling
0.1 us to 0.1 LSB, tree on-resistance under 40 kOhm at code 128, share switch
under 1 kOhm, and no unsafe time from the sensor deck. A phase margin under
48 deg, within 3 deg of the limit, is flagged. It writes the figures to
``build/crossings/crossings.json`` and the tables below to
``build/crossings/crossings_tables.rst``. ``--corner`` and ``--bench`` rerun
a part, and ``--tables`` writes the tables again from the saved figures.

Supply extremes
---------------

The transient figures are worst at the lowest VDD2 (among the locked
corners, settling is longest at ss_hot, 1.81 us in a settle run on the same
design), so the sf and fs cases are also run at VDD2 4.5 V and VDD 1.62 V
with every bench. Phase margin falls as VDD2 rises (at ss and -30 C, 56.8 deg
at 4.5 V in a stability run of the locked corner on the same design, and
53.6 deg at 5.5 V in this run), and the level shifter is weakest with
VDD low against VDD2 high, so the sf, fs and passive cases are also run at
VDD2 5.5 V and VDD 1.62 V with the stability bench and the block decks. The
ss cold case at VDD2 4.5 V and the ff hot case at 5.5 V are locked corners
and need no case here.

Results
-------

Every figure below comes from one run of ``make crossings`` (the script and
configuration as committed with this note) on a clean copy of the design at
commit 2b6c25b. The buffer core is simulated from its extracted layout
(capacitance only, as in the channel's configuration); every other block is
the schematic with junction areas and estimated wire loads. The settle cases
were run a second time with ``--bench settle`` after the first pass refused
signoff's shortened output line for that bench; the figures are from the
second pass, on the same design. The line bench was then changed to start
from zero supplies and to hold the test clock low in mission mode, and its
cases were run again with ``--bench line`` on the design of the commit that
adds this note; its figures and times are from that run.

No limit of the specification is missed at any crossing. The worst figures
are 1.77 us of settling (fs_hot, against 2.5 us), 53.6 deg of phase margin
(ss_cold_5v5, code 255 with the line, against 45 deg, so no case is
flagged), 1.80 us of start-up (fs_hot, against 10 us), no unsafe time at
power-up anywhere, and a line error of 0.39 LSB (ss_cold_5v5, against 1 LSB).
Each cell gives the value, the case where the bench has several, and its
mark: met or missed for a limit, within target or over target for a plan
target, near for a flagged phase margin.

Channel benches
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - Settling (us)
     - Overshoot near end rise / fall (%)
     - Overshoot far end rise / fall (%)
     - Phase margin (deg)
     - Start-up (us)
     - Unsafe (ns)
     - Line error (LSB)
     - Release to drive (us)
   * - ss_cold_5v5
     - 1.63 met
     - 1.39 / 2.74 over target
     - 0.672 / 1.92 over target
     - 53.6 (code 255, lumped 0) met
     - 1.6 met
     - 0 met
     - 0.395 met
     - 0.148 within target
   * - ff_hot_4v5
     - 1.55 met
     - 3.03 / 2.46 over target
     - 2.21 / 1.78 over target
     - 59.4 (code 128, lumped 0) met
     - 1.69 met
     - 0 met
     - 0.0299 met
     - 0.183 within target
   * - sf_cold
     - 1.45 met
     - 2.1 / 2.58 over target
     - 0.976 / 1.44 over target
     - 63.1 (code 128, lumped 0) met
     - 1.62 met
     - 0 met
     - 0.0147 met
     - 0.147 within target
   * - sf_hot
     - 1.7 met
     - 2.08 / 1.76 over target
     - 1.36 / 1.27 over target
     - 62.7 (code 128, lumped 0) met
     - 1.79 met
     - 0 met
     - 0.0363 met
     - 0.205 over target
   * - fs_cold
     - 1.46 met
     - 1.55 / 3.13 over target
     - 0.62 / 1.97 over target
     - 58.8 (code 128, lumped 0) met
     - 1.49 met
     - 0 met
     - 0.0295 met
     - 0.125 within target
   * - fs_hot
     - 1.77 met
     - 1.9 / 2.65 over target
     - 1.22 / 2.04 over target
     - 59.1 (code 128, lumped 0) met
     - 1.8 met
     - 0 met
     - 0.0564 met
     - 0.187 within target
   * - tt_passives_high
     - 1.74 met
     - 1.46 / 2.32 over target
     - 0.817 / 1.39 over target
     - 64.9 (code 128, lumped 0) met
     - 1.71 met
     - 0 met
     - 0.0275 met
     - 0.185 within target
   * - tt_passives_low
     - 1.44 met
     - 2.3 / 2.94 over target
     - 1.37 / 2.21 over target
     - 57.3 (code 128, lumped 0) met
     - 1.6 met
     - 0 met
     - 0.0275 met
     - 0.148 within target
   * - sf_cold_4v5
     - 1.39 met
     - 2.27 / 2.83 over target
     - 1.05 / 1.51 over target
     - 62.9 (code 128, lumped 0) met
     - 1.6 met
     - 0 met
     - 0.0142 met
     - 0.149 within target
   * - sf_hot_4v5
     - 1.64 met
     - 2.23 / 1.88 over target
     - 1.46 / 1.33 over target
     - 62.5 (code 128, lumped 0) met
     - 1.77 met
     - 0 met
     - 0.0316 met
     - 0.207 over target
   * - fs_cold_4v5
     - 1.41 met
     - 1.72 / 3.44 over target
     - 0.71 / 2.11 over target
     - 58.5 (code 128, lumped 0) met
     - 1.47 met
     - 0 met
     - 0.0312 met
     - 0.127 within target
   * - fs_hot_4v5
     - 1.73 met
     - 2.03 / 2.89 over target
     - 1.33 / 2.19 over target
     - 58.9 (code 128, lumped 0) met
     - 1.78 met
     - 0 met
     - 0.0551 met
     - 0.19 within target
   * - sf_cold_5v5
     -
     -
     -
     - 63.1 (code 128, lumped 0) met
     -
     -
     -
     -
   * - sf_hot_5v5
     -
     -
     -
     - 62.8 (code 128, lumped 0) met
     -
     -
     -
     -
   * - fs_cold_5v5
     -
     -
     -
     - 59 (code 128, lumped 0) met
     -
     -
     -
     -
   * - fs_hot_5v5
     -
     -
     -
     - 59.2 (code 128, lumped 0) met
     -
     -
     -
     -
   * - tt_passives_high_5v5
     -
     -
     -
     - 65 (code 128, lumped 0) met
     -
     -
     -
     -
   * - tt_passives_low_5v5
     -
     -
     -
     - 57.4 (code 128, lumped 0) met
     -
     -
     -
     -

The phase margin of every stability case follows, in degrees (lumped 0 is the
line, lumped 1 is 10 pF at the pad).

.. list-table::
   :header-rows: 1

   * - Crossing
     - code 0, lumped 0
     - code 0, lumped 1
     - code 128, lumped 0
     - code 128, lumped 1
     - code 255, lumped 0
     - code 255, lumped 1
   * - ss_cold_5v5
     - 81.6
     - 87.0
     - 58.4
     - 73.9
     - 53.6
     - 72.1
   * - ff_hot_4v5
     - 78.7
     - 84.8
     - 59.4
     - 72.4
     - 62.8
     - 73.1
   * - sf_cold
     - 81.9
     - 86.2
     - 63.1
     - 72.8
     - 64.5
     - 72.7
   * - sf_hot
     - 81.0
     - 86.0
     - 62.7
     - 74.4
     - 65.8
     - 74.6
   * - fs_cold
     - 80.1
     - 85.6
     - 58.8
     - 71.2
     - 59.3
     - 70.6
   * - fs_hot
     - 79.5
     - 85.9
     - 59.1
     - 73.3
     - 61.3
     - 72.9
   * - tt_passives_high
     - 83.1
     - 87.3
     - 64.9
     - 75.3
     - 66.3
     - 74.8
   * - tt_passives_low
     - 78.0
     - 84.3
     - 57.3
     - 70.5
     - 60.1
     - 71.2
   * - sf_cold_4v5
     - 81.7
     - 86.2
     - 62.9
     - 72.8
     - 64.3
     - 72.8
   * - sf_hot_4v5
     - 80.8
     - 86.0
     - 62.5
     - 74.4
     - 65.6
     - 74.7
   * - fs_cold_4v5
     - 79.7
     - 85.6
     - 58.5
     - 71.1
     - 58.9
     - 70.5
   * - fs_hot_4v5
     - 79.2
     - 85.8
     - 58.9
     - 73.3
     - 61.0
     - 72.9
   * - sf_cold_5v5
     - 82.1
     - 86.2
     - 63.1
     - 72.7
     - 64.6
     - 72.6
   * - sf_hot_5v5
     - 81.1
     - 86.0
     - 62.8
     - 74.4
     - 66.0
     - 74.6
   * - fs_cold_5v5
     - 80.4
     - 85.7
     - 59.0
     - 71.1
     - 59.7
     - 70.7
   * - fs_hot_5v5
     - 79.8
     - 85.9
     - 59.2
     - 73.3
     - 61.6
     - 73.1
   * - tt_passives_high_5v5
     - 83.3
     - 87.3
     - 65.0
     - 75.3
     - 66.5
     - 74.8
   * - tt_passives_low_5v5
     - 78.3
     - 84.3
     - 57.4
     - 70.5
     - 60.5
     - 71.3

Block check decks
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - Shifter delay rise / fall (ns)
     - Sensor trip up / down (V)
     - Sensor unsafe (ns)
     - DAC settling (ns)
     - Tree Ron code 128 (kOhm)
     - Share Ron mid (Ohm)
     - Share leakage (nA)
   * - ss_cold_5v5
     - 1.22 / 5.62
     - 1.15 / 0.798
     - 0 within target
     - 283 over target
     - 21.1 within target
     - 356 within target
     - 0.053
   * - ff_hot_4v5
     - 0.957 / 5.51
     - 0.942 / 0.599
     - 0 within target
     - 223 over target
     - 30.5 within target
     - 598 within target
     - 0.27
   * - sf_cold
     - 0.92 / 4.66
     - 1.04 / 0.73
     - 0 within target
     - 242 over target
     - 20.5 within target
     - 375 within target
     - 0.017
   * - sf_hot
     - 1.07 / 5.99
     - 0.924 / 0.545
     - 0 within target
     - 263 over target
     - 29.6 within target
     - 549 within target
     - 0.628
   * - fs_cold
     - 1 / 4.79
     - 1.16 / 0.825
     - 0 within target
     - 244 over target
     - 21.8 within target
     - 389 within target
     - 0.0167
   * - fs_hot
     - 1.16 / 6.23
     - 1.05 / 0.641
     - 0 within target
     - 266 over target
     - 31.6 within target
     - 568 within target
     - 0.0672
   * - tt_passives_high
     - 1.06 / 5.73
     - 1.05 / 0.667
     - 0 within target
     - 293 over target
     - 25.7 within target
     - 468 within target
     - 0.0211
   * - tt_passives_low
     - 0.991 / 5.12
     - 1.04 / 0.704
     - 0 within target
     - 214 over target
     - 25.7 within target
     - 468 within target
     - 0.0211
   * - sf_cold_4v5
     - 1.02 / 5.22
     - 1.03 / 0.755
     - 0 within target
     - 245 over target
     - 23.6 within target
     - 443 within target
     - 0.00631
   * - sf_hot_4v5
     - 1.18 / 6.63
     - 0.917 / 0.576
     - 0 within target
     - 268 over target
     - 33.7 within target
     - 635 within target
     - 0.54
   * - fs_cold_4v5
     - 1.17 / 5.38
     - 1.16 / 0.856
     - 0 within target
     - 249 over target
     - 25.6 within target
     - 465 within target
     - 0.00604
   * - fs_hot_4v5
     - 1.32 / 6.92
     - 1.04 / 0.676
     - 0 within target
     - 272 over target
     - 36.5 within target
     - 663 within target
     - 0.0511
   * - sf_cold_5v5
     - 0.996 / 4.63
     - 1.03 / 0.73
     - 0 within target
     - 239 over target
     - 18.4 within target
     - 330 within target
     - 0.0657
   * - sf_hot_5v5
     - 1.14 / 5.81
     - 0.922 / 0.546
     - 0 within target
     - 260 over target
     - 26.6 within target
     - 488 within target
     - 0.762
   * - fs_cold_5v5
     - 1.2 / 4.85
     - 1.16 / 0.827
     - 0 within target
     - 241 over target
     - 19.3 within target
     - 340 within target
     - 0.0654
   * - fs_hot_5v5
     - 1.34 / 6.13
     - 1.05 / 0.644
     - 0 within target
     - 261 over target
     - 28.1 within target
     - 502 within target
     - 0.123
   * - tt_passives_high_5v5
     - 1.19 / 5.64
     - 1.05 / 0.668
     - 0 within target
     - 290 over target
     - 22.9 within target
     - 412 within target
     - 0.0701
   * - tt_passives_low_5v5
     - 1.1 / 5.05
     - 1.04 / 0.705
     - 0 within target
     - 211 over target
     - 22.9 within target
     - 412 within target
     - 0.0701

Misses and observations
-----------------------

Only targets of the plan are missed. The waveforms below come from the
runs' own decks, rerun by hand with a ``wrdata`` line of the nodes named.

**Overshoot, every crossing.** The near end overshoots a full-scale edge by
1.39 to 3.04 % of the step rising (worst ff_hot_4v5) and 1.76 to 3.44 %
falling (worst fs_cold_4v5), and the far end by up to 2.21 %, against the
plan's 1 %. On the rising code edge at ff_hot_4v5, pup sits at 2.9 to 3.0 V
while the output slews, with MPD1 fully on and 420 uA drawn from VDD2. The
boost node y1 collapses only at about 1.8 us, when the output is 30 mV below
its 4.30 V target, and pup is back at its 3.64 V rest only at about 2.0 us,
so the output peaks at 4.42 V at 1.91 us. In millivolts the overshoot hardly
moves with the supply (124 mV at ff_hot_4v5 against 131 mV at ff_hot), so the
smaller step at 4.5 V gives the larger percentage. It grows with the slew
rate: 106 and 135 mV near end rising and falling with low passives (smaller
Miller capacitors), 67 and 107 mV with high passives. The falling overshoot
is largest cold (141 mV at fs_cold_4v5, 140 mV at ss_cold_5v5), where the
reversal waits for g2 to come down from its clamp, as the design failure
note on overshoot to the rail describes. Reaching 1 % of a 4.1 V step (41 mV) needs the reversal about
three times faster. We propose to end the boost on the slewing pair's input
difference rather than on the driver current, so that the auxiliary tail is
off some hundred millivolts before the target, and to limit how far pup and
pdn may swing past the level that the full slew current needs, so they have
less to recover at the reversal. The case stands in signoff/pending under
overshoot.

**Release to drive, sf_hot and sf_hot_4v5.** The line bench gives 0.205 us
at sf_hot and 0.207 us at sf_hot_4v5, against the plan's 0.2 us, and 0.13 to
0.19 us elsewhere. At sf_hot the slow case is the release onto code 255 from
the shared level of 2.45 V. Within 75 ns of release pdn rises to 0.93 V while
pup is still at 4.29 V, so MND1 conducts first and the near end dips 220 mV
the wrong way (2.235 V at 0.1 us after release). It passes one LSB above the
shared level only at 0.205 us. The class-AB references had drooped while
their legs were open: at release vabn was 1.09 V and vabp 3.19 V, against
1.71 V and 2.60 V while driving, and they take about 0.1 us to recover.
Releases onto code 0 take 29 ns. We propose to hold vabn and vabp near their
driving levels during isolation (a small keeper current rather than fully
open legs, or larger hold capacitors), so that the floating control does not
start with pdn high. The case stands in signoff/pending under
release_to_drive.

**DAC tap settling, every crossing.** The DAC deck settles its worst step to
0.1 LSB in 211 to 293 ns against the plan's 0.1 us. The worst case is high
passives, where the string is 145 kOhm instead of 128 kOhm. This is the
slowness that the design failure note on the string DAC records at the
locked corners. The
channel's settle row holds with it (1.77 us worst), because the DAC settles
while the buffer is still slewing. It has no row in signoff/pending yet.

**Other figures without a limit.** The tree's on-resistance at code 128 is
at most 36.5 kOhm (fs_hot_4v5), inside the plan's 40 kOhm, but at code 180
it reaches 51.3 kOhm there. The sensor's output is missing for up to 243 ns
while VDD2 ramps at fs_cold (``low_missing_ns``), which the level shifters'
capacitive preset covers, so the unsafe time is 0 ns in the sensor deck and
in the startup bench at every crossing. The level shifter's falling delay
into 0.55 pF is at most 6.9 ns (fs_hot_4v5). The share switch is at most
663 Ohm at mid-supply and leaks at most 0.76 nA (sf_hot_5v5).

Run time
--------

Wall time of each ``signoff sim`` call in seconds, one core each (the stability call holds its six cases). The first pass took 48 minutes on two cores. The line cases, rerun after the change to that bench, took 7 minutes on four cores.

.. list-table::
   :header-rows: 1

   * - Crossing
     - line
     - startup
     - settle
     - stability
     - rdac_check
     - vdd_sense_check
     - level_shifter_check
     - share_check
   * - ss_cold_5v5
     - 154
     - 104
     - 101
     - 8
     - 15
     - 3
     - 1
     - 1
   * - ff_hot_4v5
     - 130
     - 94
     - 65
     - 9
     - 15
     - 3
     - 1
     - 1
   * - sf_cold
     - 137
     - 100
     - 101
     - 6
     - 24
     - 3
     - 1
     - 1
   * - sf_hot
     - 131
     - 96
     - 83
     - 6
     - 16
     - 3
     - 1
     - 1
   * - fs_cold
     - 138
     - 73
     - 61
     - 14
     - 17
     - 3
     - 1
     - 1
   * - fs_hot
     - 120
     - 75
     - 42
     - 10
     - 18
     - 3
     - 1
     - 1
   * - tt_passives_high
     - 134
     - 78
     - 70
     - 8
     - 16
     - 3
     - 1
     - 1
   * - tt_passives_low
     - 121
     - 75
     - 62
     - 8
     - 18
     - 2
     - 1
     - 1
   * - sf_cold_4v5
     - 134
     - 88
     - 70
     - 9
     - 15
     - 3
     - 1
     - 1
   * - sf_hot_4v5
     - 122
     - 79
     - 74
     - 6
     - 15
     - 3
     - 1
     - 1
   * - fs_cold_4v5
     - 129
     - 95
     - 111
     - 9
     - 16
     - 3
     - 1
     - 1
   * - fs_hot_4v5
     - 116
     - 83
     - 65
     - 10
     - 16
     - 3
     - 1
     - 1
   * - sf_cold_5v5
     -
     -
     -
     - 6
     - 16
     - 3
     - 2
     - 1
   * - sf_hot_5v5
     -
     -
     -
     - 5
     - 13
     - 3
     - 2
     - 1
   * - fs_cold_5v5
     -
     -
     -
     - 7
     - 15
     - 2
     - 2
     - 1
   * - fs_hot_5v5
     -
     -
     -
     - 11
     - 15
     - 3
     - 2
     - 1
   * - tt_passives_high_5v5
     -
     -
     -
     - 6
     - 16
     - 2
     - 1
     - 1
   * - tt_passives_low_5v5
     -
     -
     -
     - 6
     - 14
     - 3
     - 2
     - 1
