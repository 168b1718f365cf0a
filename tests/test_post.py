# ============================================================================
#  test_post.py    bench figures from written run folders
# ============================================================================

import numpy as np
import pytest

from gratia import post
from gratia.waves import MeasureError, read_table, read_values


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_log(path, values):
    path.write_text("".join(f"{name} = {value:.6e}\n" for name, value in values.items()))


# ----------------------------------------------------------------------------
#  Readers
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "ac.dat", ["frequency"])


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "ac.dat", {"frequency": np.arange(5.0), "zt": np.ones(5)})
    with pytest.raises(MeasureError):
        read_table(tmp_path / "ac.dat", ["frequency", "ztia"])


def test_garbled_row_fails(tmp_path):
    (tmp_path / "ac.dat").write_text("frequency zt\n1 2\n2 x\n3 4\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "ac.dat", ["frequency", "zt"])


def test_nan_fails(tmp_path):
    (tmp_path / "ac.dat").write_text("frequency zt\n1 2\n2 nan\n3 4\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "ac.dat", ["frequency", "zt"])


def test_missing_log_value_fails(tmp_path):
    write_log(tmp_path / "run.log", {"t_main_ns": 2})
    with pytest.raises(MeasureError):
        read_values(tmp_path / "run.log", ["t_main_ns", "t_end_ns"])


# ----------------------------------------------------------------------------
#  Benches
# ----------------------------------------------------------------------------

def test_ac_figures_of_a_single_pole(tmp_path):
    frequency = np.logspace(6, 10, 161)
    zt = 4000 / np.sqrt(1 + (frequency / 350e6) ** 2)
    write_table(tmp_path / "ac.dat", {"frequency": frequency, "zt": zt, "ztia": zt / 3})
    figures = post.ac(tmp_path)
    assert figures["zt_dbohm"] == pytest.approx(72.04, abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(350, rel=0.01)
    assert figures["rload_ohm"] == pytest.approx(1333.3, rel=1e-3)


def settling_lines(slow_first):
    time = np.linspace(0, 800e-9, 8001)
    fast = np.where(time < 50e-9, 0.0, 1 - np.exp(-np.clip(time - 50e-9, 0, None) / 10e-9))
    slow = np.where(time < 50e-9, 0.0, 1 - np.exp(-np.clip(time - 50e-9, 0, None) / 40e-9))
    columns = {"time": time}
    for index, line in enumerate(post.STARTUP_LINES):
        columns[line] = slow if (index == 0) == slow_first else fast
    return columns


@pytest.mark.parametrize("slow_first", [True, False])
def test_startup_takes_the_slowest_line(tmp_path, slow_first):
    write_table(tmp_path / "startup.dat", settling_lines(slow_first))
    write_log(tmp_path / "run.log", {"t_release_ns": 50})
    figures = post.startup(tmp_path)
    assert figures["settle_ns"] == pytest.approx(40 * np.log(100), rel=0.01)


def channel_columns(stop_times, armed_at=1.3e-6, vdd=1.8):
    time = np.linspace(0, 2.6e-6, 26001)
    columns = {"time": time, "vsupply": np.full_like(time, vdd)}
    columns["en"] = np.where(time > 100e-9, vdd, 0.0)
    columns["armed"] = np.where(time > armed_at, vdd, 0.0)
    columns["stop"] = np.zeros_like(time)
    for start in stop_times:
        columns["stop"][(time >= start) & (time < start + 3e-9)] = vdd
    columns["cal_fail"] = np.zeros_like(time)
    for bit in range(6):
        columns[f"c{bit}"] = np.full_like(time, vdd * ((36 >> bit) & 1))
    return columns


def test_channel_counts_dark_and_pulse_edges_apart(tmp_path):
    write_table(tmp_path / "channel.dat", channel_columns([1.3e-6, 2.402e-6]))
    write_log(tmp_path / "run.log", {"t_pulse_ns": 2400, "t_end_ns": 2600})
    figures = post.channel(tmp_path)
    assert figures["stop_edges_dark"] == 1
    assert figures["stop_edges_pulse"] == 1
    assert figures["wake_us"] == pytest.approx(1.2, abs=0.001)
    assert figures["code"] == 36


def test_channel_with_no_return_edge(tmp_path):
    write_table(tmp_path / "channel.dat", channel_columns([]))
    write_log(tmp_path / "run.log", {"t_pulse_ns": 2400, "t_end_ns": 2600})
    figures = post.channel(tmp_path)
    assert figures["stop_edges_dark"] == 0
    assert figures["stop_edges_pulse"] == 0


def threshold_columns(first_trip, second_trip, code=36, vdd=1.8):
    time = np.linspace(0, 4.4e-6, 44001)
    current = np.interp(time, [0, 1.5e-6, 1.55e-6, 2.55e-6, 2.6e-6, 3.7e-6, 3.75e-6, 4.35e-6, 4.38e-6],
                        [0, 0, 3e-6, 7e-6, 0, 0, -10e-6, 20e-6, 0])
    ramp1 = (time > 1.5e-6) & (time < 2.6e-6)
    ramp2 = (time > 3.7e-6) & (time < 4.38e-6)
    output = np.where((ramp1 | ramp2) & (current > np.where(ramp1, first_trip, second_trip)), vdd, 0.0)
    columns = {"time": time, "vsupply": np.full_like(time, vdd), "iin": current, "cmp": output}
    for bit in range(6):
        columns[f"c{bit}"] = np.full_like(time, vdd * ((code >> bit) & 1))
    return columns


@pytest.mark.parametrize("first,second", [(5.6e-6, 2e-6), (4.3e-6, 9e-6)])
def test_threshold_errors_from_both_ramps(tmp_path, first, second):
    write_table(tmp_path / "threshold.dat", threshold_columns(first, second, code=37))
    write_log(tmp_path / "run.log", {"t_ramp1_ns": 1500, "t_ramp1_end_ns": 2550, "t_ramp2_ns": 3750, "t_ramp2_end_ns": 4350})
    figures = post.threshold(tmp_path)
    assert figures["error_ua"] == pytest.approx(abs(first * 1e6 - 5), abs=0.01)
    assert figures["error_signed_ua"] == pytest.approx(first * 1e6 - 5, abs=0.01)
    assert figures["error_uncal_ua"] == pytest.approx(abs(second * 1e6 - 5), abs=0.02)
    assert figures["dark_trip_code"] == 27


def test_threshold_that_never_trips_fails(tmp_path):
    write_table(tmp_path / "threshold.dat", threshold_columns(9e-6, 2e-6))
    write_log(tmp_path / "run.log", {"t_ramp1_ns": 1500, "t_ramp1_end_ns": 2550, "t_ramp2_ns": 3750, "t_ramp2_end_ns": 4350})
    with pytest.raises(MeasureError):
        post.threshold(tmp_path)


def test_power_in_both_windows(tmp_path):
    time = np.linspace(0, 2.6e-6, 2601)
    current = np.where(time < 1.2e-6, 1.7e-3, 0.5e-6)
    write_table(tmp_path / "power.dat", {"time": time, "vsupply": np.full_like(time, 1.8), "isupply": current,
                                         "vibias": np.where(time < 1.2e-6, 0.7, 0.002)})
    write_log(tmp_path / "run.log", {"t_active_ns": 900, "t_active_end_ns": 1100, "t_sleep_ns": 2200, "t_sleep_end_ns": 2600})
    figures = post.power(tmp_path)
    assert figures["active_mw"] == pytest.approx(3.06, rel=1e-3)
    assert figures["sleep_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["sleep_vibias_v"] == pytest.approx(0.002, rel=1e-3)


def test_overload_recovery_and_sleep_margin(tmp_path):
    time = np.linspace(0, 2e-6, 20001)
    cmp = np.where((time > 901e-9) & (time < 951e-9), 1.8, 0.0)
    level = np.where((time > 1800e-9) & (time < 1821e-9), 0.9, 0.6)
    write_table(tmp_path / "overload.dat", {"time": time, "vsupply": np.full_like(time, 1.8), "in": level, "cmp": cmp})
    write_log(tmp_path / "run.log", {"t_overload_end_ns": 921, "t_quiet_end_ns": 1400, "t_sleep_pulse_ns": 1800, "t_end_ns": 2000})
    figures = post.overload(tmp_path)
    assert figures["rearm_ns"] == pytest.approx(30, abs=0.2)
    assert figures["sleep_in_margin_mv"] == pytest.approx(900, abs=1)


def test_post_without_a_folder_fails(tmp_path, capsys):
    assert post.main(["post", "ac", str(tmp_path / "absent")]) == 2
    assert post.main(["post", "ac", str(tmp_path)]) == 1


def test_channel_that_never_arms_has_no_wake_time(tmp_path):
    write_table(tmp_path / "channel.dat", channel_columns([], armed_at=3e-6))
    write_log(tmp_path / "run.log", {"t_pulse_ns": 2400, "t_end_ns": 2600})
    figures = post.channel(tmp_path)
    assert "wake_us" not in figures
    assert figures["stop_edges_pulse"] == 0
