import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCHES = ["tests/faults/share_gates.patch", "doc/studies/paper_gating.patch"]


def test_committed_patches_match_their_generator(tmp_path):
    before = {name: (ROOT / name).read_text() for name in PATCHES}
    subprocess.run([sys.executable, str(ROOT / "tools" / "make_patches.py")], check=True)
    after = {name: (ROOT / name).read_text() for name in PATCHES}
    assert before == after


def test_fault_patch_says_what_it_is():
    first = (ROOT / PATCHES[0]).read_text().splitlines()[0]
    assert "deliberate test bug" in first
