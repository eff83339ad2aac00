import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = CASES / "datasheet_limits.toml"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_table  # noqa: E402


def table(case):
    report, corners, rows = datasheet_table.build(CASES / case / "report.json", LIMITS)
    return corners, {row["row"]: row for row in rows}


def generate(report, out):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet_table.py"), str(report), str(out), "--limits", str(LIMITS)],
                          capture_output=True, text=True)


def copy_case(tmp_path, case="datasheet_run"):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    return folder


@pytest.mark.parametrize("case, corners, where", [
    ("datasheet_run", ["1.2", "1.8"], "ss_hot"),
    ("datasheet_run_swapped", ["1.8", "1.2"], "tt"),
])
def test_max_row_shows_the_largest_at_each_corner_in_either_order(case, corners, where):
    names, rows = table(case)
    settle = rows["Settling at the far end"]
    assert names == ["tt", "ss_hot"]
    assert settle["corners"] == corners
    assert settle["worst"] == "1.8" and settle["where"] == where
    assert settle["limit"] == "at most 2.5 us" and settle["status"] == "met"


@pytest.mark.parametrize("case, corners, where", [
    ("datasheet_run", ["50", "60"], "tt code=255"),
    ("datasheet_run_swapped", ["60", "50"], "ss_hot code=255"),
])
def test_min_row_shows_the_smallest_at_each_corner_in_either_order(case, corners, where):
    _, rows = table(case)
    margin = rows["Phase margin"]
    assert margin["corners"] == corners
    assert margin["worst"] == "50" and margin["where"] == where
    assert margin["limit"] == "at least 45 deg"


def edit_report(folder, change):
    report = json.loads((folder / "report.json").read_text())
    change(report)
    (folder / "report.json").write_text(json.dumps(report))


def item(report, name):
    return next(entry for entry in report["checks"]["spec"]["items"] if entry["name"] == name)


def test_status_worst_and_where_are_the_reports(tmp_path):
    folder = copy_case(tmp_path)

    def change(report):
        item(report, "settle").update(status="fail", text="2.7 us (at most 2.5) at tt; 2 values from 1.2 to 2.7")
        report["figures"]["spec.settle"] = 2.7
    edit_report(folder, change)
    _, _, rows = datasheet_table.build(folder / "report.json", LIMITS)
    settle = {row["row"]: row for row in rows}["Settling at the far end"]
    assert (settle["worst"], settle["where"], settle["status"]) == ("2.7", "tt", "missed")
    assert settle["corners"] == ["1.2", "1.8"]


def test_source_and_bench_come_from_each_benchs_runs():
    _, rows = table("datasheet_run")
    assert rows["Settling at the far end"]["source"] == "kimo_buffer extracted, other blocks schematic"
    assert rows["Settling at the far end"]["bench"] == "settle"
    assert rows["Phase margin"]["source"] == "schematic"
    assert rows["Phase margin"]["bench"] == "stability"


def add_model(folder):
    """Values, runs and report items of the model bench's three rows."""
    for corner in ("tt", "ss_hot"):
        run = folder / "spec" / "model" / corner
        run.mkdir(parents=True)
        (run / "cells.spice").write_text((folder / "spec" / "settle" / corner / "cells.spice").read_text())
    figures = {"model_agreement": ("8.1", "11.2", "%"), "model_ramp_settle": ("1.16", "1.4", "us"),
               "model_slew": ("6.1", "5.1", "V/us")}
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text() + "".join(
        f"{name},{corner},{value},{unit},schematic\n"
        for name, (tt, ss_hot, unit) in figures.items() for corner, value in (("tt", tt), ("ss_hot", ss_hot))))

    def change(report):
        items = report["checks"]["spec"]["items"]
        items[:] = [entry for entry in items if entry["name"] != "model_agreement"]
        for name, (_, ss_hot, unit) in figures.items():
            items.append({"name": name, "status": "pass", "text": f"{ss_hot} {unit} (limits) at ss_hot; 2 values from 1 to 2"})
            report["figures"][f"spec.{name}"] = float(ss_hot)
    edit_report(folder, change)


def test_model_rows_say_what_the_model_was_fitted_to_or_compared_with(tmp_path):
    folder = copy_case(tmp_path)
    add_model(folder)
    _, _, rows = datasheet_table.build(folder / "report.json", CASES / "datasheet_config" / "model.toml")
    rows = {row["row"]: row for row in rows}
    blocks = "kimo_buffer extracted, other blocks schematic"
    assert rows["Model agreement"]["source"] == f"model against {blocks}"
    assert rows["Model ramp settling"]["source"] == f"model (Verilog-A), fitted to {blocks}"
    assert rows["Model bench slew"]["source"] == blocks
    assert rows["Model agreement"]["status"] == "met" and rows["Model agreement"]["where"] == "ss_hot"


@pytest.mark.parametrize("case, where", [("datasheet_run", "ss_hot"), ("datasheet_run_swapped", "tt")])
def test_pending_and_stretch_rows(case, where):
    _, rows = table(case)
    assert rows["Model agreement"]["status"] == "pending"
    assert rows["Model agreement"]["worst"] == ""
    stretch = rows["Settling stretch goal"]
    assert (stretch["status"], stretch["worst"], stretch["where"]) == ("missed (stretch)", "1.8", where)


def test_written_file_says_how_it_was_made(tmp_path):
    out = tmp_path / "results.rst"
    done = generate(CASES / "datasheet_run" / "report.json", out)
    assert done.returncode == 0, done.stderr
    first = out.read_text().splitlines()[0]
    assert first.startswith(".. Generated by `python3 tools/datasheet_table.py ")
    assert "datasheet_run/report.json" in first
    assert "   * - Settling at the far end" in out.read_text()


@pytest.mark.parametrize("case, message", [
    ("datasheet_garbled", "garbled"),
    ("datasheet_partial", "partial"),
    ("no_such_case", "No such file"),
])
def test_bad_report_fails(tmp_path, case, message):
    out = tmp_path / "results.rst"
    done = generate(CASES / case / "report.json", out)
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()


def test_garbled_value_fails(tmp_path):
    folder = copy_case(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("settle,ss_hot,1.8,", "settle,ss_hot,1.8x,"))
    with pytest.raises(datasheet_table.TableError, match="no number"):
        datasheet_table.build(folder / "report.json", LIMITS)


def test_missing_values_fail(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet_table.TableError, match="No such file"):
        datasheet_table.build(folder / "report.json", LIMITS)


def test_row_without_a_report_item_fails(tmp_path):
    folder = copy_case(tmp_path)

    def change(report):
        report["checks"]["spec"]["items"] = [entry for entry in report["checks"]["spec"]["items"] if entry["name"] != "settle"]
    edit_report(folder, change)
    with pytest.raises(datasheet_table.TableError, match="no spec item for row settle"):
        datasheet_table.build(folder / "report.json", LIMITS)


def test_stretch_row_without_its_note_fails(tmp_path):
    folder = copy_case(tmp_path)
    edit_report(folder, lambda report: report["checks"]["spec"].update(notes=[]))
    with pytest.raises(datasheet_table.TableError, match="no note for stretch row settle_stretch"):
        datasheet_table.build(folder / "report.json", LIMITS)


@pytest.mark.parametrize("change, message", [
    (lambda report: item(report, "settle").update(status="passed"), "a spec item is garbled"),
    (lambda report: item(report, "settle").pop("name"), "a spec item is garbled"),
    (lambda report: report["figures"].update({"spec.settle": "1.8"}), "figure for row settle is garbled"),
    (lambda report: report["figures"].update({"spec.settle": float("nan")}), "figure for row settle is garbled"),
])
def test_garbled_report_entry_fails(tmp_path, change, message):
    folder = copy_case(tmp_path)
    edit_report(folder, change)
    with pytest.raises(datasheet_table.TableError, match=message):
        datasheet_table.build(folder / "report.json", LIMITS)


CONFIG = CASES / "datasheet_config"


def add_own_slew(folder, rise_first):
    """Values and a report item for the configuration's own row, unequal, in either order."""
    values = folder / "spec" / "values.csv"
    pairs = [("tt", "6.1"), ("ss_hot", "5.1")]
    if not rise_first:
        pairs.reverse()
    values.write_text(values.read_text() + "".join(f"own_slew,{corner},{value},V/us,schematic\n" for corner, value in pairs))
    report = json.loads((folder / "report.json").read_text())
    report["checks"]["spec"]["items"].append({"name": "own_slew", "status": "pass",
                                              "text": "5.1 V/us (at least 4.6) at ss_hot; 2 values from 5.1 to 6.1"})
    report["figures"]["spec.own_slew"] = 5.1
    (folder / "report.json").write_text(json.dumps(report))


@pytest.mark.parametrize("rise_first", [True, False])
def test_configuration_adds_its_own_rows_to_the_included_ones(tmp_path, rise_first):
    folder = copy_case(tmp_path)
    add_own_slew(folder, rise_first)
    _, corners, rows = datasheet_table.build(folder / "report.json", CONFIG / "kimo.toml")
    assert corners == ["tt", "ss_hot"]
    rows = {row["row"]: row for row in rows}
    assert "Settling at the far end" in rows
    own = rows["Own slew row"]
    assert own["worst"] == "5.1" and own["where"] == "ss_hot" and own["status"] == "met"
    assert own["limit"] == "at least 4.6 V/us"


def test_own_row_values_fail_against_the_limits_alone(tmp_path):
    folder = copy_case(tmp_path)
    add_own_slew(folder, True)
    with pytest.raises(datasheet_table.TableError, match="which the limits lack"):
        datasheet_table.build(folder / "report.json", LIMITS)


@pytest.mark.parametrize("config, message", [
    ("repeated.toml", "rows named twice: settle"),
    ("missing.toml", "No such file"),
])
def test_bad_configuration_fails(config, message):
    with pytest.raises(datasheet_table.TableError, match=message):
        datasheet_table.build(CASES / "datasheet_run" / "report.json", CONFIG / config)


def add_logic(folder, netlists):
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text() + "".join(f"logic_bench,{corner},0.0,,{netlist}\n" for corner, netlist in netlists))
    report = json.loads((folder / "report.json").read_text())
    report["checks"]["spec"]["items"].append({"name": "logic_bench", "status": "pass", "text": "0 (at most 0) at tt"})
    report["figures"]["spec.logic_bench"] = 0.0
    (folder / "report.json").write_text(json.dumps(report))


def test_row_at_no_corner_names_what_ran(tmp_path):
    folder = copy_case(tmp_path)
    add_logic(folder, [("tt", "configured")])
    _, _, rows = datasheet_table.build(folder / "report.json", CONFIG / "logic.toml")
    logic = {row["row"]: row for row in rows}["Sequencer mismatches"]
    assert logic["corners"] == ["", ""]
    assert logic["worst"] == "0" and logic["where"] == "no corner"
    assert logic["source"] == "RTL in Icarus" and logic["status"] == "met"


def test_row_mixing_no_corner_and_corners_fails(tmp_path):
    folder = copy_case(tmp_path)
    add_logic(folder, [("tt", "configured"), ("ss_hot", "schematic")])
    with pytest.raises(datasheet_table.TableError, match="mixes values at no corner"):
        datasheet_table.build(folder / "report.json", CONFIG / "logic.toml")


# plot inputs

import datasheet_plots  # noqa: E402


def test_crossings_find_each_edge_in_its_direction():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert datasheet_plots.crossings(times, values, 0.25, falling=False) == pytest.approx([0.25])
    assert datasheet_plots.crossings(times, values, 0.25, falling=True) == pytest.approx([2.75])


def test_wrdata_columns_are_read_by_name(tmp_path):
    path = tmp_path / "plot.txt"
    path.write_text(" time v(out) v(far)\n 0.0 0.2 0.2\n 1e-6 4.8 4.7\n")
    columns = datasheet_plots.read_columns(path)
    assert columns["v(far)"] == [0.2, 4.7] and columns["time"] == [0.0, 1e-6]


@pytest.mark.parametrize("text, message", [
    (" time v(out)\n 0.0 0.2\n 1e-6 4.8x\n", "no numbers"),
    (" time v(out)\n 0.0 0.2\n 1e-6\n", "fields"),
    (" time v(out)\n", "fewer than two rows"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "plot.txt"
    path.write_text(text)
    with pytest.raises(datasheet_plots.PlotError, match=message):
        datasheet_plots.read_columns(path)


def test_missing_run_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet_plots.py"), str(tmp_path / "none"), str(tmp_path / "plots")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "No such file" in done.stderr
    assert not (tmp_path / "plots").exists()
