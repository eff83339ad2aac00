import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATED = [
    "tests/faults/share_gates.patch",
    "doc/studies/paper_gating.patch",
    "tests/faults/layout_fold_short.patch",
    "tests/faults/bias_reference.patch",
]
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))

# Listed misses: patches written against an earlier version of their cell,
# which no longer match their generator. Each is to be regenerated with
# python3 tools/make_patches.py and then taken off this list.
STALE = {}
# of those, the ones that no longer apply, since lines that they change have changed
NOT_APPLYING = set()


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    out = tmp_path_factory.mktemp("patches")
    subprocess.run([sys.executable, str(ROOT / "tools" / "make_patches.py"), str(out)], check=True)
    return out


def test_generator_writes_exactly_its_four_patches(generated):
    written = sorted(str(path.relative_to(generated)) for path in generated.rglob("*") if path.is_file())
    assert written == sorted(GENERATED)


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=f"stale: {STALE[name]}")) if name in STALE else name
    for name in GENERATED
])
def test_committed_patch_matches_its_generator(generated, name):
    assert (ROOT / name).read_text() == (generated / name).read_text(), \
        f"{name} is stale: regenerate it with python3 tools/make_patches.py"


def test_generated_fault_patches_are_among_the_faults():
    names = {f"tests/faults/{path.name}" for path in FAULTS}
    assert {name for name in GENERATED if name.startswith("tests/faults/")} <= names


@pytest.mark.parametrize("path", FAULTS, ids=lambda path: path.name)
def test_fault_patch_opens_by_saying_it_is_a_deliberate_test_bug(path):
    lines = path.read_text().splitlines()
    assert lines[0] == "This is a deliberate test bug, planted by signoff in a copy of the project."
    diff = next(number for number, line in enumerate(lines) if line.startswith("--- a/"))
    assert 2 <= diff <= 12 and not lines[diff - 1].strip()
    assert all(not line.startswith(("--- ", "+++ ", "@@")) for line in lines[:diff])


@pytest.mark.parametrize("path", [
    pytest.param(path, marks=pytest.mark.xfail(strict=True, reason=f"stale: {STALE[name]}")) if name in NOT_APPLYING else path
    for path, name in ((path, f"tests/faults/{path.name}") for path in FAULTS)
], ids=lambda path: path.name)
def test_fault_patch_applies_to_the_checkout(path):
    assert shutil.which("patch"), "patch is not on PATH"
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-d", str(ROOT), "-i", str(path)],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
