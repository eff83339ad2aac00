#!/usr/bin/env python3
"""Results table of the model bench, from the logs of its runs at each corner."""

import argparse
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
EDGES = ("code_rise", "code_fall", "release_rise", "release_fall")

# what each line of the bench's log gives: pattern, names of its numbers
LINES = {
    "edge": (rf"^edge (\w+): transistors ({NUMBER}) us, model ({NUMBER}) us$", None),
    "long": (rf"^edge release_long, not in the figure: transistors ({NUMBER}) us, model ({NUMBER}) us$",
             ("transistors_release_long", "model_release_long")),
    "undelayed": (rf"^edge (release_\w+) without dead time: model ({NUMBER}) us, ({NUMBER}) %$", None),
    "parameter": (rf"^parameter (\w+) ({NUMBER})$", None),
    "leakage": (rf"^isolated leakage, buffer and open share switch: ({NUMBER}) nA out of the pad at 0 V,"
                rf" ({NUMBER}) nA into it at VDD2$", ("leak_low_na", "leak_high_na")),
    "shared": (rf"^ramp: far end at release from ({NUMBER}) to ({NUMBER}) V$", ("shared_low", "shared_high")),
    "worst": (r"^ramp: worst settling at code (\d+)$", ("ramp_code",)),
    "end": (rf"^ramp: worst end level from tap plus offset ({NUMBER}) mV \(({NUMBER}) LSB\) at code (\d+),"
            rf" tolerance ({NUMBER}) mV$", ("end_mv", "end_lsb", "end_code", "end_tolerance_mv")),
    "share": (rf"^ramp: worst shared level from the mean of column and neighbour ({NUMBER}) mV"
              rf" \(({NUMBER}) LSB\) at code (\d+), tolerance ({NUMBER}) mV$",
              ("share_mv", "share_lsb", "share_code", "share_tolerance_mv")),
    "figure": (rf"^(slew_rise_vus|slew_fall_vus|ramp_settle_us|settle_error_pct) = ({NUMBER})$", None),
}
PARAMETERS = ("dead_tau_rise", "dead_tau_fall")
# rows of the specification whose limits the table's headers give
LIMIT_ROWS = ("model_agreement", "model_ramp_settle", "model_slew")


class TableError(Exception):
    pass


def read_log(text, where):
    """Every figure of one run's log; each must be there exactly once."""
    found = {}

    def keep(name, value):
        if name in found:
            raise TableError(f"{where}: {name} is given twice")
        try:
            number = float(value)
        except ValueError:
            raise TableError(f"{where}: {name} is {value!r}") from None
        if not math.isfinite(number):
            raise TableError(f"{where}: {name} is {value}")
        found[name] = number

    for line in text.splitlines():
        line = line.strip()
        for kind, (pattern, names) in LINES.items():
            match = re.match(pattern, line)
            if not match:
                continue
            groups = match.groups()
            if kind == "edge":
                keep(f"transistors_{groups[0]}", groups[1])
                keep(f"model_{groups[0]}", groups[2])
            elif kind == "undelayed":
                keep(f"undelayed_{groups[0]}_pct", groups[2])
            elif kind in ("parameter", "figure"):
                if kind == "figure" or groups[0] in PARAMETERS:
                    keep(groups[0], groups[1])
            else:
                for name, value in zip(names, groups):
                    keep(name, value)
            break
    wanted = ([f"{who}_{edge}" for who in ("transistors", "model") for edge in EDGES]
              + [f"undelayed_{edge}_pct" for edge in EDGES[2:]] + list(PARAMETERS)
              + [name for pattern, names in LINES.values() if names for name in names]
              + ["slew_rise_vus", "slew_fall_vus", "ramp_settle_us", "settle_error_pct"])
    missing = [name for name in wanted if name not in found]
    if missing:
        raise TableError(f"{where} lacks {', '.join(missing)}")
    return found


def corners_of(limits):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{limits}: {error}") from None
    corners = [corner.get("name") for corner in data.get("corner", [])]
    if not corners:
        raise TableError(f"{limits} names no corner")
    return corners


def read_config(path, parents=()):
    """A configuration with the [[spec]] rows of the files that it includes.

    An include path is taken from the working folder, as signoff takes it.
    """
    path = Path(path)
    if path.resolve() in parents:
        raise TableError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    included = data.pop("include", [])
    specs = []
    for other in [included] if isinstance(included, str) else included:
        specs += read_config(other, (*parents, path.resolve())).get("spec", [])
    data["spec"] = specs + data.get("spec", [])
    return data


def limits_of(config):
    """'limit 15 %' for each row of LIMIT_ROWS, from its one bound and unit in the configuration."""
    rows = {}
    for row in read_config(config)["spec"]:
        if row.get("name") in rows:
            raise TableError(f"{config}: row {row.get('name')} is given twice")
        rows[row.get("name")] = row
    limits = {}
    for name in LIMIT_ROWS:
        row = rows.get(name)
        if row is None:
            raise TableError(f"{config} has no [[spec]] row {name}")
        bounds = [row[kind] for kind in ("min", "max") if kind in row]
        if len(bounds) != 1 or isinstance(bounds[0], bool) or not isinstance(bounds[0], (int, float)) or not row.get("unit"):
            raise TableError(f"{config}: row {name} needs one number, min or max, and a unit")
        limits[name] = f"limit {bounds[0]:g} {row['unit']}"
    return limits


def read_runs(run, corners):
    """The figures of each corner whose run is in the folder, in the order of the corners."""
    folder = Path(run) / "spec" / "model"
    if not folder.is_dir():
        raise TableError(f"{folder} is not a folder")
    present = sorted(path.name for path in folder.iterdir() if path.is_dir())
    strangers = [name for name in present if name not in corners]
    if strangers:
        raise TableError(f"{folder} holds runs at {', '.join(strangers)}, which are no corners of the limits")
    if not present:
        raise TableError(f"{folder} holds no run")
    runs = {}
    for corner in corners:
        if corner in present:
            log = folder / corner / "command.log"
            try:
                runs[corner] = read_log(log.read_text(), log)
            except OSError as error:
                raise TableError(f"{log}: {error.strerror}") from None
    return runs


def pair(first, second, digits):
    return f"{first:.{digits}f} / {second:.{digits}f}"


ROWS = (
    ("transistors, code rise / fall (us)", lambda f: pair(f["transistors_code_rise"], f["transistors_code_fall"], 3)),
    ("model, code rise / fall (us)", lambda f: pair(f["model_code_rise"], f["model_code_fall"], 3)),
    ("transistors, release rise / fall (us)",
     lambda f: pair(f["transistors_release_rise"], f["transistors_release_fall"], 3)),
    ("model, release rise / fall (us)", lambda f: pair(f["model_release_rise"], f["model_release_fall"], 3)),
    ("``settle_error_pct`` ({model_agreement})", lambda f: f"{f['settle_error_pct']:.1f}"),
    ("release after a long isolation, transistors / model (us)",
     lambda f: pair(f["transistors_release_long"], f["model_release_long"], 3)),
    ("``ramp_settle_us`` ({model_ramp_settle}), at code", lambda f: f"{f['ramp_settle_us']:.3f}, {f['ramp_code']:.0f}"),
    ("ramp, worst end level from tap plus offset (mV), at code",
     lambda f: f"{f['end_mv']:.3g}, {f['end_code']:.0f}"),
    ("ramp, far end at release (V)", lambda f: f"{f['shared_low']:.2f} to {f['shared_high']:.2f}"),
    ("ramp, worst shared level from the mean (mV), at code",
     lambda f: f"{f['share_mv']:.3g}, {f['share_code']:.0f}"),
    ("``slew_vus``, rise / fall ({model_slew})", lambda f: pair(f["slew_rise_vus"], f["slew_fall_vus"], 2)),
    ("``dead_tau_rise`` / ``dead_tau_fall`` (ns)",
     lambda f: f"{f['dead_tau_rise'] * 1e9:.3g} / {f['dead_tau_fall'] * 1e9:.2g}"),
    ("release rise / fall error without dead time (%)",
     lambda f: f"{f['undelayed_release_rise_pct']:+.1f} / {f['undelayed_release_fall_pct']:+.1f}"),
    ("isolated leakage at 0 V / at VDD2 (nA)", lambda f: f"{f['leak_low_na']:.3g} / {f['leak_high_na']:.3g}"),
)


def render(runs, command, made_by, limits):
    corners = list(runs)
    lines = [f".. Generated by `{command}`; do not edit.", "",
             f".. list-table:: Model bench, {made_by}",
             "   :header-rows: 1", ""]
    for entries in [["Figure", *corners]] + [[name.format(**limits), *(form(runs[corner]) for corner in corners)]
                                             for name, form in ROWS]:
        lines.append(f"   * - {entries[0]}")
        lines.extend(f"     - {entry}" for entry in entries[1:])
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff's output folder of the runs (build/signoff/kimo)")
    parser.add_argument("out", help="the reST file to write (doc/model_results.rst)")
    parser.add_argument("--made-by", required=True, help="the command that made the runs, for the caption")
    parser.add_argument("--limits", default="signoff/kimo.limits.toml", help="the limits file whose corners order the columns")
    parser.add_argument("--config", default="signoff/kimo.toml", help="the configuration whose rows give the headers' limits")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 model/model_table.py", *map(shlex.quote, argv)])
    try:
        limits = limits_of(arguments.config)
        text = render(read_runs(arguments.run, corners_of(arguments.limits)), command, arguments.made_by, limits)
    except TableError as error:
        print(f"model_table: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
