#!/usr/bin/env python3
"""Runs the block check decks of benches/blocks at tt, ss_cold and ff_hot.

Each deck holds its corner in its first .lib, .temp and supply .param lines;
this script writes a copy of the deck for each corner into build/blocks/ and
runs it there with one ngspice thread. It exits non-zero if any run fails.
The kit's ss and ff sections keep resistors and capacitors nominal, so these
corners are not the sign-off's ss_cold and ff_hot, whose passives are high
and low.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {
    "tt": ("tt", 27, 5.0, 1.8),
    "ss_cold": ("ss", -30, 4.5, 1.62),
    "ff_hot": ("ff", 85, 5.5, 1.98),
}
# supply parameters of each deck: name -> VDD2 or VDD
SUPPLIES = {"vd": "vdd2", "vdd2": "vdd2", "vdd2_v": "vdd2", "vdd_v": "vdd"}
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"


def corner_deck(text, deck, corner):
    section, temp, vdd2, vdd = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    text, found = re.subn(r"(?m)^\.lib \S+ \w+$", f".lib {kit} {section}", text, count=1)
    if not found:
        raise SystemExit(f"blocks: {deck.name} has no .lib line of the kit")
    text = re.sub(r"(?m)^\.temp \S+$", f".temp {temp}", text, count=1)
    for name, supply in SUPPLIES.items():
        text = re.sub(rf"(?m)^\.param {name}\s*=\s*\S+$", f".param {name}={vdd2 if supply == 'vdd2' else vdd}", text)
    return text.replace("../../cells/", f"{ROOT}/cells/")


def main():
    failed = []
    for deck in sorted((ROOT / "benches/blocks").glob("*.sp")):
        for corner in CORNERS:
            folder = ROOT / "build/blocks" / f"{deck.stem}_{corner}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(SPICEINIT)
            (folder / "deck.sp").write_text(corner_deck(deck.read_text(), deck, corner))
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
            (folder / "run.log").write_text(done.stdout + done.stderr)
            errors = [line for line in done.stdout.splitlines() if re.match(r"\s*(Error|ERROR)\b|.*failed!", line)]
            figures = [line for line in done.stdout.splitlines() if re.match(r"^\w+ = \S+$", line)]
            print(f"== {deck.stem} {corner}")
            print("\n".join(figures))
            if done.returncode or errors:
                failed.append(f"{deck.stem} {corner}: {(errors or ['exit code %d' % done.returncode])[0]}")
    for line in failed:
        print(f"blocks: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
