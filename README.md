# kimo

kimo is one 8-bit column channel of a smartwatch display driver on SKY130. An
8-bit code selects one tap of a 256-tap res_high_po string, and a 5 V
rail-to-rail class-AB buffer copies that tap onto the panel column. The buffer
has no switch in series with its output: its isolation switches sit in the
output stage and pull the driver gates to the rails, so the column can be
charge-shared with its neighbour, and a production tester reads the isolated
leakage through the same switches. Each input pair's tail has an auxiliary
tail, fed by a copy of the driver current of the opposite type, which boosts
slew only while the output stage is delivering several times its rest current.

```
 code[7:0], iso, cs (1.8 V)            vrefh  vrefl          ibias (bench, 1 uA)
        |                                  |      |                |
 [kimo_sequencer] test, clk, rst_n    [kimo_rdac: string + tree]  [kimo_bias]
        |                                  | tap                   | vbn vbnc vbpc vabn vabp
 [kimo_level_shifter] x10 --b/bb-------->  +--> inp [kimo_buffer] out ---+--- column line (far end)
        |    ^ set/reset                                ^ inn <----------+
 [kimo_vdd_sense]                     iso/iso_b --------+                |
        +-- cs/cs_b ------------------------------> [kimo_share] --------+--- nbr (neighbour column)
```

The datasheet, doc/datasheet.rst, is written for a designer who integrates
the channel. doc/model.rst describes the channel model and its fit,
doc/sequencer.rst the sequencer and its bench, doc/flow.rst the sequencer's
OpenROAD flow, doc/design_review.rst the reviews and the runs that answer
them, and doc/failures.rst each design failure with its cause and fix.

## Blocks

| Block | File | What it is |
|---|---|---|
| kimo_level_shifter | cells/kimo_level_shifter.spice | 1.8 V input inverter, 5 V latch with set and reset, 5 V output inverters, MIM power-up preset (ports up and down) |
| kimo_vdd_sense | cells/kimo_vdd_sense.spice | holds the iso shifter set and the cs shifter reset while VDD is below about 1 V |
| kimo_rdac | cells/kimo_rdac.spice | 255 res_high_po units of 500 ohm, 8-level tree of 5 V transmission gates, LSB at the string |
| kimo_buffer | cells/kimo_buffer.spice, layout/kimo_buffer.py | NMOS and PMOS input pairs, current-copying auxiliary tails, folded-cascode summing with clamped fold nodes, floating class-AB control, MPD1/MND1, cascoded Miller compensation in MIM, MPISW/MNISW; drawn and extracted |
| kimo_bias | cells/kimo_bias.spice | bias voltages from the 1 uA reference; opens the class-AB reference legs while isolated |
| kimo_share | cells/kimo_share.spice | 5 V transmission gate to the neighbour column |
| kimo_channel | cells/kimo_channel.spice | the analog top: ten level shifters, sensor, DAC, bias, buffer and share switch |
| kimo_sequencer | rtl/kimo_sequencer.sv | mission pass-through and the production test sequence |
| kimo_channel (model) | model/kimo_channel.va | Verilog-A model of the channel for OpenVAF, fitted by the model bench at each corner |

Devices are sized from the gm/ID, on-resistance and delay tables that
tools/gmid.py builds from ngspice sweeps of the g5v0d10v5 devices (make
tables, written to build/gmid/; doc/gmid.png is its plot at tt).

## Ports

| Port | Dir | Domain | Meaning |
|---|---|---|---|
| vdd2 | supply | 4.5 to 5.5 V | buffer, DAC switches, bias, share switch, level-shifter outputs |
| vdd | supply | 1.62 to 1.98 V | sequencer, level-shifter inputs |
| vss | supply | 0 V | ground |
| vrefh, vrefl | in | analog | string ends, VDD2 - 0.2 V and 0.2 V |
| ibias | in | analog | 1 uA reference drawn from VDD2 through kimo_bias |
| code0 to code7 | in | 1.8 V | pixel code from the sequencer |
| iso | in | 1.8 V | high: driver gates at the rails, output high impedance |
| cs | in | 1.8 V | high: column shorted to nbr (passed only while iso is high) |
| out | out | 0.2 V to VDD2 - 0.2 V | column pad, near end of the line |
| nbr | inout | analog | neighbour column pad |

## Results

The buffer core is drawn (layout/kimo_buffer.py) and every bench simulates
its extracted netlist (capacitance only); every other block is its schematic
with junction areas and estimated wire loads. Each figure below comes from
the CI run of this landing on a clean clone: `signoff run
signoff/kimo_buffer.toml` (tt, ss_cold, ff_hot) and `signoff run
signoff/kimo.toml` (tt, ss_cold, ss_hot, ff_hot).

| Row | Limit | Worst figure | Where | Bench | Source | Status |
|---|---|---|---|---|---|---|
| INL, end-point fit | 0.5 LSB | 0.174 LSB | ss_hot | linearity | string schematic, buffer extracted | met (stretch 0.25 met) |
| DNL | 0.3 LSB | 0.0093 LSB | ss_hot | linearity | string schematic, buffer extracted | met |
| Offset sigma, 30 samples | 3 mV | 1.93 mV | tt, code 255 | offset | buffer extracted | met |
| 99.9 % settling, far end | 2.5 us | 1.81 us | ss_hot | settle | buffer extracted | met (stretch 1.5 missed) |
| Phase margin, line and 10 pF | 45 deg | 56.8 deg | ss_cold, code 255, line | stability | buffer extracted, both configurations | met |
| Isolated leakage | 20 nA | 1.49 nA | ff_hot | tester | buffer extracted | met |
| VDD2 quiescent, code 128 | 30 uA | 27.6 uA | tt | quiescent | buffer extracted | met |
| Line sequence, tt | 1 LSB | 0.027 LSB | tt | line | buffer extracted | met |
| Line sequence, all corners | 1 LSB | 0.32 LSB | ss_hot | line | buffer extracted | met |
| Start-up to 1 LSB | 10 us | 1.84 us | ss_hot | startup | buffer extracted | met |
| Unsafe time at power-up | 0 ns | 0 ns | every corner | startup | buffer extracted | met |
| kimo_buffer: DRC (KLayout, Magic), LVS | 0 errors, match | 0, 0, match | | signoff drc, lvs | layout | met |
| Model's settling against the transistors' | 15 % | 11.2 % | ss_hot | model | model against buffer extracted | met |
| Model's worst settling over the code ramp (own row) | 2.5 us | 1.77 us | ss_hot | model | model fitted on buffer extracted | met |
| Slew that the model bench extracts (own row) | at least 4.6 V/us | 5.10 V/us | ss_hot | model | buffer extracted | met |
| Sequencer bench, mismatches | 0 | 0 | no corner | sequencer | RTL in Icarus | met |
| Reset test, unknown outputs | 0 | 0 | no corner | sequencer | RTL in Icarus | met |
| Routed sequencer, router and antenna violations | 0 | 0 | no corner | flow | routed layout | met |
| Routed sequencer, worst setup and hold slack | at least 0 ns | 0.211 ns | fast corner, hold | flow | routed layout (sky130hd) | met |
| Pad against tap 0 in the code-0 test slot (own row) | 1 LSB | 0.226 LSB | ss_hot | tester_code0 | buffer extracted | met |
| VDD2 current while isolated (own row) | 8 uA | 5.46 uA | ff_hot | tester | buffer extracted | met |

signoff labels the rows of its SPICE benches "met on the schematic", while
each of those benches simulates the extracted buffer (cells.spice in every run
folder holds it); the Source column says what was simulated. The rows marked
own are the project's, in signoff/kimo.toml: the isolated supply bound holds
the fix of the second review's finding 2, the code-0 read is held to the line
sequence's 1 LSB, and the two model rows hold the ramp to the settle row's 2.5
us and the slew to what the settle budget leaves (doc/model.rst). The
datasheet (doc/datasheet.rst) gives every row at every corner.

The offset row is judged on the extracted buffer, whose drivers and pairs
are simulated finger by finger with a mismatch draw each. The schematic gives
2.81 mV at tt, code 0 (`signoff sim signoff/kimo.toml offset --corner tt`
before the layout key was set). The figures that no row holds:

| Figure | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| slew rising / falling (V/us) | 6.1 / 7.2 | 5.4 / 6.9 | 5.1 / 6.3 | 6.9 / 7.6 | settle |
| near-end overshoot rising / falling (%) | 1.8 / 2.6 | 1.7 / 3.3 | 1.8 / 2.4 | 2.6 / 2.1 | settle |
| far-end overshoot rising / falling (%) | 1.0 / 1.8 | 0.8 / 2.2 | 1.3 / 1.9 | 1.9 / 1.6 | settle |
| release to drive (us) | 0.165 | 0.147 | 0.219 | 0.178 | line |
| shared level at the far end (V) | 2.45 to 2.56 | 2.20 to 2.31 | 2.20 to 2.31 | 2.70 to 2.81 | line |

Four targets of the plan are missed and stand in signoff/pending, each with
its best figure and its attempts in doc/failures.rst: the overshoot is above
the plan's 1 %; release to drive is above its 0.2 us at ss_hot; the string DAC
settles in 292 ns against 0.1 us (block deck, ss_cold, schematic), which the
settle row absorbs because the tap settles while the column is isolated; and
the tester bench took more than five minutes in five of six CI runs. The
crossings of the specification's ranges (skewed processes, both supply ends,
passives against transistors) are recorded in doc/crossings.rst: no limit is
missed there, and the worst phase margin of the extracted buffer is 53.6 deg
at ss cold with VDD2 at 5.5 V. Linearity over 30 mismatch samples at tt (`make
linearity-mismatch`) and the fast linearity bench's agreement with the
256-point deck are in doc/linearity.rst.

## Layout

![kimo_buffer layout](doc/layout.png)

layout/kimo_buffer.py draws the buffer core with gdstk from the kit's layer
numbers (`make layout` writes build/gds/kimo_buffer.gds; `make doc/layout.png`
draws the picture with KLayout). The input pairs are common-centroid rows with
dummies, the summing mirror and bottom sources are cross-coupled quads, the
drivers are rows of 1 um (PMOS) and 0.5 um (NMOS) fingers with the copy
fingers and switches at the row ends, each well has its guard ring, and the
Miller capacitors are one MIM band. signoff gives an area of 5520 um2 (about
80 by 69 um) and 839 fF of extracted wiring capacitance, of which 253 fF is
the n-well to the substrate. Its DRC runs the kit's rule decks without the
density and antenna rules, which signoff runs only where a cell asks for them
(density) or not at all (antenna); neither was run on the buffer.

## Sign-off

The project needs `signoff`, the sign-off tool on this machine's PATH (read
`signoff help`). It runs every bench at every corner and holds each figure to
the specification's locked limits in signoff/kimo.limits.toml and
signoff/kimo_buffer.limits.toml. Only a last line of SIGNOFF PASS is signed
off. Both configurations end in SIGNOFF PASS in the CI run of this landing.
signoff/pending holds four targets of the plan that are missed (below); they
are the project's own rows, which signoff does not judge, and CI prints them
after the sign-off.

## Use

The line sequence (isolate, share, release, drive alternating full-scale
codes) at the typical corner:

    make line

The tests, which build the tables, the sequencer model and the buffer layout,
run pytest and then the whole sign-off of both configurations:

    make check

CI runs `.ci/run`, which checks that ngspice, Icarus, OpenVAF, Yosys,
OpenROAD, KLayout, Magic, Netgen, signoff and the OpenROAD flow scripts
(FLOW_HOME, with sky130hd) are present, installs pytest, numpy and gdstk, and
calls `make check`, then prints signoff/pending. On this 8-core machine `make
check` took 512 s (under 9 min) on a clean clone of this landing with an
empty HOME (only documents and the pending list's wording changed after it);
both configurations ended in SIGNOFF PASS, and the four planted faults were
caught (share_gates by function_typical, strobe_late by logic_bench,
bias_reference by model_slew, layout_fold_short by the buffer's LVS). Each
bench's time below is from the first to the last file that its run wrote in
that run, eight runs at a time:

| Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| linearity | 30 s | 93 s | 30 s | 28 s |
| offset (each sample) | 0.5 to 0.9 s | | | |
| settle | 41 s | 44 s | 40 s | 42 s |
| stability (each case) | 0.5 to 1.9 s | | | |
| tester | | | | 263 s |
| tester_code0 | 63 s | 65 s | 59 s | 58 s |
| quiescent | 11 s | | | |
| line | 99 s | 107 s | 95 s | 90 s |
| startup | 82 s | 69 s | 69 s | 70 s |
| model | 83 s | 85 s | 76 s | 75 s |
| sequencer (no corner) | 14 s | | | |
| flow (its own slow and fast corners) | 71 s | | | |
| kimo_buffer, all its checks | 14 s | | | |

The spec check of the channel took 303 s and its fault check 161 s. The
tester bench took 263 s here, but 308 to 567 s in five earlier CI runs, over
the 5 minutes a bench that the plan allows; it stands in signoff/pending.

Other targets: `make blocks` (the block check decks in benches/blocks at tt,
ss_cold and ff_hot), `make crossings` (each block's shortest bench at the
crossings, about 50 minutes on 2 cores, results in doc/crossings.rst), `make
linearity-agreement` (the linearity bench against the 256-point deck at tt,
about 40 minutes), `make linearity-mismatch` (30 fixed-seed samples at tt,
about 8 minutes on 2 cores), `make sequencer-bench` (the sequencer's
self-checking bench and reset test in Icarus, doc/sequencer.rst), `make flow`
(the OpenROAD flow of the sequencer, doc/flow.rst), `make datasheet-plots`
(the datasheet's plots from their own runs), `make sequencer-demo` (the sequencer through ngspice's
d_cosim), `make study-paper-gating` (the 2021 paper's own auxiliary gating at
ss_cold), `make doc/gmid.png` (needs matplotlib).

## References

- H.-R. Kim, C.-H. An, B.-S. Kong, "High-Speed Column Driver IC Having Buffer
  Amplifier with Embedded Isolation Switch and Compact Adaptive Biasing for
  Flat-Panel Displays", Electronics, 2021, Section 2 (embedded isolation
  switches, adaptive tail).
- A. Shrivastava, Y. Mishra, "High Speed Low Power Output Buffer Amplifier for
  Large-Size LCD Applications", 2015, Section II (complementary input pairs,
  push-pull output).
