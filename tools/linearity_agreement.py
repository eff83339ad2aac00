#!/usr/bin/env python3
"""Far-end voltage of the linearity bench against the full one, code by code."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from linearity import CODES, LinearityError, endpoint_errors, read_codes  # noqa: E402

LIMIT_LSB = 0.02
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", re.M | re.S | re.I)


def read_run(folder):
    """Far-end voltages and the simulated subcircuits of one signoff run folder.

    The deck and its cells file hold every subcircuit of the run, in an order
    that differs from bench to bench, so they are compared by name.
    """
    folder = Path(folder)
    volts = read_codes((folder / "run.log").read_text(errors="replace"))
    text = (folder / "cells.spice").read_text() + "\n" + (folder / "run.sp").read_text()
    subcircuits = {match[1].lower(): match[0] for match in SUBCIRCUIT.finditer(text)}
    for name in ("kimo_channel", "kimo_rdac", "kimo_buffer", "kimo_bias"):
        if name not in subcircuits:
            raise LinearityError(f"{folder} holds no {name}")
    return volts, subcircuits


def compare(fast, full):
    """Worst far-end difference in LSB of the full run's end points, and its code."""
    lsb = (full[-1] - full[0]) / (CODES - 1)
    if not lsb > 0:
        raise LinearityError(f"the full run's end codes give an LSB of {lsb:.4g} V")
    differences = [(fast_volts - full_volts) / lsb for fast_volts, full_volts in zip(fast, full)]
    worst = max(range(CODES), key=lambda code: abs(differences[code]))
    return differences[worst], worst


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: linearity_agreement.py FAST_RUN_FOLDER FULL_RUN_FOLDER")
    try:
        fast, fast_cells = read_run(argv[1])
        full, full_cells = read_run(argv[2])
        if fast_cells != full_cells:
            raise LinearityError("the two runs simulated different cells")
        difference, code = compare(fast, full)
        figures = {}
        for name, volts in (("fast", fast), ("full", full)):
            inl, dnl = endpoint_errors(volts)
            figures[name] = (max(map(abs, inl)), max(map(abs, dnl)))
    except (OSError, LinearityError) as error:
        print(f"linearity_agreement: {error}", file=sys.stderr)
        return 1
    print(f"agreement_worst_lsb = {abs(difference):.6g}")
    print(f"agreement_worst_code = {code}")
    print(f"agreement_signed_lsb = {difference:.6g}")
    for name, (inl, dnl) in figures.items():
        print(f"{name}_inl_lsb = {inl:.6g}")
        print(f"{name}_dnl_lsb = {dnl:.6g}")
    if abs(difference) > LIMIT_LSB:
        print(f"linearity_agreement: {abs(difference):.4g} LSB at code {code}, over {LIMIT_LSB} LSB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
