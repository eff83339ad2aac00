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
                                           "leak_to_vdd2": 2e-12, "leak_to_vss": 1e-13})
    deck = work / "response.sp"
    deck.write_text((CASES / "model_response.sp").read_text().replace("@MODEL@", str(model)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return fit.parse_prints(result.stdout, ["code1", "code128", "code255", "slew_vus", "forced"])


def test_model_picks_the_tap_of_its_code(response):
    assert response["code1"] == pytest.approx(0.218 + 0.005, abs=1e-4)
    assert response["code128"] == pytest.approx(0.2 + 128 * 0.018 + 0.003, abs=1e-4)
    assert response["code255"] == pytest.approx(0.2 + 255 * 0.018, abs=1e-4)


def test_model_slews_at_its_rise_rate(response):
    assert response["slew_vus"] == pytest.approx(4.0, rel=0.05)


def test_isolated_model_leaks_from_vdd2(response):
    # held at 0 V through 1 kohm, the pad passes VDD2 times the conductance to VDD2
    assert response["forced"] == pytest.approx(5 * 2e-12, rel=0.05)
