kimo column channel
===================

kimo is one 8-bit column channel of a smartwatch display driver on SKY130. The
pixel code selects one tap of a 256-tap res_high_po string between vrefl and
vrefh, and a 5 V rail-to-rail class-AB buffer copies that tap onto the panel
column. There is no switch in series with the output. Isolation switches in the
output stage pull the driver gates to the rails instead, so the column can be
charge-shared with its neighbour and a production tester can force the pad and
read its leakage through the same switches. A small sequencer passes the timing
controller's code, iso and cs through in mission mode and runs the production
test sequence when test is raised.

::

    code[7:0], iso, cs (1.8 V)            vrefh  vrefl          ibias (1 uA)
           |                                  |      |                |
    [kimo_sequencer] test, clk, rst_n    [kimo_rdac: string + tree]  [kimo_bias]
           |                                  | tap                   | vbn vbnc vbpc vabn vabp
    [kimo_level_shifter] x10 --b/bb-------->  +--> inp [kimo_buffer] out ---+--- column line (far end)
           |    ^ set/reset                                ^ inn <----------+
    [kimo_vdd_sense]                     iso/iso_b --------+                |
           +-- cs/cs_b ------------------------------> [kimo_share] --------+--- nbr (neighbour column)

Pins
----

The analog top is kimo_channel (``cells/kimo_channel.spice``). The sequencer
(``rtl/kimo_sequencer.sv``) sits in the 1.8 V logic and drives the channel's
code, iso and cs pins.

.. list-table:: kimo_channel
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdd2
     - supply
     - 4.5 to 5.5 V
     - buffer, DAC switches, bias, share switch, level-shifter outputs
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - level-shifter inputs, VDD sensor
   * - vss
     - supply
     - 0 V
     - ground
   * - vrefh
     - in
     - analog
     - top of the string (tap 255), VDD2 - 0.2 V
   * - vrefl
     - in
     - analog
     - bottom of the string (tap 0), 0.2 V
   * - ibias
     - in
     - analog
     - 1 uA reference current, drawn from VDD2 through kimo_bias
   * - code0 to code7
     - in
     - 1.8 V
     - pixel code, code0 is the LSB
   * - iso
     - in
     - 1.8 V
     - high isolates the column (driver gates at the rails, output bias cut)
   * - cs
     - in
     - 1.8 V
     - high closes the share switch to nbr, whatever iso is (kimo_sequencer passes cs_in only while iso_in is high)
   * - out
     - out
     - 0.2 V to VDD2 - 0.2 V
     - column pad, near end of the line
   * - nbr
     - inout
     - analog
     - neighbour column pad

.. list-table:: kimo_sequencer
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - clk
     - in
     - 1.8 V
     - test clock, 10 MHz in the benches, used in test mode only
   * - rst_n
     - in
     - 1.8 V
     - asynchronous reset, low holds iso high, cs low and code 0
   * - test
     - in
     - 1.8 V
     - high starts the test sequence (two-flop synchroniser), low returns to mission mode at once
   * - code_in[7:0]
     - in
     - 1.8 V
     - pixel code from the timing controller
   * - iso_in
     - in
     - 1.8 V
     - isolation request from the timing controller
   * - cs_in
     - in
     - 1.8 V
     - share request, passed on only while iso_in is high
   * - code[7:0]
     - out
     - 1.8 V
     - to code0 to code7 of the channel
   * - iso
     - out
     - 1.8 V
     - to iso of the channel
   * - cs
     - out
     - 1.8 V
     - to cs of the channel
   * - strobe
     - out
     - 1.8 V
     - high while the tester should average the force current
   * - done
     - out
     - 1.8 V
     - end of the test sequence

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - VDD2
     - 4.5
     - 5.0
     - 5.5
     - V
   * - VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -30
     - 27
     - 85
     - °C
   * - vrefh
     -
     - VDD2 - 0.2
     -
     - V
   * - vrefl
     -
     - 0.2
     -
     - V
   * - ibias
     -
     - 1
     -
     - uA
   * - Column load
     -
     - 2 and 50
     -
     - kOhm and pF

The column load is a five-segment RC line of 2 kOhm and 50 pF in total, with
its far end open. The neighbour is a second such line, driven to the opposite
full-scale level through 1 kOhm while the channel drives. The rows are judged
at four corners, except where the results table shows fewer.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD2
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 5.0 V
     - 1.8 V
     - 27 °C
     - typical
   * - ss_cold
     - slow
     - 4.5 V
     - 1.62 V
     - -30 °C
     - high
   * - ss_hot
     - slow
     - 4.5 V
     - 1.62 V
     - 85 °C
     - high
   * - ff_hot
     - fast
     - 5.5 V
     - 1.98 V
     - 85 °C
     - low

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - iso
     - cs
     - Drivers
     - Column
   * - Drive
     - 0
     - 0
     - class-AB loop
     - follows the selected tap
   * - Isolate
     - 1
     - 0
     - gates at the rails, floating control and output bias cut
     - floats
   * - Share
     - 1
     - 1
     - as isolate
     - equalises with nbr
   * - Test window
     - 1, from the sequencer
     - 0
     - as isolate
     - forced by the tester
   * - Power-up, VDD below about 1 V
     - held 1
     - held 0
     - as isolate
     - floats

In normal operation a line lasts 5 us. The timing controller applies the new
code and raises iso at the start of the line, raises cs from 0.2 to 1.2 us to
share charge with the neighbour, and releases iso at 1.4 us. The string and tree
settle while the column is isolated, so the buffer starts from a settled tap
and the far end is within 1 LSB 2.5 us after the release.

In test mode the sequencer holds code 0 and opens a window of 128 clocks with
iso high and cs low. The tester forces the pad to 0 V through 1 kOhm for the
first 64 clocks and to VDD2 for the rest, and averages the force current while
strobe is high (clocks 52 to 59 and 116 to 123). In the tester bench the
neighbour column sits at the rail opposite the force in the first window and
at the force's own level in the second. With it opposite in both windows, a
scratch run of the bench on the circuit of d6edc58 (buffer extracted) read
1.54 nA at ff_hot in the second window's last strobe (code 255, forced to
VDD2), against 20 nA. At the end of the window iso
falls with code 0 held for one clock, then the codes 1 to 255 follow at one a
clock, and a second window opens at code 255. The tester may stop the clock on
any code to measure it.

Results
-------

The table comes from the report of the whole ``signoff run signoff/kimo.toml``
in the CI run of this landing on a clean clone, which ended in SIGNOFF PASS.
Each corner column holds the worst value at that corner over the row's points
(code, load, mismatch samples), and Where gives the corner and point of the
worst. The buffer core is simulated from its extracted layout (capacitance
only) in every bench, and the other blocks from their schematics with junction
areas and estimated wire loads. signoff's own table calls these rows "met on the
schematic"; the Source column here reads which blocks each run simulated
extracted from the run's own netlist. The sequencer and flow rows run at no
corner: the first simulates the RTL, the second times the routed sequencer at
its own slow and fast corners.

.. include:: datasheet_results.rst

The power-up row holds for the startup bench's sequence: VDD2 ramps over
10 us, then VDD over 5 us, and the timing controller holds iso high until VDD
is up, so the buffer leaves isolation with its bias settled. The specification
sets no supply order. With both supplies ramped together over 1 us and iso low
throughout, the far end took 3.00, 3.48, 3.28 and 2.18 us from both supplies
above 90% to hold within 1 LSB of code 128 at tt, ss_cold, ss_hot and ff_hot,
and with iso held high until 1.1 us after the ramps, 3.42 and 3.79 us at tt
and ss_cold (a scratch run of the startup bench with those ramps, on the
circuit of d6edc58, buffer extracted). Both stay within the 10 us row. VDD
before VDD2 was not run.

The three model rows come from the model bench, which fits the Verilog-A
channel (model/kimo_channel.va) at each corner from block runs of the same
corner and compares it with the transistors on the settle stimulus
(doc/model.rst). The tester_code0 row averages the pad over 3 to 3.5 us
after iso falls, in the code-0 slot after the first test window, with the
clock stopped, iso low and a 10 pF pad load, in LSB of the string's own end
taps. The pad is still slewing down from VDD2 when that window opens: into so
light a load the driver current stays small, and so does the tail boost that
it feeds. At 3.0 us the pad stood 1.36, 2.05, 2.60 and 0.04 LSB from tap 0 at
tt, ss_cold, ss_hot and ff_hot, and it stayed within 1 LSB from 3.04, 3.10,
3.17 and 2.64 us on (a scratch run of the tester_code0 bench with a read at
3.0 us added, on the circuit of d6edc58, buffer extracted). A tester that
samples the pad once must read it later than 3.2 us after iso falls; a single
sample at 3 us fails good parts. Its 1 LSB
bound, the bound of 8 uA on the VDD2 current while isolated and the two
model rows on the ramp's settling and the slew are the project's own rows in
signoff/kimo.toml; the other rows are the specification's.

Figures outside the rows
------------------------

The figures that hold no row of the specification (slew, overshoot, dead
time, loop time constant, release to drive and static end error, at every
corner) are in the README's generated results, from the same CI run as the
results table. The plan sets targets on several of them. Those that are
missed stand in signoff/pending with their figures, and doc/failures.rst
records the attempts at each.

The string and tree settle to 0.1 LSB in 318 ns for the worst step at ss_hot
with high resistors and capacitors (block deck benches/blocks/rdac_check.sp,
schematic, ``make blocks``), against the plan's 0.1 us. The settle and line
rows hold with it, because the tap settles while the column is isolated.

Curves
------

The plots are made by ``make datasheet-plots``, which runs each bench again
with ``signoff sim`` into ``build/datasheet`` and draws them with
``tools/datasheet_plots.py``. Each one names its bench, corner and run. The
figures in the captions come from those runs, made on this landing's
design before its CI run.

.. figure:: plots/settle.png

   Full-scale edges at the far end, from a code edge and from a release after
   sharing, at tt and ss_hot (settle bench, buffer extracted). The dot marks
   entry into the 0.1 % band. The slowest edge drawn is the release onto code
   255 at ss_hot, 1.79 us; the bench's release after 41.4 us of isolation,
   not drawn, takes 1.81 us.

.. figure:: plots/stability.png

   Loop gain and phase of the buffer at code 128, tt, with the line and with
   10 pF lumped at the pad (stability bench, buffer extracted, inp driven by
   the string and tree at the code as in kimo_channel). The phase margin is
   50.5 deg with the line and 65.3 deg with 10 pF.

.. figure:: plots/linearity.png

   INL and DNL against code at tt, end-point fit, with the specification's
   limits dashed (linearity bench and its post script, buffer extracted). The
   worst INL is 0.009 LSB and the worst DNL 0.0006 LSB.

.. figure:: plots/line.png

   The line sequence at tt (line bench, buffer extracted). The upper panel shows
   code, iso and cs at the channel's 1.8 V inputs, the lower one the near and
   far end of the column and the neighbour's pad. The far-end error 2.5 us after
   release is 0.010 LSB.

.. figure:: layout.png

   The drawn buffer core, 8193 um2 in the kimo_buffer sign-off of this
   landing (layout/kimo_buffer.py).
