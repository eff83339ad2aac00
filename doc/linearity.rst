Linearity
=========

The linearity bench (``benches/linearity.sp``) reads the far-end voltage of
the column at all 256 codes, and ``tools/linearity.py`` fits the end points
and prints ``inl_lsb`` and ``dnl_lsb``. The string and tree are the schematic,
the buffer is the extracted layout (capacitance only) and the level shifters
and bias are the schematic.

No DC current flows in the switch tree, so each tap sits at its string node.
The bench therefore takes one operating point of the whole channel at code 0
and reads the 256 string nodes from it. A second copy of kimo_buffer with
kimo_bias, kimo_share, the line and the neighbour is then driven through
40 kOhm from a source that steps through those 256 voltages, and the far end
is read at each one.

The buffer is not swept with ``dc``. In ngspice every point of such a sweep
falls back to a full gmin-stepped operating point, about 3 s with the channel
in the circuit, which is no faster than the old bench. The source instead
ramps from tap to tap over 1 ms in a transient with backward Euler, and the
far end is sampled at each tap. The ramp is about 18 mV a millisecond against
the buffer's microsecond time constant, so the lag is some tens of nanovolts,
and the bench also checks that the buffer input sits within 1 uV of each tap.
The deck prints the string nodes as ``lintap`` lines next to the ``lincode``
lines that the post script reads.

Results
-------

Each figure is from ``signoff sim signoff/kimo.toml linearity`` at the four
corners on four cores, with the wall time of the whole command.

======== ========= =========
Corner   INL (LSB) DNL (LSB)
======== ========= =========
tt       0.024     0.0016
ss_cold  0.103     0.0063
ss_hot   0.174     0.0093
ff_hot   0.041     0.0028
======== ========= =========

The four corners took 172 s together; ss_cold is the slowest run at about
two minutes.

At ss_cold ngspice found the operating point of the channel only by its
transient fallback. The deck therefore gives every shifter latch a starting
guess, sets a 1 Tohm shunt on every node, and holds the first tap for 1 ms
before the first sample. The string's operating point now converges directly;
the transient's own start at ss_cold still uses the fallback, and the held
millisecond settles it before code 0 is read. These changes came after the
agreement run below, which was not repeated. They moved the INL at tt from
0.018 to 0.024 LSB and the other corners by less than 0.01 LSB.

The same command with the old deck, 256 operating points of the whole
channel, took 1165 s at tt with the schematic buffer and 2192 s with the
extracted one.

Agreement with the full deck
----------------------------

The old deck is kept as ``benches/studies/linearity_full.sp``. ``make
linearity-agreement`` runs it and the bench side by side at tt through
``benches/studies/linearity.toml``, and ``tools/linearity_agreement.py``
refuses the pair unless both runs simulated the same subcircuits. It then
compares the far-end voltage code by code, in LSB of the full run's end
points, against a bound of 0.02 LSB.

=================== ============ ============
                    Bench        Full deck
=================== ============ ============
INL (LSB)           0.0183       0.0211
DNL (LSB)           0.0016       0.0067
Run time            37 s         36.5 min
=================== ============ ============

The worst difference is 0.0067 LSB (bench above the full deck) at code 121,
within 0.02 LSB at every code. The differences are 0 at most codes and about
0.006 LSB at a few codes near mid-scale. We take these to be the full deck's
operating points stopping within their Newton tolerance (1e-4 of 2.4 V, or
240 uV), since they come and go from one code to the next. The full deck's
larger DNL comes from the same codes.

Mismatch
--------

``make linearity-mismatch`` runs the bench over 30 fixed-seed samples at tt
with two rows of ``benches/studies/linearity.toml``: INL within 0.5 LSB and
DNL within 0.3 LSB in every sample. ``tools/linearity_mismatch.py`` then
prints the worst sample of each and the widest spread of the string nodes
over the samples.

================================= ==================
Worst INL over 30 samples         0.159 LSB, sample 1
Worst DNL over 30 samples         0.026 LSB, sample 17
String node spread over samples   4.26 mV
================================= ==================

Both rows are met. The kit's res_high_po mismatch is active in these runs:
the string nodes of samples 1 and 2 differ by up to 2.06 mV (code 215), and
sample 1 differs from the nominal string by up to 2.07 mV (code 89). The 31
runs took 16.5 min on one core, about 8 min on two, which is over the five
minutes a CI row may take. The two rows therefore stay in the study
configuration and are not rows of ``signoff/kimo.toml``.
