Design failures
===============

Each note gives what failed, why, and what was changed. Figures are from the
schematic with junction areas and estimated wire loads. Where a figure came
from a scratch run during design rather than a committed bench, the note says
so.

The paper's own auxiliary gating
--------------------------------

With each auxiliary tail gated as in the 2021 column-driver paper (MPT1A on
the PMOS pair's tail with its gate on Pup, MNT1A on the NMOS pair's tail with
its gate on Pdn), the settle bench at ss_cold gives settle_us = 2.88 us against
2.5 us, with slew of 1.95 V/us rising and 2.17 V/us falling
(``make study-paper-gating``, which applies ``doc/studies/paper_gating.patch``
to a copy and runs ``signoff sim signoff/kimo.toml settle --corner ss_cold``).
Two things go wrong. The boosted pair runs out of tail headroom a threshold
from the rail it heads for, and Miller feedback moves Pup and Pdn so little
while slewing that a single transistor on them barely turns on. The design
now copies one finger of each driver (MPC, MNC), subtracts a threshold of
three rest copies and mirrors the excess into the tail of the pair that stays
in range. The same bench gives 1.93 us at ss_cold with this boost.

The boost latched the summing stage
-----------------------------------

The first current-copying boost added up to 25 uA to a tail whose fold
sources carry 2 uA. At the operating point for codes 0 and 128 (scratch
run, tt) ngspice found a second stable state with both fold nodes of the
boosted pair at a rail, both drivers on and 0.7 mA from VDD2. The boost's
common-mode half had overwhelmed the fixed fold sources, so the loop could
not pull the driver gates back. The fold sources of each boosted pair now
follow the boost (MPF1, MPF2 from MNT1B; MNG1, MNG2 from MPT1B), which leaves
only the differential part of the boost acting.

The bottom Miller capacitor limited rising slew
-----------------------------------------------

With 1 pF on each fold node, rising edges slewed at about 3 V/us whatever the
boost (scratch run, tt). On a rising edge the bottom capacitor's current must
leave through MN6, which sinks a fixed 2 uA. The compensation is now 1.7 pF on
the top fold node and 0.3 pF on the bottom one; phase margin stays above
48 degrees at every corner (stability bench).

Driver current set by the replica ratio was twice too high
----------------------------------------------------------

At L = 0.5 um the drivers drew 28 uA at mid-scale instead of 12 uA (scratch
run, tt), because drain-induced barrier lowering gives a driver at 2.5 V of
VDS twice the current of its diode-connected replica. The copies were also
single wide fingers, whose narrow-width effect spoiled the copy ratio. The
drivers, replicas and copies now use L = 1 um and the drivers' own finger
width.

Offset at code 0
----------------

With 16 um2 bottom sources and 32 um2 top mirror devices the offset sigma at
code 0 was 4.6 mV (offset bench, tt, 30 samples). The summing devices and
both pairs were enlarged; the bench now gives 2.48 mV at code 0.

The VDD sensor lost the VDD2 ramp
---------------------------------

While VDD2 ramped over 10 us with VDD at 0 V, the sensor's 20 nA pull-ups could
not lift its detector node between about 1.0 V and 1.4 V of VDD2, where every
device is still subthreshold, and the iso and cs shifters read unsafe for
540 to 1023 ns (benches/blocks/vdd_sense_check.sp at the four corners). A
14 fF MIM capacitor from VDD2 to the detector node now carries it up with the
ramp; DC still sets its state. The startup bench then gives unsafe_ns = 0.

The iso and cs shifters woke up unsafe at -30 C
-----------------------------------------------

At ss_cold the startup bench read 340 ns of unsafe time (CI run of the first
landing): at -30 C the sensor and the shifters' output stages start to
conduct only at about 1.08 V of VDD2, and from the bench's 1 V floor to that
level iso read low at the buffer. Two attempts that helped the sensor were
recorded in signoff/pending: a 60 fF ramp capacitor on its detector node gave
157 ns, and stronger set devices 180 ns (benches/blocks/vdd_sense_check.sp). No
transistor can act below its threshold, so the third attempt presets the
state with capacitors instead. kimo_level_shifter has two new ports, up and
down, with MIM capacitors from up to lat and out and from down to lat_b and
out_b. The iso shifter ties up to VDD2 and down to ground, so lat and iso
follow the VDD2 ramp from 0 V; the cs shifter is tied the other way. In the
subthreshold region iso then sits at about 0.73 of VDD2 (scratch run of the
startup deck at ss_cold), and the sensor and latch take over as before. The
startup bench reads 0 ns at ss_cold (signoff sim, schematic with the buffer
extracted), and 0 ns at ss_cold with VDD2 at 5.5 V, sf_cold and fs_cold in
scratch runs. The code shifters tie both ports to ground.

Overshoot to the rail
---------------------

A full-scale rising edge overshot at the near end by 3.8 to 5.0 % of the step
(settle bench, CI run of the first landing), so that the near end touched
VDD2, and about 0.6 us of every full-scale settle went into recovering. The
waveforms of the settle bench at tt show the cause. On a rising edge MN2 is
off, so f1 cannot take the share of the boost that MPF1 delivers to it; that
current ran up MP7 into x1, and x1 and the top summing mirror went to VDD2
from 1.3 to 1.9 us. When the NMOS pair reversed at the target the mirror had
to come back from the rail on its 1 uA branch, so nothing held Pup up and the
driver kept pushing. On a falling edge the boosted PMOS pair drove g2 up to
MP1's drain, and MN8 stayed cut until g2 came back down.

The repair keeps the summing stage in its range through the edge:

- MPF1 now feeds f1 through MPF1C, whose gate is x1. As soon as x1 rises by a
  few hundred millivolts MPF1C chokes the share that f1 cannot take. At the
  balance point MPF1C is wide open, so the common-mode compensation that
  stopped the boost latching the stage is unchanged.
- Diodes XMGC1 and XMGC2 clamp g1 and g2 near one threshold, so MN8 takes pdn
  back within about 30 ns of the reversal.
- The summing mirror is 6/10 instead of 8/16 (see the phase-margin note below),
  so x1 moves faster.
- The boost limits were lowered to about 15 uA each (MPL W=9, MNL W=2), and the
  falling boost's threshold to two rest copies, which it needs to start early
  enough on a slow corner.

In scratch runs of the buffer with bias, share switch and line (an edge deck
with the tap driven through 40 kohm and 1 pF, not a committed bench), x1 now
stays within 0.4 V of its rest on a rising edge, and 99.9 % settling of the
code edges fell from 1.99 and 1.87 us to 1.31 and 1.01 us at tt. The rising
overshoot is now 0.9 to 1.25 % at the near end and 0.4 to 0.7 % at the far end
over the four corners, against 4.3 % before. The falling
overshoot is still 1.9 to 3.2 % at the near end and 1.2 to 1.8 % at the far
end, against the plan's 1 %; the settle bench's figures from the CI run are in
the README. Four attempts at the falling edge are recorded here, all scratch
runs of the same edge deck at tt and ss_cold:

1. Bottom sources raised from 2 to 3 uA, so that the left branch never
   starves: near-end falling overshoot 3.8 %, and the larger branch current
   lowered the drivers' rest current, which cost 15 degrees of phase margin.
   Dropped.
2. A source follower from VDD2 holding x1 above 2.2 V on a falling edge:
   2.4 % at tt, and 38 degrees of phase margin at ss_cold. Dropped.
3. A larger bottom Miller capacitor (0.55 to 0.65 pF): 2.6 to 4.0 %, and the
   rising edge slowed to 1.6 to 1.9 us because MN6 must carry that capacitor's
   current.
   Dropped.
4. A lower falling-boost limit (MNL W=1.5 to 2.5): at W=2 with the threshold
   at two rest copies, 1.7 % at tt and 2.4 % at ss_cold; at W=1.5 the boost
   never started. W=2 was kept.

The remaining overshoot is the loop's delay at the reversal while g2 comes
down from its clamp, one threshold above ground. It stands in signoff/pending.

Phase margin at code 255 and the summing mirror
-----------------------------------------------

The worst margin on the schematic was 50.7 degrees at ss_cold, code 255,
with the line (stability bench, CI run of the first landing), and 47.3 degrees
at the same corner with VDD2 at 5.5 V (scratch run of the stability deck).
At code 255 only the NMOS pair works, and its signal reaches Pup through the
top summing mirror, whose 256 um2 of gate on x1 with 2 uA made a doublet that
we estimate near 6 MHz, four times the crossover. Raising the output stage current by a quarter
gave 53 degrees for 6 uA more quiescent current, and a larger Miller
capacitor gave 54 degrees for a slower edge. Shortening the mirror to 8/8 gave
61 degrees at the worst crossing, but the offset sigma at code 0 rose from
2.48 to 3.09 mV, over the 3 mV limit, because the shorter mirror's current
mismatch grows with its gm/ID. Lowering the cascode gate vbpc to give the
mirror more headroom lost up to 26 degrees at the hot corners. The mirror is now
6/10: 57.5 degrees at the worst crossing on the schematic and 2.81 mV of offset
sigma at code 0 (offset bench, tt, 30 samples, schematic).

The string DAC settles slower than its budget
---------------------------------------------

At ss_cold with high resistors and capacitors (string 141.7 kOhm, 28.9 uA) a
tap settles to 0.1 LSB in 292 ns for the worst step, 255 to 128, against the
0.1 us the plan gives the tree (benches/blocks/rdac_check.sp run by signoff
sim at the sign-off's ss_cold, schematic). ``make blocks`` reads 253 ns there,
because its ss section keeps the passives nominal. The string and tree hang
2.9 pF at code 128, 0.9 pF of it the string's own. Three changes to the tree
were tried, each a scratch run of the same deck at ss_cold:

1. The upper tree levels narrowed to 0.42 to 0.84 um: 281 ns, with the tree's
   on-resistance at code 128 up from 28.3 to 39.2 kOhm. Dropped.
2. A two-level decode: one minimum switch a tap onto one of 16 group buses,
   one coarse switch a group bus onto the output, from two 5 V 4-to-16
   decoders: 239 ns, 8.1 kOhm at code 128, and 864 transistors against 1020.
   Dropped, since it misses the target.
3. The same decode with 2 by 1.85 um units at the same 36 uA, which cuts the
   string's own capacitance from 0.9 to 0.25 pF: 195 ns. In 30 mismatch draws
   of the string alone at tt the worst INL rose from 0.15 to 0.35 LSB, and 9
   draws missed the 0.25 LSB stretch row. Dropped.

The string's resistance charging the tap's 0.21 pF load sets a floor: the
present string with two bare switches and no tree settles in 126 ns, and
250 ohm units, at twice the string current, still take 115 ns. The target
stays unmet in signoff/pending. The channel meets its settle row because the
DAC settles while the buffer is isolated and during the first part of its
slew.

Release to drive
----------------

While the buffer was isolated, MPISW held pup at VDD2, so MP8 ran backwards
and lifted the top Miller plate f2 to 4.47 V against its rest of about 3.9 V.
At release the floating control lifted pdn first, the column moved 0.21 V the
wrong way, and f2 had to come back through 1.7 pF. Release to drive read
0.224 us at ss_hot on the schematic (line bench, scratch run) and 0.219 us
with the buffer extracted (CI run), against the plan's 0.2 us. The reverse
current through MP8 also reached the supply: 2.26 uA of the isolated VDD2
current at ff_hot came from MPISW through MP8 into the NMOS pair. Attempts,
each a scratch run of the line bench at ss_hot on the schematic unless said:

1. vabn and vabp held on their capacitors by opening each bias stack's diode
   as well as its leg: 0.203 us, and the wrong-way step grew to 0.31 V.
   Dropped.
2. MP8's drain opened while isolated and f2 tied to f1: 0.085 us, but a rising
   share step lifted f1, f2, x1 and y1 to 5.1 V, above VDD2 at 4.5 V, for
   about 1 us.
3. MP8's drain opened and its current sunk, so that the cascode holds f2,
   with f2 tied to f1, the same hold on MN8 and g2, and sinks that stop a
   threshold from their rail: 0.112 us rising and 0.032 us falling. The
   sinks carry the summing branches' currents while isolated, and the
   isolated VDD2 current at ff_hot, code 128, rose from 8.1 to 11.3 uA
   (scratch operating-point deck of buffer and bias, schematic), over the
   8 uA bound of our own in signoff/kimo.toml. With the pair tails also cut
   it still read 9.9 uA. Dropped.
4. The cell now carries the second change with both pairs' tails cut while
   isolated (MPCS, MPEQ, MNCS, MNEQ, MPTS, MNTS, all drawn). The cascodes no
   longer conduct from the pinned gates, the summing stage keeps its
   operating point, and the tails' 4 uA no longer flow, so the isolated
   current at ff_hot reads 7.6 uA at codes 0 and 128 in the same scratch
   deck, and 7.49 uA in the tester bench at ff_hot (buffer extracted).
   Release to drive reads 0.057 us at ss_hot on the schematic and 0.065 us
   with the buffer extracted (line bench, scratch runs).

The change leaves one hazard that the benches do not judge. A rising share
step couples through the Miller capacitors into the held plates, and with
MP8's drain open and the tails cut nothing pulls them down, so f1, f2 and x1
rise up to 0.75 V above VDD2 for about 0.5 us and the drain junctions of MP5,
MP6 and MP7 conduct into the n-well (line bench with those nodes written out,
ss_hot, schematic). The charge is about 1.3 pC a share, microamps for half a
microsecond. The sinks of attempt 3 would clamp it but cost the isolated
bound, so the excursion stands in signoff/pending.

The class-AB bias drooped through a long isolation
--------------------------------------------------

The bias block opens the 0.5 uA legs of the class-AB reference stacks while
the buffer is isolated, and the stacks then drifted towards their
subthreshold levels: at DC vabn fell from 2.03 V to 0.16 V and vabp rose
from 2.61 V to 4.40 V (ff_hot). The longer the isolation, the longer the
release. With the settle bench's new release after 41.4 us of isolation the
rising release took 1.866 us at ss_hot against 1.807 us after 1.4 us (buffer
extracted, scratch runs of the settle bench). A trickle leg of about 80 nA now
stays on in each stack (XMPBT, XMNBT1 and XMNBT2), and the main legs are
trimmed so that each stack carries about the 0.61 and 0.58 uA it carried
before and the drivers' rest current is unchanged (13.58 uA at tt, scratch
operating-point deck; the first trim, by width ratio alone, raised the
quiescent current by 1.5 uA). While isolated vabn and vabp now stay within
0.26 to 0.34 V of their driving levels at tt and ff_hot (same deck,
schematic), and in a scratch run of the settle bench with the first trim the
long and short releases both read 1.757 us at ss_hot.

Static error at the range ends
------------------------------

The far end settles short of its tap by 4.7 mV at code 0 and 4.2 mV at code
255 at ss_hot (line bench, buffer extracted, scratch run), against the plan's
3 mV, and by well under 1 mV at tt. A follower operating-point deck of buffer
and bias (schematic) reads the same pattern, -5.6, -2.0 and -3.9 mV at codes
0, 128 and 255 at ss_hot, -3.4, -1.0 and -1.7 mV at ss_cold, and under
1.2 mV at tt and ff_hot, so the slow process, not temperature, sets it. The
same deck prints each summing device's Vds - Vdsat. At ss the bottom sources
MN5 and MN6 keep only 14 to 50 mV, and the top mirror MP5 and MP6 go into
triode at codes 128 and 255 (down to -0.10 V at ss_cold), so the fold nodes'
output resistance and the loop gain fall. The cause is the summing devices'
current density (gm/ID 2.7 at 3.7 uA in MP5 at ss_cold), which the offset
row asked for, against cascode gates that do not track it.

One attempt, a scratch run of the same deck: MP5 and MP6 widened to W = 12
and MN5 and MN6 to W = 8 at the same lengths. MN5's width also doubles its
mirror ratio and its current, so the margins got worse and the error grew
to -13.8 mV at ss_hot, code 0. Dropped.

The headroom was not the cause. With every summing device 130 mV or more
above its Vdsat (the next note) the follower still settled 5.7 mV short at
ss_cold and 13.1 mV short at ss, -30 C, 5.5 V, code 0 (scratch run of
benches/blocks/summing_check.sp, schematic). A probe deck of buffer and bias
read the currents: the ss pfet model of the combined library carries impact
ionisation, and MP10, the floating control's PMOS, works with 2.4 to 3.4 V
between drain and well. At ss, -30 C, 5.5 V it drove 91 nA of its 590 nA
from its well, on vdd2, into fb (1.3 nA at 1 V, 22 nA at 2 V, 90 nA at
3.4 V; 37 pA at tt and none at ff). MN8 sinks that current, so the loop
settles where the input pairs supply it: about 90 nA over the input
transconductance. MP10 and its replica MPB8 now sit each in an n-well of its
own, tied to its source (ft and ab4), so the current stays inside the
floating control. The same deck then reads 0.02 to 0.40 mV at every corner
and 0.13 mV at the crossing, and the line bench, buffer extracted, reads 0.003
to 0.43 mV at codes 0 and 255 over the four corners (CI run of commit
653052f60d0d) and at most 0.28 mV over the crossings (make crossings).

Summing headroom
----------------

The summing devices' margins came from cascode gates that did not follow
the summing devices. Both cascode gates in kimo_bias are now a replica of the
cascode at a little above its peak current density, stacked on a long
triode device (XMPB3 over XMPB3T, XMNB2 over XMNB2T), and the summing devices
run at lower density: MN5 and MN6 at W = 16, L = 16 with their gate on a node
of their own (vs, set by MPS and MNS at a quarter of vbn's density), and MP5
and MP6 at W/L near 2. All figures below are scratch runs of the block deck
benches/blocks/summing_check.sp or the named bench, schematic unless said.

1. MP5 and MP6 at W = 30 or 18, MPS a quarter-width copy of the vbp unit
   (W = 1, L = 4). MPS ran at 0.39 uA instead of 0.25 uA, as narrow devices
   do, so MN5 carried 3.5 uA instead of 2 uA: the margins were met, but the
   phase margin fell to 41.2 degrees at ff_hot, code 128, and the offset rose
   to 3.4 mV. MPS is now a full unit and MNS half of MN5, both at 1 uA.
2. With the fold currents right the floating control carried 1.18 uA instead
   of 1.45 uA, which raised the drivers' rest current from 13.3 to 16.2 uA
   and the quiescent current to 29.9 uA (quiescent bench, extracted). The
   class-AB reference legs are trimmed by a tenth (XMPB4 W = 1.5, XMNB7
   L = 9): 14.0 uA in the drivers, 27.45 uA quiescent, extracted.
3. MP5 and MP6 at W = 12, L = 6: 53.5 degrees at ff_hot, code 128,
   extracted, but 2.95 mV of offset on the schematic. At W = 14, L = 8 the
   offset is 2.39 mV and the phase margin 51.3 degrees extracted, and 53.7
   degrees with the top Miller capacitor at 1.8 pF instead of 1.7 pF.

The revision then cost settling, and a CI run of that design failed two rows
of our own at ss_hot: tester_code0 read 2.11 LSB (pad 34 mV above tap 0 at
3 us) and model_slew 4.09 V/us against 4.6. On the settle bench at ss_hot,
schematic, the landed design's worst edge took 1.66 us with the falling
release at 1.36 us and 7.1 V/us; the revision's falling release took 1.93 us
at 5.4 V/us. Each change was undone alone on the same bench: the Miller
capacitor back at 1.7 pF gave 1.82 us, MN5 and MN6 back on vbn 1.86 us, MN9,
the cascode gates, the class-AB legs or MP10's well alone 1.90 to 1.97 us,
and MP5 and MP6 back at W = 6, L = 10 1.77 us with the falling release at
6.3 V/us. On a falling edge MNG1 pulls the boost's share from g1 and the
demand reaches x1 through MN9; f1 rises with MP7's current and MP5 enters
triode, and the saturated MP6 then copies more than MP5 carries, by a
factor that grows with the overdrive. The narrow mirror swings x1 by 1.2 V
and gained a factor of two there; the wide one swings it 0.4 V. The narrow
mirror cannot keep the headroom: with the triode drop set for 84 mV at
ss_cold, MP8 sits 43 mV inside triode at ff_hot, because the triode drop
grows with temperature while the room under pup shrinks.

The repair keeps the wide mirror and restores the drive elsewhere. MP7 and
MP8 are three times wider (W = 12), so f1 moves less at an edge's current,
with their replica XMPB3 widened alike; the top Miller capacitor is back at
1.7 pF; and the falling boost's copy limit MNL is 30 % wider (2.6 uA, 19.5
uA of boost). On the schematic settle bench at ss_hot the worst edge takes
1.67 us, the falling release 6.4 V/us with 1.0 % near-end overshoot;
doubling both boost limits (the first stretch attempt below) had given 4.7 %.

At the crossings MN8 keeps only 86 to 90 mV with slow nfets, fast pfets and
85 C (make crossings). XMNB2T at L = 8 instead of 10 moves about 60 mV from
MN5 to MN8 and gives every device 100 mV at every crossing (block deck,
schematic), but the lower vbnc slowed the falling release at ss_hot from 1.77
to 1.89 us and its slew from 4.83 to 4.76 V/us (settle bench, extracted,
scratch run), close to the model_slew row's 4.6 V/us. Dropped; the row stands
in signoff/pending.

Stretch settling
----------------

The specification's stretch row asks for 1.5 us of far-end settling at every
corner. The settle bench now prints each edge's dead time, 20 to 80 % slew
and loop time constant. Before the changes above it read, at ss_hot with the
buffer extracted, a rising release of 1.807 us: 0.31 us of dead time, 5.1
V/us and tau 0.18 us, and 1.866 us after 41.4 us of isolation. The trickle,
the plate hold and the tail cut brought the dead time to 0.25 us and the
worst edge to 1.752 us (scratch run of the settle bench, buffer extracted);
the sign-off's figures are in the README. Three attempts at the rest, each
a scratch run of the settle bench on the schematic (whose worst edge reads
1.68 us at ss_hot before them):

1. Both boost limits doubled (MPL W = 18, MNL W = 4): 1.675 us at ss_hot and
   7.5 V/us rising, but 4.7 % near-end overshoot rising and 4.4 % falling, and
   3.6 % at ff_hot against the 2 % of the first review. Dropped.
2. The top Miller capacitor cut from 1.7 to 1.2 pF: 1.355 us at ss_hot, with
   3.1 % and 3.7 % near-end overshoot, and 52.5 degrees of phase margin at
   ss_cold, code 128, on the schematic. Dropped.
3. The top Miller capacitor at 1.45 pF with the plate hold: 1.495 us at
   ss_hot and 1.474 us at ff_hot on the schematic, 1.597 us at ss_hot with
   the buffer extracted, 2.9 % and 3.1 % near-end overshoot there, and 50.5
   degrees at ss_cold with VDD2 at 5.5 V, code 255, extracted, against the
   plan's 52. Dropped.
4. The boosts' limits moved to the mirrored side: MPC and MNC copy their
   driver fingers straight from the rails, and a limiter in the sources of
   MNT1A and MNT1B (NMOS, W = 15, L = 4 on vbn, 30 uA) and of MPT1A and
   MPT1B (PMOS, W = 30, L = 1 on vbp) takes the place of MPL and MNL. The
   boosts then reach 1 uA at 3.1 to 3.5 rest currents rising and 2.3 to
   3.0 falling (benches/blocks/boost_check.sp, tt, ss_cold, ss_hot,
   schematic), against 5.1 to 6.2 and 3.1 to 5.6 with the limits in the
   copies' sources. On the schematic settle bench at ss_hot the worst edge
   fell from 1.67 to 1.59 us (1.35 us at ss_cold, 1.52 us at ff_hot), with
   0.8 % and 1.3 % near-end overshoot; a limiter with 20 uA a side gave 1.56
   us and 2.6 % rising. Extracted, the worst edge stayed at 1.81 us at
   ss_hot, the rising release after 41.4 us, held by its loop time constant
   (0.30 us), while the falling releases came down to 1.56 us; the phase
   margin at ff_hot, code 128, fell from 52.4 to 50.0 degrees (55.9 against
   57.8 on the schematic), and 50.6 with MPTH at 0.75 uA. Dropped for now:
   the drawing's wiring on x1 sets the rising time constant, and the
   boost's gain costs margin that the plan holds at 52 degrees.

The same bench, schematic, ss_hot, with MPF2 removed so that none of the
rising boost returns into f2, settled in 3.97 us with 4.9 % near-end
overshoot rising: the common-mode part of the boost that MPF2 carries is what
keeps the stage out of the latch recorded above, so MPF2 stays.

A smaller Miller capacitor buys the time and spends phase margin and
overshoot, which are already short of the plan. The next step is the
reversal: the overshoot is the loop's delay while g2 comes down from its clamp
and the boost still follows the driver current. The row stands in
signoff/pending with its best figure.

The start-up bench counted the hand-over
----------------------------------------

The first startup bench drove iso low from the start, so once the sensor
released at about 1.1 V of VDD the buffer drove while VDD was still below
90 %, and the bench read 2233 ns of unsafe time (startup bench, tt). The
timing controller, like the sequencer in reset, holds iso high until VDD is
up, and the bench now does the same; the sensor covers the time before the
VDD-domain logic can hold anything.

The linearity bench ran past its time limit
-------------------------------------------

The first full sign-off run stopped the linearity bench at ss_cold after 30
minutes with 127 of 256 codes done. Two causes added up. ngspice spent 25 s
expanding the DAC, whose mux subcircuit took its sizes as parameters, and
every operating point of the channel needs gmin stepping (about 770 Newton
iterations). The muxes now carry their sizes written out (expansion 1.9 s),
the channel benches use the KLU solver, and the linearity and tester benches
have a 60-minute limit. A sweep of the code that starts each point from the
last one was tried, with the bits moving in quarter steps; it still fell back
to gmin stepping and was no faster, so each code stays a fresh operating
point.

The planted circuit fault stopped failing
-----------------------------------------

Once the channel's configuration simulated the extracted buffer, the planted
fault, a patch to MPISW's gate in cells/kimo_buffer.spice, no longer changed
anything that was simulated, and the CI run of this work on a clean clone
reported that function_typical still passed under it. A schematic patch only
reaches cells that are simulated as schematics. The planted fault now swaps
the gates of the share switch (cells/kimo_share.spice), which makes the column
fight its neighbour while it drives; the layout fault of the buffer lives in
the buffer's own configuration.

Operating points with the extracted buffer
------------------------------------------

With the extracted buffer, the operating points of the settle bench at
ss_cold, the quiescent bench at tt and the linearity bench at ss_cold were
found only by ngspice's transient fallback (notes of the same CI run).
benches/lib/buffer_start.sp gives the driver gates a starting guess near
their rest, which the settle and quiescent benches include; the linearity
bench also guesses every latch and sets a 1 Tohm shunt on each node, and
holds its first tap for 1 ms so that the transient's start, which at ss_cold
still takes the fallback, has settled before the first sample.

In the first CI run of the model's landing signoff noted the fallback again
at ss_cold, for the linearity bench (above) and for the tester_code0 bench,
which did not include the starting guess. It now does: scratch runs of
``signoff sim`` at ss_cold found the operating point directly and read
0.1574 LSB, as the run with the fallback did (0.1574 LSB), and tt and ss_hot
read the same as before (0.0354 and 0.2264 LSB).


The tester bench runs longer than five minutes
----------------------------------------------

The tester bench simulates the whole channel with the sequencer in d_cosim
through both windows and the ramp between them. It took 857 s at ff_hot
with a 10 MHz clock throughout (52 us of transient), against the plan's five
minutes a bench. Half of that time went into the 256 code steps of the ramp,
each of which costs the simulator about 45 time points at any clock rate, and
a third into the 10 MHz clock edges of the two windows. Three attempts are
recorded, all at ff_hot:

1. The ramp clock raised to 250 MHz between the windows, and the truncation
   tolerance set to 20 for the event-driven deck (the four strobe currents
   agree with a run at 7 to five digits): 377 s on one core (``signoff sim``),
   and 263 to 567 s in six CI runs with eight runs at a time (263 s in the
   latest, over five minutes in the other five). Kept.
2. The test clock generated in the event domain, so that its edges cost no
   analog time points: the Icarus co-simulation stopped with time-reversal
   errors.
   Dropped.
3. Device bypass in ngspice, which skips the evaluation of devices whose
   terminal voltages have not moved: faster, but the strobe currents moved by
   up to 24 %, which a leakage read cannot accept. Dropped.

The windows, strobes and force steps keep their 10 MHz clock, because the
strobe guards of four clocks are part of what the bench tests. The time
stands in signoff/pending.


Phase margin with the DAC at the input
--------------------------------------

With slow transistors against low resistors and capacitors, the buffer had
42.3 degrees of phase margin at code 128 with the line (ss, VDD2 4.5 V, 85 C;
43.8 to 45.4 degrees at the other three such crossings; stability bench with
the DAC at the tap, buffer extracted, scratch runs of commit aa6cbb1). The
stability bench had driven inp from an ideal source, so the project read
52.4 degrees at ff_hot and the crossings run, which put the passives' corners
against typical transistors only, never met the case.

Two causes add up. In kimo_channel inp is the DAC tap, about 40 kOhm of
string and tree at mid-scale, and the input pairs' gate capacitance couples
the tails' swing back into it: 4 to 5 degrees at every corner. And at
mid-scale both pairs conduct, so the pairs' summed gm is 2.2 to 2.4 times
its value at the rails (benches/blocks/gm_check.sp), the loop's unity-gain
frequency rises to about 1.9 MHz, against 1.0 to 1.2 MHz at codes 0 and 255,
and meets the drivers' pole against the line; low MIM capacitance shrinks the
Miller capacitors while slow transistors keep that pole low.

The stability bench now drives the buffer as kimo_channel does, with the DAC
at the code, and breaks the loop at inn by voltage and current injection. The
crossings run holds the phase-margin row at ss with low passives and ff with
high ones, at both temperatures and both VDD2 ends.

Three attempts kept the pairs' summed gm near its rail value with an input gm
equaliser, and all three were dropped:

1. Two diverters, each limited to 1 uA and gated a Vgs from a rail (MNDV
   from vbp feeding the NMOS tail, MPDV from vbn passing PMOS tail current to
   a sink): the summed gm peaked at 1.3 to 1.6 times its rail value, but the
   falling edge lost 12 % of its slew at ss_hot (4.24 against 4.83 V/us,
   settle bench, extracted, scratch run), because through a fall the NMOS
   diverter replaced the NMOS pair's steering current, which moves the top
   driver gate. Removing its source in a scratch copy of the extracted
   netlist gave 4.82 V/us back.
2. The same with MNDB and MPDB, tenth copies of the boost mirrors, taking
   each diversion away while its boost runs (commit 2a620658b5b9): falling
   slew 5.04 V/us, settle 1.86 us at ss_hot, least phase margin 52.1 degrees
   over the corners and crossings (make crossings on that commit). But the
   PMOS diverter took current from the bottom fold, so the floating class-AB
   branch carried 1.6 uA at mid-scale instead of 1 uA, and the drivers' rest
   current there fell from 13.6 to 9.4 uA at tt. The boosts' onsets stayed at
   78 and 59 uA, so in rest currents they moved from 5.8 and 4.3 to 8.4 and
   6.3 (boost block deck, schematic), worsening the boost_onset figure of
   signoff/pending by over a tenth. The first drawing of it also ran the
   diverters' bridges beside vbn and inp (6.4 fF from a drain net to vbn, 3
   fF to inp).
3. The NMOS diverter alone, limited to 1.5 uA of the NMOS pair's 2 uA, with
   MNDB taking it away through a falling edge and MNDV at W = 4 um, so that
   the NMOS pair came back only as the PMOS pair faded (commit 76c1a950fcbf).
   The drivers' rest current and the boost onsets were as before; the least
   phase margin over the corners and crossings was 51.4 degrees (make
   crossings on that commit) and settling 1.82 us at ss_hot. The clean-clone
   CI run of commit f61b978db687, which carries it, failed the own row
   tester_code0: 21.3 LSB at ss_hot against 1 LSB,
   three of four corners outside (0.80 LSB before). Into the tester's 10 pF
   pad the output current stays below the boosts' onset, so a falling edge
   slews on the pairs' own tail currents, and the diverter took 1.5 uA of the
   NMOS pair's 2 uA through most of the fall.

The third shows the limit of the approach: the pairs run in weak inversion,
where gm follows the tail current, so an equaliser that works on the tails
halves the pairs' current at mid-scale, and with it the unboosted slew into a light load, of
which the code-0 read has no margin to give. Single knobs cost rows too
(scratch runs at ss_passives_low_hot_4v5): 20 % more driver current gave
45.8 degrees extracted but 30.3 uA of quiescent current at tt against 30 uA;
10 % more top Miller capacitance, twice the bottom one or 20 % less tail
current each gave about 3 degrees on the schematic but slowed the settle
bench at ss_hot by 8, 28 and 10 % (schematic), against the tenth that the
stretch row's figure may lose. The buffer is therefore that of commit
aa6cbb1, and the case stands in signoff/pending as phase_margin_crossings
with its best figure.
