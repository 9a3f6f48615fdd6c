import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from print_slots import main, slot_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_every_slot_by_code_and_gain():
    rows = slot_table((CASES / "whole_slots_good.txt").read_text())
    assert [row[0] for row in rows] == [0, 1, 2, 4, 8, 16, 32, 64, 128, 255, 255]
    assert rows[-1][1] == "low" and rows[-2][1] == "high"
    assert rows[9][2] == pytest.approx(25.6)
    assert rows[10][2] == pytest.approx(12.8)
    assert rows[4][3] == pytest.approx(0.9 * 600)


def test_missing_slot_fails():
    with pytest.raises(ValueError, match="code255_low"):
        slot_table((CASES / "whole_slots_short.txt").read_text())


def test_missing_log_fails(tmp_path):
    assert main([str(tmp_path / "run.log")]) == 1
