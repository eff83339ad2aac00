Crossings
=========

The locked corners of the specification pair slow transistors with low VDD2
and fast transistors with high VDD2 (tt, ss_cold, ss_hot, ff_hot). The
crossings run takes each block's shortest bench once more to the corners that
the specification's ranges also allow but that the locked set does not hold:
slow and cold at the highest VDD2, fast and hot at the lowest VDD2, the skewed
processes sf and fs at both temperature ends, and high and low passives
against typical transistors, low passives against slow transistors and high
passives against fast ones. The run is made by hand before the corners count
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
with the line and with 10 pF, the DAC at the code driving inp), settle (99.9 % settling of the code and release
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
corners, settling is longest at ss_hot), so the sf and fs cases and the
passives against slow or fast transistors are also run at VDD2 4.5 V and VDD
1.62 V with every bench. Phase margin can fall as VDD2 rises at the cold end,
and the level shifter is weakest with VDD low against VDD2 high, so the sf,
fs and passive cases are also run at VDD2 5.5 V and VDD 1.62 V with the
stability bench and the block decks. The ss cold case at VDD2 4.5 V and the
ff hot case at 5.5 V are locked corners and need no case here. The phase
margin is least with slow transistors and low passives: the Miller
capacitors are at their smallest while the drivers' pole against the line
sits lowest.

Results
-------

Every figure below comes from one run of ``make crossings`` (the script and
configuration as committed, ``tools/crossings.py -j 8``, nothing else
running) on a clean clone of commit 2a620658b5b9, the buffer with its input
gm equaliser. The summing and gm block decks run on the schematic, since they
read device operating points by instance path, which the extracted buffer
does not keep; every other bench simulates the buffer core from its
extracted layout (capacitance only, as in the channel's configuration), and
every other block is the schematic with junction areas and estimated wire
loads. The tables are tools/crossings.py's own
(build/crossings/crossings_tables.rst), copied here; the marks of the locked
rows are signoff's.

No limit of the specification is missed at any crossing. The worst figures
are 1.93 us of settling (ff_passives_high_hot_4v5, against 2.5 us), 52.1 deg
of phase margin (ss_passives_low_cold_4v5, code 128 with the line, against
45 deg), 3.03 us of start-up (tt_passives_high, against 10 us), no unsafe
time at power-up anywhere, a line error of 0.020 LSB (fs_hot_4v5, against
1 LSB) and at most 0.14 us of release to drive (fs_hot_4v5, against the
plan's 0.2 us). The static end error of the line bench is at most 0.24 mV at
codes 0 and 255 over every crossing. The input pairs' summed gm peaks at 1.29
to 1.57 times the lesser of its values at codes 0 and 255.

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
     - 0.698 / 1.71 over target
     - 0.0585 / 1.02 over target
     - 61.3 (code 255, lumped 0) met
     - 2.18 met
     - 0 met
     - 0.00312 met
     - 0.00605 within target
   * - ff_hot_4v5
     - 1.56 met
     - 1.97 / 1.63 over target
     - 0.793 / 0.964 within target
     - 58 (code 128, lumped 0) met
     - 1.78 met
     - 0 met
     - 0.0139 met
     - 0.00584 within target
   * - sf_cold
     - 1.67 met
     - 1.42 / 1.75 over target
     - 0.0712 / 0.871 within target
     - 60.6 (code 255, lumped 0) met
     - 1.83 met
     - 0 met
     - 0.00305 met
     - 0.00513 within target
   * - sf_hot
     - 1.76 met
     - 1.07 / 1.02 over target
     - 0.315 / 0.484 within target
     - 61.4 (code 128, lumped 0) met
     - 1.97 met
     - 0 met
     - 0.017 met
     - 0.0064 within target
   * - fs_cold
     - 1.56 met
     - 1.16 / 2.09 over target
     - 0.0603 / 1.29 over target
     - 57.4 (code 255, lumped 0) met
     - 1.88 met
     - 0 met
     - 0.00231 met
     - 0.00517 within target
   * - fs_hot
     - 1.77 met
     - 1.03 / 1.61 over target
     - 0.372 / 1.1 over target
     - 57.5 (code 128, lumped 0) met
     - 2.03 met
     - 0 met
     - 0.0119 met
     - 0.143 within target
   * - tt_passives_high
     - 1.9 met
     - 0.753 / 1.46 over target
     - 0.162 / 0.893 within target
     - 63.3 (code 255, lumped 0) met
     - 3.03 met
     - 0 met
     - 0.0104 met
     - 0.00607 within target
   * - tt_passives_low
     - 1.5 met
     - 1.56 / 1.85 over target
     - 0.366 / 1.1 over target
     - 55.5 (code 128, lumped 0) met
     - 1.71 met
     - 0 met
     - 0.00715 met
     - 0.00547 within target
   * - sf_cold_4v5
     - 1.6 met
     - 1.59 / 1.96 over target
     - 0.103 / 0.981 within target
     - 60.2 (code 255, lumped 0) met
     - 1.84 met
     - 0 met
     - 0.00498 met
     - 0.00572 within target
   * - sf_hot_4v5
     - 1.71 met
     - 1.2 / 1.13 over target
     - 0.375 / 0.516 within target
     - 61 (code 255, lumped 0) met
     - 1.93 met
     - 0 met
     - 0.0179 met
     - 0.103 within target
   * - fs_cold_4v5
     - 1.51 met
     - 1.29 / 2.36 over target
     - 0.0978 / 1.46 over target
     - 56.9 (code 255, lumped 0) met
     - 1.86 met
     - 0 met
     - 0.00398 met
     - 0.00575 within target
   * - fs_hot_4v5
     - 1.73 met
     - 1.16 / 1.83 over target
     - 0.444 / 1.23 over target
     - 57.1 (code 128, lumped 0) met
     - 1.99 met
     - 0 met
     - 0.0203 met
     - 0.144 within target
   * - sf_cold_5v5
     -
     -
     -
     - 61.2 (code 255, lumped 0) met
     -
     -
     -
     -
   * - sf_hot_5v5
     -
     -
     -
     - 61.6 (code 128, lumped 0) met
     -
     -
     -
     -
   * - fs_cold_5v5
     -
     -
     -
     - 57.8 (code 128, lumped 0) met
     -
     -
     -
     -
   * - fs_hot_5v5
     -
     -
     -
     - 57.8 (code 128, lumped 0) met
     -
     -
     -
     -
   * - tt_passives_high_5v5
     -
     -
     -
     - 63.7 (code 128, lumped 0) met
     -
     -
     -
     -
   * - tt_passives_low_5v5
     -
     -
     -
     - 55.8 (code 128, lumped 0) met
     -
     -
     -
     -
   * - ss_passives_low_cold_4v5
     - 1.33 met
     - 1.59 / 2.49 over target
     - 0.114 / 1.35 over target
     - 52.1 (code 128, lumped 0) met
     - 1.6 met
     - 0 met
     - 0.00417 met
     - 0.00607 within target
   * - ss_passives_low_hot_4v5
     - 1.57 met
     - 1.5 / 1.98 over target
     - 0.622 / 1.34 over target
     - 52.5 (code 128, lumped 0) met
     - 1.74 met
     - 0 met
     - 0.0125 met
     - 0.00754 within target
   * - ss_passives_low_cold_5v5
     -
     -
     -
     - 53.7 (code 128, lumped 0) met
     -
     -
     -
     -
   * - ss_passives_low_hot_5v5
     -
     -
     -
     - 54.1 (code 128, lumped 0) met
     -
     -
     -
     -
   * - ff_passives_high_cold_4v5
     - 1.88 met
     - 1.2 / 1.93 over target
     - 0.0932 / 1.13 over target
     - 64.6 (code 255, lumped 0) met
     - 2.92 met
     - 0 met
     - 0.00473 met
     - 0.00511 within target
   * - ff_passives_high_hot_4v5
     - 1.93 met
     - 0.798 / 1.23 over target
     - 0.292 / 0.661 within target
     - 65.5 (code 255, lumped 0) met
     - 2.93 met
     - 0 met
     - 0.0181 met
     - 0.00651 within target
   * - ff_passives_high_cold_5v5
     -
     -
     -
     - 65.3 (code 255, lumped 0) met
     -
     -
     -
     -
   * - ff_passives_high_hot_5v5
     -
     -
     -
     - 66.3 (code 128, lumped 0) met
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
     - 61.4
     - 71.6
     - 61.3
     - 73.4
   * - ff_hot_4v5
     - 73.7
     - 82.1
     - 58.0
     - 70.1
     - 58.1
     - 72.4
   * - sf_cold
     - 77.7
     - 83.5
     - 61.2
     - 70.8
     - 60.6
     - 72.4
   * - sf_hot
     - 76.7
     - 83.7
     - 61.4
     - 72.3
     - 61.5
     - 74.3
   * - fs_cold
     - 75.1
     - 82.5
     - 57.5
     - 69.2
     - 57.4
     - 71.1
   * - fs_hot
     - 74.3
     - 83.0
     - 57.5
     - 70.8
     - 57.9
     - 73.0
   * - tt_passives_high
     - 79.1
     - 84.8
     - 63.5
     - 73.2
     - 63.3
     - 75.1
   * - tt_passives_low
     - 72.6
     - 81.3
     - 55.5
     - 68.2
     - 56.0
     - 70.6
   * - sf_cold_4v5
     - 77.3
     - 83.4
     - 60.9
     - 70.7
     - 60.2
     - 72.4
   * - sf_hot_4v5
     - 76.3
     - 83.6
     - 61.0
     - 72.1
     - 61.0
     - 74.2
   * - fs_cold_4v5
     - 74.6
     - 82.4
     - 57.1
     - 69.1
     - 56.9
     - 71.0
   * - fs_hot_4v5
     - 73.8
     - 82.8
     - 57.1
     - 70.6
     - 57.3
     - 72.8
   * - sf_cold_5v5
     - 78.0
     - 83.6
     - 61.5
     - 70.9
     - 61.2
     - 72.5
   * - sf_hot_5v5
     - 77.1
     - 83.8
     - 61.6
     - 72.4
     - 62.1
     - 74.6
   * - fs_cold_5v5
     - 75.5
     - 82.6
     - 57.8
     - 69.4
     - 58.2
     - 71.4
   * - fs_hot_5v5
     - 74.7
     - 83.1
     - 57.8
     - 70.9
     - 58.8
     - 73.3
   * - tt_passives_high_5v5
     - 79.4
     - 84.9
     - 63.7
     - 73.3
     - 63.9
     - 75.3
   * - tt_passives_low_5v5
     - 73.1
     - 81.4
     - 55.8
     - 68.4
     - 56.7
     - 70.8
   * - ss_passives_low_cold_4v5
     - 70.6
     - 80.2
     - 52.1
     - 65.4
     - 52.4
     - 67.4
   * - ss_passives_low_hot_4v5
     - 69.7
     - 80.5
     - 52.5
     - 67.4
     - 53.5
     - 70.2
   * - ss_passives_low_cold_5v5
     - 72.1
     - 80.6
     - 53.7
     - 66.1
     - 54.5
     - 68.3
   * - ss_passives_low_hot_5v5
     - 71.5
     - 81.1
     - 54.1
     - 68.2
     - 55.7
     - 71.2
   * - ff_passives_high_cold_4v5
     - 80.6
     - 85.3
     - 65.5
     - 73.4
     - 64.6
     - 74.9
   * - ff_passives_high_hot_4v5
     - 80.1
     - 85.6
     - 65.9
     - 74.8
     - 65.5
     - 76.4
   * - ff_passives_high_cold_5v5
     - 81.2
     - 85.4
     - 65.8
     - 73.5
     - 65.3
     - 75.0
   * - ff_passives_high_hot_5v5
     - 80.7
     - 85.7
     - 66.3
     - 74.9
     - 66.3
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
     - 1.22 / 5.62
     - 1.15 / 0.798
     - 0 within target
     - 283 over target
     - 21.1 within target
     - 356 within target
     - 0.053
     - 172 within target
     - 1.57
   * - ff_hot_4v5
     - 0.957 / 5.51
     - 0.942 / 0.599
     - 0 within target
     - 223 over target
     - 30.5 within target
     - 598 within target
     - 0.27
     - 137 within target
     - 1.3
   * - sf_cold
     - 0.92 / 4.66
     - 1.04 / 0.73
     - 0 within target
     - 242 over target
     - 20.5 within target
     - 375 within target
     - 0.017
     - 178 within target
     - 1.49
   * - sf_hot
     - 1.07 / 5.99
     - 0.924 / 0.545
     - 0 within target
     - 263 over target
     - 29.6 within target
     - 549 within target
     - 0.628
     - 88.5 over target
     - 1.33
   * - fs_cold
     - 1 / 4.79
     - 1.16 / 0.825
     - 0 within target
     - 244 over target
     - 21.8 within target
     - 389 within target
     - 0.0167
     - 168 within target
     - 1.57
   * - fs_hot
     - 1.16 / 6.23
     - 1.05 / 0.641
     - 0 within target
     - 266 over target
     - 31.6 within target
     - 568 within target
     - 0.0672
     - 100 within target
     - 1.36
   * - tt_passives_high
     - 1.06 / 5.73
     - 1.05 / 0.667
     - 0 within target
     - 293 over target
     - 25.7 within target
     - 468 within target
     - 0.0211
     - 192 within target
     - 1.37
   * - tt_passives_low
     - 0.991 / 5.12
     - 1.04 / 0.704
     - 0 within target
     - 214 over target
     - 25.7 within target
     - 468 within target
     - 0.0211
     - 192 within target
     - 1.37
   * - sf_cold_4v5
     - 1.02 / 5.22
     - 1.03 / 0.755
     - 0 within target
     - 245 over target
     - 23.6 within target
     - 443 within target
     - 0.00631
     - 177 within target
     - 1.46
   * - sf_hot_4v5
     - 1.18 / 6.63
     - 0.917 / 0.576
     - 0 within target
     - 268 over target
     - 33.7 within target
     - 635 within target
     - 0.54
     - 89.8 over target
     - 1.33
   * - fs_cold_4v5
     - 1.17 / 5.38
     - 1.16 / 0.856
     - 0 within target
     - 249 over target
     - 25.6 within target
     - 465 within target
     - 0.00604
     - 167 within target
     - 1.57
   * - fs_hot_4v5
     - 1.32 / 6.92
     - 1.04 / 0.676
     - 0 within target
     - 272 over target
     - 36.5 within target
     - 663 within target
     - 0.0511
     - 102 within target
     - 1.36
   * - sf_cold_5v5
     - 0.996 / 4.63
     - 1.03 / 0.73
     - 0 within target
     - 239 over target
     - 18.4 within target
     - 330 within target
     - 0.0657
     - 180 within target
     - 1.51
   * - sf_hot_5v5
     - 1.14 / 5.81
     - 0.922 / 0.546
     - 0 within target
     - 260 over target
     - 26.6 within target
     - 488 within target
     - 0.762
     - 85.8 over target
     - 1.33
   * - fs_cold_5v5
     - 1.2 / 4.85
     - 1.16 / 0.827
     - 0 within target
     - 241 over target
     - 19.3 within target
     - 340 within target
     - 0.0654
     - 170 within target
     - 1.56
   * - fs_hot_5v5
     - 1.34 / 6.13
     - 1.05 / 0.644
     - 0 within target
     - 261 over target
     - 28.1 within target
     - 502 within target
     - 0.123
     - 98.3 over target
     - 1.35
   * - tt_passives_high_5v5
     - 1.19 / 5.64
     - 1.05 / 0.668
     - 0 within target
     - 290 over target
     - 22.9 within target
     - 412 within target
     - 0.0701
     - 194 within target
     - 1.39
   * - tt_passives_low_5v5
     - 1.1 / 5.05
     - 1.04 / 0.705
     - 0 within target
     - 211 over target
     - 22.9 within target
     - 412 within target
     - 0.0701
     - 194 within target
     - 1.39
   * - ss_passives_low_cold_4v5
     - 1.13 / 5.64
     - 1.13 / 0.855
     - 0 within target
     - 215 over target
     - 28.3 within target
     - 493 within target
     - 0.00569
     - 169 within target
     - 1.56
   * - ss_passives_low_hot_4v5
     - 1.3 / 7.21
     - 1.02 / 0.674
     - 0 within target
     - 238 over target
     - 40.5 over target
     - 704 within target
     - 0.0621
     - 166 within target
     - 1.4
   * - ss_passives_low_cold_5v5
     - 1.12 / 5.03
     - 1.14 / 0.831
     - 0 within target
     - 206 over target
     - 21.1 within target
     - 356 within target
     - 0.053
     - 172 within target
     - 1.57
   * - ss_passives_low_hot_5v5
     - 1.28 / 6.35
     - 1.02 / 0.645
     - 0 within target
     - 226 over target
     - 30.9 within target
     - 529 within target
     - 0.117
     - 166 within target
     - 1.4
   * - ff_passives_high_cold_4v5
     - 0.871 / 4.7
     - 1.06 / 0.745
     - 0 within target
     - 282 over target
     - 21.4 within target
     - 417 within target
     - 0.00664
     - 159 within target
     - 1.43
   * - ff_passives_high_hot_4v5
     - 1.01 / 6.16
     - 0.95 / 0.562
     - 0 within target
     - 304 over target
     - 30.5 within target
     - 598 within target
     - 0.27
     - 137 within target
     - 1.3
   * - ff_passives_high_cold_5v5
     - 0.84 / 4.14
     - 1.07 / 0.729
     - 0 within target
     - 276 over target
     - 16.9 within target
     - 315 within target
     - 0.0826
     - 162 within target
     - 1.48
   * - ff_passives_high_hot_5v5
     - 0.971 / 5.36
     - 0.957 / 0.547
     - 0 within target
     - 297 over target
     - 24.3 within target
     - 464 within target
     - 0.384
     - 134 within target
     - 1.29

Misses and observations
-----------------------

Only targets of the plan are missed, and two of them are new.

**Overshoot, every crossing.** The near end overshoots a full-scale edge by
up to 1.97 % rising (ff_hot_4v5) and 2.49 % falling
(ss_passives_low_cold_4v5), against the plan's 1 %. The design failure note
on overshoot to the rail gives the cause, and the case stands in
signoff/pending under overshoot.

**DAC tap settling, every crossing.** The DAC deck settles its worst step to
0.1 LSB in 206 to 304 ns against the plan's 0.1 us, as the design failure
note on the string DAC records at the locked corners. It stands in
signoff/pending under dac_settling.

**Tree on-resistance with slow transistors and low passives (new).** At
ss_passives_low_hot_4v5 the tree reads 40.5 kOhm at code 128, against the
plan's 40 kOhm; every other crossing reads at most 36.5 kOhm. It stands in
signoff/pending under tree_on_resistance.

**Stretch settling.** No crossing meets the specification's 1.5 us stretch
row; it stands in signoff/pending under settle_stretch.

**Summing headroom hot.** The plan asks 100 mV of Vds - Vdsat on every
summing and cascode device at ss_cold and at ss, -30 C, 5.5 V, where the deck
reads 169 and 172 mV. The script holds the same target at every crossing.
With slow nfets, fast pfets and 85 C (sf_hot at every VDD2) MN8 keeps only 86
to 90 mV at code 255: pdn, MN8's drain, sits one slow nfet's gate drive above
ground, lowest when hot, while the triode drop under vbnc grows with
temperature. With fast nfets and slow pfets at 85 C and VDD2 5.5 V
(fs_hot_5v5, new) MP8 keeps 98 mV at code 128, where the floating class-AB
branch now carries more of the summing current. Both stand in signoff/pending
under summing_headroom_hot; one attempt is recorded in doc/failures.rst.

Run time
--------

Wall time of each ``signoff sim`` call in seconds, one core each, eight calls
at a time (the stability call holds its six cases). The whole run took about
31 minutes with nothing else running.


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
     - gm_check
   * - ss_cold_5v5
     - 224
     - 138
     - 235
     - 143
     - 21
     - 3
     - 2
     - 1
     - 2
     - 81
   * - ff_hot_4v5
     - 204
     - 143
     - 230
     - 120
     - 27
     - 3
     - 2
     - 1
     - 2
     - 73
   * - sf_cold
     - 221
     - 135
     - 208
     - 84
     - 23
     - 3
     - 2
     - 1
     - 2
     - 83
   * - sf_hot
     - 204
     - 135
     - 236
     - 146
     - 26
     - 4
     - 2
     - 1
     - 2
     - 76
   * - fs_cold
     - 226
     - 145
     - 253
     - 98
     - 22
     - 3
     - 2
     - 2
     - 1
     - 89
   * - fs_hot
     - 208
     - 145
     - 247
     - 138
     - 28
     - 3
     - 2
     - 2
     - 2
     - 74
   * - tt_passives_high
     - 214
     - 141
     - 238
     - 72
     - 23
     - 3
     - 3
     - 2
     - 2
     - 86
   * - tt_passives_low
     - 216
     - 145
     - 204
     - 74
     - 26
     - 3
     - 2
     - 1
     - 2
     - 74
   * - sf_cold_4v5
     - 209
     - 135
     - 226
     - 72
     - 23
     - 3
     - 2
     - 1
     - 2
     - 97
   * - sf_hot_4v5
     - 170
     - 124
     - 240
     - 95
     - 24
     - 3
     - 2
     - 2
     - 2
     - 70
   * - fs_cold_4v5
     - 197
     - 153
     - 254
     - 174
     - 25
     - 4
     - 2
     - 1
     - 2
     - 94
   * - fs_hot_4v5
     - 174
     - 143
     - 240
     - 156
     - 29
     - 4
     - 2
     - 1
     - 2
     - 81
   * - sf_cold_5v5
     -
     -
     -
     - 63
     - 23
     - 3
     - 2
     - 2
     - 2
     - 79
   * - sf_hot_5v5
     -
     -
     -
     - 153
     - 28
     - 3
     - 2
     - 2
     - 2
     - 71
   * - fs_cold_5v5
     -
     -
     -
     - 104
     - 31
     - 4
     - 3
     - 1
     - 1
     - 80
   * - fs_hot_5v5
     -
     -
     -
     - 126
     - 31
     - 3
     - 2
     - 2
     - 2
     - 70
   * - tt_passives_high_5v5
     -
     -
     -
     - 58
     - 29
     - 4
     - 2
     - 2
     - 1
     - 72
   * - tt_passives_low_5v5
     -
     -
     -
     - 66
     - 28
     - 4
     - 2
     - 1
     - 2
     - 71
   * - ss_passives_low_cold_4v5
     - 212
     - 154
     - 216
     - 153
     - 27
     - 4
     - 2
     - 1
     - 3
     - 95
   * - ss_passives_low_hot_4v5
     - 171
     - 144
     - 203
     - 87
     - 29
     - 4
     - 2
     - 1
     - 2
     - 84
   * - ss_passives_low_cold_5v5
     -
     -
     -
     - 122
     - 26
     - 4
     - 2
     - 1
     - 2
     - 86
   * - ss_passives_low_hot_5v5
     -
     -
     -
     - 63
     - 25
     - 3
     - 2
     - 1
     - 2
     - 66
   * - ff_passives_high_cold_4v5
     - 197
     - 150
     - 218
     - 66
     - 27
     - 3
     - 2
     - 1
     - 2
     - 99
   * - ff_passives_high_hot_4v5
     - 182
     - 167
     - 213
     - 115
     - 28
     - 3
     - 2
     - 1
     - 2
     - 74
   * - ff_passives_high_cold_5v5
     -
     -
     -
     - 47
     - 27
     - 4
     - 2
     - 1
     - 2
     - 84
   * - ff_passives_high_hot_5v5
     -
     -
     -
     - 148
     - 30
     - 4
     - 2
     - 1
     - 2
     - 69
