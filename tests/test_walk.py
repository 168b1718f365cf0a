# ============================================================================
#  test_walk.py    walk step check and correction table
# ============================================================================

import io

import numpy as np
import pytest

from gratia import plots, walk
from gratia.waves import MeasureError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PEAKS = [10e-6 * 200 ** ((step - 1) / 14) for step in range(16)]


def walk_rows(delay_shift=None, width_scale=1.0, fires_from=6e-6):
    """Walk returns whose delay falls and width rises with the log of the peak, sets B and A in turn."""
    rows = []
    for index, peak in enumerate(PEAKS):
        decade = np.log10(peak / 10e-6)
        fires = peak >= fires_from
        delay = 2.5e-9 - 0.7e-9 * decade + 0.1e-9 * decade ** 2 + (delay_shift or {}).get(index, 0.0)
        width = (4.3e-9 + 1.2e-9 * decade) * width_scale
        rows.append({"set": "BA"[index % 2], "peak": peak, "delay": delay if fires else None,
                     "width": width if fires else None, "edges": int(fires)})
    return rows


def write_rows(path, rows):
    path.mkdir(parents=True, exist_ok=True)
    lines = [f"{'set':<4}{'peak_ua':>10}{'delay_ns':>10}{'width_ns':>10}{'edges':>7}"]
    for row in rows:
        delay = f"{row['delay'] * 1e9:10.3f}" if row["delay"] is not None else f"{'-':>10}"
        width = f"{row['width'] * 1e9:10.3f}" if row["width"] is not None else f"{'-':>10}"
        lines.append(f"{row['set']:<4}{row['peak'] * 1e6:10.2f}{delay}{width}{row['edges']:7d}")
    (path / "walk_table.txt").write_text("\n".join(lines) + "\n")


def test_walk_table_read_back(tmp_path):
    write_rows(tmp_path, walk_rows(fires_from=8e-6))
    rows = walk.read_walk_table(tmp_path / "walk_table.txt")
    assert len(rows) == 16
    assert rows[0]["set"] == "B" and rows[0]["delay"] is None and rows[0]["edges"] == 0
    assert rows[1]["peak"] == pytest.approx(10e-6) and rows[1]["delay"] == pytest.approx(2.5e-9)


@pytest.mark.parametrize("text", ["", "set peak_ua delay_ns width_ns\n", "set peak_ua delay_ns width_ns edges\n"
                                  "A 10.00 2.5 4.3 1\nC 14.60 2.4 4.5 1\n",
                                  "set peak_ua delay_ns width_ns edges\nA 10.00 x 4.3 1\nB 14.60 2.4 4.5 1\n",
                                  "set peak_ua delay_ns width_ns edges\nA 10.00 - 4.3 1\nB 14.60 2.4 4.5 1\n"])
def test_garbled_walk_table_fails(tmp_path, text):
    (tmp_path / "walk_table.txt").write_text(text)
    with pytest.raises(MeasureError):
        walk.read_walk_table(tmp_path / "walk_table.txt")


def test_missing_walk_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        walk.read_walk_table(tmp_path / "walk_table.txt")


@pytest.mark.parametrize("order", [1, -1])
def test_step_check_gives_the_largest_change_either_way(tmp_path, order):
    shifts = [{3: 4e-12 * order, 12: -9e-12 * order}, {}]
    write_rows(tmp_path / "full", walk_rows(shifts[0]))
    write_rows(tmp_path / "half", walk_rows(shifts[1]))
    out = io.StringIO()
    assert walk.step_check(tmp_path / "full", tmp_path / "half", out)
    assert "largest change = 9.0 ps, at 642.62 uA" in out.getvalue()


def test_step_check_of_a_change_at_the_limit_fails(tmp_path):
    write_rows(tmp_path / "full", walk_rows({5: 10e-12}))
    write_rows(tmp_path / "half", walk_rows())
    assert not walk.step_check(tmp_path / "full", tmp_path / "half", io.StringIO())


def test_step_check_sees_the_width_too(tmp_path):
    write_rows(tmp_path / "full", walk_rows())
    write_rows(tmp_path / "half", walk_rows(width_scale=1.003))
    out = io.StringIO()
    assert not walk.step_check(tmp_path / "full", tmp_path / "half", out)


def test_step_check_with_a_return_that_fires_in_one_run_only_fails(tmp_path):
    write_rows(tmp_path / "full", walk_rows(fires_from=6e-6))
    write_rows(tmp_path / "half", walk_rows(fires_from=8e-6))
    with pytest.raises(MeasureError):
        walk.step_check(tmp_path / "full", tmp_path / "half", io.StringIO())


def test_step_check_without_the_half_step_run_fails(tmp_path):
    write_rows(tmp_path / "full", walk_rows())
    with pytest.raises(MeasureError):
        walk.step_check(tmp_path / "full", tmp_path / "half", io.StringIO())


def test_correction_table_from_set_a():
    table = walk.correction_table(walk_rows())
    assert [round(point["peak"] * 1e6, 2) for point in table] == [10.0, 21.32, 45.44, 96.86, 206.48]
    assert table[0]["delay"] == pytest.approx(2.5e-9)
    assert table[-1]["correction"] == 0
    decade = np.log10(20.648)
    assert table[0]["correction"] == pytest.approx(0.7e-9 * decade - 0.1e-9 * decade ** 2)


def test_correction_table_with_a_width_that_falls_fails():
    rows = walk_rows()
    rows[7]["width"] = rows[5]["width"] - 0.1e-9
    with pytest.raises(MeasureError):
        walk.correction_table(rows)


def test_residual_with_the_typical_table_at_a_wider_corner():
    table = walk.correction_table(walk_rows())
    residuals = walk.corner_residuals(table, walk_rows(width_scale=1.05))
    assert residuals["own"] == pytest.approx(walk.corner_residuals(table, walk_rows())["own"], abs=1e-12)
    assert residuals["outside"] >= 1
    assert residuals["set_b"] > residuals["own"]


def test_residual_of_a_moved_return(tmp_path):
    table = walk.correction_table(walk_rows())
    shifted = walk.corner_residuals(table, walk_rows({4: 30e-12}))
    plain = walk.corner_residuals(table, walk_rows())
    assert shifted["set_b"] - plain["set_b"] == pytest.approx(30e-12, abs=2e-12)


def test_table_file_and_plot(tmp_path):
    for scale, corner in zip((1.0, 1.04, 0.97, 1.02, 0.99), CORNERS):
        write_rows(tmp_path / "spec" / corner, walk_rows(width_scale=scale))
    residuals = walk.write_table(tmp_path / "spec", tmp_path / "walk.txt", tmp_path / "walk.png", "a test run")
    assert list(residuals) == list(CORNERS)
    text = (tmp_path / "walk.txt").read_text().splitlines()
    assert text[0].startswith("# Generated by gratia/walk.py") and "a test run" in text[0]
    assert sum(line.startswith("  ") for line in text) == 5 + 5
    assert (tmp_path / "walk.png").stat().st_size > 1000


def test_table_with_a_corner_missing_fails(tmp_path):
    for corner in CORNERS[:-1]:
        write_rows(tmp_path / "spec" / corner, walk_rows())
    with pytest.raises(MeasureError):
        walk.write_table(tmp_path / "spec", tmp_path / "walk.txt", tmp_path / "walk.png", "a test run")


def test_plot_of_a_corner_without_firing_returns_fails(tmp_path):
    runs = {"tt": walk_rows(), "ss_hot": walk_rows(fires_from=1)}
    with pytest.raises(MeasureError):
        plots.draw_walk(runs, (10e-6, 206.48e-6), tmp_path / "walk.png", "a test run")
