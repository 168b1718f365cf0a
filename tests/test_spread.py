# ============================================================================
#  test_spread.py    statistics over mismatch samples
# ============================================================================

import pytest

from gratia.spread import VALID_CODES, sample_values, summary
from gratia.waves import MeasureError


def write_sample(folder, corner, number, text):
    run = folder / "offset" / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)


def test_known_spread():
    result = summary([24.0, 26.0, 28.0])
    assert result["mean"] == pytest.approx(26.0)
    assert result["sigma"] == pytest.approx(2.0)
    assert result["least"] == 24.0 and result["greatest"] == 28.0
    assert "outside_share" not in result
    assert summary([24.0, 26.0, 28.0], VALID_CODES)["outside_share"] == 0


def test_codes_outside_the_search_range_count_on_both_sides():
    assert summary([0.6, 27.0, 30.0, 40.0], VALID_CODES)["outside_share"] == pytest.approx(0.25)
    assert summary([27.0, 54.2, 30.0, 40.0], VALID_CODES)["outside_share"] == pytest.approx(0.25)
    assert summary([27.0, 53.9, 1.0, 40.0], VALID_CODES)["outside_share"] == 0


def test_samples_read_in_numeric_order(tmp_path):
    for number, code in ((1, 20.0), (2, 30.0), (10, 25.0)):
        write_sample(tmp_path, "tt", number, f"trip_code = {code}\n")
    write_sample(tmp_path, "ff_hot", 1, "trip_code = 99\n")
    assert sample_values(tmp_path, "offset", "tt", "trip_code") == [20.0, 30.0, 25.0]


def test_missing_samples_fail(tmp_path):
    with pytest.raises(MeasureError):
        sample_values(tmp_path, "offset", "tt", "trip_code")


def test_missing_figure_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, "trip_code = 26\n")
    write_sample(tmp_path, "tt", 2, "other = 1\n")
    with pytest.raises(MeasureError):
        sample_values(tmp_path, "offset", "tt", "trip_code")


def test_garbled_figure_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, "trip_code = 2x6\n")
    with pytest.raises(MeasureError):
        sample_values(tmp_path, "offset", "tt", "trip_code")


def test_one_sample_is_no_spread():
    with pytest.raises(MeasureError):
        summary([26.0])
