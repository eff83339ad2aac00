import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import gen_taps  # noqa: E402
import model_bench  # noqa: E402

TAU = 100e-9


def exponential_edge(start_volts, end_volts, start=1e-6, end=6e-6, tau=TAU):
    time = np.linspace(0, end, 60001)
    volts = np.where(time < start, start_volts,
                     end_volts + (start_volts - end_volts) * np.exp(-(time - start) / tau))
    return time, volts


# string nodes

def test_string_nodes_are_distinct_and_named_as_the_netlist():
    names = [fit.string_node(code) for code in range(256)]
    assert len(set(names)) == 256
    assert names[0] == "vrefl" and names[255] == "vrefh"
    assert names[127] == "xdac.xstring.low_last"
    assert names[128] == "xdac.xstring.high_first"
    assert names[1] == "xdac.xstring" + ".xlow" * 6 + ".low_last"
    assert names[254] == "xdac.xstring" + ".xhigh" * 6 + ".high_first"


@pytest.mark.parametrize("code", [-1, 256])
def test_string_node_out_of_range_fails(code):
    with pytest.raises(fit.MeasureError):
        fit.string_node(code)


# printed values

def test_prints_are_read_by_name():
    text = "tap_000 = 2.000000e-01\nother = 1\n  offset_low = -4.5e-04  \n"
    values = fit.parse_prints(text, ["tap_000", "offset_low"])
    assert values == {"tap_000": pytest.approx(0.2), "offset_low": pytest.approx(-4.5e-4)}


@pytest.mark.parametrize("text", ["", "tap_000 = abc\n", "tap_000 = 1\ntap_000 = 2\n",
                                  "tap_000 = nan\n", "tap_0001 = 1\n"])
def test_missing_repeated_or_garbled_print_fails(text):
    with pytest.raises(fit.MeasureError):
        fit.parse_prints(text, ["tap_000"])


# waveforms

def test_wave_columns_are_split(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.linspace(0, 1e-6, 20)
    np.savetxt(path, np.column_stack([time, 2 * time, time, -time]))
    t, (a, b) = fit.read_wave(path, 2)
    assert np.allclose(a, 2 * time) and np.allclose(b, -time)


def test_missing_short_or_garbled_wave_fails(tmp_path):
    with pytest.raises(fit.MeasureError):
        fit.read_wave(tmp_path / "absent.txt", 1)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.ones((20, 3)))
    with pytest.raises(fit.MeasureError):
        fit.read_wave(short, 1)
    backwards = tmp_path / "backwards.txt"
    np.savetxt(backwards, np.column_stack([np.linspace(1, 0, 20), np.ones(20)]))
    with pytest.raises(fit.MeasureError):
        fit.read_wave(backwards, 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1 x\n")
    with pytest.raises(fit.MeasureError):
        fit.read_wave(garbled, 1)


# edge measurements

@pytest.mark.parametrize("start_volts,end_volts", [(0.2, 4.8), (4.8, 0.2)])
def test_exponential_edge_has_known_times(start_volts, end_volts):
    time, volts = exponential_edge(start_volts, end_volts)
    features = fit.edge_features(time, volts, 1e-6, 6e-6, 4.6)
    assert features["t50"] == pytest.approx(TAU * np.log(2), rel=0.01)
    assert features["t90"] == pytest.approx(TAU * np.log(10), rel=0.01)
    assert features["settle_1pct"] == pytest.approx(TAU * np.log(100), rel=0.01)
    assert features["settle_01pct"] == pytest.approx(TAU * np.log(1000), rel=0.01)


def test_settling_counts_an_overshoot():
    time, volts = exponential_edge(0.2, 4.8)
    bump = 0.05 * np.exp(-((time - 2e-6) / 50e-9) ** 2)
    assert fit.settle_time(time, volts + bump, 1e-6, 6e-6, 0.0046) > 1.05e-6


def test_unsettled_or_small_edge_fails():
    time = np.linspace(0, 6e-6, 6001)
    ramp = 0.2 + time * 1e6
    with pytest.raises(fit.MeasureError):
        fit.settle_time(time, np.where(time > 1e-6, np.sin(time * 1e8), 0), 1e-6, 6e-6, 1e-3)
    with pytest.raises(fit.MeasureError):
        fit.edge_features(time, np.minimum(ramp, 0.3), 1e-6, 6e-6, 4.6)


@pytest.mark.parametrize("sign", [1, -1])
def test_slew_rate_keeps_its_sign(sign):
    time = np.linspace(0, 6e-6, 6001)
    volts = 2.5 + sign * np.clip((time - 1e-6) * 5e6, 0, 4.6) - sign * 2.3
    assert fit.slew_rate(time, volts, 1e-6, 6e-6) == pytest.approx(sign * 5e6, rel=0.01)


# fit

def test_cost_is_zero_on_a_match_and_grows_with_the_error():
    target = {"a": {"t10": 0.1, "t50": 0.5, "t90": 0.9, "settle_1pct": 1.0, "settle_01pct": 1.5}}
    near = {"a": dict(target["a"], settle_01pct=1.6)}
    far = {"a": dict(target["a"], settle_01pct=1.8)}
    assert fit.fit_cost(target, target) == 0
    assert 0 < fit.fit_cost(near, target) < fit.fit_cost(far, target)


def test_simplex_finds_a_known_minimum():
    best, value = fit.nelder_mead(lambda x: (x[0] - 1) ** 2 + 4 * (x[1] + 2) ** 2, [0, 0], [0.5, 0.5], 300)
    assert best == pytest.approx([1, -2], abs=1e-3)
    assert value < 1e-6


def test_settle_error_picks_the_worst_edge_in_either_order():
    transistors = {name: 1.0 for name in fit.SETTLE_FIGURES}
    first = dict(transistors, settle_code_rise_us=1.2, settle_release_fall_us=0.9)
    second = dict(transistors, settle_code_rise_us=0.9, settle_release_fall_us=1.2)
    assert fit.settle_error_pct(first, transistors) == pytest.approx(20)
    assert fit.settle_error_pct(second, transistors) == pytest.approx(20)
    assert fit.settle_error_pct(dict(transistors, settle_code_fall_us=0.5), transistors) == pytest.approx(50)


def test_settle_error_needs_positive_transistor_times():
    transistors = {name: 1.0 for name in fit.SETTLE_FIGURES}
    with pytest.raises(fit.MeasureError):
        fit.settle_error_pct(transistors, dict(transistors, settle_code_fall_us=0.0))


def test_ramp_summary_names_the_worst_code_in_either_order():
    assert fit.ramp_settling_summary([1.0, 2.0, 1.5]) == (2.0, 1)
    assert fit.ramp_settling_summary([2.0, 1.0, 1.5]) == (2.0, 0)
    with pytest.raises(fit.MeasureError):
        fit.ramp_settling_summary([])
    with pytest.raises(fit.MeasureError):
        fit.ramp_settling(np.zeros(9), np.zeros(9), [1.0], [1.0, 2.0], 0.01)


# ramp end levels and shared levels

OFFSETS = {"offset_low": -0.002, "offset_mid": 0.001, "offset_high": 0.004}


def test_expected_levels_add_the_offset_of_each_third():
    table = np.linspace(0.2, 4.8, 256)
    expected = fit.expected_levels(table, OFFSETS)
    for code, offset in ((0, -0.002), (85, -0.002), (86, 0.001), (170, 0.001), (171, 0.004), (255, 0.004)):
        assert expected[code] == pytest.approx(table[code] + offset, abs=1e-12)


def ramp_levels(levels, period=5e-6):
    """A staircase that holds each level for a period, sampled every 10 ns."""
    time = np.arange(0, len(levels) * period, 10e-9)
    return time, np.asarray(levels)[np.minimum((time // period).astype(int), len(levels) - 1)]


def test_end_levels_of_a_staircase_are_its_steps():
    time, volts = ramp_levels([0.2, 1.3, 4.8])
    ends = [5e-6 - 10e-9, 10e-6 - 10e-9, 15e-6 - 10e-9]
    assert fit.levels_before(time, volts, ends) == pytest.approx([0.2, 1.3, 4.8], abs=1e-9)


def test_end_level_error_is_the_worst_in_either_order():
    expected = np.array([1.0, 2.0, 3.0])
    assert fit.end_level_error([1.001, 2.004, 3.0], expected) == (pytest.approx(0.004), 1)
    assert fit.end_level_error([1.004, 2.001, 3.0], expected) == (pytest.approx(0.004), 0)
    assert fit.end_level_error([1.0, 2.0, 2.996], expected) == (pytest.approx(0.004), 2)


def test_settled_model_on_its_taps_passes_and_one_tap_off_fails(capsys):
    table = 0.2 + 0.018 * np.arange(256)
    expected = fit.expected_levels(table, OFFSETS)
    band = model_bench.BAND_SHARE * (table[-1] - table[0])
    settled = expected + 1e-5
    settled[37] += 1e-4
    error, code = fit.end_level_error(settled, expected)
    model_bench.check_level("end level", error, code, band, 0.018)
    assert "worst end level 0.11 mV (0.0061 LSB) at code 37, tolerance 4.59 mV" in capsys.readouterr().out

    # code 200 settled cleanly onto the tap of 201
    wrong = expected.copy()
    wrong[200] = expected[201]
    error, code = fit.end_level_error(wrong, expected)
    assert code == 200 and error == pytest.approx(0.018)
    with pytest.raises(model_bench.BenchError, match="18 mV .1 LSB. at code 200, tolerance 4.59 mV: over"):
        model_bench.check_level("end level", error, code, band, 0.018)


@pytest.mark.parametrize("levels, expected", [
    ([1.0, 2.0], [1.0, 2.0, 3.0]),
    ([1.0, np.nan, 3.0], [1.0, 2.0, 3.0]),
    ([], []),
])
def test_missing_or_garbled_end_levels_fail(levels, expected):
    with pytest.raises(fit.MeasureError):
        fit.end_level_error(levels, expected)


def test_nan_error_fails_the_check():
    with pytest.raises(model_bench.BenchError):
        model_bench.check_level("end level", float("nan"), 0, 0.0046, 0.018)


def test_shared_level_is_the_mean_of_two_equal_lines():
    assert fit.shared_levels([0.2, 2.0], [4.8, 0.2]) == pytest.approx([2.5, 1.1])
    with pytest.raises(fit.MeasureError):
        fit.shared_levels([0.2, 2.0], [4.8])


def test_neighbour_sits_opposite_the_codes_half():
    levels = model_bench.neighbour_levels(np.linspace(0.2, 4.8, 256))
    assert levels[0] == levels[127] == pytest.approx(4.8)
    assert levels[128] == levels[255] == pytest.approx(0.2)


# isolated leakage

def test_leakage_maps_each_rail_to_its_conductance():
    # 3 nA out of the pad at 0 V comes from VDD2, 1 nA into it at VDD2 goes to ground
    assert fit.leakage_conductances(3e-9, 1e-9, 5.0) == {
        "leak_to_vdd2": pytest.approx(6e-10), "leak_to_vss": pytest.approx(2e-10)}
    assert fit.leakage_conductances(1e-9, 3e-9, 5.0) == {
        "leak_to_vdd2": pytest.approx(2e-10), "leak_to_vss": pytest.approx(6e-10)}


@pytest.mark.parametrize("at_vss, at_vdd2, vdd2", [
    (-1e-12, 1e-9, 5.0), (1e-9, -1e-12, 5.0), (0.0, 1e-9, 5.0),
    (float("nan"), 1e-9, 5.0), (1e-9, 1e-9, 0.0),
])
def test_wrong_sign_zero_or_garbled_leakage_fails(at_vss, at_vdd2, vdd2):
    with pytest.raises(fit.MeasureError):
        fit.leakage_conductances(at_vss, at_vdd2, vdd2)


# ramp stimulus

def pwl_value(text, when):
    numbers = [float(word) for word in text.split()]
    return float(np.interp(when, numbers[0::2], numbers[1::2]))


def test_ramp_sources_step_every_code_with_a_release_each_period():
    table = np.linspace(0.2, 4.8, 256)
    sources = model_bench.ramp_sources(table)
    for code in (0, 1, 2, 127, 128, 200, 255):
        middle = code * model_bench.PERIOD + 2.5e-6
        bits = [pwl_value(sources[f"K{bit}"], middle) for bit in range(8)]
        assert sum(int(round(b)) << bit for bit, b in enumerate(bits)) == code
        assert pwl_value(sources["KISO"], code * model_bench.PERIOD + 1.0e-6) == 1
        assert pwl_value(sources["KISO"], code * model_bench.PERIOD + 2.0e-6) == 0
        assert pwl_value(sources["KCS"], code * model_bench.PERIOD + 0.7e-6) == 1
        assert pwl_value(sources["NEIGHBOUR"], middle) == pytest.approx(4.8 if code < 128 else 0.2)


# generated table files

def test_generated_table_files_are_current(tmp_path):
    gen_taps.main(tmp_path)
    for name in ("kimo_channel_taps.vams", "kimo_channel_select.vams"):
        assert (tmp_path / name).read_text() == (ROOT / "model" / name).read_text()


# the Verilog-A model itself

@pytest.fixture(scope="module")
def response(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    work = tmp_path_factory.mktemp("model")
    osdi = work / "kimo_channel.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "kimo_channel.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    (work / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi {osdi}\n")
    table = 0.2 + 0.018 * np.arange(256)
    table[1] += 0.005
    model = work / "model.spice"
    # boost off and a fast pole, so the edge slews at slew_rise
    model_bench.write_model(model, table, {"slew_rise": 4e6, "slew_fall": 8e6, "slew_base_ratio": 1.0,
                                           "pole_tau": 5e-9, "offset_mid": 0.003,
                                           "leak_to_vdd2": 2e-12, "leak_to_vss": 6e-12})
    deck = work / "response.sp"
    deck.write_text((CASES / "model_response.sp").read_text().replace("@MODEL@", str(model)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return fit.parse_prints(result.stdout, ["code1", "code128", "code255", "slew_vus", "forced_low", "forced_high"])


def test_model_picks_the_tap_of_its_code(response):
    assert response["code1"] == pytest.approx(0.218 + 0.005, abs=1e-4)
    assert response["code128"] == pytest.approx(0.2 + 128 * 0.018 + 0.003, abs=1e-4)
    assert response["code255"] == pytest.approx(0.2 + 255 * 0.018, abs=1e-4)


def test_model_slews_at_its_rise_rate(response):
    assert response["slew_vus"] == pytest.approx(4.0, rel=0.05)


def test_isolated_model_leaks_from_vdd2_at_0_v_and_to_ground_at_vdd2(response):
    # held at 0 V, the pad passes VDD2 times the conductance to VDD2 into the
    # force; held at VDD2, it draws VDD2 times the conductance to ground from it
    assert response["forced_low"] == pytest.approx(5 * 2e-12, rel=0.05)
    assert response["forced_high"] == pytest.approx(-5 * 6e-12, rel=0.05)


# results table

import model_table  # noqa: E402

LOG = (CASES / "model_command_tt.log").read_text()


def test_bench_log_is_read_by_figure():
    figures = model_table.read_log(LOG, "tt")
    assert figures["transistors_code_rise"] == pytest.approx(1.4871)
    assert figures["model_release_fall"] == pytest.approx(1.2571)
    assert figures["model_release_long"] == pytest.approx(1.5216)
    assert figures["undelayed_release_rise_pct"] == pytest.approx(-13.1)
    assert figures["dead_tau_rise"] == pytest.approx(1.69046e-07)
    assert (figures["leak_low_na"], figures["leak_high_na"]) == (pytest.approx(0.31), pytest.approx(0.2641))
    assert (figures["end_code"], figures["share_code"], figures["ramp_code"]) == (160, 128, 255)
    assert figures["settle_error_pct"] == pytest.approx(6.815)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("ramp_settle_us = 1.1383\n", ""), "lacks ramp_settle_us"),
    (lambda text: text.replace("edge code_fall: transistors 1.2558 us", "edge code_fall: transistors 1.2x58 us"),
     "lacks transistors_code_fall"),
    (lambda text: text + "slew_vus = 6.1161\nslew_rise_vus = 6.2\n", "slew_rise_vus is given twice"),
    (lambda text: "", "lacks"),
])
def test_missing_garbled_or_repeated_log_line_fails(change, message):
    with pytest.raises(model_table.TableError, match=message):
        model_table.read_log(change(LOG), "tt")


def run_folder(tmp_path, corners):
    for corner in corners:
        folder = tmp_path / "run" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(LOG.replace("settle_error_pct = 6.815", f"settle_error_pct = {len(corner)}"))
    return tmp_path / "run"


def test_columns_follow_the_limits_corners(tmp_path):
    run = run_folder(tmp_path, ["ss_hot", "tt"])
    runs = model_table.read_runs(run, ["tt", "ss_cold", "ss_hot", "ff_hot"])
    assert list(runs) == ["tt", "ss_hot"]
    text = model_table.render(runs, "cmd", "made", LIMITS)
    assert "   * - Figure\n     - tt\n     - ss_hot\n" in text
    assert "   * - ``settle_error_pct`` (limit 15 %)\n     - 2.0\n     - 6.0\n" in text
    assert text.startswith(".. Generated by `cmd`; do not edit.")


LIMITS = {"model_agreement": "limit 15 %", "model_ramp_settle": "limit 2.5 us", "model_slew": "limit 4.6 V/us"}
LIMIT_ROWS = """
[[spec]]
name = "model_agreement"
figure = "model.settle_error_pct"
max = 12
unit = "%"

[[spec]]
name = "model_ramp_settle"
figure = "model.ramp_settle_us"
max = 2.5
unit = "us"
"""
SLEW_ROW = """
[[spec]]
name = "model_slew"
figure = "model.slew_vus"
min = 5.2
unit = "V/us"
"""


def test_headers_give_the_limits_of_the_configuration(tmp_path):
    (tmp_path / "part.limits.toml").write_text(LIMIT_ROWS)
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{tmp_path / "part.limits.toml"}"\n' + SLEW_ROW)
    limits = model_table.limits_of(config)
    assert limits == {"model_agreement": "limit 12 %", "model_ramp_settle": "limit 2.5 us", "model_slew": "limit 5.2 V/us"}
    text = model_table.render({"tt": model_table.read_log(LOG, "tt")}, "cmd", "made", limits)
    assert "   * - ``settle_error_pct`` (limit 12 %)\n" in text
    assert "   * - ``ramp_settle_us`` (limit 2.5 us), at code\n" in text
    assert "   * - ``slew_vus``, rise / fall (limit 5.2 V/us)\n" in text


def test_headers_of_the_project_configuration(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert model_table.limits_of("signoff/kimo.toml") == LIMITS


@pytest.mark.parametrize("text, message", [
    (LIMIT_ROWS, "no \\[\\[spec\\]\\] row model_slew"),
    (LIMIT_ROWS + SLEW_ROW.replace('unit = "V/us"\n', ""), "model_slew needs"),
    (LIMIT_ROWS + SLEW_ROW.replace("min = 5.2", 'min = "5.2"'), "model_slew needs"),
    (LIMIT_ROWS + SLEW_ROW + SLEW_ROW, "model_slew is given twice"),
    (LIMIT_ROWS.replace("max = 12", "min = 0\nmax = 12") + SLEW_ROW, "model_agreement needs"),
])
def test_a_missing_or_garbled_limit_row_fails(tmp_path, text, message):
    config = tmp_path / "config.toml"
    config.write_text(text)
    with pytest.raises(model_table.TableError, match=message):
        model_table.limits_of(config)


def test_a_missing_included_file_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{tmp_path / "absent.toml"}"\n' + SLEW_ROW)
    with pytest.raises(model_table.TableError, match="absent.toml"):
        model_table.limits_of(config)


def test_run_at_a_stranger_corner_or_no_run_fails(tmp_path):
    with pytest.raises(model_table.TableError, match="no corners of the limits"):
        model_table.read_runs(run_folder(tmp_path, ["no_such_corner"]), ["tt"])
    with pytest.raises(model_table.TableError, match="is not a folder"):
        model_table.read_runs(tmp_path / "absent", ["tt"])


def test_table_tool_writes_nothing_on_a_bad_run(tmp_path):
    out = tmp_path / "results.rst"
    done = subprocess.run([sys.executable, str(ROOT / "model" / "model_table.py"), str(tmp_path / "absent"), str(out),
                           "--made-by", "x", "--limits", str(ROOT / "signoff" / "kimo.limits.toml")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "is not a folder" in done.stderr
    assert not out.exists()


def test_table_tool_writes_nothing_without_a_limit_row(tmp_path):
    run = run_folder(tmp_path, ["tt"])
    (tmp_path / "config.toml").write_text(LIMIT_ROWS)
    out = tmp_path / "results.rst"
    done = subprocess.run([sys.executable, str(ROOT / "model" / "model_table.py"), str(run), str(out),
                           "--made-by", "x", "--limits", str(ROOT / "signoff" / "kimo.limits.toml"),
                           "--config", str(tmp_path / "config.toml")], capture_output=True, text=True)
    assert done.returncode != 0 and "no [[spec]] row model_slew" in done.stderr
    assert not out.exists()
