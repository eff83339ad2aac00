Sequencer
=========

kimo_sequencer (``rtl/kimo_sequencer.sv``) sits between the timing controller
and the level shifters. In mission mode it passes code and iso through, and
passes cs only while iso is high. A rising test starts the production test
sequence, which the tester uses to read the isolated leakage at codes 0 and
255 and to see every tap driven onto the column.

The test sequence
-----------------

test enters through a two-flop synchroniser, so the first rising clock edge
after test rises only fills the first flop, and the sequence starts on the
second edge. From there every clock is one step of the table below. A window
clock counts from 0 at the clock that opens the window. The tester forces the
pad to 0 V for window clocks 0 to 63 and to VDD2 for clocks 64 to 127, so each
strobe ends four clocks before a force step or the end of the window.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 8 14 28 8

   * - Phase
     - Clocks
     - code
     - iso
     - cs
     - strobe
     - done
   * - Mission
     - while test is low
     - code_in
     - iso_in
     - cs_in and iso_in
     - 0
     - 0
   * - Synchroniser
     - 1
     - code_in
     - iso_in
     - cs_in and iso_in
     - 0
     - 0
   * - First window
     - 128
     - 0
     - 1
     - 0
     - 1 at window clocks 52 to 59 and 116 to 123
     - 0
   * - Ramp
     - 256
     - 0, 1 ... 255
     - 0
     - 0
     - 0
     - 0
   * - Second window
     - 128
     - 255
     - 1
     - 0
     - as in the first window
     - 0
   * - Done
     - until test falls
     - 255
     - 0
     - 0
     - 0
     - 1
   * - Reset
     - while rst_n is low
     - 0
     - 1
     - 0
     - 0
     - 0

The ramp holds code 0 with iso low for its first clock, so tap 0 is driven
onto the column as well as every other code. At the 10 MHz test clock of the
benches a window takes 12.8 us and the ramp 25.6 us.

A low test clears the synchroniser and the test state asynchronously, so the
outputs return to the controller's values at once, even with the clock
stopped, and strobe and done fall with them. rst_n acts the same way and also
forces code 0, iso high and cs low. If rst_n is released while test is still
high, the sequence starts again from the synchroniser.

The self-checking bench
-----------------------

``benches/sequencer/kimo_sequencer_tb.sv`` runs the RTL next to a reference
model, ``benches/sequencer/kimo_sequencer_ref.sv``, which is written from the
sequence as described above rather than from the RTL. The model counts rising
clock edges while test and rst_n are both high, clears the count as soon as
either falls, and derives every output from that count and the mission
inputs. The testbench compares code, iso, cs, strobe and done with the model
every 10 ns, 2.5 ns clear of any clock edge or input change, so each clock is
compared ten times, and with the clock stopped the comparison goes on.
``failures`` is the number of samples that differ.

Inputs only move between clock edges, and the bench stops at once if a
stimulus ever moves one on a running clock's edge. The stimulus is:

============================= ==========================================================
Part                          What it does
============================= ==========================================================
Mission                       random code_in, iso_in and cs_in every clock, then with the
                              clock stopped
Whole sequences               test rising in either half of the clock, with the
                              controller's inputs changing every clock; test falling with
                              the clock running and stopped after done
Clock stopped and resumed     at 31 steps of the sequence (window edges, strobe edges,
                              force steps, first and last ramp codes, done)
test low, clock stopped       from the same steps and from the synchroniser
rst_n                         at the same steps, with the clock running and stopped, and
                              released with test high and low
Short test pulses             narrower than half a clock, and across one edge only
Random                        6000 actions from a xorshift32 generator with the fixed seed
                              0x6b696d6f: clock runs of 1 to 600, test toggles, rst_n
                              pulses, stopped-clock episodes with asynchronous changes
============================= ==========================================================

The bench also keeps track of what it has checked and found right. Every ramp
code with iso low, every clock of both windows, all four iso_in and cs_in
pairs in mission mode, done, rst_n from each phase with the clock running and
stopped, and test falling with the clock stopped in each phase must be
reached, and each one missing adds one to ``failures``. A bench that never got
somewhere therefore cannot pass.

The reset test
--------------

``benches/sequencer/kimo_sequencer_reset_tb.sv`` starts with every input
unknown, asserts rst_n, and from then on counts every unknown (X or Z) output
bit, sampled every 10 ns. It drives the sequencer into twelve states (mission,
one edge into the synchroniser, the first window at clock 0, a strobe, the end
of the first window, the ramp at codes 0, 128 and 255, the second window, its
strobe, done, and done held) and asserts rst_n there with the clock running
and with it stopped. Each reset is released once with test high, which runs a
whole sequence after it, and once with test low. A last case drops test with
the clock stopped after done and then resets. Each state is confirmed from
the outputs before the reset, and the test ends without a summary if one is
missed while every output is known.

Running it
----------

``benches/sequencer/run.sh`` compiles both benches with Icarus Verilog
(``iverilog -g2012``), runs them with ``vvp`` into ``$SIGNOFF_DIR`` (or
``build/sequencer``), and prints ``failures`` and ``unknown_outputs``. It
exits with an error and prints neither if a bench does not compile, ends
without ``$finish``, or leaves a summary line that is missing, repeated or not
a plain count. ``make sequencer-bench`` runs it on its own. Both benches end
after a fixed count of clocks, and each has a limit in clock periods of
simulated time that ends it without a summary if the stimulus stalls.

These figures are from the RTL in Icarus Verilog 13.0, run by ``signoff sim
signoff/kimo.toml sequencer`` on one core (21 s in all). The CI run of the
model's landing printed the same two lines.

===================== ======= ===================================================
Figure                Result  Run
===================== ======= ===================================================
failures              0       355472 clocks, 3625370 samples, 722 sequences to done
unknown_outputs       0       258780 samples of the 12 output bits
===================== ======= ===================================================

Planted fault
-------------

``tests/faults/strobe_late.patch`` registers the strobe from the count of the
window clock that is ending instead of the next one. The strobe then rises one
clock late, at window clocks 53 to 60 and 117 to 124, three clocks before the
force step instead of four. On a copy of the tree with the patch applied,
``run.sh`` printed ``failures = 32489`` and ``unknown_outputs = 0``, and
``signoff run --only faults`` with this fault as its only entry reported it
caught by the logic bench row.
