import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN = ROOT / "benches" / "sequencer" / "run.sh"


def read(name, log):
    return subprocess.run(["bash", str(RUN), "read", name, str(log)], capture_output=True, text=True)


def test_counts_are_read_from_their_own_logs():
    bench = read("failures", CASES / "sequencer_bench.log")
    reset = read("unknown_outputs", CASES / "sequencer_reset.log")
    assert (bench.returncode, bench.stdout) == (0, "17\n")
    assert (reset.returncode, reset.stdout) == (0, "3\n")


def test_a_count_is_not_taken_from_the_other_log():
    assert read("failures", CASES / "sequencer_reset.log").returncode != 0
    assert read("unknown_outputs", CASES / "sequencer_bench.log").returncode != 0


@pytest.mark.parametrize(
    "case",
    ["sequencer_missing.log", "sequencer_garbled.log", "sequencer_signed.log", "sequencer_fraction.log",
     "sequencer_blank.log", "sequencer_repeated.log", "sequencer_absent.log"],
)
def test_bad_summary_is_refused(case):
    done = read("failures", CASES / case)
    assert done.returncode != 0
    assert done.stdout == ""


# stand-in benches in a copy of the script's folders, to check what run.sh prints
def stand_in_tree(tmp_path, bench, reset):
    (tmp_path / "benches" / "sequencer").mkdir(parents=True)
    (tmp_path / "rtl").mkdir()
    shutil.copy(RUN, tmp_path / "benches" / "sequencer" / "run.sh")
    shutil.copy(RUN.parent / "kimo_sequencer_ref.sv", tmp_path / "benches" / "sequencer")
    shutil.copy(ROOT / "rtl" / "kimo_sequencer.sv", tmp_path / "rtl")
    for top, body in (("kimo_sequencer_tb", bench), ("kimo_sequencer_reset_tb", reset)):
        text = f"module {top};\n  initial begin\n{body}\n  end\nendmodule\n"
        (tmp_path / "benches" / "sequencer" / f"{top}.sv").write_text(text)
    return tmp_path


def run_tree(tree, **env):
    base = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    return subprocess.run(["bash", str(tree / "benches" / "sequencer" / "run.sh")], capture_output=True,
                          text=True, env={**base, **env})


FINISH = '    $display("failures = 4");\n    $finish;'
RESET_FINISH = '    $display("unknown_outputs = 2");\n    $finish;'


def test_both_figures_in_order(tmp_path):
    tree = stand_in_tree(tmp_path, FINISH, RESET_FINISH)
    done = run_tree(tree)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["failures = 4", "unknown_outputs = 2"]
    assert (tree / "build" / "sequencer" / "kimo_sequencer_tb.log").exists()


def test_signoff_dir_takes_the_output(tmp_path):
    tree = stand_in_tree(tmp_path / "tree", FINISH, RESET_FINISH)
    done = run_tree(tree, SIGNOFF_DIR=str(tmp_path / "out"))
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "out" / "kimo_sequencer_reset_tb.log").exists()
    assert not (tree / "build").exists()


@pytest.mark.parametrize(
    "bench, reset",
    [
        ('    $fatal(1, "stalled");', RESET_FINISH),
        (FINISH, "    $finish;"),
        (FINISH, '    $display("unknown_outputs = x");\n    $finish;'),
        ("    syntax error here", RESET_FINISH),
    ],
    ids=["bench-fatal", "reset-summary-missing", "reset-summary-garbled", "bench-does-not-compile"],
)
def test_no_figure_when_a_bench_fails(tmp_path, bench, reset):
    done = run_tree(stand_in_tree(tmp_path, bench, reset))
    assert done.returncode != 0
    assert "=" not in done.stdout
