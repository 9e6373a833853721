import math

import pytest

from brosca import offset_stat
from brosca.measure import MeasureError


def write_runs(folder, values):
    for index, value in enumerate(values, start=1):
        run = folder / f"tt_sample_{index}"
        run.mkdir()
        (run / "post.log").write_text(f"* offset\noffset_mv = {value}\noffset_diff_mv = 0.1\n")


def test_samples_read_in_sample_order(tmp_path):
    values = [float(index) for index in range(1, 12)]
    write_runs(tmp_path, values)
    assert offset_stat.sample_offsets(tmp_path) == values


def test_interval_of_known_sigma():
    # 300 samples, +-2 mV alternating: mean 0, sample sigma 2 sqrt(300/299)
    values = [2.0 if index % 2 else -2.0 for index in range(300)]
    mean, sigma, low, high = offset_stat.sigma_interval(values)
    assert mean == pytest.approx(0.0, abs=1e-12)
    assert sigma == pytest.approx(2 * math.sqrt(300 / 299))
    # chi-square with 299 degrees of freedom: 0.975 quantile 348.79, 0.025 quantile 252.99
    assert low == pytest.approx(sigma * math.sqrt(299 / 348.79), rel=1e-3)
    assert high == pytest.approx(sigma * math.sqrt(299 / 252.99), rel=1e-3)
    assert low < sigma < high


def test_sigma_is_taken_about_the_mean():
    mean, sigma, _, _ = offset_stat.sigma_interval([5.0, 7.0, 9.0])
    assert (mean, sigma) == (7.0, 2.0)


def test_block_replaces_only_the_marked_part():
    notes = f"before\n{offset_stat.BEGIN}\nold\n{offset_stat.END}\nafter\n"
    text = offset_stat.replace_block(notes, offset_stat.block([1.0, -1.0, 3.0, -3.0], "extracted OTA"))
    assert text.startswith("before\n") and text.endswith("\nafter\n") and "old" not in text
    assert "4 mismatch samples (extracted OTA): sigma 2.58 mV" in text
    assert "largest +3.00 mV" in text


@pytest.mark.parametrize("notes", ["no markers", f"{offset_stat.END}\n{offset_stat.BEGIN}\n"])
def test_notes_without_markers_fail(notes):
    with pytest.raises(MeasureError, match="markers"):
        offset_stat.replace_block(notes, "x")


def test_missing_log_fails(tmp_path):
    write_runs(tmp_path, [1.0, 2.0, 3.0])
    (tmp_path / "tt_sample_2" / "post.log").unlink()
    with pytest.raises(MeasureError, match="missing"):
        offset_stat.sample_offsets(tmp_path)


@pytest.mark.parametrize("line", ["offset_mv = nan", "offset_mv = 1.0x", "offset = 1.0"])
def test_garbled_figure_fails(tmp_path, line):
    write_runs(tmp_path, [1.0, 2.0])
    (tmp_path / "tt_sample_2" / "post.log").write_text(line + "\n")
    with pytest.raises(MeasureError):
        offset_stat.sample_offsets(tmp_path)


def test_empty_folder_and_too_few_samples_fail(tmp_path):
    with pytest.raises(MeasureError, match="no sample runs"):
        offset_stat.sample_offsets(tmp_path)
    with pytest.raises(MeasureError, match="too few"):
        offset_stat.sigma_interval([1.0, 2.0])
