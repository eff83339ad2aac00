#!/usr/bin/env python3
"""Worst INL and DNL over the mismatch samples of the linearity bench, and the spread of its string."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from linearity import CODES, LinearityError, endpoint_errors, read_codes, read_taps  # noqa: E402

SAMPLE = re.compile(r"_sample_(\d+)$")


def read_samples(bench_folder):
    """Far-end and string voltages of every sample folder, by sample number."""
    samples = {}
    for folder in Path(bench_folder).iterdir():
        match = SAMPLE.search(folder.name)
        if not match or not folder.is_dir():
            continue
        text = (folder / "run.log").read_text(errors="replace")
        try:
            samples[int(match[1])] = (read_codes(text), read_taps(text))
        except LinearityError as error:
            raise LinearityError(f"{folder.name}: {error}") from None
    if len(samples) < 2:
        raise LinearityError(f"{bench_folder} holds {len(samples)} mismatch samples, fewer than two")
    return samples


def summary(samples):
    """Worst INL and DNL with their samples, and the string's widest spread over the samples."""
    worst = {"inl": (-1.0, None), "dnl": (-1.0, None)}
    for number, (volts, _) in sorted(samples.items()):
        inl, dnl = endpoint_errors(volts)
        for name, errors in (("inl", inl), ("dnl", dnl)):
            size = max(map(abs, errors))
            if size > worst[name][0]:
                worst[name] = (size, number)
    spread = max(
        max(taps[code] for _, taps in samples.values()) - min(taps[code] for _, taps in samples.values())
        for code in range(CODES)
    )
    return worst, spread


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: linearity_mismatch.py BENCH_FOLDER  (a signoff run's spec/linearity)")
    try:
        samples = read_samples(argv[1])
        worst, spread = summary(samples)
    except (OSError, LinearityError) as error:
        print(f"linearity_mismatch: {error}", file=sys.stderr)
        return 1
    print(f"mismatch_samples = {len(samples)}")
    for name, (size, number) in worst.items():
        print(f"mismatch_worst_{name}_lsb = {size:.6g}")
        print(f"mismatch_worst_{name}_sample = {number}")
    print(f"string_spread_mv = {spread * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
