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
``leak_to_vdd2`` and ``leak_to_vss``, and cs closes ``share_resistance`` to
the neighbour. The boost is not cut during isolation, because the transistors'
release onto a falling step starts at the boosted rate (below).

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
     - ``blocks_op.sp``: isolated buffer with its pad forced to 0 V and to VDD2
   * - ``share_resistance``
     - ``blocks_op.sp``: kimo_share closed at mid-supply, 100 mV across it
   * - ``slew_rise``, ``slew_fall``
     - ``blocks_step.sp``: 20 to 80 % rate at the buffer's output on the code edges
   * - ``slew_base_ratio``, ``boost_threshold``, ``boost_tau``, ``input_range``, ``pole_tau``
     - fitted to the far end of ``blocks_step.sp``'s two code edges
   * - ``dead_tau_rise``, ``dead_tau_fall``
     - fitted to the far end of ``blocks_step.sp``'s two release edges

``blocks_step.sp`` drives buffer and bias on the panel line with the settle
bench's timing: code edges at 1 and 6 us, then releases onto full-scale steps
at 12.4 and 18.4 us after 1.4 us of isolation. Each fit is a Nelder-Mead search
with a fixed count of model runs (120 for the code edges, 40 for the
releases) of ``model_step.sp``, the model on the same stimulus. Its cost is the
squared error of the crossings at 10, 50 and 90 % and of the settling to 1 %
and 0.1 % of full scale, each relative to the edge's settling time, with the
0.1 % settling weighted three times.

The bench then runs benches/settle.sp twice, once with the transistors and
once with the model in place of kimo_channel, and prints
``settle_error_pct``, the worst of the four edges' ``|t_model - t_transistors| /
t_transistors``. It also runs the model over the full code ramp
(``model_ramp.sp``): code k in line period k for all 256 codes, each period
isolating, sharing with a neighbour held at the full-scale level opposite the
column's half of the range, releasing at 1.4 us and driving until 5 us. It
prints ``ramp_settle_us``, the worst settling after release to 0.1 % of full
scale, and ``slew_vus``, the slower of the two extracted slew rates.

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

Figures of the CI run of ``.ci/run`` on a clean clone of this landing
(``signoff run signoff/kimo.toml``, model bench at each corner; the
transistors are the extracted buffer with the other blocks as schematics):

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - transistors, code rise / fall (us)
     - 1.496 / 1.255
     - 1.462 / 1.106
     - 1.681 / 1.369
     - 1.536 / 1.367
   * - model, code rise / fall (us)
     - 1.417 / 1.319
     - 1.311 / 1.147
     - 1.578 / 1.429
     - 1.479 / 1.421
   * - transistors, release rise / fall (us)
     - 1.579 / 1.173
     - 1.521 / 1.035
     - 1.807 / 1.230
     - 1.654 / 1.262
   * - model, release rise / fall (us)
     - 1.544 / 1.252
     - 1.459 / 1.042
     - 1.769 / 1.368
     - 1.646 / 1.372
   * - ``settle_error_pct`` (limit 15 %)
     - 6.8
     - 10.3
     - 11.2
     - 8.7
   * - ``ramp_settle_us`` (limit 2.5 us)
     - 1.544
     - 1.458
     - 1.768
     - 1.645
   * - ``slew_vus``, rise / fall (limit 4.6 V/us)
     - 6.10 / 7.15
     - 5.39 / 6.91
     - 5.10 / 6.24
     - 6.86 / 7.52
   * - ``dead_tau_rise`` / ``dead_tau_fall`` (ns)
     - 196 / 0.01
     - 256 / 0.10
     - 258 / 0.02
     - 220 / 0.10

The worst edge is the falling release at ss_hot, where the model is 11.2 %
slow; at ss_cold it is the rising code edge, 10.3 % fast. The ramp's worst
settling is at code 255 at every corner. The fitted falling dead time is under
0.1 ns at every corner: the falling release needs none.

Release dead time
-----------------

The release edges are where a model fitted on code edges alone goes wrong.
The transistors' rising release waits about 0.2 us before the drivers act,
while the falling release starts earlier than a falling code edge, because
the boost comes on at once from the isolated state. The bench also runs the
fitted model with both dead times set to 1 ps and prints the release edges'
errors, which shows what the enable state buys.

The same CI run, the rising and falling release edges of the fitted model
against the same model with both dead times set to 1 ps:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Release edge, model error against the transistors
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - rising, with the dead-time state
     - -2.2 %
     - -4.1 %
     - -2.1 %
     - -0.5 %
   * - rising, without dead time
     - -14.5 %
     - -20.7 %
     - -16.1 %
     - -13.5 %
   * - falling, with the dead-time state
     - +6.8 %
     - +0.7 %
     - +11.2 %
     - +8.7 %
   * - falling, without dead time
     - +6.8 %
     - +0.7 %
     - +11.2 %
     - +8.7 %

Without the dead-time state the rising release alone would miss the 15 % limit
at ss_cold and ss_hot, and come within 1.5 points of it at the other two. The
falling release is unchanged, since its fitted dead time is already under 0.1
ns; what is left on it is the boost starting at once from the isolated state,
which the model follows only in part.

Planted fault
-------------

``tests/faults/bias_reference.patch`` draws the bias block's pmos reference
diode at twice the mirror unit's width, so every mirror in the buffer copies
half its current. It halves the tails and the boost limits, and so the slew
that the model bench extracts, and the ``[[fault]]`` entry holds it to failing
``model_slew``. A scratch run of the model bench on a patched copy at ss_hot
gave 3.01 V/us rising and 3.99 V/us falling (5.10 and 6.24 V/us without the
patch), with ``ramp_settle_us`` at 2.51 us and ``settle_error_pct`` at 8.4 %:
the model still follows the slower transistors. In the CI run of this landing
signoff's faults check applied the patch and read ``model_slew`` from 3.01 to
4.00 V/us over the four corners, so the fault is caught at all four.

Running it
----------

``signoff sim signoff/kimo.toml model --corner tt`` runs one corner in about
two minutes on one core, 70 s of it the transistor settle run. Each run leaves
its decks, logs and fitted model (``model_channel.spice``) in its own folder.
``tests/test_model.py`` checks the measurements and the fit on signals with
known answers, and compiles and runs the Verilog-A model on a short deck
(``tests/cases/model_response.sp``) for its tap selection, slew rate and
leakage.
