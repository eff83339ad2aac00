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


def test_limits_come_from_the_locked_rows():
    assert LIMITS[("settle", "settle_us")] == ("max", 2.5, "settle")
    assert LIMITS[("stability", "phase_margin_deg")] == ("min", 45.0, "phase_margin")
    assert LIMITS[("startup", "unsafe_ns")] == ("max", 0.0, "startup_safe")
    assert LIMITS[("startup", "startup_us")] == ("max", 10.0, "startup")
    assert LIMITS[("line", "error_lsb")] == ("max", 1.0, "function")
    assert ("quiescent", "idd2_ua") not in LIMITS


@pytest.mark.parametrize("value, word", [(2.6, "missed"), (1.25, "met"), (5.0, "missed"), (2.5, "met")])
def test_settling_marks(value, word):
    assert crossings.judge("settle", "settle_us", value, LIMITS)[0].startswith(word)


@pytest.mark.parametrize("value, words", [(44.0, ["missed"]), (47.3, ["met", "flagged"]),
                                          (49.0, ["met", "within target"]), (22.5, ["missed"])])
def test_phase_margin_marks(value, words):
    marks = crossings.judge("stability", "phase_margin_deg", value, LIMITS)
    assert [mark.split(" (")[0].split(",")[0] for mark in marks] == words


def test_overshoot_target_and_its_sign():
    assert crossings.judge("settle", "overshoot_near_rise_pct", 4.0, LIMITS) == ["over target (plan: overshoot under 1 % of the step)"]
    assert crossings.judge("settle", "overshoot_far_fall_pct", 0.5, LIMITS) == ["within target"]
    assert crossings.judge("settle", "overshoot_near_rise_pct", -2.0, LIMITS) == ["within target"]


def test_unsafe_time_above_zero_misses():
    assert crossings.judge("startup", "unsafe_ns", 0.0, LIMITS)[0].startswith("met")
    assert crossings.judge("startup", "unsafe_ns", 1.0, LIMITS)[0].startswith("missed")


@pytest.mark.parametrize("value, word", [(99.0, "over target"), (101.0, "within target"), (-20.0, "over target")])
def test_summing_margin_target(value, word):
    assert crossings.judge("summing_check", "margin_worst_mv", value, LIMITS)[0].startswith(word)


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


@pytest.mark.parametrize("order", [[47.3, 55.0], [55.0, 47.3]])
def test_summary_reports_the_worst_run_whole(order):
    runs = [{"at": {"code": index, "lumped": 0}, "figures": crossings.read_run("stability", stability_log(margin, 1e6 * margin))}
            for index, margin in enumerate(order)]
    summary = crossings.summarise({"bench": "stability", "runs": runs}, LIMITS)
    assert summary["phase_margin_deg"]["value"] == pytest.approx(47.3)
    assert summary["crossing_hz"]["value"] == pytest.approx(47.3e6)
    assert summary["phase_margin_deg"]["where"] == f"code {order.index(47.3)}, lumped 0"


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
    crossings.run_case(bench, "sf_cold", tmp_path, [{}])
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


def test_a_run_with_its_figures_passes(tmp_path, monkeypatch):
    (tmp_path / "sim").mkdir()
    monkeypatch.setattr(crossings.subprocess, "run", fake_signoff(tmp_path, "", 1, {"sf_cold": SETTLE_LOG}))
    result = crossings.run_case("settle", "sf_cold", tmp_path, [{}])
    assert result["error"] is None
    assert result["runs"][0]["figures"]["settle_us"] == pytest.approx(2.0497)


@pytest.mark.parametrize("stdout, code, logs, says", [
    ("", 2, {}, "exited"),
    ("settle sf_cold: the deck ran at 27 C, not -30 C\n", 1, {"sf_cold": SETTLE_LOG}, "signoff says"),
    ("", 0, {}, "no run log"),
    ("", 0, {"sf_cold": SETTLE_LOG.replace("settle_us", "settled")}, "settle_us"),
])
def test_a_run_that_fails_is_reported(tmp_path, monkeypatch, stdout, code, logs, says):
    (tmp_path / "sim").mkdir()
    monkeypatch.setattr(crossings.subprocess, "run", fake_signoff(tmp_path, stdout, code, logs))
    result = crossings.run_case("settle", "sf_cold", tmp_path, [{}])
    assert says in result["error"]


def test_a_failed_run_fails_the_script(tmp_path, monkeypatch):
    def run_case(bench, corner, out, runs):
        return {"bench": bench, "corner": corner, "seconds": 1.0, "runs": [], "notes": [], "error": "no run log"}
    monkeypatch.setattr(crossings, "run_case", run_case)
    assert crossings.main(["--out", str(tmp_path), "--corner", "sf_cold", "--bench", "settle"]) == 1
    assert "did not run" in (tmp_path / "crossings_tables.rst").read_text()


def test_a_partial_run_keeps_the_other_cases(tmp_path, monkeypatch):
    earlier = {"bench": "line", "corner": "sf_hot", "seconds": 150.0, "notes": [], "error": None,
               "runs": [{"at": {}, "figures": {"error_lsb": 0.3, "release_to_drive_us": 0.19}}]}
    (tmp_path / "crossings.json").write_text(crossings.json.dumps([earlier]))

    def run_case(bench, corner, out, runs):
        return {"bench": bench, "corner": corner, "seconds": 1.0, "notes": [], "error": None,
                "runs": [{"at": {}, "figures": crossings.read_run("settle", SETTLE_LOG)}]}
    monkeypatch.setattr(crossings, "run_case", run_case)
    assert crossings.main(["--out", str(tmp_path), "--corner", "sf_cold", "--bench", "settle"]) == 0
    kept = crossings.json.loads((tmp_path / "crossings.json").read_text())
    assert {(result["corner"], result["bench"]) for result in kept} == {("sf_cold", "settle"), ("sf_hot", "line")}


def test_an_unknown_corner_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="nokit_cold"):
        crossings.main(["--out", str(tmp_path), "--corner", "nokit_cold"])
