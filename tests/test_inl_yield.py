import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from inl_yield import read_sample, summarise  # noqa: E402


def write_sample(folder, inl, signed, full_scale):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(
        f"dnl_lsb = 0.01\ninl_lsb = {inl}\ninl_signed_lsb = {signed}\nfull_scale_ua = {full_scale}\n")
    return folder


def test_count_worst_and_spread(tmp_path):
    samples = [read_sample(write_sample(tmp_path / f"tt_sample_{index}", inl, signed, fs))
               for index, (inl, signed, fs) in enumerate(
                   [(0.4, -0.4, 25.0), (1.2, 1.2, 26.0), (0.6, 0.6, 25.5)], start=1)]
    figures = summarise(samples, 1.0)
    assert figures["over"] == 1 and figures["over_values"] == [1.2]
    assert figures["worst"] == pytest.approx(1.2)
    assert figures["signed_mean"] == pytest.approx(1.4 / 3)
    assert figures["fs_sigma_pct"] == pytest.approx(100 * 0.5 / 25.5)


def test_missing_figure_fails(tmp_path):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "post.log").write_text("inl_lsb = 0.3\n")
    with pytest.raises(SystemExit, match="inl_signed_lsb"):
        read_sample(folder)
