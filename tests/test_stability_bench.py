"""The stability bench: its open-loop channel against kimo_channel, and its loop-gain measure on a known loop."""

import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "stability.sp"
CHANNEL = ROOT / "cells" / "kimo_channel.spice"
OPEN = ROOT / "benches" / "lib" / "channel_open.sp"


def netlist(path):
    """The subcircuit's lines, comments and blank lines left out."""
    lines = [line.strip() for line in path.read_text().splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


def test_open_channel_is_kimo_channel_with_inn_brought_out():
    channel, opened = netlist(CHANNEL), netlist(OPEN)
    assert len(channel) == len(opened)
    differ = [(a, b) for a, b in zip(channel, opened) if a != b]
    assert differ == [
        (".subckt kimo_channel " + channel[0].split(" ", 2)[2],
         ".subckt kimo_channel_open " + channel[0].split(" ", 2)[2] + " inn"),
        ("xbuf tap out out iso_h iso_hb vbn vbnc ibias vbpc vabn vabp vdd2 vss kimo_buffer",
         "xbuf tap inn out iso_h iso_hb vbn vbnc ibias vbpc vabn vabp vdd2 vss kimo_buffer"),
        (".ends kimo_channel", ".ends kimo_channel_open"),
    ]


def control():
    text = BENCH.read_text()
    start, end = text.index(".control"), text.index(".endc") + len(".endc")
    return text[start:end]


# A known loop: an inverting transconductor into R1 || C1, an ideal unity
# follower, Ro into the load CL, and the inverting input's own capacitance Cin
# loading out, which voltage injection alone would misread.
GM1, R1, C1, RO, CL, CIN = 1e-3, 1e6, 159.15e-12, 10e3, 10e-12, 5e-12


def known_deck(gain=GM1):
    return f"""known loop
.subckt tapcell a
Vt tap 0 1
Rt a 0 1k
.ends tapcell
xchannel nc tapcell
Vtap_ideal tap_ideal 0 1
Vlsb lsb 0 1
G1 n1 0 inn 0 {gain}
R1 n1 0 {R1}
C1 n1 0 {C1}
E2 n2 0 n1 0 1
Ro n2 out {RO}
Cl out 0 {CL}
Cin inn 0 {CIN}
Vinj inn out dc 0 ac 1
Iinj 0 out dc 0 ac 0
{control()}
.end
"""


def true_margin(gain=GM1):
    """Phase margin of the loop's return ratio, found by bisection on |T| = 1."""
    def loop(f):
        s = 2j * math.pi * f
        z1 = R1 / (1 + s * R1 * C1)
        zp = 1 / (s * (CL + CIN))
        return gain * z1 * zp / (RO + zp)

    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


def run(tmp_path, deck):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    path = tmp_path / "known.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def margin(log):
    found = re.findall(r"^phase_margin_deg\s*=\s*(\S+)", log, re.M)
    assert len(found) == 1, log[-2000:]
    return float(found[0])


def test_known_loop_margin(tmp_path):
    expected = true_margin()
    assert 35 < expected < 60
    assert margin(run(tmp_path, known_deck())) == pytest.approx(expected, abs=0.5)


def test_known_loop_at_twice_the_gain(tmp_path):
    # a factor of 2 in the loop's gain moves the margin by several degrees
    expected = true_margin(2 * GM1)
    assert abs(expected - true_margin()) > 5
    assert margin(run(tmp_path, known_deck(2 * GM1))) == pytest.approx(expected, abs=0.5)


def test_voltage_injection_alone_misreads_the_known_loop(tmp_path):
    # the current injection's run is what corrects the loading of out by Cin
    deck = known_deck().replace("let loop = (tv * ti - 1) / (tv + ti + 2)", "let loop = tv")
    assert deck != known_deck()
    assert abs(margin(run(tmp_path, deck)) - true_margin()) > 2


def test_a_loop_that_never_reaches_unity_gives_no_margin(tmp_path):
    log = run(tmp_path, known_deck(GM1 * 1e-4))
    assert re.search(r"crossing_hz.*failed|out of interval", log)
    assert not re.findall(r"^phase_margin_deg\s*=\s*\S+", log, re.M)
