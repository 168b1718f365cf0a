# ============================================================================
#  test_report.py    results table from a values file
# ============================================================================

import pytest

from gratia import report


def write_values(path, records):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},uA,schematic\n" for row, where, value in records))


@pytest.mark.parametrize("order", [(0.4, 0.9), (0.9, 0.4)])
def test_worst_sample_under_a_max(tmp_path, order):
    write_values(tmp_path / "values.csv", [("threshold_error", f"tt sample {index}", value) for index, value in enumerate(order)])
    values = report.read_values(tmp_path / "values.csv")
    assert report.worst({"max": 1.0}, values["threshold_error"]["tt"]) == 0.9


@pytest.mark.parametrize("order", [(68.0, 71.0), (71.0, 68.0)])
def test_worst_under_a_min(order):
    assert report.worst({"min": 66}, list(order)) == 68.0


def test_worst_of_an_exact_count():
    assert report.worst({"min": 1, "max": 1}, [1, 2, 1]) == 2
    assert report.worst({"min": 1, "max": 1}, [1, 0]) == 0


def test_table_marks_corners_not_run(tmp_path):
    write_values(tmp_path / "values.csv", [("active_power", "tt", 2.7)])
    rows = [{"name": "active_power", "figure": "power.active_mw", "max": 5.4, "unit": "mW", "corners": ["tt"]},
            {"name": "bandwidth", "figure": "ac.bw_mhz", "min": 220, "unit": "MHz"}]
    text = report.table(rows, report.read_values(tmp_path / "values.csv"))
    assert "| active_power | power.active_mw | ≤ 5.4 | mW | 2.7 | – | – | – | – |" in text
    assert "| bandwidth | ac.bw_mhz | ≥ 220 | MHz | not run | not run | not run | not run | not run |" in text


def test_garbled_value_fails(tmp_path):
    write_values(tmp_path / "values.csv", [("noise", "tt", "nan?")])
    with pytest.raises(report.ReportError):
        report.read_values(tmp_path / "values.csv")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.read_values(tmp_path / "absent.csv")


def test_review_figures_as_a_range_over_samples(tmp_path):
    for name, value in (("tt_sample_1", 25), ("tt_sample_2", 19), ("ss_cold_sample_1", 22)):
        (tmp_path / "threshold" / name).mkdir(parents=True)
        (tmp_path / "threshold" / name / "post.log").write_text(f"dark_trip_code = {value}\n")
    text = report.review_table(tmp_path)
    line = next(line for line in text.splitlines() if "dark_trip_code" in line)
    assert "| 19 to 25 | 22 | not run | not run | not run |" in line


def test_garbled_review_figure_fails(tmp_path):
    (tmp_path / "ac" / "tt").mkdir(parents=True)
    (tmp_path / "ac" / "tt" / "post.log").write_text("rload_ohm = lots\n")
    with pytest.raises(report.ReportError):
        report.review_table(tmp_path)
