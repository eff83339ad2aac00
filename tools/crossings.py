#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the specification's ranges (make crossings)."""

import argparse
import itertools
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings/crossings.toml"
LIMITS = "signoff/kimo.limits.toml"
OUT = "build/crossings"

CHANNEL_BENCHES = ["line", "startup", "settle", "stability"]
BLOCK_BENCHES = ["rdac_check", "vdd_sense_check", "level_shifter_check", "share_check", "summing_check", "gm_check"]
EVERY_BENCH = CHANNEL_BENCHES + BLOCK_BENCHES
HIGH_SUPPLY_BENCHES = ["stability"] + BLOCK_BENCHES
# decks that read device operating points by instance path, which only the
# schematic keeps; they run with every cell as its schematic
SCHEMATIC_BENCHES = ["summing_check", "gm_check"]

# benches run at each corner of the crossings configuration
CASES = {
    "ss_cold_5v5": EVERY_BENCH,
    "ff_hot_4v5": EVERY_BENCH,
    "sf_cold": EVERY_BENCH,
    "sf_hot": EVERY_BENCH,
    "fs_cold": EVERY_BENCH,
    "fs_hot": EVERY_BENCH,
    "tt_passives_high": EVERY_BENCH,
    "tt_passives_low": EVERY_BENCH,
    "sf_cold_4v5": EVERY_BENCH,
    "sf_hot_4v5": EVERY_BENCH,
    "fs_cold_4v5": EVERY_BENCH,
    "fs_hot_4v5": EVERY_BENCH,
    "sf_cold_5v5": HIGH_SUPPLY_BENCHES,
    "sf_hot_5v5": HIGH_SUPPLY_BENCHES,
    "fs_cold_5v5": HIGH_SUPPLY_BENCHES,
    "fs_hot_5v5": HIGH_SUPPLY_BENCHES,
    "tt_passives_high_5v5": HIGH_SUPPLY_BENCHES,
    "tt_passives_low_5v5": HIGH_SUPPLY_BENCHES,
    "ss_passives_low_cold_4v5": EVERY_BENCH,
    "ss_passives_low_hot_4v5": EVERY_BENCH,
    "ss_passives_low_cold_5v5": HIGH_SUPPLY_BENCHES,
    "ss_passives_low_hot_5v5": HIGH_SUPPLY_BENCHES,
    "ff_passives_high_cold_4v5": EVERY_BENCH,
    "ff_passives_high_hot_4v5": EVERY_BENCH,
    "ff_passives_high_cold_5v5": HIGH_SUPPLY_BENCHES,
    "ff_passives_high_hot_5v5": HIGH_SUPPLY_BENCHES,
}

# figures each bench must print, once a run
FIGURES = {
    "stability": ["phase_margin_deg", "crossing_hz"],
    "settle": ["settle_us", "settle_code_rise_us", "settle_code_fall_us", "settle_release_rise_us",
               "settle_release_fall_us", "slew_rise_vus", "slew_fall_vus", "overshoot_near_rise_pct",
               "overshoot_near_fall_pct", "overshoot_far_rise_pct", "overshoot_far_fall_pct"],
    "startup": ["startup_us", "unsafe_ns"],
    "line": ["error_lsb", "release_to_drive_us"],
    "level_shifter_check": ["delay_rise_ns", "delay_fall_ns", "delay_b_rise_ns", "delay_b_fall_ns",
                            "idd2_in_high_na", "idd2_in_low_na", "idd_in_high_na", "idd_in_low_na"],
    "vdd_sense_check": ["trip_up_v", "trip_down_v", "trip_delay_us", "idd2_sense_na", "unsafe_ns",
                        "low_missing_ns", "iso_held_v", "cs_held_v"],
    "rdac_check": ["string_resistance_kohm", "static_error_max_lsb", "settle_worst_ns",
                   "ron_0_kohm", "ron_128_kohm", "ron_180_kohm", "ron_255_kohm", "unsettled_steps"],
    "share_check": ["ron_low_ohm", "ron_mid_ohm", "ron_high_ohm", "leak_worst_na"],
    "summing_check": ["margin_worst_mv", "follower_error_mv_code0", "follower_error_mv_code128",
                      "follower_error_mv_code255"],
    "gm_check": ["gm_code0_us", "gm_code128_us", "gm_code255_us", "gm_least_us", "gm_most_us", "gm_peak_ratio"],
}

# The plan's targets where the specification sets no limit: (bound kind, bound, label).
TARGETS = {
    ("settle", "overshoot_near_rise_pct"): ("max", 1.0, "plan: overshoot under 1 % of the step"),
    ("settle", "overshoot_near_fall_pct"): ("max", 1.0, "plan: overshoot under 1 % of the step"),
    ("settle", "overshoot_far_rise_pct"): ("max", 1.0, "plan: overshoot under 1 % of the step"),
    ("settle", "overshoot_far_fall_pct"): ("max", 1.0, "plan: overshoot under 1 % of the step"),
    ("stability", "phase_margin_deg"): ("min", 48.0, "plan: a case within 3 deg of the 45 deg limit is flagged"),
    ("line", "release_to_drive_us"): ("max", 0.2, "plan: release to drive 0.2 us"),
    ("rdac_check", "settle_worst_ns"): ("max", 100.0, "plan: DAC tree 0.1 us to 0.1 LSB"),
    ("rdac_check", "ron_128_kohm"): ("max", 40.0, "plan: tree on-resistance under 40 kOhm at mid-scale"),
    ("rdac_check", "unsettled_steps"): ("max", 0.0, "every step settles within the deck's run"),
    ("share_check", "ron_mid_ohm"): ("max", 1000.0, "plan: share switch 1 kOhm at mid-supply"),
    ("vdd_sense_check", "unsafe_ns"): ("max", 0.0, "block form of the startup_safe row"),
    ("summing_check", "margin_worst_mv"): ("min", 100.0, "plan: 100 mV over Vdsat on each summing and cascode device"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*(\S+)(?:\s.*)?$")
RON_LINE = re.compile(rf"^ron code (\d+) kohm ({NUMBER})\s*$")
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b|failed!|^\s*Fatal|doAnalyses: |Timestep too small")
# signoff's verdict on a row, as 'signoff sim' prints it and as 'signoff run' notes a stretch row
ROW_LINE = re.compile(r"^(note: stretch )?row (\w[\w.+-]*), (met|missed|not measured)( on the schematic)?: (.*)$")
ROW_TEXT = re.compile(rf"^({NUMBER})(?: (\S+))? \((at (?:least|most) {NUMBER}(?:, at most {NUMBER})?)\) at (\S.*?)"
                      rf"(?:; \d+ values from {NUMBER} to {NUMBER}(?:, \d+ outside)?)?$")


class CrossingError(Exception):
    pass


# reading a run

def read_figures(text, names):
    """Each named figure from a run log, printed as 'name = number', once or with one value."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise CrossingError(f"line {number} holds no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise CrossingError(f"line {number} is not finite: {line.strip()!r}")
        # meas and print may both show a figure, to different digits
        if match[1] in found and not math.isclose(found[match[1]], value, rel_tol=1e-5, abs_tol=1e-12):
            raise CrossingError(f"{match[1]} is printed twice with different values (line {number})")
        found.setdefault(match[1], value)
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossingError(f"no figure {', '.join(missing)} in the log")
    return found


def read_rdac_extras(text):
    """Tree on-resistance lines and unsettled steps of the DAC deck, as figures."""
    extras = {}
    for line in text.splitlines():
        if line.startswith("ron code"):
            match = RON_LINE.match(line.strip())
            if not match:
                raise CrossingError(f"garbled on-resistance line: {line.strip()!r}")
            name = f"ron_{int(match[1])}_kohm"
            if name in extras:
                raise CrossingError(f"{name} is printed twice")
            extras[name] = float(match[2])
    extras["unsettled_steps"] = float(sum("NOT SETTLED" in line for line in text.splitlines()))
    return extras


def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def read_run(bench, text):
    errors = log_errors(text)
    if errors:
        raise CrossingError(f"the log reports: {errors[0]}")
    names = FIGURES[bench]
    if bench == "rdac_check":
        extras = read_rdac_extras(text)
        own = [name for name in names if name not in extras]
        figures = read_figures(text, own)
        missing = [name for name in names if name not in figures and name not in extras]
        if missing:
            raise CrossingError(f"no figure {', '.join(missing)} in the log")
        figures.update({name: extras[name] for name in names if name in extras})
        return figures
    return read_figures(text, names)


def read_rows(text):
    """signoff's verdict on each row that it prints: row name -> status, value, unit, limit, where and line."""
    rows = {}
    for line in text.splitlines():
        line = line.strip()
        if not re.match(r"^(note: stretch )?row ", line):
            continue
        match = ROW_LINE.match(line)
        if match and match[3] == "not measured":
            raise CrossingError(f"signoff did not measure row {match[2]}: {match[5]}")
        figure = ROW_TEXT.match(match[5]) if match else None
        if not figure:
            raise CrossingError(f"unreadable row line: {line!r}")
        if match[2] in rows:
            raise CrossingError(f"row {match[2]} is printed twice")
        rows[match[2]] = {"status": match[3], "schematic": bool(match[4]), "stretch": bool(match[1]),
                          "value": float(figure[1]), "unit": figure[2] or "", "limit": figure[3], "where": figure[4],
                          "line": line}
    return rows


def check_signoff_output(text, bench, corner):
    """Refuses any line of signoff's output that is neither figures, a row, a note nor its last line."""
    # a long list of figures ends in "and N more"
    prefix = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: \w+=\S+)*: (.*?)(?: and \d+ more)?$")
    pair = re.compile(r"^\w+=\S+$")
    for line in text.splitlines():
        if not line.strip() or line.startswith("row ") or line.startswith("Not a sign-off") or "note:" in line:
            continue
        match = prefix.match(line)
        if match and all(pair.match(part) for part in match[1].split(", ")):
            continue
        raise CrossingError(f"signoff says: {line.strip()}")


def notes(text, locked):
    """signoff's notes and its row lines other than the locked rows': stretch rows, rows held at other corners."""
    return [line.strip() for line in text.splitlines()
            if "note:" in line or line.startswith("row ") and line.split(",", 1)[0][4:] not in locked]


# worst cases and marks

def worst(values, kind):
    """The worst (where, value) of a list of (where, value); the least for a min bound, the greatest for a max."""
    if not values:
        raise CrossingError("no values to pick a worst from")
    if kind == "min":
        return min(values, key=lambda item: item[1])
    if kind == "max":
        return max(values, key=lambda item: item[1])
    raise CrossingError(f"unknown bound kind {kind!r}")


def mark(value, kind, bound):
    if kind == "min":
        return "met" if value >= bound else "missed"
    if kind == "max":
        return "met" if value <= bound else "missed"
    raise CrossingError(f"unknown bound kind {kind!r}")


def spec_limits(limits):
    """(bench, figure) -> (kind, row) for the locked rows that hold at every corner; the kind picks a worst run."""
    found = {}
    for row in limits.get("spec", []):
        if row.get("stretch") or "corners" in row or "samples" in row:
            continue
        bench, figure = row["figure"].split(".", 1)
        for kind in ("min", "max"):
            if kind in row:
                found[(bench, figure)] = (kind, row["name"])
    return found


def locked_rows(limits, bench):
    return [row for (source, _), (_, row) in limits.items() if source == bench]


def judge(bench, figure, value, verdict=None):
    """Marks of one figure: signoff's verdict on its locked row, then the plan's target."""
    marks = []
    if verdict is not None:
        marks.append(f"{verdict['status']}{' on the schematic' * verdict['schematic']} ({verdict['limit']}, {verdict['name']})")
        if verdict["status"] == "missed":
            return marks
    if (bench, figure) in TARGETS:
        kind, bound, label = TARGETS[(bench, figure)]
        if mark(value, kind, bound) == "missed":
            marks.append("flagged, near the limit" if (bench, figure) == ("stability", "phase_margin_deg")
                         else f"over target ({label})")
        else:
            marks.append("within target")
    return marks


def at_combinations(limits, bench):
    """Each combination of the 'at' parameters that the locked rows of a bench sweep."""
    keys = {}
    for row in limits.get("spec", []):
        if row["figure"].split(".", 1)[0] == bench and "samples" not in row:
            for key, values in row.get("at", {}).items():
                keys.setdefault(key, set()).update(values)
    names = sorted(keys)
    return [dict(zip(names, combo)) for combo in itertools.product(*(sorted(keys[name]) for name in names))]


# running

def run_case(bench, corner, out, runs_expected, locked):
    folder = out / "sim" / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    if bench in SCHEMATIC_BENCHES:
        command.append("--schematic")
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    result = {"bench": bench, "corner": corner, "seconds": round(seconds, 1), "runs": [], "rows": {}, "notes": [],
              "error": None}
    (out / "sim" / f"{bench}.{corner}.out").write_text(done.stdout + done.stderr)
    try:
        if done.returncode not in (0, 1):
            raise CrossingError(f"signoff exited with {done.returncode}: {(done.stderr or done.stdout).strip()[-300:]}")
        check_signoff_output(done.stdout, bench, corner)
        rows = read_rows(done.stdout)
        missing = [row for row in locked if row not in rows or rows[row]["stretch"]]
        if missing:
            raise CrossingError(f"signoff printed no verdict on the locked row {', '.join(missing)}")
        result["rows"] = {row: rows[row] for row in locked}
        result["notes"] = notes(done.stdout, locked)
        for at in runs_expected:
            suffix = "".join(f"_{key}_{value}" for key, value in at.items())
            log = folder / "spec" / bench / f"{corner}{suffix}" / "run.log"
            if not log.is_file():
                raise CrossingError(f"no run log {log}")
            try:
                figures = read_run(bench, log.read_text(errors="replace"))
            except CrossingError as error:
                raise CrossingError(f"{log}: {error}") from None
            result["runs"].append({"at": at, "figures": figures})
    except CrossingError as error:
        result["error"] = str(error)
    return result


def summarise(result, limits):
    """Figures of one bench at one crossing, from its worst run, with their marks.

    The worst run is the one with the worst first figure (phase margin in the
    stability bench); benches with one run have no choice to make.
    """
    bench = result["bench"]
    verdicts = {}
    for (source, figure), (_, row) in limits.items():
        if source == bench:
            if row not in result.get("rows", {}):
                raise CrossingError(f"{result['corner']} {bench}: the figures hold no verdict on row {row}; run it again")
            verdicts[figure] = dict(result["rows"][row], name=row)
    key = FIGURES[bench][0]
    kind = (limits.get((bench, key)) or TARGETS.get((bench, key)) or ("max",))[0]
    where, _ = worst([(index, run["figures"][key]) for index, run in enumerate(result["runs"])], kind)
    run = result["runs"][where]
    return {figure: {"value": run["figures"][figure], "where": where_text(run["at"]),
                     "marks": judge(bench, figure, run["figures"][figure], verdicts.get(figure))}
            for figure in FIGURES[bench]}


def where_text(at):
    return ", ".join(f"{key} {value}" for key, value in at.items())


def short_mark(marks):
    """One word for a table cell: a missed limit first, then a flag, then a missed target."""
    for word, start in (("missed", "missed"), ("near", "flagged"), ("over target", "over target"),
                        ("met", "met"), ("within target", "within target")):
        if any(text.startswith(start) for text in marks):
            return word
    return ""


# (header, bench, figures) of each table's columns
CHANNEL_COLUMNS = [
    ("Settling (us)", "settle", ["settle_us"]),
    ("Overshoot near end rise / fall (%)", "settle", ["overshoot_near_rise_pct", "overshoot_near_fall_pct"]),
    ("Overshoot far end rise / fall (%)", "settle", ["overshoot_far_rise_pct", "overshoot_far_fall_pct"]),
    ("Phase margin (deg)", "stability", ["phase_margin_deg"]),
    ("Start-up (us)", "startup", ["startup_us"]),
    ("Unsafe (ns)", "startup", ["unsafe_ns"]),
    ("Line error (LSB)", "line", ["error_lsb"]),
    ("Release to drive (us)", "line", ["release_to_drive_us"]),
]
BLOCK_COLUMNS = [
    ("Shifter delay rise / fall (ns)", "level_shifter_check", ["delay_rise_ns", "delay_fall_ns"]),
    ("Sensor trip up / down (V)", "vdd_sense_check", ["trip_up_v", "trip_down_v"]),
    ("Sensor unsafe (ns)", "vdd_sense_check", ["unsafe_ns"]),
    ("DAC settling (ns)", "rdac_check", ["settle_worst_ns"]),
    ("Tree Ron code 128 (kOhm)", "rdac_check", ["ron_128_kohm"]),
    ("Share Ron mid (Ohm)", "share_check", ["ron_mid_ohm"]),
    ("Share leakage (nA)", "share_check", ["leak_worst_na"]),
    ("Summing margin (mV)", "summing_check", ["margin_worst_mv"]),
    ("Input gm peak / rails", "gm_check", ["gm_peak_ratio"]),
]


def cell(summary, bench, figures):
    if summary is None:
        return ""
    if "error" in summary:
        return "did not run"
    values = " / ".join(f"{summary[figure]['value']:.3g}" for figure in figures)
    marks = [text for figure in figures for text in summary[figure]["marks"]]
    where = summary[figures[0]]["where"]
    word = short_mark(marks)
    return f"{values}{' (' + where + ')' if where else ''}{' ' + word if word else ''}"


def list_table(headers, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headers] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {item}" if item else "     -" for item in row[1:]]
    return "\n".join(lines) + "\n"


def bench_list(benches):
    if benches == EVERY_BENCH:
        return "all"
    if benches == HIGH_SUPPLY_BENCHES:
        return "stability and the block decks"
    return ", ".join(benches)


def tables(results, limits, corners):
    summaries = {}
    for result in results:
        summaries[(result["corner"], result["bench"])] = (
            {"error": result["error"]} if result["error"] else summarise(result, limits))
    order = [corner for corner in CASES if any(result["corner"] == corner for result in results)]

    def grid(columns):
        return [[corner] + [cell(summaries.get((corner, bench)), bench, figures) for _, bench, figures in columns]
                for corner in order]

    stability_runs = sorted({where_text(run["at"]) for result in results if result["bench"] == "stability"
                             for run in result["runs"]})
    stability = []
    for corner in order:
        result = next((result for result in results if result["corner"] == corner and result["bench"] == "stability"), None)
        by_where = {where_text(run["at"]): run["figures"]["phase_margin_deg"] for run in result["runs"]} if result else {}
        stability.append([corner] + [f"{by_where[where]:.1f}" if where in by_where else "" for where in stability_runs])

    times = [[corner] + [f"{result['seconds']:.0f}" if result else "" for result in
                         (next((item for item in results if item["corner"] == corner and item["bench"] == bench), None)
                          for bench in EVERY_BENCH)] for corner in order]
    failures = [f"- {result['corner']} {result['bench']}: {result['error']}" for result in results if result["error"]]

    described = [[name, corner["process"], f"{corner['temp']:g}", f"{corner['vdd']:g}",
                  f"{corner['params']['vdd_logic']:g}", corner.get("res", "typical"), bench_list(CASES[name])]
                 for name, corner in corners.items() if name in order]
    return "\n".join([
        "Crossings", "", list_table(["Crossing", "Process", "Temp (C)", "VDD2 (V)", "VDD (V)", "Passives", "Benches"], described),
        "Channel benches", "", list_table(["Crossing"] + [column[0] for column in CHANNEL_COLUMNS], grid(CHANNEL_COLUMNS)),
        "Phase margin of every case (deg)", "", list_table(["Crossing"] + stability_runs, stability),
        "Block check decks", "", list_table(["Crossing"] + [column[0] for column in BLOCK_COLUMNS], grid(BLOCK_COLUMNS)),
        "Run time (s)", "", list_table(["Crossing"] + EVERY_BENCH, times),
        "Runs that failed", "", "\n".join(failures) if failures else "none", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=2, help="signoff runs at once, one core each")
    parser.add_argument("--corner", help="only these corners, with commas between them")
    parser.add_argument("--bench", help="only these benches, with commas between them")
    parser.add_argument("--tables", action="store_true", help="only write the tables again from the last run's figures")
    parser.add_argument("--out", default=OUT, help="folder for the runs, the figures and the tables")
    args = parser.parse_args(argv)

    config = tomllib.loads((ROOT / CONFIG).read_text())
    limits_file = tomllib.loads((ROOT / LIMITS).read_text())
    corners = {corner["name"]: corner for corner in config["corner"]}
    if set(corners) != set(CASES):
        raise SystemExit(f"crossings: the configuration's corners and the script's cases differ: {sorted(set(corners) ^ set(CASES))}")
    limits = spec_limits(limits_file)
    chosen_corners = args.corner.split(",") if args.corner else list(CASES)
    chosen_benches = args.bench.split(",") if args.bench else EVERY_BENCH
    unknown = sorted(set(chosen_corners) - set(CASES)) + sorted(set(chosen_benches) - set(EVERY_BENCH))
    if unknown:
        raise SystemExit(f"crossings: no such corner or bench: {', '.join(unknown)}")

    out = ROOT / args.out
    if args.tables:
        results = json.loads((out / "crossings.json").read_text())
        try:
            (out / "crossings_tables.rst").write_text(tables(results, limits, corners))
        except CrossingError as error:
            raise SystemExit(f"crossings: {error}") from None
        return 1 if any(result["error"] for result in results) else 0
    (out / "sim").mkdir(parents=True, exist_ok=True)

    jobs = [(bench, corner) for bench in EVERY_BENCH for corner in chosen_corners
            if bench in chosen_benches and bench in CASES[corner]]
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        results = list(pool.map(lambda job: run_case(*job, out, at_combinations(limits_file, job[0]),
                                                     locked_rows(limits, job[0])), jobs))

    # a partial run replaces its own cases in the last run's figures
    if (args.corner or args.bench) and (out / "crossings.json").is_file():
        done = {(result["corner"], result["bench"]) for result in results}
        results += [result for result in json.loads((out / "crossings.json").read_text())
                    if (result["corner"], result["bench"]) not in done]
    order = {corner: index for index, corner in enumerate(CASES)}
    results.sort(key=lambda result: (order[result["corner"]], EVERY_BENCH.index(result["bench"])))
    (out / "crossings.json").write_text(json.dumps(results, indent=1) + "\n")
    try:
        (out / "crossings_tables.rst").write_text(tables(results, limits, corners))
    except CrossingError as error:
        raise SystemExit(f"crossings: {error}") from None

    failed = [result for result in results if result["error"]]
    for result in results:
        state = f"did not run: {result['error']}" if result["error"] else "ran"
        print(f"{result['corner']} {result['bench']}: {state}, {result['seconds']} s")
        for note in result["notes"]:
            print(f"  {note}")
        if not result["error"]:
            for figure, row in summarise(result, limits).items():
                where = f" ({row['where']})" if row["where"] else ""
                print(f"  {figure} = {row['value']:.4g}{where} {'; '.join(row['marks'])}".rstrip())
    print(f"crossings: tables in {out}/crossings_tables.rst, figures in {out}/crossings.json")
    if failed:
        print(f"crossings: {len(failed)} of {len(results)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
