import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import read_flow  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def run(slow, fast, drc="flow_route_drc_three.txt", route_log="flow_route_log_three.txt", antenna="flow_antenna_two.txt"):
    command = [sys.executable, str(ROOT / "flow" / "read_flow.py"),
               "--route-drc", str(CASES / drc), "--route-log", str(CASES / route_log),
               "--antenna-log", str(CASES / antenna), "--slow", str(CASES / slow), "--fast", str(CASES / fast)]
    return subprocess.run(command, capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


# route and antenna counts
def test_route_report_counts_each_violation():
    assert read_flow.route_violations(text("flow_route_drc_three.txt"), text("flow_route_log_three.txt")) == 3


def test_clean_route_needs_the_log_to_agree():
    assert read_flow.route_violations(text("flow_route_drc_clean.txt"), text("flow_route_log_clean.txt")) == 0
    with pytest.raises(read_flow.ReportError):
        read_flow.route_violations(text("flow_route_drc_clean.txt"), text("flow_route_log_three.txt"))


@pytest.mark.parametrize("report, log", [
    ("flow_route_drc_garbled.txt", "flow_route_log_three.txt"),
    ("flow_route_drc_three.txt", "flow_route_log_uncounted.txt"),
    ("flow_route_drc_three.txt", "flow_route_log_clean.txt"),
])
def test_route_mismatch_or_garble_fails(report, log):
    with pytest.raises(read_flow.ReportError):
        read_flow.route_violations(text(report), text(log))


def test_antenna_counts_pins():
    assert read_flow.antenna_violations(text("flow_antenna_two.txt")) == 2
    assert read_flow.antenna_violations(text("flow_timing_slow_hold_negative.txt")) == 0


def test_missing_antenna_check_fails():
    with pytest.raises(read_flow.ReportError):
        read_flow.antenna_violations(text("flow_timing_fast_hold_low.txt"))


# worst slack over corners and checks
def test_negative_hold_keeps_its_sign():
    done = run("flow_timing_slow_hold_negative.txt", "flow_timing_fast_hold_low.txt")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"violations": 5, "slack_ns": pytest.approx(-0.412, abs=1e-6)}
    assert "slow hold slack -0.412 ns" in done.stdout
    assert "worst slack is slow hold" in done.stdout


@pytest.mark.parametrize("slow, fast, worst, where", [
    ("flow_timing_slow_setup_low.txt", "flow_timing_fast_hold_low.txt", 0.215, "fast hold"),
    ("flow_timing_slow_setup_low.txt", "flow_timing_fast_setup_low.txt", 0.064, "fast setup"),
    ("flow_timing_slow_setup_low.txt", "flow_timing_fast_wide.txt", 0.331, "slow setup"),
    ("flow_timing_slow_hold_negative.txt", "flow_timing_fast_wide.txt", -0.412, "slow hold"),
])
def test_worst_is_picked_in_either_order(slow, fast, worst, where):
    done = run(slow, fast)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["slack_ns"] == pytest.approx(worst, abs=1e-6)
    assert f"worst slack is {where}" in done.stdout


def test_all_four_slacks_are_logged():
    done = run("flow_timing_slow_setup_low.txt", "flow_timing_fast_setup_low.txt")
    for line in ["slow setup slack 0.331 ns", "slow hold slack 1.905 ns",
                 "fast setup slack 0.064 ns", "fast hold slack 2.500 ns",
                 "route DRC violations 3", "antenna violations 2"]:
        assert line in done.stdout.splitlines()


# wire parasitics
def test_drivers_without_a_load_may_lack_parasitics():
    assert read_flow.unannotated_drivers(text("flow_timing_fast_wide.txt"), "fast") == [
        "_133_/SUM", "clkload0/Y", "test_meta$_DFF_PN0__1/LO"]
    assert read_flow.unannotated_drivers(text("flow_timing_fast_setup_low.txt"), "fast") == []
    done = run("flow_timing_slow_hold_negative.txt", "flow_timing_fast_setup_low.txt")
    assert "slow: every driver with a load has wire parasitics; 3 without a load have none" in done.stdout
    assert "fast: every driver with a load has wire parasitics; 0 without a load have none" in done.stdout


@pytest.mark.parametrize("fast, message", [
    ("flow_timing_fast_unannotated.txt", "1 drivers with loads have no wire parasitics: input12/X"),
    ("flow_timing_fast_partial.txt", "1 drivers are partially unannotated"),
    ("flow_timing_fast_unlisted.txt", "counts 3 unannotated drivers but lists 2"),
    ("flow_timing_fast_unread_annotation.txt", "0 unannotated and 0 partially"),
])
def test_unannotated_or_unread_parasitics_fail_without_figures(fast, message):
    done = run("flow_timing_slow_setup_low.txt", fast)
    assert done.returncode != 0
    assert message in done.stderr
    assert figures(done.stdout) == {}


def test_annotation_of_the_other_corner_fails():
    with pytest.raises(read_flow.ReportError, match="unexpected unannotated driver"):
        log = text("flow_timing_fast_wide.txt").replace("kimo fast unannotated clkload0", "kimo slow unannotated clkload0")
        read_flow.unannotated_drivers(log, "fast")


# a check that can't be read fails
@pytest.mark.parametrize("fast", [
    "flow_timing_fast_garbled.txt",
    "flow_timing_fast_no_hold.txt",
    "flow_timing_fast_untimed.txt",
    "flow_timing_missing.txt",
])
def test_bad_timing_log_fails_without_figures(fast):
    done = run("flow_timing_slow_setup_low.txt", fast)
    assert done.returncode != 0
    assert figures(done.stdout) == {}


def test_slow_log_in_place_of_fast_fails():
    done = run("flow_timing_slow_setup_low.txt", "flow_timing_slow_hold_negative.txt")
    assert done.returncode != 0
    assert figures(done.stdout) == {}


@pytest.mark.parametrize("drc, route_log", [
    ("flow_route_drc_missing.txt", "flow_route_log_three.txt"),
    ("flow_route_drc_garbled.txt", "flow_route_log_three.txt"),
    ("flow_route_drc_three.txt", "flow_route_log_uncounted.txt"),
])
def test_bad_route_report_fails_without_figures(drc, route_log):
    done = run("flow_timing_slow_setup_low.txt", "flow_timing_fast_wide.txt", drc=drc, route_log=route_log)
    assert done.returncode != 0
    assert figures(done.stdout) == {}
