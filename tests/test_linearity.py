import csv
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import linearity  # noqa: E402


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "linearity.py"), str(path)], capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines() if "=" in line)}


def test_ideal_line_has_no_error():
    volts = [0.2 + 0.018 * code for code in range(256)]
    inl, dnl = linearity.endpoint_errors(volts)
    assert max(map(abs, inl)) < 1e-9 and max(map(abs, dnl)) < 1e-9


def test_known_bump_keeps_sign_and_size():
    volts = [0.2 + 0.018 * code for code in range(256)]
    volts[100] += 0.3 * 0.018
    inl, dnl = linearity.endpoint_errors(volts)
    assert inl[100] == pytest.approx(0.3, abs=1e-6)
    assert dnl[99] == pytest.approx(0.3, abs=1e-6)
    assert dnl[100] == pytest.approx(-0.3, abs=1e-6)


def test_gain_error_is_removed_by_the_end_points():
    volts = [0.25 + 0.02 * code for code in range(256)]
    inl, dnl = linearity.endpoint_errors(volts)
    assert max(map(abs, inl)) < 1e-9 and max(map(abs, dnl)) < 1e-9


@pytest.mark.parametrize("case", ["linearity_bumps.log", "linearity_bumps_swapped.log"])
def test_worst_is_picked_in_either_order(case):
    done = run(CASES / case)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["inl_lsb"] == pytest.approx(0.45, abs=1e-4)
    assert found["dnl_lsb"] == pytest.approx(0.45, abs=1e-4)


def test_worst_codes_follow_the_bumps():
    found = figures(run(CASES / "linearity_bumps.log").stdout)
    assert found["inl_worst_code"] == 200
    swapped = figures(run(CASES / "linearity_bumps_swapped.log").stdout)
    assert swapped["inl_worst_code"] == 100


def test_falling_output_is_refused():
    volts = [4.8 - 0.018 * code for code in range(256)]
    with pytest.raises(linearity.LinearityError, match="does not rise"):
        linearity.endpoint_errors(volts)


@pytest.mark.parametrize("case, message", [
    ("linearity_missing_code.log", "missing"),
    ("linearity_garbled.log", "no numbers"),
    ("no_such_file.log", "No such file"),
])
def test_bad_input_fails(case, message):
    done = run(CASES / case)
    assert done.returncode != 0
    assert message in done.stderr
    assert "inl_lsb" not in done.stdout


def test_duplicate_code_fails():
    text = (CASES / "linearity_bumps.log").read_text() + "lincode 5 0.29 0.2 4.79\n"
    with pytest.raises(linearity.LinearityError, match="twice"):
        linearity.read_codes(text)


def test_case_files_match_their_generator():
    before = {path.name: path.read_text() for path in CASES.glob("linearity_*.log")}
    subprocess.run([sys.executable, str(CASES / "linearity_cases.py")], check=True)
    after = {path.name: path.read_text() for path in CASES.glob("linearity_*.log")}
    assert before == after


def test_tap_lines_are_not_read_as_codes():
    text = (CASES / "linearity_bumps.log").read_text()
    taps = "".join(f"lintap {code} {0.2 + 0.018 * code:.6f}\n" for code in range(256))
    assert linearity.read_codes(text + taps) == linearity.read_codes(text)


# agreement of the bench with the full deck

import linearity_agreement  # noqa: E402

LSB = 0.018
CHANNEL = ".subckt kimo_channel a b\nR1 a b 1k\n.ends kimo_channel\n"
CELLS = {
    "kimo_rdac": ".subckt kimo_rdac a b\nR1 a b 500\n.ends kimo_rdac\n",
    "kimo_buffer": ".subckt kimo_buffer a b\nR1 a b 2k\n.ends kimo_buffer\n",
    "kimo_bias": ".subckt kimo_bias a b\nR1 a b 3k\n.ends kimo_bias\n",
}


def run_folder(path, volts, cells=None):
    cells = list(CELLS.values()) if cells is None else cells
    path.mkdir()
    lines = [f"lincode {code} {volt:.9f} 0.2 4.79" for code, volt in enumerate(volts)]
    (path / "run.log").write_text("\n".join(lines) + "\n")
    (path / "cells.spice").write_text(f"* The cells of bench {path.name}\n" + "\n".join(cells))
    (path / "run.sp").write_text(f"* run at tt\n{CHANNEL}.end\n")
    return path


def compare_runs(fast_folder, full_folder):
    script = ROOT / "tools" / "linearity_agreement.py"
    return subprocess.run([sys.executable, str(script), str(fast_folder), str(full_folder)], capture_output=True, text=True)


def agree(tmp_path, fast, full, fast_cells=None):
    return compare_runs(run_folder(tmp_path / "fast", fast, fast_cells), run_folder(tmp_path / "full", full))


def ideal_line():
    return [0.2 + LSB * code for code in range(256)]


@pytest.mark.parametrize("bumps, code, signed", [
    ({37: 0.010, 200: -0.015}, 200, -0.015),
    ({37: 0.015, 200: -0.010}, 37, 0.015),
])
def test_agreement_finds_the_worst_code_in_either_order(tmp_path, bumps, code, signed):
    fast = ideal_line()
    for bump_code, size in bumps.items():
        fast[bump_code] += size * LSB
    done = agree(tmp_path, fast, ideal_line())
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["agreement_worst_code"] == code
    assert found["agreement_worst_lsb"] == pytest.approx(abs(signed), abs=1e-5)
    assert found["agreement_signed_lsb"] == pytest.approx(signed, abs=1e-5)
    assert found["full_inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["fast_inl_lsb"] == pytest.approx(0.015, abs=1e-5)


def test_agreement_over_the_limit_fails(tmp_path):
    fast = ideal_line()
    fast[120] -= 0.03 * LSB
    done = agree(tmp_path, fast, ideal_line())
    assert done.returncode != 0
    assert "code 120" in done.stderr


def test_agreement_counts_in_the_full_runs_lsb():
    full = [0.2 + 2 * LSB * code for code in range(256)]
    fast = list(full)
    fast[10] += 0.01 * LSB
    difference, code = linearity_agreement.compare(fast, full)
    assert code == 10
    assert difference == pytest.approx(0.005, abs=1e-6)


def test_agreement_refuses_different_cells(tmp_path):
    cells = [CELLS["kimo_rdac"].replace("500", "510"), CELLS["kimo_buffer"], CELLS["kimo_bias"]]
    done = agree(tmp_path, ideal_line(), ideal_line(), fast_cells=cells)
    assert done.returncode != 0
    assert "different cells" in done.stderr


def test_agreement_takes_the_cells_in_any_order(tmp_path):
    done = agree(tmp_path, ideal_line(), ideal_line(), fast_cells=list(reversed(CELLS.values())))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["agreement_worst_lsb"] == pytest.approx(0, abs=1e-9)


def test_agreement_refuses_a_run_without_the_buffer(tmp_path):
    done = agree(tmp_path, ideal_line(), ideal_line(), fast_cells=[CELLS["kimo_rdac"], CELLS["kimo_bias"]])
    assert done.returncode != 0
    assert "no kimo_buffer" in done.stderr


def test_agreement_fails_on_a_garbled_run(tmp_path):
    fast_folder = run_folder(tmp_path / "fast", ideal_line())
    full_folder = run_folder(tmp_path / "full", ideal_line())
    (fast_folder / "run.log").write_text((fast_folder / "run.log").read_text().replace("lincode 12 0.416000000", "lincode 12 0.41x"))
    done = compare_runs(fast_folder, full_folder)
    assert done.returncode != 0 and "no numbers" in done.stderr
    assert "agreement_worst_lsb" not in done.stdout


def test_agreement_fails_on_a_missing_run(tmp_path):
    fast_folder = run_folder(tmp_path / "fast", ideal_line())
    done = compare_runs(fast_folder, tmp_path / "full")
    assert done.returncode != 0 and "No such file" in done.stderr
    assert "agreement_worst_lsb" not in done.stdout


# mismatch samples

import linearity_mismatch  # noqa: E402


def sample_folder(bench, number, volts, taps):
    folder = bench / f"tt_sample_{number}"
    folder.mkdir(parents=True)
    lines = [f"lincode {code} {volt:.9f} 0.2 4.79" for code, volt in enumerate(volts)]
    lines += [f"lintap {code} {volt:.9f}" for code, volt in enumerate(taps)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def mismatch(bench):
    script = ROOT / "tools" / "linearity_mismatch.py"
    return subprocess.run([sys.executable, str(script), str(bench)], capture_output=True, text=True)


@pytest.mark.parametrize("first, second, inl_sample", [(0.20, 0.35, 2), (0.35, 0.20, 1)])
def test_mismatch_picks_the_worst_sample_in_either_order(tmp_path, first, second, inl_sample):
    for number, bump in ((1, first), (2, second)):
        volts = ideal_line()
        volts[90] += bump * LSB
        taps = ideal_line()
        taps[40] -= 0.002 * number
        sample_folder(tmp_path, number, volts, taps)
    (tmp_path / "tt").mkdir()
    done = mismatch(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["mismatch_samples"] == 2
    assert found["mismatch_worst_inl_lsb"] == pytest.approx(0.35, abs=1e-5)
    assert found["mismatch_worst_inl_sample"] == inl_sample
    assert found["mismatch_worst_dnl_lsb"] == pytest.approx(0.35, abs=1e-5)
    assert found["string_spread_mv"] == pytest.approx(2.0, abs=1e-4)


def test_mismatch_needs_two_samples(tmp_path):
    sample_folder(tmp_path, 1, ideal_line(), ideal_line())
    done = mismatch(tmp_path)
    assert done.returncode != 0 and "fewer than two" in done.stderr


def test_mismatch_fails_on_a_sample_without_its_string(tmp_path):
    sample_folder(tmp_path, 1, ideal_line(), ideal_line())
    sample_folder(tmp_path, 2, ideal_line(), ideal_line())
    log = tmp_path / "tt_sample_2" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("lintap 7 ")) + "\n")
    done = mismatch(tmp_path)
    assert done.returncode != 0
    assert "tt_sample_2" in done.stderr and "missing" in done.stderr
    assert "mismatch_worst_inl_lsb" not in done.stdout


def test_tap_lines_are_read_by_code():
    text = "lintap 1 0.218\nlincode 0 0.2 0.2 4.8\n" + "".join(f"lintap {code} {0.2 + LSB * code:.6f}\n" for code in (0, *range(2, 256)))
    taps = linearity.read_taps(text)
    assert taps[1] == pytest.approx(0.218) and taps[255] == pytest.approx(0.2 + LSB * 255, abs=1e-6)


# per-code table for the datasheet

def run_in_signoff_dir(path, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "tools" / "linearity.py"), str(path)], capture_output=True, text=True, env=environment)


def test_table_holds_every_code_with_its_sign(tmp_path):
    done = run_in_signoff_dir(CASES / "linearity_bumps.log", tmp_path)
    assert done.returncode == 0, done.stderr
    with open(tmp_path / "linearity.csv", newline="") as table:
        rows = list(csv.DictReader(table))
    assert [int(row["code"]) for row in rows] == list(range(256))
    assert rows[0]["dnl_lsb"] == ""
    assert float(rows[100]["inl_lsb"]) == pytest.approx(0.30, abs=1e-4)
    assert float(rows[200]["inl_lsb"]) == pytest.approx(-0.45, abs=1e-4)
    assert float(rows[100]["dnl_lsb"]) == pytest.approx(0.30, abs=1e-4)
    assert float(rows[101]["dnl_lsb"]) == pytest.approx(-0.30, abs=1e-4)
    assert float(rows[200]["dnl_lsb"]) == pytest.approx(-0.45, abs=1e-4)
    assert float(rows[255]["far_v"]) == pytest.approx(0.2 + 255 * LSB, abs=1e-6)


def test_garbled_log_writes_no_table(tmp_path):
    done = run_in_signoff_dir(CASES / "linearity_garbled.log", tmp_path)
    assert done.returncode != 0
    assert not (tmp_path / "linearity.csv").exists()


def test_no_table_outside_a_run(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "linearity.py"), str(CASES / "linearity_bumps.log")], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert list(tmp_path.iterdir()) == []
