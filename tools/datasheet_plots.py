#!/usr/bin/env python3
"""Datasheet plots from the bench runs that make datasheet-plots leaves in build/datasheet."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "kimo.limits.toml"
MAX_BYTES = 100_000
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
RUN_LINE = re.compile(r"^\* run at (\S+), (.+)$")
EXTRACTED = "* kimo_buffer, extracted by Magic"


class PlotError(Exception):
    pass


class Run:
    """One bench run: its folder, corner, conditions, printed figures and data file."""

    def __init__(self, root, bench, corner, case=None, data=None):
        self.name = f"{bench}_{corner}"
        self.shown = f"{Path(root).as_posix()}/{self.name}"
        self.folder = Path(root) / self.name / "spec" / bench / (case or corner)
        self.bench = bench
        self.corner = corner
        self.conditions = self.read_conditions()
        self.extracted = self.read_extracted()
        self.figures = read_figures(self.folder / "run.log")
        if (self.folder / "post.log").exists():
            self.figures.update(read_figures(self.folder / "post.log"))
        self.data = None
        if data:
            self.data = read_columns(self.folder / data) if data.endswith(".txt") else read_csv(self.folder / data)

    def read_conditions(self):
        """Supply and temperature from the run's deck, whose process must be the corner's."""
        path = self.folder / "run.sp"
        try:
            first = path.read_text().splitlines()[0]
        except (OSError, IndexError) as error:
            raise PlotError(f"{path}: {error or 'empty'}") from None
        match = RUN_LINE.match(first)
        if not match or match[1] != self.corner.split("_")[0]:
            raise PlotError(f"{path}: the first line is no run at corner {self.corner}: {first!r}")
        return ", ".join(match[2].split(", ")[:2])

    def read_extracted(self):
        path = self.folder / "cells.spice"
        try:
            return EXTRACTED in path.read_text()
        except OSError as error:
            raise PlotError(f"{path}: {error}") from None

    def figure(self, name):
        if name not in self.figures:
            raise PlotError(f"{self.folder / 'run.log'} prints no {name}")
        return self.figures[name]

def read_figures(path):
    figures = {}
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                continue
    return figures


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    if len(lines) < 3:
        raise PlotError(f"{path}: fewer than two rows of data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise PlotError(f"{path}: line {number} has {len(fields)} fields, the header {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}: line {number} holds no numbers") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def read_csv(path):
    try:
        with open(path, newline="") as table:
            rows = list(csv.DictReader(table))
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    if not rows:
        raise PlotError(f"{path}: no rows")
    columns = {name: [] for name in rows[0]}
    for row in rows:
        for name, value in row.items():
            try:
                columns[name].append(float(value) if value != "" else math.nan)
            except (TypeError, ValueError):
                raise PlotError(f"{path}: {name} of code {row.get('code')} is no number") from None
    return columns


def column(run, name):
    if name not in run.data:
        raise PlotError(f"{run.folder}: its data file has no {name}")
    return run.data[name]


def crossings(times, values, level, falling):
    """Times at which values cross level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after and not falling) or (before > level >= after and falling):
            fraction = (level - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def interpolate(times, values, at):
    for index in range(1, len(times)):
        if times[index - 1] <= at <= times[index]:
            span = times[index] - times[index - 1]
            fraction = (at - times[index - 1]) / span if span > 0 else 0
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise PlotError(f"{at:.4g} s lies outside the run")


def window(times, values, start, length):
    pairs = [(time - start, value) for time, value in zip(times, values) if start <= time <= start + length]
    return [pair[0] * 1e6 for pair in pairs], [pair[1] for pair in pairs]


def source_note(runs):
    kinds = {run.extracted for run in runs}
    if kinds == {True}:
        return "buffer extracted"
    if kinds == {False}:
        return "all schematic"
    return "buffer extracted in some runs only"


def finish(figure, runs, title, path):
    folders = sorted({run.shown for run in runs})
    conditions = sorted({f"{run.corner} {run.conditions}" for run in runs})
    note = f"make datasheet-plots: {', '.join(folders)}; {'; '.join(conditions)}"
    if all(run.extracted for run in runs):
        note += "; other blocks schematic"
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, note, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")


def settle_plot(plt, runs, path):
    figure, (rising, falling) = plt.subplots(1, 2, figsize=(6, 4), sharey=True)
    colours = {0: "tab:blue", 1: "tab:red"}
    for number, run in enumerate(runs):
        times = column(run, "time")
        code = column(run, "v(code0)")
        iso = column(run, "v(iso)")
        far = column(run, "v(far)")
        half = max(code) / 2
        code_rise = crossings(times, code, half, falling=False)
        code_fall = crossings(times, code, half, falling=True)
        releases = crossings(times, iso, half, falling=True)
        if len(code_rise) < 1 or len(code_fall) < 1 or len(releases) < 2:
            raise PlotError(f"{run.folder}: the code and iso waveforms lack the settle bench's edges")
        edges = (
            (rising, code_rise[0], "settle_code_rise_us", "code edge", "-"),
            (rising, releases[0], "settle_release_rise_us", "release", "--"),
            (falling, code_fall[0], "settle_code_fall_us", "code edge", "-"),
            (falling, releases[1], "settle_release_fall_us", "release", "--"),
        )
        for axes, start, name, kind, style in edges:
            settle = run.figure(name)
            x, y = window(times, far, start, 4e-6)
            axes.plot(x, y, style, color=colours[number % 2], linewidth=1.1,
                      label=f"{run.corner}, {kind}: {settle:.2f} us")
            axes.plot([settle], [interpolate(times, far, start + settle * 1e-6)], "o", color=colours[number % 2], markersize=4)
    for axes, edge in ((rising, "rising"), (falling, "falling")):
        axes.set_title(f"{edge}, 0 to 255" if edge == "rising" else f"{edge}, 255 to 0", fontsize=9)
        axes.set_xlabel("time from the edge (us)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, loc="center right")
    rising.set_ylabel("far end (V)")
    corners = " and ".join(run.corner for run in runs)
    finish(figure, runs, f"Full-scale settling at the far end (dot: within 0.1 %)\nsettle bench, {corners}, {source_note(runs)}", path)


def stability_plot(plt, runs, path):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    names = {0: "line", 1: "10 pF"}
    for number, run in enumerate(runs):
        frequency = column(run, "frequency")
        loop_db = column(run, "loop_db")
        loop_deg = column(run, "loop_deg")
        margin = run.figure("phase_margin_deg")
        crossing = run.figure("crossing_hz")
        label = f"{names[number]}: {margin:.1f} deg at {crossing / 1e6:.2f} MHz"
        line, = gain.semilogx(frequency, loop_db, linewidth=1.1, label=label)
        phase.semilogx(frequency, [180 + value for value in loop_deg], linewidth=1.1, color=line.get_color())
        phase.plot([crossing], [margin], "o", color=line.get_color(), markersize=4)
    gain.axhline(0, color="0.5", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.legend(fontsize=7, title="phase margin", title_fontsize=7)
    phase.set_ylabel("phase + 180 (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", alpha=0.3)
    finish(figure, runs, f"Loop gain at code 128, line and 10 pF\nstability bench, {runs[0].corner}, {source_note(runs)}", path)


def linearity_plot(plt, run, limits, path):
    figure, (inl_axes, dnl_axes) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    code = column(run, "code")
    inl = column(run, "inl_lsb")
    dnl = column(run, "dnl_lsb")
    if len(code) != 256:
        raise PlotError(f"{run.folder}: linearity.csv holds {len(code)} codes, not 256")
    inl_axes.plot(code, inl, linewidth=1.1, label=f"worst {run.figure('inl_lsb'):.3f} LSB")
    dnl_axes.plot(code, dnl, linewidth=1.1, label=f"worst {run.figure('dnl_lsb'):.3f} LSB")
    for axes, row, name in ((inl_axes, "inl", "INL (LSB)"), (dnl_axes, "dnl", "DNL (LSB)")):
        for sign in (1, -1):
            axes.axhline(sign * limits[row], color="tab:red", linestyle="--", linewidth=0.8)
        axes.set_ylabel(name)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, loc="upper right")
    dnl_axes.set_xlabel("code")
    dnl_axes.set_xlim(0, 255)
    finish(figure, [run], f"INL and DNL, end-point fit (dashed: the specification's limits)\nlinearity bench, {run.corner}, {source_note([run])}", path)


def line_plot(plt, run, path):
    figure, (logic, column_axes) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    times = [time * 1e6 for time in column(run, "time")]
    traces = (("v(code0)", "code"), ("v(iso)", "iso"), ("v(cs)", "cs"))
    for offset, (name, label) in enumerate(traces):
        logic.plot(times, [value + 2.2 * (2 - offset) for value in column(run, name)], linewidth=1)
    logic.set_yticks([2.2 * (2 - offset) + 0.9 for offset in range(len(traces))], [label for _, label in traces], fontsize=8)
    logic.set_ylabel("1.8 V inputs")
    for name, label in (("v(out)", "near end"), ("v(far)", "far end"), ("v(nbr)", "neighbour")):
        column_axes.plot(times, column(run, name), linewidth=1.1, label=label)
    column_axes.set_ylim(-0.2, max(column(run, "v(out)")) + 1.4)
    column_axes.set_ylabel("column (V)")
    column_axes.set_xlabel("time (us)")
    column_axes.legend(fontsize=7, loc="upper right", ncol=3)
    for axes in (logic, column_axes):
        axes.grid(True, alpha=0.3)
    error = run.figure("error_lsb")
    release = run.figure("release_to_drive_us")
    finish(figure, [run], f"Line sequence: far-end error {error:.3f} LSB, release to drive {release:.3f} us\nline bench, {run.corner}, {source_note([run])}", path)


def limits():
    try:
        rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
        return {"inl": rows["inl"]["max"], "dnl": rows["dnl"]["max"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{LIMITS}: no INL and DNL limits ({error})") from None


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder of the bench runs (build/datasheet)")
    parser.add_argument("out", type=Path, help="folder for the PNG files (doc/plots)")
    arguments = parser.parse_args(argv)
    try:
        settle = [Run(arguments.runs, "settle", corner, data="settle_plot.txt") for corner in ("tt", "ss_hot")]
        stability = [Run(arguments.runs, "stability", "tt", f"tt_code_128_lumped_{lumped}", "stability_plot.txt") for lumped in (0, 1)]
        linearity = Run(arguments.runs, "linearity", "tt", data="linearity.csv")
        line = Run(arguments.runs, "line", "tt", data="line_plot.txt")
        bounds = limits()
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        settle_plot(plt, settle, arguments.out / "settle.png")
        stability_plot(plt, stability, arguments.out / "stability.png")
        linearity_plot(plt, linearity, bounds, arguments.out / "linearity.png")
        line_plot(plt, line, arguments.out / "line.png")
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for name in ("settle", "stability", "linearity", "line"):
        print(f"wrote {arguments.out / (name + '.png')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
