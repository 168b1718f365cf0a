# ============================================================================
#  test_plots.py    datasheet plots from written run folders
# ============================================================================

import numpy as np
import pytest

from gratia import plots
from gratia.waves import MeasureError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
VDD     = 1.8
RUN     = "test run"


def write_table(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_ac(folder, corners=CORNERS, gain=2000.0, pole=300e6):
    frequency = np.logspace(6, 10, 161)
    zt = gain / np.sqrt(1 + (frequency / pole) ** 2)
    for corner in corners:
        write_table(folder / "ac" / corner / "ac.dat",
                    {"frequency": frequency, "zt": zt, "ztia": zt / 4, "zdecision": zt * 2})


def step_at(time, moment, end=None):
    high = time >= moment
    if end is not None:
        high &= time < end
    return np.where(high, VDD, 0.0)


def write_channel(folder, code=37, pulse_ns=2400.0, skip=()):
    time = np.linspace(0, 2.6e-6, 2601)
    columns = {
        "time": time,
        "vsupply": np.full_like(time, VDD),
        "clk": np.zeros_like(time),
        "en": step_at(time, 100e-9),
        "pd": VDD - step_at(time, 225e-9),
        "cmp": step_at(time, 2403e-9, 2408e-9),
        "armed": step_at(time, 1276e-9),
        "stop": step_at(time, 2403e-9, 2408e-9),
        "cal_fail": np.zeros_like(time),
    }
    for bit in range(6):
        columns[f"c{bit}"] = step_at(time, 1176e-9) * ((code >> bit) & 1)
    write_table(folder / "channel.dat", {name: value for name, value in columns.items() if name not in skip})
    (folder / "run.log").write_text(f"t_pulse_ns = {pulse_ns:.6e}\nt_end_ns = 2.6e3\n")


def write_sample(folder, corner, number, text):
    run = folder / "offset" / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)


# ----------------------------------------------------------------------------
#  Transimpedance
# ----------------------------------------------------------------------------

def test_limits_are_the_required_rows():
    corners, floor_dbohm, floor_mhz = plots.specification()
    assert tuple(corners) == CORNERS
    assert floor_dbohm == 66 and floor_mhz == 220


def test_transimpedance_in_dbohm(tmp_path):
    write_ac(tmp_path)
    curves = plots.transimpedance_curves(tmp_path, CORNERS)
    assert list(curves) == list(CORNERS)
    frequency, gain = curves["ff_hot"]
    assert gain[0] == pytest.approx(66.02, abs=0.01)
    assert np.interp(300e6, frequency, gain) == pytest.approx(66.02 - 3.01, abs=0.05)


def test_transimpedance_draws(tmp_path):
    write_ac(tmp_path)
    out = tmp_path / "zt.png"
    assert plots.main(["plots", "transimpedance", str(tmp_path), "--out", str(out), "--run", RUN]) == 0
    assert out.stat().st_size > 1000


def test_missing_corner_fails(tmp_path):
    write_ac(tmp_path, corners=CORNERS[:-1])
    with pytest.raises(MeasureError, match="ff_hot"):
        plots.transimpedance_curves(tmp_path, CORNERS)
    out = tmp_path / "zt.png"
    assert plots.main(["plots", "transimpedance", str(tmp_path), "--out", str(out), "--run", RUN]) == 1
    assert not out.exists()


def test_short_sweep_fails(tmp_path):
    frequency = np.logspace(6, 9, 61)
    for corner in CORNERS:
        write_table(tmp_path / "ac" / corner / "ac.dat", {"frequency": frequency, "zt": np.full_like(frequency, 2e3)})
    with pytest.raises(MeasureError):
        plots.transimpedance_curves(tmp_path, CORNERS)


def test_missing_spec_folder_fails(tmp_path):
    out = tmp_path / "zt.png"
    assert plots.main(["plots", "transimpedance", str(tmp_path / "none"), "--out", str(out), "--run", RUN]) == 1


# ----------------------------------------------------------------------------
#  Transient
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [37, 6, 1])
def test_code_from_bit_voltages(code):
    levels = {f"c{bit}": np.array([0.02, VDD * ((code >> bit) & 1)]) for bit in range(6)}
    assert list(plots.code_trace(levels, VDD)) == [0, code]


def test_channel_times_and_code(tmp_path):
    write_channel(tmp_path)
    trace = plots.channel_trace(tmp_path)
    assert trace["enable"] == pytest.approx(100e-9, abs=1e-9)
    assert trace["stop"] == pytest.approx(2403e-9, abs=1e-9)
    assert trace["pulse"] == pytest.approx(2400e-9)
    assert trace["code"][0] == 0 and trace["code"][-1] == 37
    assert trace["levels"]["pd"][0] == 1 and trace["levels"]["pd"][-1] == 0


def test_transient_draws(tmp_path):
    write_channel(tmp_path)
    out = tmp_path / "channel.png"
    assert plots.main(["plots", "transient", str(tmp_path), "--out", str(out), "--run", RUN]) == 0
    assert out.stat().st_size > 1000


def test_missing_code_bit_fails(tmp_path):
    write_channel(tmp_path, skip=("c5",))
    with pytest.raises(MeasureError, match="c5"):
        plots.channel_trace(tmp_path)


def test_missing_pulse_time_fails(tmp_path):
    write_channel(tmp_path)
    (tmp_path / "run.log").write_text("t_end_ns = 2.6e3\n")
    with pytest.raises(MeasureError):
        plots.channel_trace(tmp_path)


def test_channel_without_stop_fails(tmp_path):
    write_channel(tmp_path, skip=("stop",))
    text = (tmp_path / "channel.dat").read_text().splitlines()
    lines = [text[0] + " stop"] + [line + " 0.0" for line in text[1:]]
    (tmp_path / "channel.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="STOP"):
        plots.channel_trace(tmp_path)


# ----------------------------------------------------------------------------
#  Trip code histogram
# ----------------------------------------------------------------------------

def test_trip_codes_in_sample_order(tmp_path):
    known = {number: 20.0 + 0.5 * number for number in range(1, 13)}
    for number in (12, 3, 1, 10, 2, 11, 4, 5, 6, 7, 8, 9):
        write_sample(tmp_path, "tt", number, f"lsb_ua = 0.5\ntrip_code = {known[number]}\n")
    write_sample(tmp_path, "ff_hot", 1, "trip_code = 31.25\n")
    write_sample(tmp_path, "ff_hot", 2, "trip_code = 17.5\n")
    codes = plots.trip_codes(tmp_path)
    assert codes == {"ff_hot": [31.25, 17.5], "tt": [known[number] for number in range(1, 13)]}


def test_histogram_draws(tmp_path):
    for number, code in enumerate((26.5, 28.0, 30.25), start=1):
        write_sample(tmp_path / "tt", "tt", number, f"trip_code = {code}\n")
        write_sample(tmp_path / "ff_hot", "ff_hot", number, f"trip_code = {code - 2}\n")
    out = tmp_path / "codes.png"
    arguments = ["plots", "histogram", str(tmp_path / "tt"), str(tmp_path / "ff_hot"), "--out", str(out), "--run", RUN]
    assert plots.main(arguments) == 0
    assert out.stat().st_size > 1000


def test_garbled_trip_code_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, "trip_code = 26.5\n")
    write_sample(tmp_path, "tt", 2, "trip_code = 2x.5\n")
    with pytest.raises(MeasureError):
        plots.trip_codes(tmp_path)


def test_missing_trip_code_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, "trip_code = 26.5\n")
    write_sample(tmp_path, "tt", 2, "lsb_ua = 0.5\n")
    with pytest.raises(MeasureError):
        plots.trip_codes(tmp_path)


def test_gap_in_samples_fails(tmp_path):
    for number in (1, 2, 4):
        write_sample(tmp_path, "tt", number, "trip_code = 26.5\n")
    with pytest.raises(MeasureError, match="3"):
        plots.trip_codes(tmp_path)


def test_stray_folder_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, "trip_code = 26.5\n")
    (tmp_path / "offset" / "tt").mkdir()
    with pytest.raises(MeasureError):
        plots.trip_codes(tmp_path)


def test_folder_without_samples_fails(tmp_path):
    (tmp_path / "offset").mkdir()
    with pytest.raises(MeasureError):
        plots.trip_codes(tmp_path)
    assert plots.main(["plots", "histogram", str(tmp_path), "--out", str(tmp_path / "codes.png"), "--run", RUN]) == 1


def test_corner_given_twice_fails(tmp_path):
    for folder in ("first", "second"):
        for number in (1, 2):
            write_sample(tmp_path / folder, "tt", number, "trip_code = 26.5\n")
    arguments = ["plots", "histogram", str(tmp_path / "first"), str(tmp_path / "second"),
                 "--out", str(tmp_path / "codes.png"), "--run", RUN]
    assert plots.main(arguments) == 1


# ----------------------------------------------------------------------------
#  Layout picture
# ----------------------------------------------------------------------------

def test_layout_keeps_the_picture_and_names_its_run(tmp_path):
    from PIL import Image

    drawn = tmp_path / "drawn.png"
    picture = np.zeros((60, 20, 3))
    picture[:30, :, 0] = 1.0
    plots.plt.imsave(drawn, picture)
    out = tmp_path / "layout.png"
    assert plots.main(["plots", "layout", str(drawn), "--out", str(out), "--run", RUN]) == 0
    with Image.open(out) as image:
        assert image.info["Source"] == RUN
        width, height = image.size
    assert height > width


def test_layout_without_its_picture_fails(tmp_path):
    assert plots.main(["plots", "layout", str(tmp_path / "none.png"), "--out", str(tmp_path / "x.png"),
                       "--run", RUN]) == 1


def test_layout_of_a_garbled_picture_fails(tmp_path):
    drawn = tmp_path / "drawn.png"
    drawn.write_bytes(b"not a picture")
    assert plots.main(["plots", "layout", str(drawn), "--out", str(tmp_path / "x.png"), "--run", RUN]) == 1
