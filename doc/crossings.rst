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
running) on a clean clone of commit 76c1a950fcbf, the buffer with its input
gm equaliser on the NMOS tail. The summing and gm block decks run on the schematic, since they
read device operating points by instance path, which the extracted buffer
does not keep; every other bench simulates the buffer core from its
extracted layout (capacitance only, as in the channel's configuration), and
every other block is the schematic with junction areas and estimated wire
loads. The tables are tools/crossings.py's own
(build/crossings/crossings_tables.rst), copied here; the marks of the locked
rows are signoff's.

No limit of the specification is missed at any crossing. The worst figures
are 1.91 us of settling (ff_passives_high_hot_4v5, against 2.5 us), 51.4 deg
of phase margin (ss_passives_low_hot_4v5, code 128 with the line, against
45 deg), 2.79 us of start-up (tt_passives_high, against 10 us), no unsafe
time at power-up anywhere, a line error of 0.016 LSB (sf_hot_4v5, against
1 LSB) and at most 0.13 us of release to drive (fs_hot_4v5, against the
plan's 0.2 us). The static end error of the line bench is at most 0.22 mV at
codes 0 and 255 over every crossing. The input pairs' summed gm peaks at 1.48
to 1.78 times the lesser of its values at codes 0 and 255. The phase margin
between the row's codes, where the pairs hand over, is not in this run: a
scratch sweep gave 44.6 deg at code 192 with the line at
ss_passives_low_cold_4v5, listed in signoff/pending as
phase_margin_handover.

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
     - 1.72 met
     - 0.724 / 1.61 over target
     - 0.0423 / 0.982 within target
     - 60.9 (code 255, lumped 0) met
     - 2.56 met
     - 0 met
     - 0.0034 met
     - 0.00604 within target
   * - ff_hot_4v5
     - 1.56 met
     - 2.16 / 1.62 over target
     - 0.968 / 0.964 within target
     - 57.7 (code 255, lumped 0) met
     - 1.9 met
     - 0 met
     - 0.0116 met
     - 0.00583 within target
   * - sf_cold
     - 1.65 met
     - 1.61 / 1.68 over target
     - 0.225 / 0.851 within target
     - 60.2 (code 255, lumped 0) met
     - 2.11 met
     - 0 met
     - 0.00148 met
     - 0.00513 within target
   * - sf_hot
     - 1.74 met
     - 1.2 / 1.01 over target
     - 0.371 / 0.481 within target
     - 61.1 (code 255, lumped 0) met
     - 2.18 met
     - 0 met
     - 0.015 met
     - 0.00639 within target
   * - fs_cold
     - 1.55 met
     - 1.25 / 1.99 over target
     - 0.0436 / 1.23 over target
     - 57 (code 255, lumped 0) met
     - 2.14 met
     - 0 met
     - 0.000665 met
     - 0.00516 within target
   * - fs_hot
     - 1.73 met
     - 1.13 / 1.56 over target
     - 0.391 / 1.08 over target
     - 57.5 (code 128, lumped 0) met
     - 2.3 met
     - 0 met
     - 0.00882 met
     - 0.129 within target
   * - tt_passives_high
     - 1.86 met
     - 0.819 / 1.55 over target
     - 0.152 / 0.941 within target
     - 63 (code 255, lumped 0) met
     - 2.79 met
     - 0 met
     - 0.0059 met
     - 0.00606 within target
   * - tt_passives_low
     - 1.49 met
     - 1.7 / 1.79 over target
     - 0.466 / 1.08 over target
     - 54.9 (code 128, lumped 0) met
     - 1.8 met
     - 0 met
     - 0.00485 met
     - 0.00547 within target
   * - sf_cold_4v5
     - 1.6 met
     - 1.77 / 1.97 over target
     - 0.253 / 0.987 within target
     - 59.8 (code 255, lumped 0) met
     - 2.1 met
     - 0 met
     - 0.00311 met
     - 0.0057 within target
   * - sf_hot_4v5
     - 1.69 met
     - 1.33 / 1.15 over target
     - 0.427 / 0.537 within target
     - 60.6 (code 255, lumped 0) met
     - 2.14 met
     - 0 met
     - 0.0159 met
     - 0.0936 within target
   * - fs_cold_4v5
     - 1.5 met
     - 1.38 / 2.3 over target
     - 0.0737 / 1.42 over target
     - 56.4 (code 255, lumped 0) met
     - 2.12 met
     - 0 met
     - 0.00274 met
     - 0.00575 within target
   * - fs_hot_4v5
     - 1.7 met
     - 1.25 / 1.7 over target
     - 0.461 / 1.15 over target
     - 56.9 (code 255, lumped 0) met
     - 2.24 met
     - 0 met
     - 0.0106 met
     - 0.13 within target
   * - sf_cold_5v5
     -
     -
     -
     - 60.7 (code 255, lumped 0) met
     -
     -
     -
     -
   * - sf_hot_5v5
     -
     -
     -
     - 61.5 (code 128, lumped 0) met
     -
     -
     -
     -
   * - fs_cold_5v5
     -
     -
     -
     - 57.5 (code 128, lumped 0) met
     -
     -
     -
     -
   * - fs_hot_5v5
     -
     -
     -
     - 57.7 (code 128, lumped 0) met
     -
     -
     -
     -
   * - tt_passives_high_5v5
     -
     -
     -
     - 63.5 (code 255, lumped 0) met
     -
     -
     -
     -
   * - tt_passives_low_5v5
     -
     -
     -
     - 55.2 (code 128, lumped 0) met
     -
     -
     -
     -
   * - ss_passives_low_cold_4v5
     - 1.31 met
     - 1.68 / 2.44 over target
     - 0.15 / 1.34 over target
     - 51.4 (code 128, lumped 0) met
     - 1.53 met
     - 0 met
     - 0.00274 met
     - 0.00606 within target
   * - ss_passives_low_hot_4v5
     - 1.54 met
     - 1.6 / 1.96 over target
     - 0.662 / 1.33 over target
     - 51.4 (code 128, lumped 0) met
     - 1.8 met
     - 0 met
     - 0.0101 met
     - 0.00751 within target
   * - ss_passives_low_cold_5v5
     -
     -
     -
     - 52.8 (code 128, lumped 0) met
     -
     -
     -
     -
   * - ss_passives_low_hot_5v5
     -
     -
     -
     - 53 (code 128, lumped 0) met
     -
     -
     -
     -
   * - ff_passives_high_cold_4v5
     - 1.86 met
     - 1.38 / 1.94 over target
     - 0.1 / 1.18 over target
     - 64.3 (code 255, lumped 0) met
     - 2.64 met
     - 0 met
     - 0.00292 met
     - 0.0051 within target
   * - ff_passives_high_hot_4v5
     - 1.91 met
     - 0.91 / 1.15 over target
     - 0.291 / 0.625 within target
     - 65.2 (code 255, lumped 0) met
     - 2.72 met
     - 0 met
     - 0.0157 met
     - 0.00647 within target
   * - ff_passives_high_cold_5v5
     -
     -
     -
     - 64.9 (code 255, lumped 0) met
     -
     -
     -
     -
   * - ff_passives_high_hot_5v5
     -
     -
     -
     - 66 (code 255, lumped 0) met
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
     - 78.3
     - 84.1
     - 61.0
     - 71.5
     - 60.9
     - 73.1
   * - ff_hot_4v5
     - 73.7
     - 82.1
     - 57.8
     - 70.7
     - 57.7
     - 72.0
   * - sf_cold
     - 77.6
     - 83.4
     - 61.3
     - 71.2
     - 60.2
     - 72.2
   * - sf_hot
     - 76.7
     - 83.7
     - 61.3
     - 72.8
     - 61.1
     - 74.1
   * - fs_cold
     - 74.9
     - 82.4
     - 57.3
     - 69.1
     - 57.0
     - 70.9
   * - fs_hot
     - 74.2
     - 82.9
     - 57.5
     - 71.1
     - 57.5
     - 72.7
   * - tt_passives_high
     - 79.0
     - 84.8
     - 63.7
     - 73.7
     - 63.0
     - 74.9
   * - tt_passives_low
     - 72.5
     - 81.2
     - 54.9
     - 68.2
     - 55.5
     - 70.2
   * - sf_cold_4v5
     - 77.2
     - 83.3
     - 61.0
     - 71.2
     - 59.8
     - 72.1
   * - sf_hot_4v5
     - 76.3
     - 83.6
     - 61.0
     - 72.7
     - 60.6
     - 73.9
   * - fs_cold_4v5
     - 74.5
     - 82.3
     - 56.9
     - 69.0
     - 56.4
     - 70.7
   * - fs_hot_4v5
     - 73.7
     - 82.8
     - 57.1
     - 70.9
     - 56.9
     - 72.4
   * - sf_cold_5v5
     - 77.9
     - 83.5
     - 61.4
     - 71.2
     - 60.7
     - 72.3
   * - sf_hot_5v5
     - 77.1
     - 83.8
     - 61.5
     - 72.9
     - 61.7
     - 74.3
   * - fs_cold_5v5
     - 75.4
     - 82.5
     - 57.5
     - 69.2
     - 57.7
     - 71.1
   * - fs_hot_5v5
     - 74.7
     - 83.1
     - 57.7
     - 71.2
     - 58.3
     - 73.0
   * - tt_passives_high_5v5
     - 79.3
     - 84.9
     - 63.9
     - 73.8
     - 63.5
     - 75.0
   * - tt_passives_low_5v5
     - 73.0
     - 81.4
     - 55.2
     - 68.3
     - 56.2
     - 70.5
   * - ss_passives_low_cold_4v5
     - 70.4
     - 80.1
     - 51.4
     - 65.0
     - 51.9
     - 67.1
   * - ss_passives_low_hot_4v5
     - 69.6
     - 80.5
     - 51.4
     - 67.1
     - 53.0
     - 69.8
   * - ss_passives_low_cold_5v5
     - 72.0
     - 80.5
     - 52.8
     - 65.6
     - 53.9
     - 67.9
   * - ss_passives_low_hot_5v5
     - 71.4
     - 81.0
     - 53.0
     - 67.8
     - 55.2
     - 70.8
   * - ff_passives_high_cold_4v5
     - 80.5
     - 85.2
     - 66.2
     - 74.3
     - 64.3
     - 74.7
   * - ff_passives_high_hot_4v5
     - 80.0
     - 85.6
     - 66.7
     - 75.9
     - 65.2
     - 76.2
   * - ff_passives_high_cold_5v5
     - 81.1
     - 85.3
     - 66.4
     - 74.3
     - 64.9
     - 74.8
   * - ff_passives_high_hot_5v5
     - 80.7
     - 85.7
     - 67.0
     - 76.0
     - 66.0
     - 76.4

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
     - 1.78
   * - ff_hot_4v5
     - 0.957 / 5.51
     - 0.942 / 0.599
     - 0 within target
     - 223 over target
     - 30.5 within target
     - 598 within target
     - 0.27
     - 138 within target
     - 1.48
   * - sf_cold
     - 0.92 / 4.66
     - 1.04 / 0.73
     - 0 within target
     - 242 over target
     - 20.5 within target
     - 375 within target
     - 0.017
     - 178 within target
     - 1.65
   * - sf_hot
     - 1.07 / 5.99
     - 0.924 / 0.545
     - 0 within target
     - 263 over target
     - 29.6 within target
     - 549 within target
     - 0.628
     - 88.5 over target
     - 1.52
   * - fs_cold
     - 1 / 4.79
     - 1.16 / 0.825
     - 0 within target
     - 244 over target
     - 21.8 within target
     - 389 within target
     - 0.0167
     - 168 within target
     - 1.73
   * - fs_hot
     - 1.16 / 6.23
     - 1.05 / 0.641
     - 0 within target
     - 266 over target
     - 31.6 within target
     - 568 within target
     - 0.0672
     - 106 within target
     - 1.57
   * - tt_passives_high
     - 1.06 / 5.73
     - 1.05 / 0.667
     - 0 within target
     - 293 over target
     - 25.7 within target
     - 468 within target
     - 0.0211
     - 192 within target
     - 1.61
   * - tt_passives_low
     - 0.991 / 5.12
     - 1.04 / 0.704
     - 0 within target
     - 214 over target
     - 25.7 within target
     - 468 within target
     - 0.0211
     - 192 within target
     - 1.61
   * - sf_cold_4v5
     - 1.02 / 5.22
     - 1.03 / 0.755
     - 0 within target
     - 245 over target
     - 23.6 within target
     - 443 within target
     - 0.00631
     - 177 within target
     - 1.62
   * - sf_hot_4v5
     - 1.18 / 6.63
     - 0.917 / 0.576
     - 0 within target
     - 268 over target
     - 33.7 within target
     - 635 within target
     - 0.54
     - 89.8 over target
     - 1.5
   * - fs_cold_4v5
     - 1.17 / 5.38
     - 1.16 / 0.856
     - 0 within target
     - 249 over target
     - 25.6 within target
     - 465 within target
     - 0.00604
     - 167 within target
     - 1.71
   * - fs_hot_4v5
     - 1.32 / 6.92
     - 1.04 / 0.676
     - 0 within target
     - 272 over target
     - 36.5 within target
     - 663 within target
     - 0.0511
     - 105 within target
     - 1.55
   * - sf_cold_5v5
     - 0.996 / 4.63
     - 1.03 / 0.73
     - 0 within target
     - 239 over target
     - 18.4 within target
     - 330 within target
     - 0.0657
     - 180 within target
     - 1.67
   * - sf_hot_5v5
     - 1.14 / 5.81
     - 0.922 / 0.546
     - 0 within target
     - 260 over target
     - 26.6 within target
     - 488 within target
     - 0.762
     - 85.8 over target
     - 1.54
   * - fs_cold_5v5
     - 1.2 / 4.85
     - 1.16 / 0.827
     - 0 within target
     - 241 over target
     - 19.3 within target
     - 340 within target
     - 0.0654
     - 170 within target
     - 1.75
   * - fs_hot_5v5
     - 1.34 / 6.13
     - 1.05 / 0.644
     - 0 within target
     - 261 over target
     - 28.1 within target
     - 502 within target
     - 0.123
     - 102 within target
     - 1.59
   * - tt_passives_high_5v5
     - 1.19 / 5.64
     - 1.05 / 0.668
     - 0 within target
     - 290 over target
     - 22.9 within target
     - 412 within target
     - 0.0701
     - 194 within target
     - 1.63
   * - tt_passives_low_5v5
     - 1.1 / 5.05
     - 1.04 / 0.705
     - 0 within target
     - 211 over target
     - 22.9 within target
     - 412 within target
     - 0.0701
     - 194 within target
     - 1.63
   * - ss_passives_low_cold_4v5
     - 1.13 / 5.64
     - 1.13 / 0.855
     - 0 within target
     - 215 over target
     - 28.3 within target
     - 493 within target
     - 0.00569
     - 169 within target
     - 1.73
   * - ss_passives_low_hot_4v5
     - 1.3 / 7.21
     - 1.02 / 0.674
     - 0 within target
     - 238 over target
     - 40.5 over target
     - 704 within target
     - 0.0621
     - 166 within target
     - 1.57
   * - ss_passives_low_cold_5v5
     - 1.12 / 5.03
     - 1.14 / 0.831
     - 0 within target
     - 206 over target
     - 21.1 within target
     - 356 within target
     - 0.053
     - 172 within target
     - 1.78
   * - ss_passives_low_hot_5v5
     - 1.28 / 6.35
     - 1.02 / 0.645
     - 0 within target
     - 226 over target
     - 30.9 within target
     - 529 within target
     - 0.117
     - 166 within target
     - 1.61
   * - ff_passives_high_cold_4v5
     - 0.871 / 4.7
     - 1.06 / 0.745
     - 0 within target
     - 282 over target
     - 21.4 within target
     - 417 within target
     - 0.00664
     - 159 within target
     - 1.6
   * - ff_passives_high_hot_4v5
     - 1.01 / 6.16
     - 0.95 / 0.562
     - 0 within target
     - 304 over target
     - 30.5 within target
     - 598 within target
     - 0.27
     - 138 within target
     - 1.48
   * - ff_passives_high_cold_5v5
     - 0.84 / 4.14
     - 1.07 / 0.729
     - 0 within target
     - 276 over target
     - 16.9 within target
     - 315 within target
     - 0.0826
     - 162 within target
     - 1.65
   * - ff_passives_high_hot_5v5
     - 0.971 / 5.36
     - 0.957 / 0.547
     - 0 within target
     - 297 over target
     - 24.3 within target
     - 464 within target
     - 0.384
     - 143 within target
     - 1.52

Misses and observations
-----------------------

Only targets of the plan are missed, and one of them is new.

**Overshoot, every crossing.** The near end overshoots a full-scale edge by
up to 2.16 % rising (ff_hot_4v5) and 2.44 % falling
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
temperature. It stands in signoff/pending under summing_headroom_hot; one
attempt is recorded in doc/failures.rst.

Run time
--------

Wall time of each ``signoff sim`` call in seconds, one core each, eight calls
at a time (the stability call holds its six cases). The whole run took about
29 minutes with nothing else running.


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
     - 190
     - 114
     - 179
     - 60
     - 22
     - 4
     - 2
     - 1
     - 2
     - 104
   * - ff_hot_4v5
     - 154
     - 123
     - 183
     - 85
     - 18
     - 4
     - 2
     - 1
     - 4
     - 97
   * - sf_cold
     - 158
     - 111
     - 150
     - 145
     - 24
     - 3
     - 2
     - 1
     - 2
     - 93
   * - sf_hot
     - 163
     - 121
     - 186
     - 110
     - 19
     - 5
     - 2
     - 1
     - 2
     - 60
   * - fs_cold
     - 181
     - 129
     - 185
     - 169
     - 28
     - 4
     - 2
     - 1
     - 2
     - 74
   * - fs_hot
     - 158
     - 129
     - 185
     - 142
     - 37
     - 4
     - 2
     - 2
     - 3
     - 56
   * - tt_passives_high
     - 178
     - 106
     - 184
     - 72
     - 26
     - 5
     - 2
     - 1
     - 2
     - 88
   * - tt_passives_low
     - 177
     - 109
     - 158
     - 70
     - 30
     - 3
     - 2
     - 2
     - 2
     - 92
   * - sf_cold_4v5
     - 166
     - 120
     - 176
     - 92
     - 32
     - 3
     - 2
     - 1
     - 2
     - 56
   * - sf_hot_4v5
     - 139
     - 116
     - 207
     - 142
     - 29
     - 4
     - 2
     - 1
     - 3
     - 94
   * - fs_cold_4v5
     - 175
     - 114
     - 206
     - 112
     - 30
     - 3
     - 2
     - 2
     - 2
     - 115
   * - fs_hot_4v5
     - 154
     - 101
     - 210
     - 122
     - 33
     - 4
     - 2
     - 1
     - 3
     - 63
   * - sf_cold_5v5
     -
     -
     -
     - 74
     - 26
     - 4
     - 2
     - 1
     - 1
     - 56
   * - sf_hot_5v5
     -
     -
     -
     - 49
     - 29
     - 3
     - 2
     - 1
     - 2
     - 46
   * - fs_cold_5v5
     -
     -
     -
     - 69
     - 28
     - 3
     - 2
     - 1
     - 2
     - 53
   * - fs_hot_5v5
     -
     -
     -
     - 152
     - 27
     - 4
     - 2
     - 2
     - 3
     - 49
   * - tt_passives_high_5v5
     -
     -
     -
     - 76
     - 27
     - 4
     - 2
     - 1
     - 2
     - 48
   * - tt_passives_low_5v5
     -
     -
     -
     - 75
     - 24
     - 3
     - 2
     - 2
     - 2
     - 50
   * - ss_passives_low_cold_4v5
     - 178
     - 105
     - 206
     - 190
     - 26
     - 4
     - 2
     - 2
     - 3
     - 130
   * - ss_passives_low_hot_4v5
     - 141
     - 103
     - 196
     - 56
     - 31
     - 3
     - 2
     - 1
     - 2
     - 87
   * - ss_passives_low_cold_5v5
     -
     -
     -
     - 53
     - 29
     - 4
     - 3
     - 1
     - 2
     - 100
   * - ss_passives_low_hot_5v5
     -
     -
     -
     - 51
     - 30
     - 3
     - 2
     - 2
     - 2
     - 49
   * - ff_passives_high_cold_4v5
     - 164
     - 110
     - 199
     - 136
     - 29
     - 3
     - 3
     - 2
     - 2
     - 58
   * - ff_passives_high_hot_4v5
     - 144
     - 122
     - 204
     - 85
     - 26
     - 4
     - 3
     - 2
     - 4
     - 93
   * - ff_passives_high_cold_5v5
     -
     -
     -
     - 60
     - 26
     - 4
     - 2
     - 1
     - 2
     - 72
   * - ff_passives_high_hot_5v5
     -
     -
     -
     - 162
     - 25
     - 4
     - 2
     - 2
     - 3
     - 48
