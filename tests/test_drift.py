# ============================================================================
#  test_drift.py    drift of the trip code against its nominal condition
# ============================================================================

import pytest

from gratia.drift import drift, trip_codes
from gratia.waves import MeasureError


def write_run(folder, name, value, sample, text):
    run = folder / "offset" / f"tt_{name}_{value}_sample_{sample}"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)


def write_sweep(folder, table, name="temp"):
    for value, codes in table.items():
        for sample, code in enumerate(codes, start=1):
            write_run(folder, name, value, sample, f"trip_code = {code}\n")


def test_known_drift_on_both_sides(tmp_path):
    write_sweep(tmp_path, {"-40.0": [26.0, 31.0, 24.0], "27.0": [27.0, 30.0, 25.0], "85.0": [28.0, 30.5, 27.0]})
    result = drift(trip_codes(tmp_path, "tt", "temp"), 27.0)
    assert set(result) == {-40.0, 85.0}
    assert result[-40.0]["mean"] == pytest.approx(-1 / 3)
    assert result[-40.0]["largest"] == pytest.approx(-1.0)
    assert result[85.0]["mean"] == pytest.approx(3.5 / 3)
    assert result[85.0]["largest"] == pytest.approx(2.0)
    assert result[85.0]["sigma"] == pytest.approx(0.7637626, rel=1e-6)


def test_largest_keeps_its_sign_in_either_order(tmp_path):
    write_sweep(tmp_path, {"1.62": [20.0, 33.0], "1.8": [21.0, 30.0]}, name="vdd")
    assert drift(trip_codes(tmp_path, "tt", "vdd"), 1.8)[1.62]["largest"] == pytest.approx(3.0)
    write_sweep(tmp_path / "other", {"1.62": [24.0, 29.0], "1.8": [21.0, 30.0]}, name="vdd")
    assert drift(trip_codes(tmp_path / "other", "tt", "vdd"), 1.8)[1.62]["largest"] == pytest.approx(3.0)


def test_samples_are_paired_by_number(tmp_path):
    for sample, code in ((1, 20.0), (2, 30.0), (10, 25.0)):
        write_run(tmp_path, "temp", "27.0", sample, f"trip_code = {code}\n")
        write_run(tmp_path, "temp", "85.0", sample, f"trip_code = {code + sample}\n")
    result = drift(trip_codes(tmp_path, "tt", "temp"), 27.0)
    assert result[85.0]["largest"] == pytest.approx(10.0)


def test_missing_nominal_fails(tmp_path):
    write_sweep(tmp_path, {"-40.0": [26.0, 31.0], "85.0": [28.0, 30.5]})
    with pytest.raises(MeasureError):
        drift(trip_codes(tmp_path, "tt", "temp"), 27.0)


def test_unequal_samples_fail(tmp_path):
    write_sweep(tmp_path, {"27.0": [26.0, 31.0, 25.0], "85.0": [28.0, 30.5]})
    with pytest.raises(MeasureError):
        drift(trip_codes(tmp_path, "tt", "temp"), 27.0)


def test_garbled_or_missing_code_fails(tmp_path):
    write_sweep(tmp_path, {"27.0": [26.0, 31.0]})
    write_run(tmp_path, "temp", "85.0", 1, "trip_code = nan\n")
    with pytest.raises(MeasureError):
        trip_codes(tmp_path, "tt", "temp")
    write_run(tmp_path / "empty", "temp", "27.0", 1, "lsb_ua = 0.5\n")
    with pytest.raises(MeasureError):
        trip_codes(tmp_path / "empty", "tt", "temp")


def test_no_runs_fail(tmp_path):
    with pytest.raises(MeasureError):
        trip_codes(tmp_path, "tt", "temp")
