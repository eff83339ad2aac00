Design review
=============

The plan was reviewed before design by reading it against the specification.
Seven findings came from the first review and four cases from a second one.
The plan was reviewed again after the first landing (findings 8 to 12), and
the landed design was rerun and read by a review that found eight cases, and
by a third that found eighteen.
Each row gives the failing case, its severity, what the design does about it,
and the run that covers it. In the first two tables the figures are from the
schematic (buffer not yet drawn) in the CI run of the first landing; the last
two tables name their runs, where the buffer is simulated from its extracted
layout.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Test or run, result
   * - 1
     - With the 2021 column-driver paper's gating, MPT1A boosts the PMOS pair on a
       rising edge, and that pair runs out of tail headroom about a threshold below
       VDD2, so the last volt slews on MNT1's bare 2 uA.
     - breaks settle
     - Each auxiliary tail is fed by a copy of its driver's current and adds to the
       pair that stays in range: one MPD1 finger (MPC) drives MNT1A into the NMOS
       pair's tail, one MND1 finger (MNC) drives MPT1A into the PMOS pair's tail.
     - settle bench at ss_cold and ss_hot; the paper's gating is recorded at
       ss_cold in :doc:`failures`. Worst settle_us 2.23 us at ss_hot against 2.5 us (met).
   * - 2
     - Phase margin at code 128 with the line, where both pairs conduct and the
       unity-gain frequency doubles.
     - costs margin
     - Output stage at about 12 uA (MPD1 48 um, MND1 24 um, L = 1 um), Miller
       capacitance 2 pF split 1.7 pF into the top fold node and 0.3 pF into the
       bottom one.
     - stability bench, lumped 0 and 1, codes 0, 128, 255, every corner. Worst 50.7 degrees at ss_cold, code 255, with the line (met).
   * - 3
     - The boost is positive feedback, and with the MIM 11% low at ff_hot it can
       run away.
     - costs settle margin, overshoot
     - The copy branch of each boost is current-limited (MPL, MNL at 3 uA), so the
       auxiliary tail is bounded at about 25 uA whatever the loop gain; the fold
       sources of the boosted pair follow its common-mode part, so the boost cannot
       latch the summing stage.
     - settle bench prints slew and near-end overshoot at every corner. Bounded, but rising overshoot is 3.8 to 5.0 % (3.8 % at ff_hot) against the 2 % target; listed in signoff/pending.
   * - 4
     - Release to drive: pinned gates, cut bias lines and Miller plates far from
       their operating points slow the first 0.2 us after release.
     - costs margin
     - kimo_bias opens the class-AB reference legs with series switches (MPBS1,
       MNBS2), and MIM capacitors slow the droop of vabn and vabp while cut; the
       other bias lines are never cut. The Miller plates are not held: three attempts are recorded in :doc:`failures` (Release to drive), and the best is kept as a study.
     - line bench prints release_to_drive_us at every corner. 0.147 to 0.219 us with the buffer extracted; ss_hot at 0.219 us is over the plan's 0.2 us and stands in signoff/pending. The function row holds it: 0.32 LSB worst, at ss_hot, in the CI run of the model's landing.
   * - 5
     - A strobe that ends on the force step reads the edge current as leakage.
     - breaks leakage
     - Strobes at window clocks 52 to 59 and 116 to 123.
     - tester bench at ff_hot averages only inside each strobe. 1.03 nA against 20 nA (met).
   * - 6
     - VDD2 up before VDD leaves every level-shifter latch undefined, and the
       channel can drive with cs high.
     - breaks function at power-up
     - kimo_vdd_sense pulls the iso shifter's set and the cs shifter's reset high
       while VDD is below about 1 V; it is set by DC and follows a fast VDD2 ramp
       through a 14 fF capacitor.
     - startup bench, every latch started in each state. 0 ns at tt, ss_hot and ff_hot; 340 ns at ss_cold, where the sensor comes up only at about 1.08 V of VDD2; listed in signoff/pending.
   * - 7
     - Test mode could only be left with the clock running.
     - breaks function after a legal tester sequence
     - A low test clears the synchroniser and the test state asynchronously; the
       release is synchronised.
     - sequencer bench (``make sequencer-bench``, :doc:`sequencer`) drops test
       with the clock stopped in each phase of the sequence and checks that
       mission mode returns: 0 mismatches over 355472 clocks and 722 sequences to done (seed 6b696d6f), and 0 unknown outputs over 258780 samples of the reset test, in the CI run of the model's landing (met).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Test or run, result
   * - 1
     - The crossed auxiliaries never turn on, because Miller feedback moves Pup by
       only about 0.1 V while the output slews on the bare tails.
     - breaks settle
     - Fixed as the case suggests: each auxiliary copies its driver's current and
       turns on above twice its rest copy. Its rest current is under 0.5 uA.
     - settle bench, every corner. Worst settle_us 2.23 us at ss_hot against 2.5 us (met).
   * - 2
     - With the bias gate voltages kept, the floating class-AB control turns hard
       on between the pinned driver gates during isolation.
     - quiescent current while isolated
     - MPFS and MNFS, driven by iso and iso_b, open the floating control inside
       kimo_buffer.
     - tester bench at ff_hot prints iso_idd2_ua, the VDD2 current inside the
       first strobe, and the row of our own isolated_supply holds it to 8 uA:
       5.46 uA at ff_hot in the CI run of the model's landing (met). A scratch run of the tester bench on the schematic at ff_hot
       with MPFS and MNFS held on read 14.1 uA, against 5.3 uA unchanged.
   * - 3
     - No row checked a full-scale step after release.
     - hides a settle miss
     - The settle bench also isolates, shares with a neighbour at the column's own
       level and releases onto a full-scale step in each direction; settle_us is
       the worst of the two code edges and the two release edges.
     - settle bench, every corner. Worst settle_us 2.23 us at ss_hot against 2.5 us (met).
   * - 4
     - The test sequence never drove code 0 onto the column.
     - tester cannot measure tap 0
     - After the first window the sequencer steps codes 0 to 255 with iso low.
     - sequencer bench checks every code 0 to 255 driven with iso low: 0 mismatches over 355472 clocks and 722 sequences to done (seed 6b696d6f), and 0 unknown outputs over 258780 samples of the reset test, in the CI run of the model's landing (met).
       tester_code0 bench reads tap 0 at the pad in the code-0 slot: 0.035, 0.157, 0.226 and 0.008 LSB at tt, ss_cold, ss_hot and ff_hot against 1 LSB, same CI run (met).

Review of the plan after the first landing
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Test or run, result
   * - 8
     - The worse transistor edge is a release from isolation, which holds
       0.15 to 0.22 us of dead time; a model fitted on a code step alone misses
       it by 10 to 23 %.
     - breaks model agreement
     - The model gets a continuous dead-time state fitted on a release edge.
     - model bench, every corner: settle_error_pct 6.8, 10.3, 11.2 and 8.7 % at tt, ss_cold, ss_hot and ff_hot against 15 % (met), in the CI run of the model's landing. The same fitted model with its dead times set to 1 ps misses the rising release by 13.5 to 20.7 %, against 0.5 to 4.1 % with them; the table is in :doc:`model`.
   * - 9
     - The drawn buffer's configuration lists it alone, but its stability deck
       needs the bias block and the share switch.
     - breaks the buffer's row
     - benches/stability.sp includes cells/kimo_bias.spice and
       cells/kimo_share.spice itself; in signoff/kimo.toml, which lists them,
       signoff uses its own copies.
     - ``signoff run signoff/kimo_buffer.toml --only spec`` ran the deck before
       the drawing started; the whole run now gives SIGNOFF PASS (table below).
   * - 10
     - The plan said codes 1 to 255 follow the first window, while the RTL
       holds code 0 for one clock with iso low first.
     - breaks the logic bench or the code-0 read
     - The plan now states the RTL's sequence.
     - sequencer bench, whose reference model holds code 0 for one clock with
       iso low before codes 1 to 255: 0 mismatches over 355472 clocks and 722 sequences to done (seed 6b696d6f), and 0 unknown outputs over 258780 samples of the reset test, in the CI run of the model's landing (met). tester_code0 bench: 0.035, 0.157, 0.226 and 0.008 LSB at tt, ss_cold, ss_hot and ff_hot against 1 LSB, same CI run (met).
   * - 11
     - The tester bench took 857 s at ff_hot, three times the 5-minute rule.
     - breaks the CI budget
     - Faster ramp clock between the windows (review case 6 below).
     - tester bench at ff_hot; time in the README's bench table.
   * - 12
     - The extraction reserve was sized at code 128, but the worst case is
       code 255 with the line at slow and cold, lower still at 5.5 V.
     - costs margin, hides a miss
     - Reserve sized at code 255 with the line; the crossings add ss cold at
       5.5 V and the skewed corners at both supply ends.
     - doc/crossings.rst: worst 53.6 deg at ss_cold_5v5, code 255, with the
       line, buffer extracted; no case within 3 deg of 45 deg, so no row of our
       own was added.

Review of the landed design
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Test or run, result
   * - 1
     - tests/test_gmid.py compared regenerated floating-point text byte for
       byte, and numpy's exp and log differ in the last digit between
       processors.
     - breaks CI on another machine
     - The test reads both files and compares every number within a relative
       tolerance of 1e-12.
     - pytest in the CI run of this landing.
   * - 2
     - On a full-scale edge x1 and the top summing mirror ran to VDD2, and the
       output overshot to the rail; about 0.6 us of every settle was recovery.
     - costs settle, overshoot
     - MPF1C chokes the boost's share into f1 as x1 rises; diodes clamp g1 and
       g2; the summing mirror is 6/10; the boost limits are about 15 uA. See
       :doc:`failures`.
     - settle bench, every corner (README). x1 stays within 0.4 V of its rest;
       settle_us fell from 2.23 to 1.81 us worst. Overshoot is 1.7 to 3.3 %
       against the plan's 1 %, listed in signoff/pending with four attempts.
   * - 3
     - startup_safe missed at every cold corner: 340 ns at ss_cold, where
       nothing conducts below about 1.08 V of VDD2.
     - breaks startup_safe
     - Third attempt, a circuit fix: MIM capacitors preset the iso and cs
       shifters' latches and outputs from VDD2 = 0 V (ports up and down of
       kimo_level_shifter). The bench's definition and floor are unchanged.
     - startup bench: 0 ns at every corner; 0 ns at every crossing
       (doc/crossings.rst).
   * - 4
     - Worst phase margin 50.7 deg on the schematic, and lower at 5.5 V,
       before extraction takes its share.
     - costs margin
     - The summing mirror's doublet moved past the crossover (6/10 instead of
       8/16).
     - stability bench: 60.6 deg worst on the schematic at ss_cold, 56.8 deg
       with the buffer extracted (both configurations), 53.6 deg at the worst
       crossing.
   * - 5
     - The line bench's operating point converged only by ngspice's transient
       fallback.
     - hides an unsettled start
     - The line bench ramps every supply from 0 V over its first microsecond,
       and its first line is not measured.
     - line bench at every corner without the note in the CI run of this
       landing.
   * - 6
     - The linearity bench took 23 minutes a corner and the tester bench
       857 s at ff_hot.
     - breaks the CI budget
     - Linearity from one operating point of the string and one quasi-static
       sweep of the buffer through its 256 taps; the tester's ramp between the
       windows runs on a faster clock.
     - bench times in the README: linearity 58 to 199 s a corner and the
       tester bench 447 s at ff_hot in the CI run of that landing (1118 s
       before); in the last CI run of the model's landing 28 to 93 s and 263 s.
       The tester bench was over five minutes in five of six CI runs and is
       listed in signoff/pending. Agreement with the 256-point deck
       in doc/linearity.rst.
   * - 7
     - A test applied the fault patch, which signoff's fault check does.
     - tests what the tool checks
     - Removed, with the same test for the layout fault.
     - tests/test_patches.py and tests/test_layout.py keep only the generator
       and first-line checks.
   * - 8
     - The second review of the plan was not in this file.
     - missing record
     - Added above as findings 8 to 12.
     - this file.

Third review of the landed design
---------------------------------

The landed design was rerun on a clean clone and read from scratch decks.
Rows 10 to 18 are the model, tools, flow, tests, names and README; the
others are the buffer and its benches. "Scratch run" means a run of the
named bench or deck that CI does not repeat.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Test or run, result
   * - 1
     - The stretch settling row was missed but not on the pending list.
     - missing record
     - signoff/pending holds settle_stretch, a key of our own, with its
       figure and attempts.
     - CI prints the list. Unmet: 1.81 us at ss_hot (settle bench, buffer
       extracted, CI run of commit 653052f60d0d) against 1.5 us; three
       attempts in :doc:`failures`.
   * - 2
     - The offset row is judged on the extracted buffer, and the README gave a
       wrong reason for its lower figure.
     - misreports a row
     - README corrected; ``make offset-schematic`` runs the row on the
       schematic and the README's generated table shows both; a pending row
       whose reason starts with 'tool:' names it as the check that stands in.
     - make offset-schematic on the clone of commit 653052f60d0d: 2.39 mV at
       code 255, within the plan's 2.5 mV (2.80 mV before the summing
       revision); the extracted row reads 1.89 mV. The 'tool:' row stays.
   * - 3
     - MP5 and MP6 leave saturation at ss_cold, code 128 and 255, and MN5 and
       MN6 keep under 50 mV.
     - costs gain and phase margin
     - The cascode gates come from a replica of each cascode over a long
       triode device in kimo_bias; MN5 and MN6 run at a quarter of vbn's
       density from a gate node of their own (MPS, MNS), and MP5 and MP6 at
       W/L 1.75; three attempts and their costs are in :doc:`failures`
       (summing headroom).
     - benches/blocks/summing_check.sp (``make blocks``, schematic, and the
       crossings): the least Vds - Vdsat over MP5 to MP8 and MN5 to MN8 at
       codes 0, 128 and 255 is 169 mV at ss_cold, 172 mV at ss, -30 C, 5.5 V,
       and 143 mV at ff_hot.
   * - 4
     - XMP9, the floating source's PMOS, never conducts.
     - wrong description
     - Removed from the cell and the drawing; MN9 alone links the summing
       branches and sets y1 near pdn's level, as its comment says.
     - LVS of kimo_buffer, match in the CI run of this landing.
   * - 5
     - The class-AB bias drooped while isolated, so release got slower the
       longer isolation lasted.
     - costs settle
     - A trickle leg of 70 to 90 nA in each class-AB stack, with the main
       legs trimmed so that the driving current is unchanged; the settle bench
       releases after 41.4 us of isolation at every corner.
     - Scratch operating-point deck: the stacks hold within 0.26 to 0.34 V.
       Settle bench, extracted, CI run of commit 09e86a90e23e: the release
       after 41.4 us reads 1.557 to 1.791 us over the corners against 1.546 to
       1.775 us after 1.4 us; before the trickle, 1.866 against 1.807 us at
       ss_hot (scratch runs).
   * - 6
     - The cascodes conducted backwards from the pinned driver gates, 2.26 uA
       of the isolated supply at ff_hot.
     - costs the isolated bound
     - MP8's and MN8's drains are opened while isolated, f2 is tied to f1 and
       g2 to g1, and both tails are cut, all drawn. A rising share step now
       lifts the held plates above VDD2; pending as share_step_excursion.
     - CI run of commit 09e86a90e23e, extracted: the tester reads 7.16 uA
       against 8 uA at code 0, ff_hot, and the line bench 0.006 to 0.073 us
       of release to drive (0.219 us at ss_hot before). The reading at code
       128 is read by the quiescent bench 8 us into isolation, in the own
       row isolated_supply_code128: 7.86 uA at ff_hot against 8 uA
       (CI run of commit 653052f60d0d).
   * - 7
     - The copies and the rest-current replicas are not matched to the
       drivers in the drawing, and the pairs' dummies are short.
     - costs matching
     - MPC and MNC sit between dummies in the middle of their driver rows.
       The replica stacks that set the drivers' rest current move from
       kimo_bias into the drawn core: MPB9 and MNB6 share the diffusion of
       driver fingers on both sides, and MPB8 and MNB5 sit beside MP10 and
       MN10. Every dummy takes its neighbour's length, 8 um in the pairs.
     - DRC and LVS of kimo_buffer in the CI run of this landing; the
       capacitance-only extraction cannot show the matching itself.
   * - 8
     - The overshoot pending row said the rising edge was in hand.
     - misreports a target
     - The row gives both edges and the first review's 2 % bound at ff_hot.
     - signoff/pending.
   * - 9
     - Stale comments on the boost limits, MN5's gm/ID and the settle bench's
       neighbour.
     - misleading
     - Rewritten from the simulated figures.
     - cells/kimo_buffer.spice, benches/settle.sp.
   * - 10 to 15
     - The model's ramp, end levels and leakage, the datasheet tool, the
       flow's unannotated nets and the patch test.
     - see each
     - See :doc:`model` and the tests named there.
     - pytest and the model bench in the CI run of this landing.
   * - 16
     - The linearity bench starts by ngspice's transient fallback at ss_cold.
     - fragile start
     - The bench is unchanged. With the bias and buffer of this landing its
       operating point at ss_cold converges by gmin stepping, without the
       transient fallback.
     - CI runs of commits 09e86a90e23e and 653052f60d0d (after the summing
       revision): signoff gives no fallback note for any bench. Not shown to
       hold for other changes of the circuit.
   * - 17
     - Several names for VDD2 and several corner lists.
     - error-prone
     - signoff's vdd becomes vdd2 once in benches/lib/supplies.sp; the block
       decks run through signoff/kimo_blocks.toml at the limits file's
       corners, and tools/gmid.py reads the same list.
     - tests/test_crossings.py checks every deck's supply names; ``make
       blocks`` gives the block figures at the four corners.
   * - 18
     - The README's figures were copied by hand.
     - stale figures
     - tools/readme_results.py writes the README's tables from the sign-off's
       report.json and run folders, with the commit and signoff's version.
     - tests/test_readme_results.py; ``make readme`` after the CI run.

Review of the plan for the stretch row, dot inversion and the drawn DAC
-----------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Test or run, result
   * - 13
     - share_saving counted the buffers' own current.
     - breaks a row
     - Not built yet (dot-inversion pair).
     - Not run.
   * - 14
     - The stretch budget left out the loop's linear settling.
     - costs margin
     - The settle bench prints dead time, 20 to 80 % slew and tau for each
       edge.
     - Settle bench, ss_hot, extracted, CI run of commit 653052f60d0d: rising
       release after 41.4 us 0.25 us, 5.2 V/us and 0.29 us against 0.12 us,
       10 V/us and 0.16 us; unmet.
   * - 15
     - The static error at the range ends is close to the pair's upper LSB.
     - costs margin
     - The line bench prints the static end error in mV. The cause was
       impact ionisation in MP10, whose well on vdd2 fed up to 90 nA into fb
       at ss; MP10 and MPB8 now sit in wells tied to their sources
       (:doc:`failures`, static error at the range ends).
     - Line bench, extracted, CI run of commit 653052f60d0d: 0.003 to 0.43 mV at
       codes 0 and 255 over the four corners (4.8 and 4.3 mV at ss_hot
       before), against 3 mV.
   * - 16
     - Pair test mode with pol held low never closes the IPMUX's cross
       switches.
     - measures the wrong thing
     - Not built yet (dot-inversion pair).
     - Not run.
   * - 17
     - A drawn DAC's flat netlist breaks the benches that read string nodes
       by path.
     - breaks rows
     - Not built yet (drawn DAC).
     - Not run.

Fifth review: isolation, the boosts and the tools
-------------------------------------------------

Scratch decks with meters in the buffer's branches found cases 1 to 5; cases
6 to 9 are in the tools, row 23 came from a later stability run and row 24
from scratch runs that checked the documents' statements against the benches.
Rows that say not built yet stand open; the figures of the others name their
runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Test or run, result
   * - 1
     - A rising share step drives f1, f2, x1 and pm up to 0.77 V above VDD2,
       and the drain junctions carry up to 96 uA into the n-well.
     - high
     - Not built yet: clamps on the inner plates while isolated.
     - Pending as share_step_excursion.
   * - 2
     - The floating class-AB control collapses while isolated, so a falling
       release kicks the column the wrong way.
     - medium
     - Not built yet.
     - Not run; the settle bench has no falling long release yet.
   * - 3
     - The boosts start far later than their thresholds: MPC's and MNC's
       sources sit on limiters in triode.
     - medium
     - benches/blocks/boost_check.sp measures the onsets; the comments now
       give them. The limits moved to the mirrored side (attempt 4 in
       :doc:`failures`) brought the onsets to 3.1 to 3.5 rest currents, but
       cost 2 degrees at ff_hot, and were dropped for now.
     - ``make blocks``, schematic: 1 uA of rising boost at 5.1 to 6.2 rest
       currents over the four corners, falling 3.1 to 5.6; unmet.
   * - 4
     - MPF2 returns part of the rising boost into f2.
     - medium
     - Kept: with MPF2 removed the settle bench at ss_hot (schematic) read
       3.97 us and 4.9 % near-end overshoot, the latch that the fold
       compensation was added for (:doc:`failures`).
     - Scratch run of the settle bench, recorded.
   * - 5
     - Stale comments on MPL, MPTS, MN5 and MN6, the boost thresholds and MPB3.
     - low
     - Rewritten from the simulated figures (the boosts' onsets from the boost
       deck, MN5's 2.1 uA from the summing deck).
     - cells/kimo_buffer.spice, cells/kimo_bias.spice.
   * - 6
     - ``make readme`` accepted a run made from another tree.
     - high
     - tools/run_commit.py records HEAD in each run folder of ``make signoff``
       and ``make offset-schematic`` on a clean tree only, and the README
       generator refuses a folder whose record is not HEAD or a dirty tree.
     - tests/test_readme_results.py: an edit outside the report's inputs and
       a schematic run of another commit are refused.
   * - 7
     - tools/crossings.py judged the locked rows itself.
     - high
     - It takes met or missed from signoff's own row lines and fails on one it
       cannot read; only the plan's targets are its own marks.
     - tests/test_crossings.py; ``make crossings`` rerun with it.
   * - 8
     - The README labelled the model rows as transistors.
     - medium
     - One labelling function in tools/datasheet_table.py, used by the README
       generator.
     - tests/test_readme_results.py.
   * - 9
     - model/model_table.py typed three limits as literals.
     - low
     - Read from signoff/kimo.toml; a missing row fails.
     - tests/test_model.py.

Review of the plan: isolation, the pair and the drawn DAC
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Test or run, result
   * - 18
     - Parking the Miller capacitors' output plates on the tap moves the
       junction current to every release.
     - high
     - The Miller capacitors stay on out; the clamps are not built yet.
     - Not run.
   * - 19
     - One kimo_bias for two buffers halves each buffer's class-AB stacks.
     - breaks the pair
     - Not built yet (dot-inversion pair).
     - Not run.
   * - 20
     - Widening MP5 and MP6 moves the x1 doublet and costs phase margin at
       the ss, -30 C, 5.5 V crossing.
     - costs margin
     - MP5 and MP6 at W = 14, L = 8, chosen with the cascode gates from
       replicas and extracted stability runs (:doc:`failures`, summing
       headroom).
     - Stability bench, extracted: 57.7 deg at that crossing (make
       crossings) and 52.4 deg at ff_hot, code 128 (CI run of commit
       cdc9b61a6b19).
   * - 21
     - CI time with the pair.
     - breaks the CI budget
     - Not built yet (dot-inversion pair).
     - Not run.
   * - 22
     - kimo_rdac's vgam port removes a string node name that benches read.
     - breaks rows
     - Not built yet (dot-inversion pair and drawn DAC).
     - Not run.
   * - 23
     - Slow transistors, low passives, DAC at inp: 42.3 deg.
     - breaks a row
     - Stability bench fed from the DAC; three gm-equaliser attempts dropped (:doc:`failures`).
     - Pending as phase_margin_crossings: 42.3 deg extracted (doc/crossings.rst).
   * - 24
     - Documents said more than the channel and benches do.
     - low
     - cs ungated, code-0 average, power-up sequence and tester neighbour stated.
     - Scratch runs, d6edc58, extracted: 2.60 LSB at 3 us; 3.48 us power-up; 1.54 nA.
