import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.linearity import SweepError, endpoint_fit, read_sweep, worst  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def fit(name):
    return endpoint_fit(read_sweep(str(CASES / name)))


def test_gain_error_is_not_inl():
    result = fit("stair_gain_error.txt")
    assert result.lsb == pytest.approx(1.03e-6, rel=1e-9)
    assert result.offset == pytest.approx(0.1e-6, rel=1e-9)
    assert np.max(np.abs(result.inl)) < 1e-6
    assert np.max(np.abs(result.dnl)) < 1e-6


def test_two_errors_signed_worst():
    result = fit("stair_two_errors.txt")
    assert result.inl[100] == pytest.approx(0.3, abs=1e-6)
    assert result.inl[200] == pytest.approx(-0.45, abs=1e-6)
    assert result.worst_inl == pytest.approx(-0.45, abs=1e-6)
    assert result.dnl[99] == pytest.approx(0.3, abs=1e-6)
    assert result.dnl[100] == pytest.approx(-0.3, abs=1e-6)
    assert result.dnl[199] == pytest.approx(-0.45, abs=1e-6)
    assert abs(result.worst_dnl) == pytest.approx(0.45, abs=1e-6)


def test_two_errors_reversed_order():
    result = fit("stair_two_errors_reversed.txt")
    assert result.worst_inl == pytest.approx(-0.45, abs=1e-6)
    assert np.argmax(np.abs(result.inl)) == 100
    assert result.dnl[99] == pytest.approx(-0.45, abs=1e-6)
    assert abs(result.worst_dnl) == pytest.approx(0.45, abs=1e-6)
    assert np.argmax(np.abs(result.dnl)) in (99, 100)


def test_missing_code():
    result = fit("stair_missing_code.txt")
    lsb = 254e-6 / 255
    assert result.lsb == pytest.approx(lsb, rel=1e-9)
    assert result.dnl[127] == pytest.approx(-1.0, abs=1e-9)
    assert result.dnl[0] == pytest.approx(1e-6 / lsb - 1, abs=1e-9)
    assert result.worst_dnl == pytest.approx(-1.0, abs=1e-9)
    # the largest INL sits either side of the missing step
    expected = (127e-6 - 127 * lsb) / lsb
    assert result.inl[127] == pytest.approx(expected, abs=1e-9)
    assert abs(result.worst_inl) == pytest.approx(abs(expected), abs=1e-9)


def test_swapped_msb():
    result = fit("stair_swapped_msb.txt")
    assert result.lsb == pytest.approx(1e-6, rel=1e-9)
    assert result.dnl[63] == pytest.approx(64.0, abs=1e-6)
    assert result.dnl[127] == pytest.approx(-128.0, abs=1e-6)
    assert result.worst_dnl == pytest.approx(-128.0, abs=1e-6)
    assert result.inl[64] == pytest.approx(64.0, abs=1e-6)
    assert result.inl[128] == pytest.approx(-64.0, abs=1e-6)
    assert abs(result.worst_inl) == pytest.approx(64.0, abs=1e-6)


def test_truncated_sweep_is_rejected():
    with pytest.raises(SweepError, match="truncated"):
        read_sweep(str(CASES / "stair_truncated.txt"))


def test_garbled_sweep_is_rejected():
    with pytest.raises(SweepError, match=":52: not a number"):
        read_sweep(str(CASES / "stair_garbled.txt"))


def test_missing_file_is_rejected(tmp_path):
    with pytest.raises(SweepError, match="cannot read"):
        read_sweep(str(tmp_path / "absent.txt"))


def test_falling_curve_is_rejected():
    with pytest.raises(SweepError, match="not above"):
        endpoint_fit(np.linspace(2e-6, 1e-6, 256))


def test_nan_in_curve_is_rejected():
    currents = np.linspace(0.0, 255e-6, 256)
    currents[37] = np.nan
    with pytest.raises(SweepError, match="code 37 is not finite"):
        endpoint_fit(currents)


def test_wrong_code_count_is_rejected():
    with pytest.raises(SweepError, match="needs 256 codes"):
        endpoint_fit(np.linspace(0.0, 254e-6, 255))
    with pytest.raises(SweepError, match="needs 256 codes"):
        endpoint_fit(np.linspace(0.0, 256e-6, 257))


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.2, -0.7, 0.5]) == -0.7
    assert worst([0.7, -0.2, -0.5]) == 0.7


def test_command_line_prints_figures_and_fails_on_bad_input():
    script = Path(__file__).resolve().parent.parent / "model" / "linearity.py"
    good = subprocess.run([sys.executable, str(script), str(CASES / "stair_two_errors.txt")],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "inl_lsb = 0.4500" in good.stdout
    assert "dnl_lsb = 0.4500" in good.stdout
    bad = subprocess.run([sys.executable, str(script), str(CASES / "stair_truncated.txt")],
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert "inl_lsb" not in bad.stdout
