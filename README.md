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
| kimo_buffer | cells/kimo_buffer.spice, layout/kimo_buffer.py | NMOS and PMOS input pairs, current-copying auxiliary tails, folded-cascode summing with clamped fold nodes, floating class-AB control with its replica stacks, MPD1/MND1, cascoded Miller compensation in MIM, MPISW/MNISW, Miller plates held and tails cut while isolated; drawn and extracted |
| kimo_bias | cells/kimo_bias.spice | bias voltages from the 1 uA reference; class-AB reference legs, cut to a trickle while isolated |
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
| cs | in | 1.8 V | high: closes the share switch to nbr, whatever iso is (kimo_sequencer passes cs_in only while iso_in is high) |
| out | out | 0.2 V to VDD2 - 0.2 V | column pad, near end of the line |
| nbr | inout | analog | neighbour column pad |

## Results

The buffer core is drawn (layout/kimo_buffer.py) and every bench simulates
its extracted netlist (capacitance only); every other block is its schematic
with junction areas and estimated wire loads. `make readme`
(tools/readme_results.py) writes the tables below from the run folders of
`signoff run signoff/kimo_buffer.toml`, `signoff run signoff/kimo.toml` and
`make offset-schematic`, and names the commit and signoff version of those
runs; it refuses a run whose inputs differ from the committed tree, a run
folder whose commit (recorded by tools/run_commit.py) is missing or is not
HEAD, and a tree with uncommitted changes. The datasheet (doc/datasheet.rst)
gives every row at every corner. The plan's targets that are not met stand
in signoff/pending, each with its best figure, and CI prints that list after
the sign-off.

<!-- results: generated by tools/readme_results.py (make readme); edits between these lines are overwritten -->

Generated by tools/readme_results.py at commit 2df57309f5de from `signoff run signoff/kimo_buffer.toml` (signoff 1.6c, SIGNOFF PASS, corners tt, ss_cold, ff_hot, build/signoff/kimo_buffer); `signoff run signoff/kimo.toml` (signoff 1.6c, SIGNOFF PASS, corners tt, ss_cold, ss_hot, ff_hot, build/signoff/kimo); schematic figures from build/offset_schematic (`make offset-schematic`). Figure is the worst over the corners, from the run above; Schematic is the same row in the schematic run where one was made.

| Row | Limit | Figure | Where | Schematic | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| kimo_buffer: DRC |  | no violation |  |  | signoff drc | layout | met |
| kimo_buffer: LVS |  | 58 devices and 13 ports match |  |  | signoff lvs | layout | met |
| kimo_buffer: PEX |  | 1184 fF and 0 resistors of wiring in build/signoff/kimo_buffer/netlists/kimo_buffer.spice |  |  | signoff pex | layout | met |
| Phase margin of the extracted buffer with the line load (lumped = 0) and 10 pF lumped (lumped = 1), at code 0, 128 and 255 | at least 45 deg | 48 deg | ff_hot code=128 lumped=0 | not run | stability | kimo_buffer extracted, other blocks schematic | met |
| INL, end-point fit over all 256 codes, string schematic, buffer extracted | at most 0.5 LSB | 0.0184 LSB | ff_hot | not run | linearity | kimo_buffer extracted, other blocks schematic | met |
| DNL over all 256 codes, string schematic, buffer extracted | at most 0.3 LSB | 0.00137 LSB | ff_hot | not run | linearity | kimo_buffer extracted, other blocks schematic | met |
| Buffer input offset, untrimmed, sigma at code 0, 128 and 255 | at most 3 mV | 1.89 mV | tt code=255, sigma of 30 samples | 2.39 mV (tt code=255, sigma of 30 samples) | offset | kimo_buffer extracted, other blocks schematic | met |
| 99.9% settling of a full-scale step at the line's far end, worse edge | at most 2.5 us | 1.81 us | ss_hot | not run | settle | kimo_buffer extracted, other blocks schematic | met |
| Phase margin with the line load (lumped = 0) and 10 pF lumped (lumped = 1), at code 0, 128 and 255 | at least 45 deg | 48 deg | ff_hot code=128 lumped=0 | not run | stability | kimo_buffer extracted, other blocks schematic | met |
| Isolated output leakage, forced to 0 V and to VDD2, charge-share switch open | at most 20 nA | 1.17 nA | ff_hot | not run | tester | kimo_buffer extracted, other blocks schematic | met |
| VDD2 quiescent current at mid-scale, string excluded | at most 30 uA | 26.3 uA | tt | not run | quiescent | kimo_buffer extracted, other blocks schematic | met |
| Line sequence (isolate, charge-share, release, drive to alternating full-scale codes): far-end error 2.5 us after release | at most 1 LSB | 0.00981 LSB | tt | not run | line | kimo_buffer extracted, other blocks schematic | met |
| Line sequence at every corner: far-end error 2.5 us after release | at most 1 LSB | 0.0241 LSB | ff_hot | not run | line | kimo_buffer extracted, other blocks schematic | met |
| Power-up: from both supplies above 90% to the far end held within 1 LSB of code 128 | at most 10 us | 1.61 us | ss_hot | not run | startup | kimo_buffer extracted, other blocks schematic | met |
| Power-up with VDD2 first: time that iso reads low or cs high at the buffer while VDD is below 90%, with every latch started in each state | at most 0 ns | 0 ns | tt | not run | startup | kimo_buffer extracted, other blocks schematic | met |
| Model's 99.9% settling time against the transistors' at the same corner | at most 15 % | 2.46 % | tt | not run | model | `python3 model/model_bench.py`, model against kimo_buffer extracted, other blocks schematic | met |
| Self-checking sequencer bench: mismatches against its reference model | at most 0 | 0 | tt | not run | sequencer | `bash benches/sequencer/run.sh`, no corner | met |
| Icarus reset test: outputs unknown after reset | at most 0 | 0 | tt | not run | sequencer | `bash benches/sequencer/run.sh`, no corner | met |
| Routed sequencer: router and antenna violations | at most 0 | 0 | tt | not run | flow | `bash flow/run_flow.sh`, no corner | met |
| Routed sequencer: worst setup and hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.211 ns | tt | not run | flow | `bash flow/run_flow.sh`, no corner | met |
| INL stretch goal | at most 0.25 LSB | 0.0184 LSB | ff_hot | not run | linearity | kimo_buffer extracted, other blocks schematic | stretch, met |
| Settling stretch goal | at most 1.5 us | 1.81 us | ss_hot | not run | settle | kimo_buffer extracted, other blocks schematic | stretch, missed |
| Pad against tap 0, averaged 3 to 3.5 us after iso falls, in the code-0 slot after the first test window, clock stopped, iso low, 10 pF pad (own row) | at most 1 LSB | 0.803 LSB | ss_hot | not run | tester_code0 | kimo_buffer extracted, other blocks schematic | met |
| VDD2 current while isolated, averaged inside the first strobe (own row) | at most 8 uA | 7.86 uA | ff_hot | not run | tester | kimo_buffer extracted, other blocks schematic | met |
| VDD2 current at code 128 while isolated, share switch open, averaged 8 to 10 us after iso rises (own row) | at most 8 uA | 7.86 uA | ff_hot | not run | quiescent | kimo_buffer extracted, other blocks schematic | met |
| Model's worst 99.9% settling at the far end over the full code ramp, one code a line period, after isolation and sharing (own row) | at most 2.5 us | 1.37 us | ss_hot | not run | model | `python3 model/model_bench.py`, model (Verilog-A), fitted to kimo_buffer extracted, other blocks schematic | met |
| Large-signal slew rate that the model bench extracts from the buffer and bias, slower edge (own row) | at least 4.6 V/us | 4.81 V/us | ss_hot | not run | model | `python3 model/model_bench.py`, kimo_buffer extracted, other blocks schematic | met |

Figures that no row holds, from the same run's logs:

| Figure | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| slew rising (V/us) | 6.01 | 5.31 | 5.05 | 6.78 | settle |
| slew falling (V/us) | 5.37 | 4.91 | 4.83 | 6.19 | settle |
| near-end overshoot rising (%) | 1.5 | 0.988 | 0.77 | 2.02 | settle |
| near-end overshoot falling (%) | 1.77 | 2.29 | 1.36 | 1.31 | settle |
| far-end overshoot rising (%) | 0.38 | 0.126 | 0.296 | 1.02 | settle |
| far-end overshoot falling (%) | 1.01 | 1.31 | 0.761 | 0.773 | settle |
| settling after 41.4 us of isolation, rising (us) | 1.57 | 1.56 | 1.81 | 1.57 | settle |
| dead time after 41.4 us of isolation, rising (us) | 0.216 | 0.232 | 0.251 | 0.206 | settle |
| loop time constant, rising release (us) | 0.227 | 0.21 | 0.289 | 0.239 | settle |
| dead time, falling release (us) | 0.183 | 0.213 | 0.187 | 0.148 | settle |
| loop time constant, falling release (us) | 0.0891 | 0.0953 | 0.093 | 0.252 | settle |
| release to drive (us) | 0.00575 | 0.00672 | 0.0084 | 0.0912 | line |
| static error at the far end, code 0 (mV) | 0.138 | 0.0669 | 0.226 | 0.432 | line |
| static error at the far end, code 255 (mV) | 0.003 | 0.038 | 0.107 | 0.317 | line |

Bench times of the kimo_buffer run, from the first to the last file that each run wrote:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| stability | 7.2 to 37.5 s each, 6 runs | 13.9 to 39.1 s each, 6 runs | 15.2 to 16.9 s each, 6 runs |

Bench times of the kimo run, from the first to the last file that each run wrote:

| Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| flow | 75 s |  |  |  |
| line | 306 s | 313 s | 309 s | 306 s |
| linearity | 35 s | 38 s | 34 s | 33 s |
| model | 154 s | 174 s | 161 s | 182 s |
| offset | 0.6 to 1.2 s each, 90 runs |  |  |  |
| quiescent | 13 s |  |  | 12 s |
| sequencer | 14 s |  |  |  |
| settle | 104 s | 121 s | 95 s | 112 s |
| stability | 6.1 to 37.4 s each, 6 runs | 13.0 to 35.5 s each, 6 runs | 5.4 to 8.4 s each, 6 runs | 14.9 to 17.5 s each, 6 runs |
| startup | 76 s | 76 s | 62 s | 82 s |
| tester |  |  |  | 519 s |
| tester_code0 | 401 s | 433 s | 480 s | 490 s |

Check times: kimo_buffer drc 4 s, kimo_buffer lvs 1 s, kimo_buffer pex 1 s, kimo_buffer spec 56 s, kimo_buffer faults 2 s, kimo spec 447 s, kimo faults 356 s.

<!-- end of results -->

The Source column says what was simulated: the rows of the SPICE benches
come from the extracted buffer (cells.spice in every run folder holds it),
although `signoff sim` labels them "met on the schematic". The rows marked
own are the project's, in signoff/kimo.toml: the isolated supply bound holds
the fix of the second review's finding 2, the code-0 read (the pad's average
over 3 to 3.5 us after iso falls) is held to the line sequence's 1 LSB, and
the two model rows hold the ramp to the settle row's 2.5 us and the slew to
what the settle budget leaves (doc/model.rst). The pad itself is still more
than 1 LSB from tap 0 at 3 us at tt, ss_cold and ss_hot, so a tester that
samples it once must read it later (a scratch run of the tester_code0 bench
on the circuit of d6edc58, buffer extracted; datasheet, Results).

The power-up row holds for the startup bench's sequence: VDD2 first, then
VDD, with iso held high until VDD is up. With both supplies ramped together
over 1 us and iso low, the far end took up to 3.48 us (ss_cold, a scratch run
of the startup bench on the circuit of d6edc58, buffer extracted), still within the 10 us row.

The specification sets the offset row on the schematic, but once the buffer
has its layout key `signoff run` judges every row of signoff/kimo.toml on the
extracted buffer. The kit's mismatch is a threshold shift scaled by
1/sqrt(W L), so the extracted fingers carry the same sigma as the schematic's
devices. Why the extracted figure reads lower than the schematic's has not
been found yet (30 samples carry about 13 % of sampling error). The generated
table's Schematic column gives the row on the schematic (`make
offset-schematic`), which stands in for it in signoff/pending.

The crossings of the specification's ranges (skewed processes, both supply
ends, passives against transistors) are recorded in doc/crossings.rst
(`make crossings`). Linearity over 30 mismatch samples at tt (`make
linearity-mismatch`) and the fast linearity bench's agreement with the
256-point deck are in doc/linearity.rst.

## Layout

![kimo_buffer layout](doc/layout.png)

layout/kimo_buffer.py draws the buffer core with gdstk from the kit's layer
numbers (`make layout` writes build/gds/kimo_buffer.gds; `make doc/layout.png`
draws the picture with KLayout). The input pairs are common-centroid rows with
dummies of their own 8 um length, the summing mirror and bottom sources are
cross-coupled quads, and the drivers are rows of 1 um (PMOS) and 0.5 um (NMOS)
fingers. Each boost copy (MPC, MNC) sits between two dummies in the middle of
its driver row, and the two replica fingers that set the drivers' rest
current (MPB9, MNB6) share the diffusion of the driver fingers on both sides;
the replica MNB5 sits beside MN10. MP10 and its replica MPB8 each sit in an
n-well of their own, tied to their sources, in two small rings above the
NMOS column (doc/failures.rst, static error at the range ends, gives the
reason). Each well has its guard ring, tap strips keep every diffusion within
the latch-up distance of a tap, and the Miller capacitors are one MIM band.
The kimo_buffer sign-off gives the area (8193 um2 in the run of this
landing's drawing). Its DRC runs the kit's rule decks without the
density and antenna rules, which signoff runs only where a cell asks for them
(density) or not at all (antenna); neither was run on the buffer.

## Sign-off

The project needs `signoff`, the sign-off tool on this machine's PATH (read
`signoff help`). It runs every bench at every corner and holds each figure to
the specification's locked limits in signoff/kimo.limits.toml and
signoff/kimo_buffer.limits.toml. Only a last line of SIGNOFF PASS is signed
off. Both configurations end in SIGNOFF PASS in the CI run of this landing.
signoff/pending holds the plan's targets that are missed, the schematic
offset check that stands in for the tool, the tester's time and the
dot-inversion pair that is not built yet; they are the project's own rows,
which signoff does not judge, and CI prints them after the sign-off.

## Use

The machine needs:

- signoff, the sign-off tool, on the PATH (`signoff help`);
- the SKY130 kit, sky130A, under PDK_ROOT, whose models signoff and
  tools/gmid.py read;
- the OpenROAD flow scripts under FLOW_HOME, with the sky130hd platform (for
  the flow bench);
- ngspice, Icarus Verilog, OpenVAF, Yosys, OpenROAD, KLayout, Magic and
  Netgen on the PATH;
- Python 3.11 or later with numpy, gdstk and pytest (matplotlib only for the
  plots).

CI runs `.ci/run`, which checks for these tools, installs the Python
packages, and calls `make check`, then prints signoff/pending. On this 8-core
machine `make check` took 919 s on a clean clone of commit 2df57309f5de with
an empty HOME and nothing else running (spec check 447 s, fault check 356 s),
both configurations ending in SIGNOFF PASS and the four planted faults
caught, within the 20 minutes that the plan allows CI on 8 cores. The results
tables and bench times are from that run, with eight runs at a time.

The line sequence (isolate, share, release, drive alternating full-scale
codes) at the typical corner, which builds only the sequencer model and the
buffer layout that the line bench reads:

    make line

The tests, which build the sizing tables, the sequencer model and the buffer
layout, run pytest and then the whole sign-off of both configurations:

    make check

After `make check` and `make offset-schematic` (the offset row on the
schematic at tt), `make readme` writes the README's results tables from those
runs. `make signoff` (within `make check`) and `make offset-schematic` record
HEAD's commit in each run folder (run_commit.json) where the tree has no
uncommitted change to a tracked file before and after the run and the run
ends without error; a run made otherwise still goes ahead, but `make readme`
refuses its folder, as it refuses a folder of another commit than HEAD. So
commit first, then run.

Each bench deck says in its header what signoff adds to it: the corner's
models and temperature, its vdd (VDD2) and vdd_logic (VDD), the seed, and the
library's cells. benches/lib/supplies.sp names signoff's vdd vdd2 for every
deck, and the corners are the ones in signoff/kimo.limits.toml, which the
sizing tables and the block decks also read.

Other targets: `make blocks` (the block check decks in benches/blocks,
through signoff/kimo_blocks.toml at the specification's corners, about a
minute on 2 cores, into
build/blocks), `make crossings` (each block's shortest bench at the
crossings, about 50 minutes on 2 cores, results in doc/crossings.rst), `make
linearity-agreement` (the linearity bench against the 256-point deck at tt,
about 40 minutes), `make linearity-mismatch` (30 fixed-seed samples at tt,
about 8 minutes on 2 cores), `make sequencer-bench` (the sequencer's
self-checking bench and reset test in Icarus, doc/sequencer.rst), `make flow`
(the OpenROAD flow of the sequencer, doc/flow.rst), `make datasheet-plots`
(the datasheet's plots from their own runs), `make sequencer-demo` (the
sequencer through ngspice's d_cosim), `make study-paper-gating` (the 2021
paper's own auxiliary gating at ss_cold), `make doc/gmid.png` (needs
matplotlib).

## References

- H.-R. Kim, C.-H. An, B.-S. Kong, "High-Speed Column Driver IC Having Buffer
  Amplifier with Embedded Isolation Switch and Compact Adaptive Biasing for
  Flat-Panel Displays", Electronics, 2021, Section 2 (embedded isolation
  switches, adaptive tail).
- A. Shrivastava, Y. Mishra, "High Speed Low Power Output Buffer Amplifier for
  Large-Size LCD Applications", 2015, Section II (complementary input pairs,
  push-pull output).
