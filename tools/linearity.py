#!/usr/bin/env python3
"""End-point INL and DNL of the channel from the linearity bench's log.

The bench prints one line per code: 'lincode CODE VFAR VREFL VREFH', and the
string node of each code as 'lintap CODE VOLTS'. Inside a signoff run
(SIGNOFF_DIR set) the per-code figures also go to linearity.csv there.
"""

import csv
import math
import os
import re
import sys

CODES = 256
LINE = re.compile(r"^lincode\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
TAP_LINE = re.compile(r"^lintap\s+(\S+)\s+(\S+)\s*$")


class LinearityError(Exception):
    pass


def read_codes(text):
    """Far-end voltage for each code 0..255, from the log text."""
    return read_per_code(text, "lincode", LINE)


def read_taps(text):
    """String node voltage for each code 0..255, from the log text."""
    return read_per_code(text, "lintap", TAP_LINE)


def read_per_code(text, tag, pattern):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(tag):
            continue
        match = pattern.match(line)
        if not match:
            raise LinearityError(f"line {number} is garbled: {line!r}")
        try:
            code = float(match[1])
            volts = float(match[2])
        except ValueError:
            raise LinearityError(f"line {number} holds no numbers: {line!r}") from None
        if code != int(code) or not 0 <= code < CODES or not math.isfinite(volts):
            raise LinearityError(f"line {number} has no valid code and voltage: {line!r}")
        if int(code) in found:
            raise LinearityError(f"code {int(code)} appears twice (line {number})")
        found[int(code)] = volts
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise LinearityError(f"{len(missing)} of {CODES} codes are missing, the first is {missing[0]}")
    return [found[code] for code in range(CODES)]


def endpoint_errors(volts):
    """INL and DNL of every code in LSB, against the line through the two end codes."""
    lsb = (volts[-1] - volts[0]) / (len(volts) - 1)
    if not lsb > 0:
        raise LinearityError(f"the end codes give an LSB of {lsb:.4g} V, so the output does not rise with code")
    inl = [(volt - (volts[0] + code * lsb)) / lsb for code, volt in enumerate(volts)]
    dnl = [(volts[code + 1] - volts[code]) / lsb - 1 for code in range(len(volts) - 1)]
    return inl, dnl


def write_table(path, volts, inl, dnl):
    """Far-end voltage, INL and DNL of every code; DNL of code c is the step from c - 1 to c."""
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["code", "far_v", "inl_lsb", "dnl_lsb"])
        for code, volt in enumerate(volts):
            step = f"{dnl[code - 1]:.6g}" if code > 0 else ""
            writer.writerow([code, f"{volt:.9g}", f"{inl[code]:.6g}", step])


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: linearity.py RUN_LOG")
    try:
        with open(argv[1], errors="replace") as log:
            volts = read_codes(log.read())
        inl, dnl = endpoint_errors(volts)
        if os.environ.get("SIGNOFF_DIR"):
            write_table(os.path.join(os.environ["SIGNOFF_DIR"], "linearity.csv"), volts, inl, dnl)
    except (OSError, LinearityError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    worst_inl = max(range(CODES), key=lambda code: abs(inl[code]))
    worst_dnl = max(range(CODES - 1), key=lambda code: abs(dnl[code]))
    print(f"inl_worst_code = {worst_inl}")
    print(f"dnl_worst_code = {worst_dnl}")
    print(f"inl_lsb = {abs(inl[worst_inl]):.6g}")
    print(f"dnl_lsb = {abs(dnl[worst_dnl]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
