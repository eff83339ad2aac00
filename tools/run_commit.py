#!/usr/bin/env python3
"""Runs a command that writes a run folder, and records in that folder the commit that made it.

    python3 tools/run_commit.py --out build/signoff/kimo -- signoff run signoff/kimo.toml

The commit (git HEAD) is taken, and the tree checked for uncommitted changes
to tracked files, before the command starts; the record, DIR/run_commit.json,
is written after it ends, since signoff empties its output folder first. No
record is written, and any old one is removed, where the tree had uncommitted
changes before or after the run, HEAD moved during it, or the command failed:
the run still goes ahead and its exit status is this script's (1 where a
command that succeeded made no folder DIR), but tools/readme_results.py (make
readme) refuses a folder without a record at the tree's commit. Untracked
files are not looked at.
"""

import argparse
import json
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RECORD = "run_commit.json"
COMMIT = re.compile(r"[0-9a-f]{40}")


class RecordError(Exception):
    pass


# the tree

def git(root, *args):
    try:
        done = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    except OSError as err:
        raise RecordError(f"git {' '.join(args)}: {err}") from None
    if done.returncode:
        raise RecordError(f"git {' '.join(args)}: {done.stderr.strip()}")
    return done.stdout


def head(root):
    """The full hash of HEAD's commit."""
    commit = git(root, "rev-parse", "--verify", "HEAD^{commit}").strip()
    if not COMMIT.fullmatch(commit):
        raise RecordError(f"git rev-parse gave {commit!r}")
    return commit


def uncommitted(root):
    """Tracked files with changes, staged or not, that HEAD does not hold."""
    lines = git(root, "status", "--porcelain", "--untracked-files=no").splitlines()
    return [line[3:] for line in lines]


def clean_head(root):
    """HEAD's commit, refused where the tree has uncommitted changes."""
    commit = head(root)
    changed = uncommitted(root)
    if changed:
        raise RecordError(f"uncommitted changes to {', '.join(changed)} at commit {commit[:12]}")
    return commit


# the record

def write_record(folder, commit, command):
    path = Path(folder) / RECORD
    path.write_text(json.dumps({"commit": commit, "command": command}, indent=1) + "\n")
    return path


def read_record(folder):
    """The commit recorded in a run folder."""
    path = Path(folder) / RECORD
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise RecordError(f"no commit record {path}; make the run with make signoff or make offset-schematic "
                          "on a tree without uncommitted changes") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise RecordError(f"{path}: not JSON: {err}") from None
    commit = record.get("commit") if isinstance(record, dict) else None
    if not isinstance(commit, str) or not COMMIT.fullmatch(commit):
        raise RecordError(f"{path}: no full commit hash in it")
    return commit


def run(root, folder, command):
    """Run the command and record its commit in folder; the command's exit status."""
    folder = Path(folder)
    (folder / RECORD).unlink(missing_ok=True)
    try:
        commit = clean_head(root)
    except RecordError as err:
        commit = None
        print(f"run_commit: {err}; {folder} gets no commit record", file=sys.stderr)
    try:
        status = subprocess.run(command).returncode
    except OSError as err:
        print(f"run_commit: {command[0]}: {err}", file=sys.stderr)
        return 127
    if commit is None:
        return status
    if status:
        print(f"run_commit: the command exited with {status}; {folder} gets no commit record", file=sys.stderr)
        return status
    try:
        after = clean_head(root)
        if after != commit:
            raise RecordError(f"HEAD moved from {commit[:12]} to {after[:12]} during the run")
    except RecordError as err:
        print(f"run_commit: {err}; {folder} gets no commit record", file=sys.stderr)
        return status
    if not folder.is_dir():
        print(f"run_commit: the command made no folder {folder}", file=sys.stderr)
        return 1
    path = write_record(folder, commit, shlex.join(command))
    print(f"run_commit: recorded commit {commit[:12]} in {path}")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", required=True, help="the run folder that the command writes")
    parser.add_argument("--root", default=str(ROOT), help="the tree whose commit is recorded")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- and the command")
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command")
    return run(Path(args.root), args.out, command)


if __name__ == "__main__":
    sys.exit(main())
