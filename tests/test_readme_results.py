import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "readme_run"
RUNS = ["runs/kimo_buffer", "runs/kimo"]
SCHEMATIC = ["runs/offset_schematic"]
# the commit that the case's run folders recorded (run_commit.json)
COMMIT = "0123456789abcdef0123456789abcdef01234567"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


readme = load("readme_results", ROOT / "tools" / "readme_results.py")
ResultsError = readme.ResultsError
# the recorder as the generator imported it, with the same error class
run_commit = readme.run_commit


def git(root, *args):
    subprocess.run(["git", "-c", "user.name=kimo", "-c", "user.email=kimo@example.com", *args],
                   cwd=root, check=True, capture_output=True)


@pytest.fixture
def tree(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(CASE, copy)
    return copy


@pytest.fixture(scope="module")
def block():
    return readme.results(CASE, RUNS, SCHEMATIC, COMMIT)


# the case's table

def test_rows_give_limit_figure_where_and_status(block):
    assert ("| 99.9% settling at the far end | at most 2.5 us | 1.81 us | ss_hot | not run | settle "
            "| kimo_buffer extracted, other blocks schematic | met |") in block
    assert "| Sequencer bench mismatches | at most 0 | 0 | tt | not run | sequencer " \
           "| `bash benches/sequencer/run.sh`, no corner | met |" in block


def test_schematic_and_extracted_stand_side_by_side(block):
    assert "| Buffer input offset, sigma | at most 3 mV | 1.93 mV | tt code=255, sigma of 30 samples " \
           "| 2.81 mV (tt code=0, sigma of 30 samples) | offset |" in block


def test_a_pending_row_shows_its_figure_and_reason(block):
    assert "| Slew that the model bench extracts (own row) | at least 4.6 V/us | 4.2 V/us | ss_hot | not run | model " \
           "| `python3 model/model_bench.py`, kimo_buffer extracted, other blocks schematic " \
           "| fail, pending: the slew is short |" in block


def test_model_rows_say_what_the_model_was_fitted_to_or_compared_with(block):
    blocks = "kimo_buffer extracted, other blocks schematic"
    assert "| Model's settling against the transistors' | at most 15 % | 8.1 % | ss_hot | not run | model " \
           f"| `python3 model/model_bench.py`, model against {blocks} | met |" in block
    assert "| Model's settling over the code ramp (own row) | at most 2.5 us | 1.37 us | ss_hot | not run | model " \
           f"| `python3 model/model_bench.py`, model (Verilog-A), fitted to {blocks} | met |" in block


def test_model_labels_are_the_datasheets():
    import datasheet_table
    assert readme.model_source is datasheet_table.model_source
    config = readme.load_config(CASE, "kimo")
    blocks = "kimo_buffer extracted, other blocks schematic"
    for figure, form in datasheet_table.MODEL_SOURCES.items():
        assert readme.source_text(config, "model", figure).endswith(", " + form.format(blocks))
    assert readme.source_text(config, "model", "model.slew_vus") == f"`python3 model/model_bench.py`, {blocks}"
    assert readme.source_text(config, "settle", "settle.settle_us") == blocks


def test_stretch_rows_come_from_the_notes(block):
    assert "| Settling stretch goal | at most 1.5 us | 1.81 us | ss_hot | not run | settle " \
           "| kimo_buffer extracted, other blocks schematic | stretch, missed |" in block


def test_locked_rows_come_before_own_rows(block):
    assert block.index("Settling stretch goal") < block.index("(own row)")


def test_layout_checks_and_the_buffer_row(block):
    assert "| kimo_buffer: DRC |  | no violation |  |  | signoff drc | layout | met |" in block
    assert "| kimo_buffer: LVS |  | 46 devices and 13 ports match |" in block
    assert "| Phase margin of the extracted buffer | at least 45 deg | 56.9 deg | tt code=255 lumped=0 | not run |" in block


def test_the_runs_commit_and_version_are_named(block):
    assert block.startswith(readme.BEGIN + "\n")
    assert block.rstrip().endswith(readme.END)
    assert "at commit 0123456789ab from" in block
    assert "`signoff run signoff/kimo.toml` (signoff 1.6c, SIGNOFF OPEN, corners tt, ss_hot, runs/kimo)" in block
    assert "runs/offset_schematic (`make offset-schematic`)" in block


def test_figures_that_no_row_holds_keep_their_corners(block):
    assert "| Figure | tt | ss_hot | Bench |" in block
    assert "| slew rising (V/us) | 6.1 | 5.1 | settle |" in block
    assert "| release to drive (us) | 0.165 | 0.219 | line |" in block
    assert "| static error at the far end, code 255 (mV) | 0.495 | 0.61 | line |" in block


def test_check_times_come_from_the_report(block):
    assert "kimo spec 303 s, kimo faults 161 s" in block


# refused inputs

@pytest.mark.parametrize("run, message", [
    ("runs/kimo_figure_doubled", "text gives 1.81, figures 3.62"),
    ("runs/kimo_unread_text", "unread text '1.81 us at ss_hot'"),
    ("runs/kimo_failed", "verdict FAIL"),
    ("runs/kimo_garbled", "not JSON"),
    ("runs/kimo_absent", "no report"),
    ("runs/kimo_missing_input", "cells/kimo_rdac.spice \\(missing\\)"),
])
def test_a_bad_report_fails(run, message):
    with pytest.raises(ResultsError, match=message):
        readme.results(CASE, [run], SCHEMATIC, COMMIT)


def test_a_changed_input_fails(tree):
    (tree / "cells" / "kimo_share.spice").write_text("* changed after the run\n")
    with pytest.raises(ResultsError, match="kimo_buffer/report.json: inputs differ from this tree: cells/kimo_share.spice"):
        readme.results(tree, RUNS, SCHEMATIC, COMMIT)


@pytest.mark.parametrize("folder, message", [
    ("runs/offset_schematic_garbled", "value '2.8.1'"),
    ("runs/offset_schematic_absent", "make offset-schematic"),
])
def test_a_bad_schematic_run_fails(folder, message):
    with pytest.raises(ResultsError, match=message):
        readme.results(CASE, RUNS, [folder], COMMIT)


def test_an_extracted_run_in_the_schematic_folder_fails(tree):
    values = tree / "runs" / "offset_schematic" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",schematic\n", ",extracted\n", 1))
    with pytest.raises(ResultsError, match="not the schematic"):
        readme.results(tree, RUNS, SCHEMATIC, COMMIT)


def test_a_missing_log_figure_fails(tree):
    log = tree / "runs" / "kimo" / "spec" / "settle" / "ss_hot" / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("slew_fall")))
    with pytest.raises(ResultsError, match="slew_fall_vus printed 0 times"):
        readme.results(tree, RUNS, SCHEMATIC, COMMIT)


def test_a_figure_printed_twice_fails(tree):
    log = tree / "runs" / "kimo" / "spec" / "line" / "tt" / "run.log"
    log.write_text(log.read_text() + "release_to_drive_us = 0.3\n")
    with pytest.raises(ResultsError, match="release_to_drive_us printed 2 times"):
        readme.results(tree, RUNS, SCHEMATIC, COMMIT)


# reading

def test_item_text_known_answer():
    assert readme.parse_item("56.8528 deg (at least 45) at ss_cold code=255 lumped=0; 18 values from 56.853 to 86.903",
                             "case") == (56.8528, "deg", "at least", 45.0, "ss_cold code=255 lumped=0")
    assert readme.parse_item("-0.5 (at most 0) at tt", "case") == (-0.5, "", "at most", 0.0, "tt")


@pytest.mark.parametrize("values", [[("a", 1.5, "mV"), ("b", 2.8, "mV")], [("b", 2.8, "mV"), ("a", 1.5, "mV")]])
def test_worst_of_a_max_row_is_the_greatest_in_either_order(values):
    assert readme.worst(values, "at most") == ("b", 2.8, "mV")
    assert readme.worst(values, "at least") == ("a", 1.5, "mV")


def test_worst_of_nothing_fails():
    with pytest.raises(ResultsError):
        readme.worst([], "at most")


def test_bench_times_span_each_runs_files(tree):
    spec = tree / "runs" / "kimo" / "spec"
    start = 1.0e9
    for folder, seconds in [("settle/tt", 41.0), ("settle/ss_hot", 82.0), ("offset/tt_code_0_sample_1", 0.9),
                            ("offset/tt_code_0_sample_2", 0.5), ("line/tt", 99.0), ("line/ss_hot", 95.0)]:
        os.utime(spec / folder / "run.sp", (start, start))
        os.utime(spec / folder / "run.log", (start + seconds, start + seconds))
    lines, columns = readme.time_lines(readme.run_spans(tree / "runs" / "kimo"), ["tt", "ss_hot"])
    assert columns == ["tt", "ss_hot", "no corner"]
    assert dict((line[0], line[1:]) for line in lines) == {
        "line": ["99 s", "95 s", ""],
        "offset": ["0.5 to 0.9 s each, 2 runs", "", ""],
        "sequencer": ["", "", "0.0 s"],
        "settle": ["41 s", "82 s", ""],
    }


def test_a_run_folder_takes_the_longest_corner_name():
    lines, columns = readme.time_lines({"stability": [("ss_cold_code_0", 2.0), ("ss_code_0", 1.0)]}, ["ss", "ss_cold"])
    assert columns == ["ss", "ss_cold"] and lines == [["stability", "1.0 s", "2.0 s"]]


# writing

def test_the_block_replaces_only_the_marked_lines():
    text = (CASE / "README.md").read_text()
    done = readme.replace_block(text, readme.BEGIN + "\nnew\n" + readme.END + "\n")
    assert "old table" not in done and "\nnew\n" in done
    assert done.startswith("# kimo\n\n## Results\n\n") and done.endswith(readme.END + "\n\n## Layout\n")


def test_a_readme_without_markers_fails():
    with pytest.raises(ResultsError, match="markers"):
        readme.replace_block("# kimo\n", readme.BEGIN + "\n" + readme.END + "\n")


def committed(tree):
    """The case as a repository whose run folders, git-ignored as build/ is, recorded its HEAD."""
    (tree / ".gitignore").write_text("runs/\n")
    (tree / "model").mkdir()
    (tree / "model" / "fit.py").write_text("# a script that the model bench runs, in no report's inputs\n")
    git(tree, "init", "-q")
    git(tree, "add", ".")
    git(tree, "commit", "-q", "-m", "case")
    commit = run_commit.head(tree)
    for folder in RUNS + SCHEMATIC:
        run_commit.write_record(tree / folder, commit, "case")
    return commit


def main_argv(tree, write=False):
    return ["--root", str(tree), "--schematic", SCHEMATIC[0]] + [part for run in RUNS for part in ("--run", run)] \
        + (["--write"] if write else [])


def test_main_writes_the_readme_at_the_trees_commit(tree, capsys):
    commit = committed(tree)
    assert readme.main(main_argv(tree, write=True)) == 0
    text = (tree / "README.md").read_text()
    assert f"at commit {commit[:12]} from" in text and "old table" not in text
    # the README that it wrote is the one uncommitted change that it allows
    assert readme.main(main_argv(tree, write=True)) == 0


def test_main_refuses_an_uncommitted_input(tree, capsys):
    committed(tree)
    (tree / "cells" / "kimo_share.spice").write_text("* changed\n")
    assert readme.main(main_argv(tree)) == 1
    assert "the tree differs from commit" in capsys.readouterr().err


def test_main_refuses_an_uncommitted_script_that_no_report_lists(tree, capsys):
    committed(tree)
    (tree / "model" / "fit.py").write_text("# edited after the run\n")
    assert readme.main(main_argv(tree)) == 1
    err = capsys.readouterr().err
    assert "differs from commit" in err and "model/fit.py" in err


def test_main_refuses_runs_of_an_earlier_commit(tree, capsys):
    earlier = committed(tree)
    (tree / "model" / "fit.py").write_text("# the fit, changed and committed after the runs\n")
    git(tree, "commit", "-q", "-am", "fit")
    assert readme.main(main_argv(tree)) == 1
    assert f"runs/kimo_buffer was run at commit {earlier[:12]}" in capsys.readouterr().err


def test_main_refuses_a_schematic_run_of_another_commit(tree, capsys):
    commit = committed(tree)
    run_commit.write_record(tree / SCHEMATIC[0], "f" * 40, "case")
    assert readme.main(main_argv(tree)) == 1
    assert f"runs/offset_schematic was run at commit ffffffffffff, not at this tree's {commit[:12]}" \
        in capsys.readouterr().err


# the commit record

@pytest.mark.parametrize("folder", RUNS + SCHEMATIC)
def test_a_run_folder_recorded_at_another_commit_fails(tree, folder):
    run_commit.write_record(tree / folder, "f" * 40, "case")
    with pytest.raises(ResultsError, match=f"{folder} was run at commit ffffffffffff, not at this tree's 0123456789ab"):
        readme.results(tree, RUNS, SCHEMATIC, COMMIT)


@pytest.mark.parametrize("folder", RUNS + SCHEMATIC)
def test_a_run_folder_without_a_record_fails(tree, folder):
    (tree / folder / run_commit.RECORD).unlink()
    with pytest.raises(ResultsError, match="no commit record .*make signoff or make offset-schematic"):
        readme.results(tree, RUNS, SCHEMATIC, COMMIT)


@pytest.mark.parametrize("text, message", [
    ("{\"commit\": \"0123456789ab", "not JSON"),
    ("[]\n", "no full commit hash"),
    ("{\"command\": \"case\"}\n", "no full commit hash"),
    ("{\"commit\": \"0123456789ab\"}\n", "no full commit hash"),
    ("{\"commit\": \"" + "g" * 40 + "\"}\n", "no full commit hash"),
])
def test_a_garbled_record_fails(tree, text, message):
    (tree / SCHEMATIC[0] / run_commit.RECORD).write_text(text)
    with pytest.raises(ResultsError, match=message):
        readme.results(tree, RUNS, SCHEMATIC, COMMIT)


def repository(tmp_path):
    root = tmp_path / "repo"
    root.mkdir()
    (root / "fit.py").write_text("# a tracked script\n")
    git(root, "init", "-q")
    git(root, "add", ".")
    git(root, "commit", "-q", "-m", "start")
    return root


def record_run(root, out, script):
    """run_commit on a command that makes the run folder out after script, a line of Python in root."""
    code = f"import os, pathlib, subprocess; os.chdir({str(root)!r}); {script}; pathlib.Path({str(out)!r}).mkdir(exist_ok=True)"
    return run_commit.main(["--root", str(root), "--out", str(out), "--", sys.executable, "-c", code])


def test_a_clean_tree_is_recorded_after_the_run(tmp_path):
    root = repository(tmp_path)
    out = tmp_path / "run"
    assert record_run(root, out, "pass") == 0
    record = json.loads((out / run_commit.RECORD).read_text())
    assert record["commit"] == run_commit.head(root) and record["command"].startswith(sys.executable)
    assert run_commit.read_record(out) == run_commit.head(root)


@pytest.mark.parametrize("script, status, message", [
    ("pass", 0, "uncommitted changes to fit.py"),
    ("raise SystemExit(3)", 3, "exited with 3"),
])
def test_a_dirty_tree_or_a_failed_run_is_run_but_not_recorded(tmp_path, capsys, script, status, message):
    root = repository(tmp_path)
    out = tmp_path / "run"
    out.mkdir()
    run_commit.write_record(out, run_commit.head(root), "an older run")
    if status == 0:
        (root / "fit.py").write_text("# edited\n")
    assert record_run(root, out, script) == status
    assert message in capsys.readouterr().err
    assert not (out / run_commit.RECORD).exists()


@pytest.mark.parametrize("script, message", [
    ("pathlib.Path('fit.py').write_text('# edited during the run')", "uncommitted changes to fit.py"),
    ("subprocess.run(['git', '-c', 'user.name=k', '-c', 'user.email=k@example.com', 'commit', '-q', "
     "'--allow-empty', '-m', 'later'], check=True)", "HEAD moved"),
])
def test_a_tree_changed_during_the_run_is_not_recorded(tmp_path, capsys, script, message):
    root = repository(tmp_path)
    out = tmp_path / "run"
    assert record_run(root, out, script) == 0
    assert message in capsys.readouterr().err
    assert out.is_dir() and not (out / run_commit.RECORD).exists()


def test_the_readme_has_one_results_block():
    readme.replace_block((ROOT / "README.md").read_text(), readme.BEGIN + "\n" + readme.END + "\n")


def test_a_report_without_a_corners_item_takes_its_limits_corners():
    report = {"name": "kimo", "checks": {"spec": {"items": [{"name": "offset", "text": "1 mV"}]}}}
    assert readme.corners_run(report, {"corners": ["tt", "ss_hot"]}) == ["tt", "ss_hot"]
    with pytest.raises(ResultsError, match="no corners item"):
        readme.corners_run(report, {"corners": []})
