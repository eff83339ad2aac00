#!/usr/bin/env python3
"""Datasheet results table from the report of a whole signoff run of the channel.

Status, worst value and where come from signoff's report as it gives them;
the corner columns and the Source column come from the run's values and
netlists."""

import argparse
import csv
import json
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

EXTRACTED = re.compile(r"^\* (\w+), extracted\b", re.MULTILINE)
CELL = re.compile(r"^\* (\w+)\s*$", re.MULTILINE)

# signoff's verdicts: an item's status, its text "VALUE UNIT (LIMITS) at WHERE;
# N values from ...", and the note that it writes for a stretch row
STATUS = {"pass": "met", "fail": "missed", "error": "not run"}
WHERE = re.compile(r"\) at (.+?)(?:; \d+ values from .*)?$")
STRETCH = re.compile(r"^stretch row (\S+), ([^:]+): (.*)$")
# signoff words a result "on the schematic" where any block of its bench has no
# layout; the Source column names which blocks were extracted.

# The model bench's own figures come from the model, fitted to the blocks
# that the bench simulated or compared with them; its slew is the blocks'.
MODEL_SOURCES = {
    "model.ramp_settle_us": "model (Verilog-A), fitted to {}",
    "model.settle_error_pct": "model against {}",
}

# Benches that simulate no corner (signoff labels their values "configured"),
# and what they run instead of a SPICE netlist.
NO_CORNER = "configured"
NO_CORNER_SOURCES = {
    "sequencer": "RTL in Icarus",
    "flow": "routed sequencer, sky130hd, its own slow and fast corners",
}


class TableError(Exception):
    pass


class Row:
    """One row of the specification, with its values at every corner."""

    def __init__(self, spec):
        try:
            self.name = spec["name"]
            self.figure = spec["figure"]
        except KeyError as error:
            raise TableError(f"a row of the limits has no {error.args[0]}") from None
        self.bench = self.figure.split(".")[0]
        self.about = spec.get("about", self.name)
        self.unit = spec.get("unit", "")
        self.minimum = spec.get("min")
        self.maximum = spec.get("max")
        if (self.minimum is None) == (self.maximum is None):
            raise TableError(f"row {self.name} needs exactly one of min and max")
        self.stretch = bool(spec.get("stretch", False))
        self.values = []

    def limit(self):
        bound = f"at least {number(self.minimum)}" if self.minimum is not None else f"at most {number(self.maximum)}"
        return f"{bound} {self.unit}".strip()

    def worse(self, value, than):
        """True where value is worse than than, for this row's bound."""
        return value < than if self.minimum is not None else value > than

    def worst(self, values):
        worst = None
        for entry in values:
            if worst is None or self.worse(entry["value"], worst["value"]):
                worst = entry
        return worst


def number(value):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return ""
    if value == 0:
        return "0"
    return f"{value:.4g}" if abs(value) >= 1e-3 else f"{value:.3g}"


def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None


def read_limits(path):
    """Corners and rows of a limits file, or of a configuration and the files it includes.

    An include is named from the project's root, the folder above the
    configuration's own folder, as signoff reads it."""
    data = load_toml(path)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    root = Path(path).resolve().parent.parent
    specs, corners = [], []
    for include in includes:
        included = load_toml(root / include)
        corners += included.get("corner", [])
        specs += included.get("spec", [])
    corners = [corner.get("name") for corner in corners + data.get("corner", [])]
    rows = [Row(spec) for spec in specs + data.get("spec", [])]
    if not corners or not rows:
        raise TableError(f"{path}: no corners or no rows")
    names = [row.name for row in rows]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise TableError(f"{path}: rows named twice: {', '.join(repeated)}")
    return corners, rows


def read_report(path):
    """The report's spec items by name, and the notes of its spec check."""
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is garbled: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise TableError(f"{path} holds no checks")
    if report.get("verdict") == "PARTIAL" or "spec" in report.get("not_run", []):
        raise TableError(f"{path} comes from a partial run (verdict {report.get('verdict')}), not a whole one")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) or not isinstance(spec.get("notes", []), list):
        raise TableError(f"{path} has no spec check")
    if not isinstance(report.get("figures", {}), dict):
        raise TableError(f"{path}: its figures are garbled")
    items = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or item.get("status") not in STATUS \
                or not isinstance(item.get("text", ""), str):
            raise TableError(f"{path}: a spec item is garbled: {item!r}")
        items[item["name"]] = item
    return report, items, spec.get("notes", [])


def read_values(path, rows, corners):
    by_name = {row.name: row for row in rows}
    try:
        with open(path, newline="") as table:
            reader = csv.DictReader(table)
            if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
                raise TableError(f"{path} lacks the columns row, where, value, unit and netlist")
            for number, line in enumerate(reader, 2):
                row = by_name.get(line["row"])
                if row is None:
                    raise TableError(f"{path}: line {number} names row {line['row']!r}, which the limits lack")
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: line {number} holds no number: {line['value']!r}") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}: line {number} holds {value}")
                corner = (line["where"] or "").replace(",", " ").split(" ")[0]
                if corner not in corners:
                    raise TableError(f"{path}: line {number} is at {line['where']!r}, at no corner of the limits")
                row.values.append({"value": value, "where": line["where"], "corner": corner, "netlist": line["netlist"]})
    except OSError as error:
        raise TableError(f"{path}: {error}") from None


def source(run_folder, bench, netlists):
    """Which blocks the bench simulated extracted, from the cells of its runs,
    or what a bench at no corner runs instead."""
    if netlists == {NO_CORNER}:
        return NO_CORNER_SOURCES.get(bench, "the bench's own, no corner")
    kinds = set()
    for cells in sorted((run_folder / "spec" / bench).glob("*/cells.spice")):
        text = cells.read_text(errors="replace")
        extracted = sorted(set(EXTRACTED.findall(text)))
        everything = set(CELL.findall(text)) | set(extracted)
        if not extracted:
            kinds.add("schematic")
        elif set(extracted) == everything:
            kinds.add("extracted")
        else:
            kinds.add(f"{', '.join(extracted)} extracted, other blocks schematic")
    if len(kinds) > 1:
        raise TableError(f"the runs of bench {bench} simulated different netlists: {sorted(kinds)}")
    if kinds:
        return kinds.pop()
    labels = {"layout": "extracted"}
    return ", ".join(sorted({labels.get(netlist, netlist) for netlist in netlists}))


def where(text):
    """The point of the worst value in a verdict's text, "" where it names none."""
    found = WHERE.search(text)
    return found.group(1) if found else ""


def verdict(row, items, notes):
    """Status and where of a row, as the report gives them."""
    if row.stretch:
        for note in notes:
            found = STRETCH.match(str(note))
            if found and found.group(1) == row.name:
                words = found.group(2).removesuffix(" on the schematic")
                return f"{words} (stretch)", where(found.group(3))
        raise TableError(f"the report has no note for stretch row {row.name}")
    item = items.get(row.name)
    if item is None:
        raise TableError(f"the report has no spec item for row {row.name}")
    text = item.get("text", "")
    words = STATUS[item["status"]]
    if item.get("pending"):
        words = "pending" if not where(text) else f"{words}, pending"
    return words, where(text)


def figure(report, row):
    """The report's figure for a row, its worst value."""
    figures = report.get("figures", {})
    value = figures.get(f"spec.{row.name}", figures.get(f"spec.{row.name}.schematic"))
    if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)):
        raise TableError(f"the report's figure for row {row.name} is garbled: {value!r}")
    return value


def model_source(figure, simulated):
    """A row's Source from what its bench simulated: for the model's own
    figures, that the model was fitted to it or compared with it. The README's
    tables (tools/readme_results.py) take the same words from here."""
    form = MODEL_SOURCES.get(figure)
    return form.format(simulated) if form else simulated


def row_source(row, run_folder, netlists):
    """The Source column: what the bench simulated, and for the model's own
    figures, that the model was fitted to it or compared with it."""
    return model_source(row.figure, source(run_folder, row.bench, netlists))


def build(report_path, limits_path):
    report_path = Path(report_path)
    run_folder = report_path.parent
    corners, rows = read_limits(limits_path)
    report, items, notes = read_report(report_path)
    read_values(run_folder / "spec" / "values.csv", rows, corners)
    table = []
    for row in rows:
        status, at = verdict(row, items, notes)
        worst = figure(report, row)
        netlists = {entry["netlist"] for entry in row.values}
        if NO_CORNER in netlists and len(netlists) > 1:
            raise TableError(f"row {row.name} mixes values at no corner with values at corners")
        no_corner = netlists == {NO_CORNER}
        if no_corner:
            at_corner = dict.fromkeys(corners)
        else:
            at_corner = {corner: row.worst([entry for entry in row.values if entry["corner"] == corner]) for corner in corners}
        table.append({
            "row": row.about + (" (stretch)" if row.stretch and "stretch" not in row.about.lower() else ""),
            "limit": row.limit(),
            "corners": [number(at_corner[corner]["value"]) if at_corner[corner] else "" for corner in corners],
            "worst": number(worst),
            "where": "no corner" if no_corner and at else at,
            "status": status,
            "bench": row.bench,
            "source": row_source(row, run_folder, netlists) if row.values else "",
        })
    return report, corners, table


def cell(text):
    return str(text).replace("\n", " ").replace("|", "/") or " "


def render(report, corners, table, command):
    header = ["Row", "Limit", *corners, "Worst", "Where", "Status", "Bench", "Source"]
    lines = [
        f".. Generated by `{command}`; do not edit.",
        "",
        f".. list-table:: Results of ``signoff run signoff/kimo.toml`` (signoff {report.get('version', '')}, verdict {report.get('verdict', '')})",
        "   :header-rows: 1",
        "",
    ]
    for entries in [header] + [[row["row"], row["limit"], *row["corners"], row["worst"], row["where"], row["status"], row["bench"], row["source"]] for row in table]:
        lines.append(f"   * - {cell(entries[0])}")
        lines.extend(f"     - {cell(entry)}" for entry in entries[1:])
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", help="report.json of a whole signoff run (build/signoff/kimo/report.json)")
    parser.add_argument("out", help="the reST file to write (doc/datasheet_results.rst)")
    parser.add_argument("--limits", default="signoff/kimo.toml",
                        help="the configuration of the run, whose include is followed, or a limits file")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 tools/datasheet_table.py", *map(shlex.quote, argv)])
    try:
        report, corners, table = build(arguments.report, arguments.limits)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(render(report, corners, table, command))
    print(f"wrote {arguments.out} with {len(table)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
