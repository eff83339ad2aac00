import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


gmid = load("gmid", ROOT / "tools" / "gmid.py")
cases = load("gmid_cases", CASES / "gmid_cases.py")


@pytest.fixture(scope="module")
def dc_plot():
    return gmid.read_single_plot(CASES / "gmid_dc_synthetic.txt")


@pytest.fixture(scope="module")
def tran_plot():
    return gmid.read_single_plot(CASES / "gmid_tran_synthetic.txt")


# The cases are compared as numbers, because numpy's exp and log may differ in
# the last digit from one processor to another.
CASE_RTOL = 1e-12


def test_cases_match_their_generator(tmp_path):
    cases.write_all(tmp_path)
    for name in ("gmid_dc_synthetic.txt", "gmid_tran_synthetic.txt"):
        fresh = gmid.read_single_plot(tmp_path / name)
        committed = gmid.read_single_plot(CASES / name)
        assert (fresh.title, fresh.plotname, fresh.names) == (committed.title, committed.plotname, committed.names), name
        assert np.shape(fresh.data) == np.shape(committed.data), name
        np.testing.assert_allclose(fresh.data, committed.data, rtol=CASE_RTOL, atol=0, err_msg=name)


# Raw file reader

def test_reader_names_and_values(dc_plot):
    assert dc_plot.plotname == "DC transfer characteristic"
    assert len(dc_plot.names) == 11
    v = dc_plot.vector("v(v-sweep)")
    assert v.shape == (201,)
    assert v[0] == 0.0 and v[-1] == pytest.approx(2.0)
    current = dc_plot.vector("i(vdn0n)")
    law = cases.DEVICE_LAWS["nfet_g5v0d10v5"]
    assert current[150] == pytest.approx(-cases.drain_current(law, v[150], 1.0), rel=1e-12)


def test_missing_file_raises(tmp_path):
    with pytest.raises(gmid.GmidError, match="missing ngspice output file"):
        gmid.read_raw(tmp_path / "absent.txt")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(gmid.GmidError, match="empty"):
        gmid.read_raw(path)


@pytest.mark.parametrize("name, message", [
    ("gmid_raw_truncated.txt", "ends at point 2 of 3"),
    ("gmid_raw_bad_number.txt", "not a number"),
    ("gmid_raw_bad_header.txt", "not an integer"),
    ("gmid_raw_nan.txt", "nan"),
])
def test_garbled_file_raises(name, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.read_raw(CASES / name)


def test_missing_vector_raises(dc_plot):
    with pytest.raises(gmid.GmidError, match=r"vector i\(vdn1n\) missing"):
        gmid.device_table(dc_plot, "nfet_g5v0d10v5", cases.VDD2, lengths=(1.0, 2.0, 4.0, 8.0))


def test_sweep_of_the_wrong_supply_raises(dc_plot):
    with pytest.raises(gmid.GmidError, match="expected 251"):
        gmid.device_table(dc_plot, "nfet_g5v0d10v5", 2.5, lengths=(1.0,))


# Device table

@pytest.mark.parametrize("device", sorted(cases.DEVICE_LAWS))
def test_device_table_against_the_analytic_law(dc_plot, device):
    law = cases.DEVICE_LAWS[device]
    rows = gmid.device_table(dc_plot, device, cases.VDD2, lengths=(1.0,))
    assert rows.shape == (201, 6)
    assert np.all(rows[:, 0] == 1.0)
    v = rows[:, 1]
    np.testing.assert_allclose(v, cases.sweep())

    vds = cases.VDD2 / 2
    ids = cases.drain_current(law, v, vds)
    np.testing.assert_allclose(rows[:, 2], ids / cases.WIDTH_UM, rtol=1e-12)

    gm_id = cases.gm_over_id(law, v)
    np.testing.assert_allclose(rows[:, 3], gm_id, rtol=5e-3)
    # weak inversion reads 1/(n UT) within a fraction of a percent
    assert rows[0, 3] == pytest.approx(1.0 / law["n_ut"], rel=1e-3)

    gm_gds = gm_id * (1.0 + law["lam"] * vds) / law["lam"]
    np.testing.assert_allclose(rows[:, 4], gm_gds, rtol=5e-3)

    ft = gm_id * ids / (2.0 * math.pi * cases.cgg(law, v))
    np.testing.assert_allclose(rows[:, 5], ft, rtol=5e-3)


def renamed(plot, mapping):
    """A plot of the vectors in mapping, each under its new name."""
    names = list(mapping.values())
    data = np.column_stack([plot.vector(old) for old in mapping])
    return gmid.Plot(plot.title, plot.plotname, plot.command, names, data)


def test_device_sign_error_raises(dc_plot):
    # pfet currents read as an nfet's come out negative
    as_nfet = renamed(dc_plot, {
        "v(v-sweep)": "v(v-sweep)",
        "i(vdp0n)": "i(vdn0n)",
        "i(vdp0p)": "i(vdn0p)",
        "i(vdp0m)": "i(vdn0m)",
        "@m.xp0n.msky130_fd_pr__pfet_g5v0d10v5[cgg]": "@m.xn0n.msky130_fd_pr__nfet_g5v0d10v5[cgg]",
    })
    with pytest.raises(gmid.GmidError, match="wrong sign"):
        gmid.device_table(as_nfet, "nfet_g5v0d10v5", cases.VDD2, lengths=(1.0,))


def test_gm_falls_back_to_plain_differences_below_zero_current():
    v = np.linspace(0.0, 1.0, 101)
    ids = 3e-4 * (v - 0.5)
    gm = gmid.gm_from_sweep(v, ids)
    np.testing.assert_allclose(gm[:52], 3e-4, rtol=1e-9)
    assert np.all(gm[52:] > 0)


def test_gm_of_an_exponential_is_exact():
    v = np.linspace(0.0, 1.0, 101)
    ids = 1e-12 * np.exp(v / 0.04)
    np.testing.assert_allclose(gmid.gm_from_sweep(v, ids) / ids, 25.0, rtol=1e-9)


def test_gm_rejects_short_sweeps():
    with pytest.raises(gmid.GmidError):
        gmid.gm_from_sweep([0.0, 0.1], [1.0, 2.0])


# Transmission gate

def test_tg_table_cancels_leakage(dc_plot):
    rows = gmid.tg_table(dc_plot, cases.VDD2, pairs=((5.0, 10.0),))
    assert rows.shape == (201, 4)
    assert np.all(rows[:, 0] == 5.0) and np.all(rows[:, 1] == 10.0)
    np.testing.assert_allclose(rows[:, 3], cases.tg_resistance(rows[:, 2]), rtol=1e-9)


def test_tg_table_reversed_sources_raise(dc_plot):
    swapped = renamed(dc_plot, {"v(v-sweep)": "v(v-sweep)", "i(vtg0p)": "i(vtg0m)",
                                "i(vtg0m)": "i(vtg0p)"})
    with pytest.raises(gmid.GmidError, match="non-positive conductance"):
        gmid.tg_table(swapped, cases.VDD2, pairs=((5.0, 10.0),))


# Inverter delay

def test_crossing_interpolates_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert gmid.crossing(t, v, 1.5, True, 0.0) == pytest.approx(1.5)
    assert gmid.crossing(t, v, 1.5, False, 0.0) == pytest.approx(2.5)
    assert gmid.crossing(t, v, 0.5, False, 2.0) == pytest.approx(3.5)
    with pytest.raises(gmid.GmidError, match="no rising crossing"):
        gmid.crossing(t, v, 1.5, True, 2.0)


def test_inverter_table_against_known_delays(tran_plot):
    rows = gmid.inverter_table(tran_plot, cases.VDD2, wns=(1.0,), loads=(10e-15, 50e-15),
                               rise_at=cases.RISE_AT, half_period=cases.HALF_PERIOD,
                               edge=cases.EDGE)
    assert rows.shape == (2, 4)
    np.testing.assert_allclose(rows[:, 1], [10.0, 50.0])
    for row, (tphl, tplh) in zip(rows, cases.INV_DELAYS):
        assert row[2] == pytest.approx(tphl, rel=1e-6)
        assert row[3] == pytest.approx(tplh, rel=1e-6)


def test_inverter_table_unsettled_output_raises(tran_plot):
    with pytest.raises(gmid.GmidError, match="does not reach the rails"):
        gmid.inverter_table(tran_plot, cases.VDD2, wns=(1.0,), loads=(10e-15,),
                            rise_at=cases.RISE_AT, half_period=0.5e-9, edge=cases.EDGE)


# Output and running

def test_csv_has_comments_and_one_header_line(tmp_path):
    path = tmp_path / "table.csv"
    rows = np.array([[1.0, 0.5, 1e-6], [1.0, 0.6, float("nan")]])
    gmid.write_csv(path, ["made here"], ("a", "b", "c"), rows, ("g", ".3f", ".4e"))
    lines = path.read_text().splitlines()
    assert lines == ["# made here", "a,b,c", "1,0.500,1.0000e-06", "1,0.600,nan"]
    with pytest.raises(gmid.GmidError, match="wrong shape"):
        gmid.write_csv(path, [], ("a", "b"), rows, ("g", "g"))


def test_failing_simulator_raises(tmp_path):
    with pytest.raises(gmid.GmidError, match="exited with"):
        gmid.run_ngspice("* deck\n", tmp_path, ngspice="false", expected=("dc.txt",))


def test_silent_simulator_without_output_raises(tmp_path):
    with pytest.raises(gmid.GmidError, match="wrote no dc.txt"):
        gmid.run_ngspice("* deck\n", tmp_path, ngspice="true", expected=("dc.txt",))


def test_simulator_error_line_raises(tmp_path):
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt: xmn1'\necho x > dc.txt\n")
    fake.chmod(0o755)
    with pytest.raises(gmid.GmidError, match="ngspice reported: Error: unknown subckt"):
        gmid.run_ngspice("* deck\n", tmp_path / "run", ngspice=str(fake), expected=("dc.txt",))


def test_absent_simulator_raises(tmp_path):
    with pytest.raises(gmid.GmidError, match="ngspice not found"):
        gmid.run_ngspice("* deck\n", tmp_path, ngspice=str(tmp_path / "nongspice"))


def test_plot_without_matplotlib_fails(monkeypatch, dc_plot, tmp_path):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    with pytest.raises(gmid.GmidError, match="needs matplotlib"):
        gmid.plot_gmid(dc_plot, cases.VDD2, "synthetic", tmp_path / "gmid.png")


def test_main_reports_a_missing_kit(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert gmid.main(["--corner", "tt", "--out", str(tmp_path / "out")]) == 1
    assert "kit library not found" in capsys.readouterr().err


def test_main_fails_on_plot_without_matplotlib(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    argv = ["--corner", "tt", "--out", str(tmp_path / "out"), "--plot", str(tmp_path / "g.png")]
    assert gmid.main(argv) == 1
    assert "needs matplotlib" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# corners from the limits file

def test_limits_corners_keep_each_field():
    assert gmid.limits_corners(CASES / "gmid_limits.toml") == {
        "slow_cold": ("ss", -30.0, 4.5), "fast_hot": ("ff", 85.0, 5.5)}


def test_the_specifications_corners_are_read():
    corners = gmid.limits_corners(gmid.LIMITS)
    assert corners["tt"] == ("tt", 27.0, 5.0)
    assert {"ss_cold", "ff_hot"} <= set(corners)


@pytest.mark.parametrize("name, message", [
    ("gmid_limits_no_temp.toml", "no temp"),
    ("gmid_limits_garbled.toml", "gmid_limits_garbled.toml"),
    ("gmid_limits_absent.toml", "no limits file"),
    ("gmid_limits_no_corner.toml", "no \\[\\[corner\\]\\]"),
])
def test_a_bad_limits_file_fails(name, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.limits_corners(CASES / name)


def test_main_lists_the_corners(capsys):
    assert gmid.main(["--limits", str(CASES / "gmid_limits.toml"), "--list-corners"]) == 0
    assert capsys.readouterr().out.split() == ["slow_cold", "fast_hot"]


def test_main_refuses_a_corner_not_in_the_limits(tmp_path, capsys):
    assert gmid.main(["--corner", "nokit_cold", "--out", str(tmp_path / "out")]) == 1
    assert "no corner nokit_cold" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
