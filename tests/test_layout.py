import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "layout_fold_short.patch"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_patches", ROOT / "tools" / "make_patches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_layout_fault_matches_its_generator():
    before = FAULT.read_text()
    load_generator().layout_fault()
    assert FAULT.read_text() == before


def test_layout_fault_says_what_it_is():
    assert "deliberate test bug" in FAULT.read_text().splitlines()[0]
