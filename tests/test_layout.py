from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "layout_fold_short.patch"


def test_layout_fault_says_what_it_is():
    assert "deliberate test bug" in FAULT.read_text().splitlines()[0]
