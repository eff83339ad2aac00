import importlib.util
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossings = load("crossings", ROOT / "tools" / "crossings.py")
CrossingError = crossings.CrossingError
LIMITS_FILE = tomllib.loads((ROOT / crossings.LIMITS).read_text())
LIMITS = crossings.spec_limits(LIMITS_FILE)

SETTLE_LOG = """Circuit: kimo settle
Doing analysis at TEMP = -30.000000 and TNOM = 27.000000
enter_a             =  3.014500e-06
settle_code_rise_us = 2.0143000000e+00
settle_code_fall_us = 1.9560000000e+00
settle_release_rise_us = 2.0497000000e+00
settle_release_fall_us = 1.6800000000e+00
settle_us = 2.0497000000e+00
slew_rise_vus = 7.4405000000e+00
slew_fall_vus = 8.4232000000e+00
overshoot_near_rise_pct = 4.0134000000e+00
overshoot_near_fall_pct = -2.3012000000e+00
overshoot_far_rise_pct = 1.2000000000e+00
overshoot_far_fall_pct = 2.0000000000e-01
"""

RDAC_LOG = """string_resistance_kohm = 141.711
static code 0 error_lsb 8.3336E-05
ron code 0 kohm 17.1488
ron code 128 kohm 21.0518
ron code 180 kohm 31.068
ron code 255 kohm 26.9248
settle from 255 to 128 ns 282.873 end_error_lsb 0.0315863
static_error_max_lsb = 0.000626321
settle_worst_ns = 282.873 from 255 to 128
"""


def stability_log(margin, crossing):
    return f"crossing_hz         =  {crossing:e}\nphase_margin_deg = {margin:.10e}\n"


# figures read from a log

def test_settle_figures_keep_value_and_sign():
    found = crossings.read_run("settle", SETTLE_LOG)
    assert found["settle_us"] == pytest.approx(2.0497)
    assert found["overshoot_near_rise_pct"] == pytest.approx(4.0134)
    assert found["overshoot_near_fall_pct"] == pytest.approx(-2.3012)
    assert found["overshoot_far_rise_pct"] == pytest.approx(1.2)


def test_meas_and_print_of_one_figure_agree():
    text = "trip_up_v           =  1.145451e+00\ntrip_up_v = 1.1454510000e+00\n"
    assert crossings.read_figures(text, ["trip_up_v"]) == {"trip_up_v": pytest.approx(1.145451)}


def test_a_figure_printed_with_two_values_fails():
    with pytest.raises(CrossingError, match="twice"):
        crossings.read_figures("error_lsb = 0.2\nerror_lsb = 0.4\n", ["error_lsb"])


def test_a_missing_figure_fails():
    with pytest.raises(CrossingError, match="overshoot_far_fall_pct"):
        crossings.read_run("settle", SETTLE_LOG.replace("overshoot_far_fall_pct", "overshoot_far_fell_pct"))


@pytest.mark.parametrize("value", ["abc", "nan", "2.0.4"])
def test_a_garbled_figure_fails(value):
    with pytest.raises(CrossingError):
        crossings.read_run("settle", SETTLE_LOG.replace("settle_us = 2.0497000000e+00", f"settle_us = {value}"))


def test_an_ngspice_error_fails_the_run():
    with pytest.raises(CrossingError, match="reports"):
        crossings.read_run("settle", SETTLE_LOG + "Error: measure  enter_c  failed!\n")


def test_dac_deck_lines_become_figures():
    found = crossings.read_run("rdac_check", RDAC_LOG)
    assert found["ron_128_kohm"] == pytest.approx(21.0518)
    assert found["ron_180_kohm"] == pytest.approx(31.068)
    assert found["settle_worst_ns"] == pytest.approx(282.873)
    assert found["unsettled_steps"] == 0


def test_unsettled_dac_steps_are_counted():
    text = RDAC_LOG + "settle from 0 to 180 NOT SETTLED within the run\nsettle from 255 to 128 NOT SETTLED within the run\n"
    assert crossings.read_run("rdac_check", text)["unsettled_steps"] == 2


def test_garbled_or_missing_resistance_fails():
    with pytest.raises(CrossingError, match="garbled"):
        crossings.read_run("rdac_check", RDAC_LOG.replace("kohm 21.0518", "kohm 21.05x"))
    with pytest.raises(CrossingError, match="ron_255_kohm"):
        crossings.read_run("rdac_check", RDAC_LOG.replace("ron code 255", "ron cod 255"))


# signoff's own lines

def test_figure_lines_rows_and_notes_pass():
    text = ("stability sf_cold code=255 lumped=0: crossing_hz=1.6e+06, phase_margin_deg=55.7\n"
            "row phase_margin, met on the schematic: 55.7 deg (at least 45)\n"
            "note: an operating point converged only by ngspice's transient fallback\n"
            "Not a sign-off. Schematic of kimo_bias; runs in build/x/spec\n")
    crossings.check_signoff_output(text, "stability", "sf_cold")


def test_a_shortened_figure_line_passes():
    crossings.check_signoff_output("settle sf_cold: settle_us=1.45, far_max_c=4.8452 and 5 more\n", "settle", "sf_cold")


def test_a_voided_run_fails():
    text = ("share_check sf_cold: the deck ran at 27 C, not -30 C: take out its own temperature\n"
            "Not a sign-off. Schematic of kimo_share; runs in build/x/spec\n")
    with pytest.raises(CrossingError, match="27 C"):
        crossings.check_signoff_output(text, "share_check", "sf_cold")


# worst cases and marks

@pytest.mark.parametrize("values", [[("a", 47.3), ("b", 55.0)], [("b", 55.0), ("a", 47.3)]])
def test_worst_margin_is_the_least_in_either_order(values):
    assert crossings.worst(values, "min") == ("a", 47.3)


@pytest.mark.parametrize("values", [[("a", 2.05), ("b", 1.2)], [("b", 1.2), ("a", 2.05)]])
def test_worst_settling_is_the_greatest_in_either_order(values):
    assert crossings.worst(values, "max") == ("a", 2.05)


def test_worst_of_nothing_fails():
    with pytest.raises(CrossingError):
        crossings.worst([], "max")


def test_locked_rows_are_those_that_hold_at_every_corner():
    assert LIMITS[("settle", "settle_us")] == ("max", "settle")
    assert LIMITS[("stability", "phase_margin_deg")] == ("min", "phase_margin")
    assert LIMITS[("startup", "unsafe_ns")] == ("max", "startup_safe")
    assert LIMITS[("startup", "startup_us")] == ("max", "startup")
    assert LIMITS[("line", "error_lsb")] == ("max", "function")
    assert ("quiescent", "idd2_ua") not in LIMITS
    assert crossings.locked_rows(LIMITS, "settle") == ["settle"]
    assert sorted(crossings.locked_rows(LIMITS, "startup")) == ["startup", "startup_safe"]
    assert crossings.locked_rows(LIMITS, "share_check") == []


# signoff's verdicts on the rows

SETTLE_MET = "row settle, met on the schematic: 1.81103 us (at most 2.5) at ss_hot"
MARGIN_MISSED = ("row phase_margin, missed on the schematic: 41.2 deg (at least 45) at ff_hot code=128 lumped=0; "
                 "6 values from 41.2 to 63.5, 1 outside")
STRETCH_NOTE = "note: stretch row settle_stretch, missed on the schematic: 1.81103 us (at most 1.5) at ss_hot"


def test_a_met_row_line_is_read():
    assert crossings.read_rows(SETTLE_MET + "\n")["settle"] == {
        "status": "met", "schematic": True, "stretch": False, "value": pytest.approx(1.81103), "unit": "us",
        "limit": "at most 2.5", "where": "ss_hot", "line": SETTLE_MET}


def test_a_missed_row_line_over_its_cases_is_read():
    row = crossings.read_rows(MARGIN_MISSED + "\n")["phase_margin"]
    assert (row["status"], row["value"], row["unit"], row["limit"]) == ("missed", pytest.approx(41.2), "deg", "at least 45")
    assert row["where"] == "ff_hot code=128 lumped=0"


def test_a_stretch_note_is_read_as_a_stretch_row():
    row = crossings.read_rows(STRETCH_NOTE + "\n")["settle_stretch"]
    assert (row["status"], row["stretch"], row["limit"]) == ("missed", True, "at most 1.5")


def test_a_row_without_a_unit_or_off_the_schematic_is_read():
    row = crossings.read_rows("row failures, met: 0 (at most 0) at tt\n")["failures"]
    assert (row["status"], row["schematic"], row["unit"], row["value"]) == ("met", False, "", 0.0)


@pytest.mark.parametrize("line", [
    "row settle, met on the schematic: 1.81103 us at ss_hot",
    "row settle, passed on the schematic: 1.81103 us (at most 2.5) at ss_hot",
    "row settle, met on the schematic: nan us (at most 2.5) at ss_hot",
    "row settle, met on the schematic: 1.81103 us (at most 2.5)",
    "row settle met on the schematic: 1.81103 us (at most 2.5) at ss_hot",
    "row settle, met on the schematic: 1.81103 us (about 2.5) at ss_hot",
])
def test_an_unreadable_row_line_fails(line):
    with pytest.raises(CrossingError, match="unreadable row line"):
        crossings.read_rows(f"{line}\n")


def test_an_unmeasured_or_repeated_row_fails():
    with pytest.raises(CrossingError, match="did not measure row settle"):
        crossings.read_rows("row settle, not measured: the deck printed no settle_us\n")
    with pytest.raises(CrossingError, match="twice"):
        crossings.read_rows(f"{SETTLE_MET}\n{SETTLE_MET}\n")


def verdict(line):
    name, row = next(iter(crossings.read_rows(line + "\n").items()))
    return dict(row, name=name)


def test_a_met_row_marks_its_figure_met():
    assert crossings.judge("settle", "settle_us", 1.81103, verdict(SETTLE_MET)) == [
        "met on the schematic (at most 2.5, settle)"]


@pytest.mark.parametrize("value", [1.5e-6, -3.0, 2.6])
def test_the_mark_of_a_locked_row_is_signoffs_not_the_scripts(value):
    missed = SETTLE_MET.replace("met", "missed")
    assert crossings.judge("settle", "settle_us", value, verdict(missed))[0].startswith("missed")
    assert crossings.judge("settle", "settle_us", value, verdict(SETTLE_MET))[0].startswith("met")


@pytest.mark.parametrize("value, line, words", [
    (41.2, MARGIN_MISSED, ["missed"]),
    (47.3, MARGIN_MISSED.replace("missed", "met"), ["met", "flagged"]),
    (49.0, MARGIN_MISSED.replace("missed", "met"), ["met", "within target"]),
])
def test_phase_margin_marks(value, line, words):
    marks = crossings.judge("stability", "phase_margin_deg", value, verdict(line))
    assert [mark.split(" (")[0].split(",")[0].replace(" on the schematic", "") for mark in marks] == words


def test_overshoot_target_and_its_sign():
    assert crossings.judge("settle", "overshoot_near_rise_pct", 4.0) == ["over target (plan: overshoot under 1 % of the step)"]
    assert crossings.judge("settle", "overshoot_far_fall_pct", 0.5) == ["within target"]
    assert crossings.judge("settle", "overshoot_near_rise_pct", -2.0) == ["within target"]


@pytest.mark.parametrize("value, word", [(99.0, "over target"), (101.0, "within target"), (-20.0, "over target")])
def test_summing_margin_target(value, word):
    assert crossings.judge("summing_check", "margin_worst_mv", value)[0].startswith(word)


@pytest.mark.parametrize("value, word", [(0.21, "over target"), (0.19, "within target")])
def test_release_to_drive_target(value, word):
    assert crossings.judge("line", "release_to_drive_us", value)[0].startswith(word)


SUMMING_LOG = """follower_error_mv_code0 = -0.12
follower_error_mv_code128 = 0.05
follower_error_mv_code255 = 0.31
margin_worst_mv = 134.2
"""


def test_summing_figures_keep_value_and_sign():
    found = crossings.read_run("summing_check", SUMMING_LOG)
    assert found["margin_worst_mv"] == pytest.approx(134.2)
    assert found["follower_error_mv_code0"] == pytest.approx(-0.12)


def test_summing_log_without_its_margin_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.read_run("summing_check", SUMMING_LOG.replace("margin_worst_mv", "margin_worst"))


def test_short_marks_put_a_miss_first():
    assert crossings.short_mark(["met (limit 45)", "flagged, near the limit"]) == "near"
    assert crossings.short_mark(["over target (plan)", "missed (limit 2.5)"]) == "missed"
    assert crossings.short_mark(["within target"]) == "within target"
    assert crossings.short_mark([]) == ""


MARGIN_MET = "row phase_margin, met on the schematic: 47.3 deg (at least 45) at sf_cold code=1 lumped=0; 2 values from 47.3 to 55"


@pytest.mark.parametrize("order", [[47.3, 55.0], [55.0, 47.3]])
def test_summary_reports_the_worst_run_whole(order):
    runs = [{"at": {"code": index, "lumped": 0}, "figures": crossings.read_run("stability", stability_log(margin, 1e6 * margin))}
            for index, margin in enumerate(order)]
    rows = crossings.read_rows(MARGIN_MET + "\n")
    summary = crossings.summarise({"bench": "stability", "corner": "sf_cold", "runs": runs, "rows": rows}, LIMITS)
    assert summary["phase_margin_deg"]["value"] == pytest.approx(47.3)
    assert summary["crossing_hz"]["value"] == pytest.approx(47.3e6)
    assert summary["phase_margin_deg"]["where"] == f"code {order.index(47.3)}, lumped 0"
    assert summary["phase_margin_deg"]["marks"] == ["met on the schematic (at least 45, phase_margin)", "flagged, near the limit"]


def test_summary_without_the_verdict_of_a_locked_row_fails():
    runs = [{"at": {"code": 0, "lumped": 0}, "figures": crossings.read_run("stability", stability_log(55.0, 1e6))}]
    with pytest.raises(CrossingError, match="no verdict on row phase_margin"):
        crossings.summarise({"bench": "stability", "corner": "sf_cold", "runs": runs, "rows": {}}, LIMITS)


def test_stability_sweeps_the_rows_codes_and_loads():
    combos = crossings.at_combinations(LIMITS_FILE, "stability")
    assert len(combos) == 6
    assert {"code": 255, "lumped": 0} in combos
    assert crossings.at_combinations(LIMITS_FILE, "settle") == [{}]


# supply names in the decks and the configuration

CONFIGS = ["signoff/kimo.toml", "signoff/kimo_buffer.toml", "signoff/kimo_blocks.toml",
           "benches/crossings/crossings.toml", "benches/studies/linearity.toml"]


def supply_faults(text):
    """What in a deck's text sets or reads signoff's vdd, or sets its own corner, outside lib/supplies.sp."""
    faults = []
    code = [(number, line) for number, line in enumerate(text.splitlines(), 1) if not line.startswith("*")]
    for number, line in code:
        if re.match(r"^\.(lib|temp)\s", line):
            faults.append(f"line {number}: own corner")
        if re.match(r"^\.param\b.*\bvdd(2|_logic)?\s*=", line):
            faults.append(f"line {number}: own supply value")
        if any(re.search(r"\bvdd\b", braces) for braces in re.findall(r"\{[^}]*\}", line)):
            faults.append(f"line {number}: reads {{vdd}}")
    if any(re.search(r"\{[^}]*\bvdd2\b", line) for _, line in code) and not re.search(r"(?m)^\.include (\.\./)*lib/supplies\.sp$", text):
        faults.append("reads {vdd2} without lib/supplies.sp")
    return faults


def configured_decks():
    decks = set()
    for config in CONFIGS:
        decks.update(bench["deck"] for bench in tomllib.loads((ROOT / config).read_text()).get("bench", [])
                     if "deck" in bench)
    return sorted(decks)


def test_every_configuration_names_its_decks():
    assert "benches/blocks/rdac_check.sp" in configured_decks() and "benches/settle.sp" in configured_decks()


@pytest.mark.parametrize("deck", configured_decks())
def test_decks_read_vdd2_through_the_one_map(deck):
    assert supply_faults((ROOT / deck).read_text()) == []


@pytest.mark.parametrize("line, fault", [
    (".param vdd=5 vdd_logic=1.8", "own supply value"),
    (".param vdd2=5.0", "own supply value"),
    ("Vrefh vrefh 0 {vdd - 0.2}", "reads {vdd}"),
    (".temp 27", "own corner"),
    (".lib /nokit/models.lib tt", "own corner"),
])
def test_a_deck_with_its_own_supply_or_corner_fails(line, fault):
    text = (ROOT / "benches/blocks/share_check.sp").read_text() + line + "\n"
    assert any(fault in found for found in supply_faults(text))


def test_vdd2_without_the_map_fails():
    text = (ROOT / "benches/blocks/share_check.sp").read_text().replace(".include ../lib/supplies.sp\n", "")
    assert supply_faults(text) == ["reads {vdd2} without lib/supplies.sp"]


def test_the_map_is_the_one_place_that_reads_vdd():
    assert supply_faults((ROOT / "benches/lib/supplies.sp").read_text()) == [
        "line 5: own supply value", "line 5: reads {vdd}"]


def test_every_case_has_a_corner():
    config = tomllib.loads((ROOT / crossings.CONFIG).read_text())
    assert {corner["name"] for corner in config["corner"]} == set(crossings.CASES)


@pytest.mark.parametrize("bench, schematic", [("summing_check", True), ("share_check", False), ("settle", False)])
def test_only_the_device_reading_deck_runs_on_the_schematic(tmp_path, monkeypatch, bench, schematic):
    commands = []

    def run(command, **kwargs):
        commands.append(command)
        return subprocess.CompletedProcess(command, 2, "", "stop here")

    monkeypatch.setattr(crossings.subprocess, "run", run)
    (tmp_path / "sim").mkdir()
    crossings.run_case(bench, "sf_cold", tmp_path, [{}], [])
    assert ("--schematic" in commands[0]) == schematic


# a bench that does not run fails the script

def fake_signoff(tmp_path, stdout, returncode, logs):
    def run(command, **kwargs):
        out = Path(command[command.index("--out") + 1])
        for folder, text in logs.items():
            (out / "spec" / command[3] / folder).mkdir(parents=True, exist_ok=True)
            (out / "spec" / command[3] / folder / "run.log").write_text(text)
        return subprocess.CompletedProcess(command, returncode, stdout, "")
    return run


SETTLE_OUT = """settle sf_cold: settle_code_rise_us=2.0143, settle_us=2.0497 and 12 more
row settle, met on the schematic: 2.0497 us (at most 2.5) at sf_cold
row settle_stretch, missed on the schematic: 2.0497 us (at most 1.5) at sf_cold
Not a sign-off. Schematic of kimo_bias; runs in build/x/spec
"""


def test_a_run_with_its_figures_passes(tmp_path, monkeypatch):
    (tmp_path / "sim").mkdir()
    monkeypatch.setattr(crossings.subprocess, "run", fake_signoff(tmp_path, SETTLE_OUT, 1, {"sf_cold": SETTLE_LOG}))
    result = crossings.run_case("settle", "sf_cold", tmp_path, [{}], ["settle"])
    assert result["error"] is None
    assert result["runs"][0]["figures"]["settle_us"] == pytest.approx(2.0497)
    assert result["rows"]["settle"]["status"] == "met"
    assert result["notes"] == ["row settle_stretch, missed on the schematic: 2.0497 us (at most 1.5) at sf_cold"]
    summary = crossings.summarise(result, LIMITS)
    assert summary["settle_us"]["marks"] == ["met on the schematic (at most 2.5, settle)"]


def test_a_missed_locked_row_is_marked_missed(tmp_path, monkeypatch):
    (tmp_path / "sim").mkdir()
    stdout = SETTLE_OUT.replace("row settle, met", "row settle, missed")
    monkeypatch.setattr(crossings.subprocess, "run", fake_signoff(tmp_path, stdout, 1, {"sf_cold": SETTLE_LOG}))
    result = crossings.run_case("settle", "sf_cold", tmp_path, [{}], ["settle"])
    assert result["error"] is None
    assert crossings.summarise(result, LIMITS)["settle_us"]["marks"] == ["missed on the schematic (at most 2.5, settle)"]


@pytest.mark.parametrize("stdout, code, logs, says", [
    ("", 2, {}, "exited"),
    ("settle sf_cold: the deck ran at 27 C, not -30 C\n", 1, {"sf_cold": SETTLE_LOG}, "signoff says"),
    (SETTLE_OUT, 0, {}, "no run log"),
    (SETTLE_OUT, 0, {"sf_cold": SETTLE_LOG.replace("settle_us", "settled")}, "settle_us"),
    (SETTLE_OUT.replace("row settle, met", "row settle, fine"), 0, {"sf_cold": SETTLE_LOG}, "unreadable row line"),
    (SETTLE_OUT.replace("(at most 2.5) ", ""), 0, {"sf_cold": SETTLE_LOG}, "unreadable row line"),
    ("".join(line + "\n" for line in SETTLE_OUT.splitlines() if not line.startswith("row settle,")), 0,
     {"sf_cold": SETTLE_LOG}, "no verdict on the locked row settle"),
    (SETTLE_OUT.replace("row settle,", "note: stretch row settle,"), 0, {"sf_cold": SETTLE_LOG},
     "no verdict on the locked row settle"),
])
def test_a_run_that_fails_is_reported(tmp_path, monkeypatch, stdout, code, logs, says):
    (tmp_path / "sim").mkdir()
    monkeypatch.setattr(crossings.subprocess, "run", fake_signoff(tmp_path, stdout, code, logs))
    result = crossings.run_case("settle", "sf_cold", tmp_path, [{}], ["settle"])
    assert says in result["error"]


def test_a_failed_run_fails_the_script(tmp_path, monkeypatch):
    def run_case(bench, corner, out, runs, locked):
        return {"bench": bench, "corner": corner, "seconds": 1.0, "runs": [], "notes": [], "error": "no run log"}
    monkeypatch.setattr(crossings, "run_case", run_case)
    assert crossings.main(["--out", str(tmp_path), "--corner", "sf_cold", "--bench", "settle"]) == 1
    assert "did not run" in (tmp_path / "crossings_tables.rst").read_text()


def test_a_partial_run_keeps_the_other_cases(tmp_path, monkeypatch):
    earlier = {"bench": "line", "corner": "sf_hot", "seconds": 150.0, "notes": [], "error": None,
               "runs": [{"at": {}, "figures": {"error_lsb": 0.3, "release_to_drive_us": 0.19}}],
               "rows": crossings.read_rows("row function, met on the schematic: 0.3 LSB (at most 1) at sf_hot\n")}
    (tmp_path / "crossings.json").write_text(crossings.json.dumps([earlier]))

    def run_case(bench, corner, out, runs, locked):
        assert locked == ["settle"]
        return {"bench": bench, "corner": corner, "seconds": 1.0, "notes": [], "error": None,
                "runs": [{"at": {}, "figures": crossings.read_run("settle", SETTLE_LOG)}],
                "rows": crossings.read_rows(SETTLE_OUT)}
    monkeypatch.setattr(crossings, "run_case", run_case)
    assert crossings.main(["--out", str(tmp_path), "--corner", "sf_cold", "--bench", "settle"]) == 0
    kept = crossings.json.loads((tmp_path / "crossings.json").read_text())
    assert {(result["corner"], result["bench"]) for result in kept} == {("sf_cold", "settle"), ("sf_hot", "line")}


def test_figures_without_row_verdicts_fail_the_tables(tmp_path):
    earlier = {"bench": "line", "corner": "sf_hot", "seconds": 150.0, "notes": [], "error": None,
               "runs": [{"at": {}, "figures": {"error_lsb": 0.3, "release_to_drive_us": 0.19}}]}
    (tmp_path / "crossings.json").write_text(crossings.json.dumps([earlier]))
    with pytest.raises(SystemExit, match="no verdict on row function"):
        crossings.main(["--out", str(tmp_path), "--tables"])


def test_an_unknown_corner_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="nokit_cold"):
        crossings.main(["--out", str(tmp_path), "--corner", "nokit_cold"])
