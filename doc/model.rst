Channel model
=============

``model/kimo_channel.va`` is a behavioural model of one column channel in
Verilog-A, compiled with OpenVAF for ngspice. It has the ports of
``kimo_channel`` less the references and bias input, so a bench can put it in
place of the transistors through a one-line subcircuit. Every event in it is a
smooth function of a node voltage and every state is the voltage of an internal
node, because OpenVAF compiles continuous-time Verilog-A only (cross, timer,
transition, idtmod and absdelay compile but give wrong results).

Equations
---------

The eight code inputs are 1.8 V levels. Each passes a smooth threshold at
half of VDD, ``L(v) = (1 + tanh((v - VDD/2) / 50 mV)) / 2``, and the code value
is ``c = sum(2^i L(code_i))``. The tap voltage is read from the string table
as a sum of steps, ``tap000 + sum((tap_k - tap_k-1) (1 + tanh((c - k + 0.5) / 0.05)) / 2)``,
so an integer code gives its own tap to within 1e-8 of a step. The offset
takes one value for each third of the code range (0 to 85, 86 to 170,
171 to 255), from the buffer runs at codes 0, 128 and 255.

With ``e`` the target less the pole state ``y``, four states follow:

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - State
     - Equation
     - Role
   * - slew ``x``
     - ``dx/dt = en S(e) tanh(e / input_range)``; while isolated ``x`` follows the pad
     - tanh-limited current into an internal capacitance
   * - boost ``b``
     - ``boost_tau db/dt = (1 + tanh((|e| - boost_threshold) / boost_width)) / 2 - b``
     - the auxiliary tails, on above an error threshold and off after a lag
   * - enable ``en``
     - ``dead_tau den/dt = (1 - iso) - en``, with ``dead_tau_rise`` or ``dead_tau_fall`` by the sign of ``e``
     - release dead time
   * - pole ``y``
     - ``pole_tau dy/dt = x - y``
     - small-signal second pole

The rate is ``S(e) = slew_dir (slew_base_ratio + (1 - slew_base_ratio) b)``,
where ``slew_dir`` blends ``slew_rise`` and ``slew_fall`` by the sign of
``e``. Small errors see ``slew_base_ratio slew_dir / input_range`` as the
loop's unity-gain frequency and ``pole_tau`` as its second pole, so the model
rings as the buffer does. The boost lag lets the rate stay high for a moment
after the error falls under the threshold, which gives the overshoot of a
full-scale edge.

The pad is driven from ``y`` through ``output_resistance`` (10 ohm) while iso
is low. While iso is high it sees only the leakage conductances
``leak_to_vdd2`` and ``leak_to_vss``, which hold the buffer's and the open
share switch's leakage together, and cs closes ``share_resistance`` to the
neighbour. The boost is not cut during isolation, so a release starts at the boosted
rate once the enable state lets it act.

Parameters and where they come from
-----------------------------------

The command bench ``model`` (``model/model_bench.py``) takes every parameter
from block runs at the corner it runs, through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, so the buffer is its extracted netlist and the other
blocks are schematic. Nothing is read from another bench.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Run (``model/decks``)
   * - ``tap000`` to ``tap255``
     - ``blocks_op.sp``: kimo_rdac at its operating point, each string node
   * - ``offset_low``, ``offset_mid``, ``offset_high``
     - ``blocks_op.sp``: kimo_buffer and kimo_bias in unity gain at codes 0, 128 and 255
   * - ``leak_to_vdd2``, ``leak_to_vss``
     - ``blocks_op.sp``: isolated buffer and open kimo_share on one pad, forced to 0 V with the neighbour at VDD2 and to VDD2 with the neighbour at 0 V
   * - ``share_resistance``
     - ``blocks_op.sp``: kimo_share closed at mid-supply, 100 mV across it
   * - ``slew_rise``, ``slew_fall``
     - ``blocks_step.sp``: 20 to 80 % rate at the buffer's output on the code edges
   * - ``slew_base_ratio``, ``boost_threshold``, ``boost_tau``, ``input_range``, ``pole_tau``
     - fitted to the far end of ``blocks_step.sp``'s two code edges
   * - ``dead_tau_rise``, ``dead_tau_fall``
     - fitted to the far end of ``blocks_step.sp``'s two release edges

The leakage runs set the neighbour at the rail opposite the force, as the
tester bench does in its first window, so the share switch adds its worst
leakage to the buffer's. The current out of the pad at 0 V comes from VDD2 and sets
``leak_to_vdd2``, and the current into the pad at VDD2 goes to ground and sets
``leak_to_vss``, each divided by VDD2. Both currents are positive in a working
channel. A reading of zero or less stops the bench, because it means a wrong
sign or a pad that is not connected.

``blocks_step.sp`` drives buffer and bias on the panel line with the settle
bench's first four edges: code edges at 1 and 6 us, then releases onto
full-scale steps at 12.4 and 18.4 us after 1.4 us of isolation. Each fit is a
Nelder-Mead search with a fixed count of model runs (120 for the code edges,
40 for the releases) of ``model_step.sp``, the model on the same stimulus. Its
cost is the squared error of the crossings at 10, 50 and 90 % and of the
settling to 1 % and 0.1 % of full scale, each relative to the edge's settling
time, with the 0.1 % settling weighted three times.

Comparison and code ramp
------------------------

The bench runs benches/settle.sp twice, once with the transistors and once
with the model in place of kimo_channel, and prints ``settle_error_pct``, the
worst of the four edges' ``|t_model - t_transistors| / t_transistors``. The
settle bench's fifth edge, a release after 41.4 us of isolation, is printed
beside them but is not in the figure, because the fit has no long isolation
to learn from.

The bench also runs the model over the full code ramp (``model_ramp.sp``),
code k in line period k for all 256 codes. Each period isolates at its start,
shares with the neighbour from 0.2 to 1.2 us, releases at 1.4 us and drives
until 5 us. The neighbour is a second panel line, driven through 1 kohm to
the full-scale level opposite the column's half of the range while the column
drives, and cut off while it is isolated, as in the line bench. Each release
therefore starts from the charge-shared level, half-way between the last code
and the neighbour, and steps by up to half of full scale. The bench prints
``ramp_settle_us``, the worst settling after release to 0.1 % of full scale
(the settling band), and ``slew_vus``, the slower of the two extracted slew
rates.

The ramp's settling is taken against the level that each period ends at, so
the bench also checks where the far end lands, and stops with the failing
figure printed when either check fails:

- Each period's end level must lie within the settling band (4.6 mV at VDD2 =
  5 V) of its tap plus the offset of its third of the range. Once settled the
  model holds that level to well under a microvolt, and a period leaves
  3.6 us for a settling of under 2.5 us, so a larger error is a fault of the
  model or its stimulus. One tap is 3.9 bands, so a period that settles onto
  a neighbouring tap fails.
- The far end just before each release must lie within the same band of the
  mean of the last period's end level and the neighbour's level. The two
  lines are equal, and they share for 1 us through about 4.5 kohm, so they
  meet to within a few microvolts. A share that never happened would leave
  the far end 1.1 V or more from that mean.

Rows
----

``model_agreement`` holds ``settle_error_pct`` to 15 %. The project adds two
rows on the model's figures. ``model_ramp_settle`` holds the ramp's worst
settling to the settle row's 2.5 us. ``model_slew`` holds the extracted slew
to 4.6 V/us, which is what the settle budget leaves for a 4.6 V step: of
2.5 us, 0.2 us go to the level shifters and the tree, 0.2 us to the release
dead time and 1.1 us to linear settling, so slewing has 1.0 us.

Results
-------

The table is generated by ``model/model_table.py`` from the logs of the model
bench's runs, and its caption names the command that made them. The copy
here comes from the clean-clone CI run of commit 2df57309f5de, at every
corner. The transistors are the extracted buffer with the other blocks as
schematics, and the model is fitted at the same corner.

.. include:: model_results.rst

At tt the ramp's worst settling is at code 0, the release onto tap 0. The
far end's level just before release runs from 1.35 to 3.64 V
over the ramp, and meets the mean of column and neighbour to within 2 uV at
every code but 128, where it is 1.03 mV off because the neighbour's source
steps to its new level as its switch opens.

In the CI run of the previous landing the ramp settled in 1.544 us at tt,
because its neighbour was driven throughout each isolation instead of being
cut off. Every share then ended at a full-scale level, every release was a
full-scale step, and the ramp repeated the settle bench's rising release.

Release dead time
-----------------

The release edges are where a model fitted on code edges alone goes wrong.
After a release the transistors wait before the drivers act, so a release
settles about 0.1 us later than a code edge in the same direction. The model
carries this as the enable state, with its own time constant for each
direction. The bench also runs the fitted model with both dead times set to
1 ps and prints the release edges' errors (the table's row without dead
time), which shows what the enable state buys. At tt in the run above the
fit gives 77 ns rising and 83 ns falling. Without them the release edges'
errors are -6.4 % and -7.4 %, and with them the model's releases are 1.5 %
and 2.5 % fast (1.530 against 1.553 us, 1.616 against 1.657 us).

Planted fault
-------------

``tests/faults/bias_reference.patch`` draws the bias block's pmos reference
diode at twice the mirror unit's width, so every mirror in the buffer copies
half its current. It halves the tails and the boost limits, and so the slew
that the model bench extracts, and the ``[[fault]]`` entry holds it to failing
``model_slew``. A scratch run of the model bench at tt on a patched copy of
an earlier landing's tree gave 3.63 V/us rising and 4.00 V/us falling (6.13 and
6.53 V/us without the patch), with ``ramp_settle_us`` at 1.62 us and
``settle_error_pct`` at 2.8 %. The model still follows the slower
transistors, and ``model_slew`` is missed. The other corners were not run on
the patched copy. signoff's faults check runs the patch at every corner in
CI.

Running it
----------

``signoff sim signoff/kimo.toml model --corner tt`` runs one corner in about
three minutes on one core (3 min 16 s in the scratch run above), most of it
the transistor settle run. Each run leaves its decks, logs and fitted model
(``model_channel.spice``) in its own folder. ``tests/test_model.py`` checks
the measurements, the fit and the ramp's level checks on signals with known
answers, reads a bench log into the results table, and compiles and runs the
Verilog-A model on a short deck (``tests/cases/model_response.sp``) for its
tap selection, slew rate and leakage at both rails.
