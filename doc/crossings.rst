Crossings
=========

The locked corners of the specification pair slow transistors with low VDD2
and fast transistors with high VDD2 (tt, ss_cold, ss_hot, ff_hot). The
crossings run takes each block's shortest bench once more to the corners that
the specification's ranges also allow but that the locked set does not hold:
slow and cold at the highest VDD2, fast and hot at the lowest VDD2, the skewed
processes sf and fs at both temperature ends, high and low passives against
typical transistors, low passives against slow transistors and high passives
against fast ones. The run is made by hand before the corners count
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
   * - ss_passives_low_cold_4v5
     - ss
     - -30
     - 4.5
     - 1.62
     - low
     - all
   * - ss_passives_low_hot_4v5
     - ss
     - 85
     - 4.5
     - 1.62
     - low
     - all
   * - ss_passives_low_cold_5v5
     - ss
     - -30
     - 5.5
     - 1.62
     - low
     - stability and the block decks
   * - ss_passives_low_hot_5v5
     - ss
     - 85
     - 5.5
     - 1.62
     - low
     - stability and the block decks
   * - ff_passives_high_cold_4v5
     - ff
     - -30
     - 4.5
     - 1.98
     - high
     - all
   * - ff_passives_high_hot_4v5
     - ff
     - 85
     - 4.5
     - 1.98
     - high
     - all
   * - ff_passives_high_cold_5v5
     - ff
     - -30
     - 5.5
     - 1.98
     - high
     - stability and the block decks
   * - ff_passives_high_hot_5v5
     - ff
     - 85
     - 5.5
     - 1.98
     - high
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
with the line and with 10 pF, inp driven by the string and tree at the code),
settle (99.9 % settling of the code and release
edges, slew and overshoot), startup (start-up time and unsafe time at
power-up) and line (the line sequence). The six block check decks of
``benches/blocks`` (level shifter, VDD sensor, DAC, share switch, and the
buffer's summing stage and input gm) go to
signoff as they are, since they set no temperature, models or cells of their
own and take their supplies from benches/lib/supplies.sp, and signoff runs
them with the crossing's models, passives and temperature.

The script reads every figure from each run's log and exits non-zero when a
bench does not run, when signoff voids a run, or when a figure is missing,
garbled or printed twice with different values. For the stability bench it
reports the case with the least phase margin. Where a locked row holds at
every corner (settle, phase margin, start-up, start-up safety and the line
function), the mark is signoff's own verdict, read from the row line that
``signoff sim`` prints ("row settle, met on the schematic: ..."); the script
does not compare those figures with the limits itself. A row line that it
cannot read, a row that signoff did not measure and a locked row without its
line each fail the run. The stretch rows and the rows held at named corners
are printed as notes. The other figures are marked against the plan's targets:
overshoot under 1 % of the step at the near and the far end, release to drive
0.2 us, DAC tap settling 0.1 us to 0.1 LSB, tree on-resistance under 40 kOhm
at code 128, share switch under 1 kOhm, no unsafe time from the sensor deck,
and 100 mV of Vds - Vdsat on every summing and cascode device of the buffer,
which the plan asks at ss_cold and at the ss, -30 C, 5.5 V crossing and the
script holds at every crossing. A phase margin that signoff marks met but that
is under 48 deg, within 3 deg of the limit, is flagged. The script writes the
figures and signoff's verdicts to ``build/crossings/crossings.json`` and the
tables below to ``build/crossings/crossings_tables.rst``. ``--corner`` and
``--bench`` rerun a part, and ``--tables`` writes the tables again from the
saved figures.

Supply extremes
---------------

The transient figures are worst at the lowest VDD2 (among the locked
corners, settling is longest at ss_hot, 1.81 us in this landing's CI run), so
the sf and fs cases are also run at VDD2 4.5 V and VDD 1.62 V with every
bench. Phase margin falls as VDD2 rises at the cold end (57.7 deg at ss,
-30 C and 5.5 V, code 128, in this run), and the level shifter is weakest with VDD low against
VDD2 high, so the sf, fs and passive cases are also run at VDD2 5.5 V and VDD
1.62 V with the stability bench and the block decks. The ss cold case at VDD2
4.5 V and the ff hot case at 5.5 V are locked corners and need no case here.

Results
-------

Every figure below comes from one run of ``make crossings`` (the script and
configuration as committed, ``tools/crossings.py -j 7``) on commit
4e5e3238d20f, whose circuit is that of commit 653052f60d0d (the revised
summing stage, with MP10 and MPB8 in wells of their own), after its
clean-clone CI run had ended. The summing block deck runs on the schematic,
since it reads device operating points by instance path, which the extracted
buffer does not keep; every other bench simulates the buffer core from its
extracted layout (capacitance only, as in the channel's configuration), and
every other block is the schematic with junction areas and estimated wire
loads. The tables are tools/crossings.py's own
(build/crossings/crossings_tables.rst), copied here; the marks of the locked
rows are signoff's.

No limit of the specification is missed at any crossing in this run, whose
stability bench drove inp from an ideal source; the second run below, with
the DAC at inp, finds the phase-margin row missed at three crossings with
slow transistors and low passives. The worst figures
are 1.86 us of settling (tt_passives_high, against 2.5 us), 50.5 deg of phase
margin (tt_passives_low, code 128 with the line, against 45 deg; not flagged,
but under the plan's 52 deg, which the plan sets at the locked corners and the
ss, -30 C, 5.5 V crossing, where it reads 57.7 deg), 1.55 us of start-up
(tt_passives_high, against 10 us), no unsafe time at power-up anywhere, a line
error of 0.020 LSB (sf_hot_4v5, against 1 LSB) and at most 0.14 us of release
to drive (fs_hot, against the plan's 0.2 us). The static end error of the
line bench is at most 0.28 mV at codes 0 and 255 over every crossing (0.09
and 0.08 mV at ss_cold_5v5, 6.8 and 4.0 mV before the summing revision).

Channel benches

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
     - 1.75 met
     - 0.804 / 1.73 over target
     - 0.0524 / 1 over target
     - 57.7 (code 128, lumped 0) met
     - 1.4 met
     - 0 met
     - 0.00582 met
     - 0.00604 within target
   * - ff_hot_4v5
     - 1.52 met
     - 2.55 / 1.7 over target
     - 1.36 / 0.984 over target
     - 51.8 (code 128, lumped 0) met
     - 1.36 met
     - 0 met
     - 0.0162 met
     - 0.00583 within target
   * - sf_cold
     - 1.63 met
     - 2.1 / 1.73 over target
     - 0.691 / 0.817 within target
     - 56.8 (code 128, lumped 0) met
     - 1.29 met
     - 0 met
     - 0.00553 met
     - 0.00513 within target
   * - sf_hot
     - 1.72 met
     - 1.42 / 1.05 over target
     - 0.509 / 0.483 within target
     - 55.6 (code 128, lumped 0) met
     - 1.48 met
     - 0 met
     - 0.0192 met
     - 0.00639 within target
   * - fs_cold
     - 1.56 met
     - 1.42 / 2.13 over target
     - 0.108 / 1.27 over target
     - 53.9 (code 128, lumped 0) met
     - 1.29 met
     - 0 met
     - 0.00501 met
     - 0.00516 within target
   * - fs_hot
     - 1.72 met
     - 1.26 / 1.69 over target
     - 0.442 / 1.13 over target
     - 52.6 (code 128, lumped 0) met
     - 1.52 met
     - 0 met
     - 0.0139 met
     - 0.144 within target
   * - tt_passives_high
     - 1.86 met
     - 0.934 / 1.62 over target
     - 0.181 / 0.942 within target
     - 59 (code 128, lumped 0) met
     - 1.55 met
     - 0 met
     - 0.0105 met
     - 0.00606 within target
   * - tt_passives_low
     - 1.49 met
     - 2.05 / 1.88 over target
     - 0.783 / 1.09 over target
     - 50.5 (code 128, lumped 0) met
     - 1.22 met
     - 0 met
     - 0.00936 met
     - 0.00547 within target
   * - sf_cold_4v5
     - 1.57 met
     - 2.28 / 2.09 over target
     - 0.734 / 0.98 within target
     - 56.4 (code 128, lumped 0) met
     - 1.26 met
     - 0 met
     - 0.00559 met
     - 0.00571 within target
   * - sf_hot_4v5
     - 1.67 met
     - 1.57 / 1.22 over target
     - 0.575 / 0.561 within target
     - 55.2 (code 128, lumped 0) met
     - 1.48 met
     - 0 met
     - 0.0203 met
     - 0.0953 within target
   * - fs_cold_4v5
     - 1.51 met
     - 1.59 / 2.46 over target
     - 0.146 / 1.46 over target
     - 53.5 (code 128, lumped 0) met
     - 1.26 met
     - 0 met
     - 0.00571 met
     - 0.00575 within target
   * - fs_hot_4v5
     - 1.69 met
     - 1.4 / 1.82 over target
     - 0.516 / 1.19 over target
     - 52.2 (code 128, lumped 0) met
     - 1.51 met
     - 0 met
     - 0.0156 met
     - 0.143 within target
   * - sf_cold_5v5
     -
     -
     -
     - 57 (code 128, lumped 0) met
     -
     -
     -
     -
   * - sf_hot_5v5
     -
     -
     -
     - 55.9 (code 128, lumped 0) met
     -
     -
     -
     -
   * - fs_cold_5v5
     -
     -
     -
     - 54.1 (code 128, lumped 0) met
     -
     -
     -
     -
   * - fs_hot_5v5
     -
     -
     -
     - 53 (code 128, lumped 0) met
     -
     -
     -
     -
   * - tt_passives_high_5v5
     -
     -
     -
     - 59.3 (code 128, lumped 0) met
     -
     -
     -
     -
   * - tt_passives_low_5v5
     -
     -
     -
     - 50.9 (code 128, lumped 0) met
     -
     -
     -
     -

Phase margin of every case (deg)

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
     - 79.3
     - 85.1
     - 57.7
     - 71.3
     - 62.3
     - 74.7
   * - ff_hot_4v5
     - 74.6
     - 83.0
     - 51.8
     - 68.9
     - 59.1
     - 73.7
   * - sf_cold
     - 78.5
     - 84.4
     - 56.8
     - 69.9
     - 61.7
     - 73.9
   * - sf_hot
     - 77.4
     - 84.3
     - 55.6
     - 71.8
     - 62.5
     - 75.6
   * - fs_cold
     - 76.1
     - 83.5
     - 53.9
     - 68.3
     - 58.5
     - 72.6
   * - fs_hot
     - 75.2
     - 83.9
     - 52.6
     - 70.3
     - 58.9
     - 74.2
   * - tt_passives_high
     - 79.8
     - 85.6
     - 59.0
     - 73.4
     - 64.3
     - 76.3
   * - tt_passives_low
     - 73.7
     - 82.3
     - 50.5
     - 66.5
     - 57.1
     - 72.1
   * - sf_cold_4v5
     - 78.2
     - 84.3
     - 56.4
     - 69.9
     - 61.4
     - 73.9
   * - sf_hot_4v5
     - 77.1
     - 84.3
     - 55.2
     - 71.7
     - 62.1
     - 75.5
   * - fs_cold_4v5
     - 75.7
     - 83.4
     - 53.5
     - 68.2
     - 58.0
     - 72.5
   * - fs_hot_4v5
     - 74.8
     - 83.8
     - 52.2
     - 70.2
     - 58.3
     - 74.1
   * - sf_cold_5v5
     - 78.9
     - 84.4
     - 57.0
     - 70.0
     - 62.2
     - 73.9
   * - sf_hot_5v5
     - 77.8
     - 84.4
     - 55.9
     - 71.9
     - 63.1
     - 75.8
   * - fs_cold_5v5
     - 76.5
     - 83.6
     - 54.1
     - 68.3
     - 59.1
     - 72.8
   * - fs_hot_5v5
     - 75.7
     - 84.0
     - 53.0
     - 70.4
     - 59.7
     - 74.5
   * - tt_passives_high_5v5
     - 80.2
     - 85.7
     - 59.3
     - 73.4
     - 64.9
     - 76.4
   * - tt_passives_low_5v5
     - 74.1
     - 82.4
     - 50.9
     - 66.7
     - 57.7
     - 72.3

Block check decks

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
     - Summing margin (mV)
   * - ss_cold_5v5
     - 1.22 / 5.62
     - 1.15 / 0.798
     - 0 within target
     - 283 over target
     - 21.1 within target
     - 356 within target
     - 0.053
     - 172 within target
   * - ff_hot_4v5
     - 0.957 / 5.51
     - 0.942 / 0.599
     - 0 within target
     - 223 over target
     - 30.5 within target
     - 598 within target
     - 0.27
     - 138 within target
   * - sf_cold
     - 0.92 / 4.66
     - 1.04 / 0.73
     - 0 within target
     - 242 over target
     - 20.5 within target
     - 375 within target
     - 0.017
     - 178 within target
   * - sf_hot
     - 1.07 / 5.99
     - 0.924 / 0.545
     - 0 within target
     - 263 over target
     - 29.6 within target
     - 549 within target
     - 0.628
     - 88.5 over target
   * - fs_cold
     - 1 / 4.79
     - 1.16 / 0.825
     - 0 within target
     - 244 over target
     - 21.8 within target
     - 389 within target
     - 0.0167
     - 168 within target
   * - fs_hot
     - 1.16 / 6.23
     - 1.05 / 0.641
     - 0 within target
     - 266 over target
     - 31.6 within target
     - 568 within target
     - 0.0672
     - 106 within target
   * - tt_passives_high
     - 1.06 / 5.73
     - 1.05 / 0.667
     - 0 within target
     - 293 over target
     - 25.7 within target
     - 468 within target
     - 0.0211
     - 192 within target
   * - tt_passives_low
     - 0.991 / 5.12
     - 1.04 / 0.704
     - 0 within target
     - 214 over target
     - 25.7 within target
     - 468 within target
     - 0.0211
     - 192 within target
   * - sf_cold_4v5
     - 1.02 / 5.22
     - 1.03 / 0.755
     - 0 within target
     - 245 over target
     - 23.6 within target
     - 443 within target
     - 0.00631
     - 177 within target
   * - sf_hot_4v5
     - 1.18 / 6.63
     - 0.917 / 0.576
     - 0 within target
     - 268 over target
     - 33.7 within target
     - 635 within target
     - 0.54
     - 89.8 over target
   * - fs_cold_4v5
     - 1.17 / 5.38
     - 1.16 / 0.856
     - 0 within target
     - 249 over target
     - 25.6 within target
     - 465 within target
     - 0.00604
     - 167 within target
   * - fs_hot_4v5
     - 1.32 / 6.92
     - 1.04 / 0.676
     - 0 within target
     - 272 over target
     - 36.5 within target
     - 663 within target
     - 0.0511
     - 105 within target
   * - sf_cold_5v5
     - 0.996 / 4.63
     - 1.03 / 0.73
     - 0 within target
     - 239 over target
     - 18.4 within target
     - 330 within target
     - 0.0657
     - 180 within target
   * - sf_hot_5v5
     - 1.14 / 5.81
     - 0.922 / 0.546
     - 0 within target
     - 260 over target
     - 26.6 within target
     - 488 within target
     - 0.762
     - 85.8 over target
   * - fs_cold_5v5
     - 1.2 / 4.85
     - 1.16 / 0.827
     - 0 within target
     - 241 over target
     - 19.3 within target
     - 340 within target
     - 0.0654
     - 170 within target
   * - fs_hot_5v5
     - 1.34 / 6.13
     - 1.05 / 0.644
     - 0 within target
     - 261 over target
     - 28.1 within target
     - 502 within target
     - 0.123
     - 102 within target
   * - tt_passives_high_5v5
     - 1.19 / 5.64
     - 1.05 / 0.668
     - 0 within target
     - 290 over target
     - 22.9 within target
     - 412 within target
     - 0.0701
     - 194 within target
   * - tt_passives_low_5v5
     - 1.1 / 5.05
     - 1.04 / 0.705
     - 0 within target
     - 211 over target
     - 22.9 within target
     - 412 within target
     - 0.0701
     - 194 within target

Misses and observations
-----------------------

Only targets of the plan are missed, and one of them is new.

**Overshoot, every crossing.** The near end overshoots a full-scale edge by
up to 2.55 % rising (ff_hot_4v5) and 2.46 % falling (fs_cold_4v5), against
the plan's 1 % (3.33 % falling before the summing revision). The design
failure note on overshoot to the rail gives the cause, and the case stands in
signoff/pending under overshoot.

**DAC tap settling, every crossing.** The DAC deck settles its worst step to
0.1 LSB in 211 to 293 ns against the plan's 0.1 us, as the design failure
note on the string DAC records at the locked corners. It stands in
signoff/pending under dac_settling.

**Stretch settling.** No crossing meets the specification's 1.5 us stretch
row; it stands in signoff/pending under settle_stretch.

**Summing headroom with the fast pfet hot (new).** The plan asks 100 mV of
Vds - Vdsat on every summing and cascode device at ss_cold and at ss, -30 C,
5.5 V, where the deck reads 169 and 172 mV. The script holds the same target
at every crossing, and with slow nfets, fast pfets and 85 C (sf_hot at every
VDD2) MN8 keeps only 86 to 90 mV at code 255: pdn, MN8's drain, sits one
slow nfet's gate drive above ground, lowest when hot, while the triode drop
under vbnc grows with temperature. It stands in signoff/pending under
summing_headroom_hot; one attempt is recorded in
doc/failures.rst.

Stability with the DAC at inp, and the passives against slow and fast transistors
-----------------------------------------------------------------------------------

The run above drove the buffer's inp from an ideal source in the stability
bench, and it paired the passives' corners with typical transistors only.
The stability bench now drives inp from the string and tree at the code, as
kimo_channel does, and the crossings include low passives against slow
transistors and high passives against fast ones. This second run (the same
script, ``tools/crossings.py -j 6 --corner`` with the eight new crossings,
then ``--bench stability,gm_check`` at every crossing) was made on a clean
clone of commit 91f8b7e, whose buffer is that of the run above. Its tables
follow, tools/crossings.py's own; the transient benches and the other block
decks at the eighteen earlier crossings were not run again, and their cells
are empty here (the run above gives them).

The phase-margin row is missed at three crossings, all with slow
transistors and low passives, at code 128 with the line: 42.3 deg at
ss_passives_low_hot_4v5, 43.8 deg at ss_passives_low_cold_4v5 and 44.1 deg
at ss_passives_low_hot_5v5, against 45 deg; ss_passives_low_cold_5v5 reads
45.4 deg and tt_passives_low 46.0 deg, both flagged. Driving inp from the
DAC costs 4 to 5 deg at every corner, and at mid-scale both input pairs
conduct, so their summed gm is 2.13 to 2.46 times the lesser of its values at
codes 0 and 255 (gm deck). The case stands in signoff/pending under
phase_margin_crossings; the attempts are recorded in doc/failures.rst. At
the eight new crossings the other benches hold their rows: settling at most
1.90 us (ff_passives_high_hot_4v5), start-up at most 1.61 us and a line error
of at most 0.021 LSB. The DAC tree reads 40.5 kOhm at code 128 at
ss_passives_low_hot_4v5, against the plan's 40 kOhm (tree_on_resistance in
signoff/pending), and the near end overshoots by up to 2.54 % falling at
ss_passives_low_cold_4v5 (overshoot in signoff/pending).

Channel benches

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
     -
     -
     -
     - 53.5 (code 128, lumped 0) met
     -
     -
     -
     -
   * - ff_hot_4v5
     -
     -
     -
     - 47.3 (code 128, lumped 0) near
     -
     -
     -
     -
   * - sf_cold
     -
     -
     -
     - 52.5 (code 128, lumped 0) met
     -
     -
     -
     -
   * - sf_hot
     -
     -
     -
     - 51.3 (code 128, lumped 0) met
     -
     -
     -
     -
   * - fs_cold
     -
     -
     -
     - 49.4 (code 128, lumped 0) met
     -
     -
     -
     -
   * - fs_hot
     -
     -
     -
     - 48.1 (code 128, lumped 0) met
     -
     -
     -
     -
   * - tt_passives_high
     -
     -
     -
     - 54.8 (code 128, lumped 0) met
     -
     -
     -
     -
   * - tt_passives_low
     -
     -
     -
     - 46 (code 128, lumped 0) near
     -
     -
     -
     -
   * - sf_cold_4v5
     -
     -
     -
     - 52.1 (code 128, lumped 0) met
     -
     -
     -
     -
   * - sf_hot_4v5
     -
     -
     -
     - 50.8 (code 128, lumped 0) met
     -
     -
     -
     -
   * - fs_cold_4v5
     -
     -
     -
     - 49 (code 128, lumped 0) met
     -
     -
     -
     -
   * - fs_hot_4v5
     -
     -
     -
     - 47.6 (code 128, lumped 0) near
     -
     -
     -
     -
   * - sf_cold_5v5
     -
     -
     -
     - 52.8 (code 128, lumped 0) met
     -
     -
     -
     -
   * - sf_hot_5v5
     -
     -
     -
     - 51.7 (code 128, lumped 0) met
     -
     -
     -
     -
   * - fs_cold_5v5
     -
     -
     -
     - 49.8 (code 128, lumped 0) met
     -
     -
     -
     -
   * - fs_hot_5v5
     -
     -
     -
     - 48.5 (code 128, lumped 0) met
     -
     -
     -
     -
   * - tt_passives_high_5v5
     -
     -
     -
     - 55.1 (code 128, lumped 0) met
     -
     -
     -
     -
   * - tt_passives_low_5v5
     -
     -
     -
     - 46.4 (code 128, lumped 0) near
     -
     -
     -
     -
   * - ss_passives_low_cold_4v5
     - 1.32 met
     - 1.95 / 2.54 over target
     - 0.336 / 1.33 over target
     - 43.8 (code 128, lumped 0) missed
     - 1.17 met
     - 0 met
     - 0.00557 met
     - 0.00606 within target
   * - ss_passives_low_hot_4v5
     - 1.53 met
     - 1.82 / 2.05 over target
     - 0.806 / 1.38 over target
     - 42.3 (code 128, lumped 0) missed
     - 1.4 met
     - 0 met
     - 0.0144 met
     - 0.00751 within target
   * - ss_passives_low_cold_5v5
     -
     -
     -
     - 45.4 (code 128, lumped 0) near
     -
     -
     -
     -
   * - ss_passives_low_hot_5v5
     -
     -
     -
     - 44.1 (code 128, lumped 0) missed
     -
     -
     -
     -
   * - ff_passives_high_cold_4v5
     - 1.86 met
     - 1.66 / 1.98 over target
     - 0.271 / 1.16 over target
     - 57.4 (code 128, lumped 0) met
     - 1.48 met
     - 0 met
     - 0.00457 met
     - 0.0051 within target
   * - ff_passives_high_hot_4v5
     - 1.9 met
     - 1.03 / 1.1 over target
     - 0.32 / 0.576 within target
     - 56.8 (code 128, lumped 0) met
     - 1.61 met
     - 0 met
     - 0.0208 met
     - 0.00647 within target
   * - ff_passives_high_cold_5v5
     -
     -
     -
     - 57.9 (code 128, lumped 0) met
     -
     -
     -
     -
   * - ff_passives_high_hot_5v5
     -
     -
     -
     - 57.5 (code 128, lumped 0) met
     -
     -
     -
     -

Phase margin of every case (deg)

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
     - 78.4
     - 84.2
     - 53.5
     - 66.5
     - 61.2
     - 73.4
   * - ff_hot_4v5
     - 73.5
     - 81.8
     - 47.3
     - 63.8
     - 58.0
     - 72.4
   * - sf_cold
     - 77.6
     - 83.5
     - 52.5
     - 65.2
     - 60.5
     - 72.5
   * - sf_hot
     - 76.4
     - 83.3
     - 51.3
     - 66.8
     - 61.4
     - 74.4
   * - fs_cold
     - 75.1
     - 82.5
     - 49.4
     - 63.5
     - 57.3
     - 71.2
   * - fs_hot
     - 74.1
     - 82.8
     - 48.1
     - 65.2
     - 57.8
     - 72.9
   * - tt_passives_high
     - 78.9
     - 84.7
     - 54.8
     - 68.4
     - 63.2
     - 75.1
   * - tt_passives_low
     - 72.5
     - 81.2
     - 46.0
     - 61.5
     - 55.8
     - 70.6
   * - sf_cold_4v5
     - 77.3
     - 83.4
     - 52.1
     - 65.1
     - 60.1
     - 72.4
   * - sf_hot_4v5
     - 76.0
     - 83.2
     - 50.8
     - 66.6
     - 60.9
     - 74.2
   * - fs_cold_4v5
     - 74.7
     - 82.4
     - 49.0
     - 63.3
     - 56.7
     - 71.0
   * - fs_hot_4v5
     - 73.6
     - 82.6
     - 47.6
     - 64.9
     - 57.2
     - 72.7
   * - sf_cold_5v5
     - 78.0
     - 83.5
     - 52.8
     - 65.3
     - 61.0
     - 72.6
   * - sf_hot_5v5
     - 76.8
     - 83.4
     - 51.7
     - 67.0
     - 62.0
     - 74.6
   * - fs_cold_5v5
     - 75.5
     - 82.6
     - 49.8
     - 63.6
     - 58.0
     - 71.4
   * - fs_hot_5v5
     - 74.6
     - 82.9
     - 48.5
     - 65.4
     - 58.6
     - 73.3
   * - tt_passives_high_5v5
     - 79.3
     - 84.8
     - 55.1
     - 68.6
     - 63.8
     - 75.3
   * - tt_passives_low_5v5
     - 73.0
     - 81.3
     - 46.4
     - 61.7
     - 56.5
     - 70.8
   * - ss_passives_low_cold_4v5
     - 70.6
     - 80.2
     - 43.8
     - 58.4
     - 52.2
     - 67.4
   * - ss_passives_low_hot_4v5
     - 69.4
     - 80.3
     - 42.3
     - 60.4
     - 53.3
     - 70.2
   * - ss_passives_low_cold_5v5
     - 72.2
     - 80.7
     - 45.4
     - 59.3
     - 54.2
     - 68.3
   * - ss_passives_low_hot_5v5
     - 71.3
     - 80.8
     - 44.1
     - 61.5
     - 55.5
     - 71.1
   * - ff_passives_high_cold_4v5
     - 80.6
     - 85.2
     - 57.4
     - 68.8
     - 64.6
     - 75.0
   * - ff_passives_high_hot_4v5
     - 79.8
     - 85.3
     - 56.8
     - 70.4
     - 65.4
     - 76.4
   * - ff_passives_high_cold_5v5
     - 81.1
     - 85.3
     - 57.9
     - 68.9
     - 65.2
     - 75.0
   * - ff_passives_high_hot_5v5
     - 80.4
     - 85.4
     - 57.5
     - 70.6
     - 66.2
     - 76.6

Block check decks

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
     - Summing margin (mV)
     - Input gm peak / rails
   * - ss_cold_5v5
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.46
   * - ff_hot_4v5
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.13
   * - sf_cold
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.38
   * - sf_hot
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.17
   * - fs_cold
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.41
   * - fs_hot
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.19
   * - tt_passives_high
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.28
   * - tt_passives_low
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.28
   * - sf_cold_4v5
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.36
   * - sf_hot_4v5
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.15
   * - fs_cold_4v5
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.39
   * - fs_hot_4v5
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.17
   * - sf_cold_5v5
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.41
   * - sf_hot_5v5
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.19
   * - fs_cold_5v5
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.44
   * - fs_hot_5v5
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.21
   * - tt_passives_high_5v5
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.3
   * - tt_passives_low_5v5
     -
     -
     -
     -
     -
     -
     -
     -
     - 2.3
   * - ss_passives_low_cold_4v5
     - 1.13 / 5.64
     - 1.13 / 0.855
     - 0 within target
     - 215 over target
     - 28.3 within target
     - 493 within target
     - 0.00569
     - 169 within target
     - 2.41
   * - ss_passives_low_hot_4v5
     - 1.3 / 7.21
     - 1.02 / 0.674
     - 0 within target
     - 238 over target
     - 40.5 over target
     - 704 within target
     - 0.0621
     - 166 within target
     - 2.19
   * - ss_passives_low_cold_5v5
     - 1.12 / 5.03
     - 1.14 / 0.831
     - 0 within target
     - 206 over target
     - 21.1 within target
     - 356 within target
     - 0.053
     - 172 within target
     - 2.46
   * - ss_passives_low_hot_5v5
     - 1.28 / 6.35
     - 1.02 / 0.645
     - 0 within target
     - 226 over target
     - 30.9 within target
     - 529 within target
     - 0.117
     - 166 within target
     - 2.23
   * - ff_passives_high_cold_4v5
     - 0.871 / 4.7
     - 1.06 / 0.745
     - 0 within target
     - 282 over target
     - 21.4 within target
     - 417 within target
     - 0.00664
     - 159 within target
     - 2.33
   * - ff_passives_high_hot_4v5
     - 1.01 / 6.16
     - 0.95 / 0.562
     - 0 within target
     - 304 over target
     - 30.5 within target
     - 598 within target
     - 0.27
     - 138 within target
     - 2.13
   * - ff_passives_high_cold_5v5
     - 0.84 / 4.14
     - 1.07 / 0.729
     - 0 within target
     - 276 over target
     - 16.9 within target
     - 315 within target
     - 0.0826
     - 162 within target
     - 2.38
   * - ff_passives_high_hot_5v5
     - 0.971 / 5.36
     - 0.957 / 0.547
     - 0 within target
     - 297 over target
     - 24.3 within target
     - 464 within target
     - 0.384
     - 143 within target
     - 2.17

Run time
--------

Wall time of each ``signoff sim`` call in seconds, one core each, seven calls
at a time (the stability call holds its six cases), in the first run. The
whole run took about 20 minutes with nothing else running. The second run
took about 19 minutes, six calls at a time, with the datasheet plots (two
calls) running beside it.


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
     - summing_check
   * - ss_cold_5v5
     - 193
     - 119
     - 185
     - 8
     - 23
     - 4
     - 2
     - 1
     - 2
   * - ff_hot_4v5
     - 169
     - 125
     - 174
     - 12
     - 21
     - 4
     - 2
     - 1
     - 2
   * - sf_cold
     - 189
     - 108
     - 148
     - 9
     - 25
     - 4
     - 2
     - 1
     - 2
   * - sf_hot
     - 176
     - 106
     - 178
     - 12
     - 21
     - 4
     - 2
     - 1
     - 2
   * - fs_cold
     - 192
     - 114
     - 194
     - 7
     - 24
     - 4
     - 2
     - 1
     - 1
   * - fs_hot
     - 172
     - 95
     - 188
     - 18
     - 26
     - 3
     - 1
     - 1
     - 2
   * - tt_passives_high
     - 183
     - 117
     - 186
     - 9
     - 23
     - 3
     - 2
     - 1
     - 1
   * - tt_passives_low
     - 180
     - 108
     - 170
     - 8
     - 24
     - 3
     - 2
     - 1
     - 2
   * - sf_cold_4v5
     - 189
     - 107
     - 172
     - 9
     - 25
     - 3
     - 2
     - 1
     - 2
   * - sf_hot_4v5
     - 171
     - 106
     - 175
     - 15
     - 27
     - 3
     - 2
     - 1
     - 2
   * - fs_cold_4v5
     - 188
     - 128
     - 185
     - 17
     - 28
     - 3
     - 2
     - 1
     - 2
   * - fs_hot_4v5
     - 173
     - 108
     - 160
     - 14
     - 33
     - 3
     - 2
     - 1
     - 2
   * - sf_cold_5v5
     -
     -
     -
     - 9
     - 30
     - 3
     - 2
     - 1
     - 1
   * - sf_hot_5v5
     -
     -
     -
     - 11
     - 31
     - 3
     - 2
     - 1
     - 1
   * - fs_cold_5v5
     -
     -
     -
     - 8
     - 29
     - 4
     - 2
     - 1
     - 1
   * - fs_hot_5v5
     -
     -
     -
     - 13
     - 30
     - 4
     - 2
     - 1
     - 2
   * - tt_passives_high_5v5
     -
     -
     -
     - 7
     - 28
     - 3
     - 2
     - 1
     - 1
   * - tt_passives_low_5v5
     -
     -
     -
     - 7
     - 26
     - 4
     - 2
     - 1
     - 1

Runs that failed

none
