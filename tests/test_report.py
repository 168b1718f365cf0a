# ============================================================================
#  test_report.py    results table from a values file
# ============================================================================

import os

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


def write_run(folder, start, end):
    folder.mkdir(parents=True)
    for name, moment in (("run.sp", start), ("post.log", end)):
        (folder / name).write_text("")
        os.utime(folder / name, (moment, moment))


@pytest.mark.parametrize("order", [(10.0, 40.0), (40.0, 10.0)])
def test_bench_times_add_runs_and_keep_the_longest(tmp_path, order):
    write_run(tmp_path / "offset" / "tt_sample_1", 1000.0, 1000.0 + order[0])
    write_run(tmp_path / "offset" / "tt_sample_2", 2000.0, 2000.0 + order[1])
    write_run(tmp_path / "ac" / "tt", 3000.0, 3005.0)
    times = report.bench_times(tmp_path)
    assert times["offset"] == (2, pytest.approx(50.0), pytest.approx(40.0))
    assert times["ac"] == (1, pytest.approx(5.0), pytest.approx(5.0))


def test_unfinished_run_fails(tmp_path):
    (tmp_path / "ac" / "tt").mkdir(parents=True)
    (tmp_path / "ac" / "tt" / "run.sp").write_text("")
    with pytest.raises(report.ReportError):
        report.bench_times(tmp_path)


def test_rows_follow_includes(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "noise"\nfigure = "noise.in_rms_ua"\nmax = 0.3\n')
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n'
                                          '[[spec]]\nname = "hysteresis"\nfigure = "threshold.hysteresis_ua"\nmin = 1.6\n')
    assert [row["name"] for row in report.rows_of(tmp_path / "config.toml")] == ["noise", "hysteresis"]


def test_missing_markers_fail(tmp_path):
    (tmp_path / "README.md").write_text("# gratia\n")
    with pytest.raises(report.ReportError):
        report.rewrite(tmp_path / "README.md", "results", "table")


def test_statistic_rows_read_by_corner(tmp_path):
    (tmp_path / "values.csv").write_text('row,where,value,unit,netlist\n'
                                         'offset_sigma,"tt, sigma of 30 samples",3.3,,schematic\n'
                                         'offset_sigma,"ff_hot, sigma of 30 samples",2.9,,schematic\n')
    values = report.read_values(tmp_path / "values.csv")
    assert values["offset_sigma"] == {"tt": [3.3], "ff_hot": [2.9]}


@pytest.mark.parametrize("bench,start,end,seconds", [("tia_op", "run.sp", "run.log", 3.0),
                                                     ("flow", "command.log.cmd", "command.log", 170.0)])
def test_run_without_post_step_timed_by_its_log(tmp_path, bench, start, end, seconds):
    run = tmp_path / bench / "tt"
    run.mkdir(parents=True)
    for name, moment in ((start, 100.0), (end, 100.0 + seconds)):
        (run / name).write_text("")
        os.utime(run / name, (moment, moment))
    assert report.bench_times(tmp_path)[bench] == (1, pytest.approx(seconds), pytest.approx(seconds))


def test_unfinished_command_bench_fails(tmp_path):
    run = tmp_path / "flow" / "tt"
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("")
    with pytest.raises(report.ReportError):
        report.bench_times(tmp_path)
