# ============================================================================
#  test_post.py    bench figures from written run folders
# ============================================================================

import numpy as np
import pytest

from gratia import post
from gratia.waves import MeasureError, read_table, read_values
from signals import clock_wave, trapezoids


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
    decision = 20 / np.sqrt(1 + (frequency / 250e6) ** 2)
    write_table(tmp_path / "ac.dat", {"frequency": frequency, "zt": zt, "ztia": zt / 3, "zdecision": decision})
    figures = post.ac(tmp_path)
    assert figures["zt_dbohm"] == pytest.approx(72.04, abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(350, rel=0.01)
    assert figures["rload_ohm"] == pytest.approx(1333.3, rel=1e-3)
    assert figures["decision_bw_mhz"] == pytest.approx(250, rel=0.01)


def test_core_figures_of_a_single_pole(tmp_path):
    frequency = np.logspace(6, 10, 161)
    write_table(tmp_path / "core.dat", {"frequency": frequency, "zt": 2000 / np.sqrt(1 + (frequency / 400e6) ** 2)})
    figures = post.core(tmp_path)
    assert figures["zt_dbohm"] == pytest.approx(66.02, abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(400, rel=0.01)


def test_core_without_its_table_fails(tmp_path):
    write_table(tmp_path / "ac.dat", {"frequency": np.logspace(6, 10, 5), "zt": np.ones(5)})
    with pytest.raises(MeasureError):
        post.core(tmp_path)


def test_noise_refers_the_decision_nodes_through_their_gain(tmp_path):
    frequency = np.logspace(6, np.log10(3e9), 300)
    write_table(tmp_path / "noise.dat", {"frequency": frequency, "density": np.full_like(frequency, 10e-12)})
    output = np.full_like(frequency, 1e-6)
    write_table(tmp_path / "decision.dat", {"frequency": frequency, "onoise": output,
                                            "inoise": output / (8000 / np.sqrt(1 + (frequency / 300e6) ** 2))})
    figures = post.noise(tmp_path)
    assert figures["in_rms_ua"] == pytest.approx(10e-6 * np.sqrt(219e6), rel=1e-3)
    assert figures["decision_in_rms_ua"] == pytest.approx(np.sqrt(3e9 - 1e6) / 8000, rel=1e-3)


def settling_lines(slow_first):
    time = np.linspace(0, 800e-9, 8001)
    fast = np.where(time < 50e-9, 0.0, 1 - np.exp(-np.clip(time - 50e-9, 0, None) / 10e-9))
    slow = np.where(time < 50e-9, 0.0, 1 - np.exp(-np.clip(time - 50e-9, 0, None) / 40e-9))
    columns = {"time": time}
    for index, line in enumerate(post.STARTUP_LINES):
        columns[line] = slow if (index == len(post.STARTUP_LINES) - 3) == slow_first else fast
    columns["in"] = np.where(time < 50e-9, 0.15, 0.6)
    columns["inr"] = np.where(time < 50e-9, 0.02, 0.6)
    return columns


@pytest.mark.parametrize("slow_first", [True, False])
def test_startup_takes_the_slowest_line(tmp_path, slow_first):
    write_table(tmp_path / "startup.dat", settling_lines(slow_first))
    write_log(tmp_path / "run.log", {"t_release_ns": 50})
    figures = post.startup(tmp_path)
    assert figures["settle_ns"] == pytest.approx(40 * np.log(100), rel=0.01)
    assert figures["pd_in_v"] == pytest.approx(0.15)
    assert figures["pd_inr_v"] == pytest.approx(0.02)


def test_startup_covers_the_pedestal_gate():
    assert {"icmp", "idac", "ngate"} <= set(post.STARTUP_LINES)


def channel_columns(stop_times, armed_at=1.3e-6, code=36, fail=False, vdd=1.8, end=2.6e-6, cmp_level=None):
    time = np.linspace(0, end, int(round(end / 0.1e-9)) + 1)
    columns = {"time": time, "vsupply": np.full_like(time, vdd)}
    columns["clk"] = clock_wave(time, np.arange(25e-9, end - 30e-9, 50e-9), vdd)
    columns["en"] = np.where(time > 100e-9, vdd, 0.0)
    columns["pd"] = np.where(time > 225.6e-9, 0.0, vdd)
    columns["cmp"] = np.full_like(time, vdd if cmp_level is None else cmp_level)
    columns["armed"] = np.where(time > armed_at, vdd, 0.0)
    columns["stop"] = np.zeros_like(time)
    for start in stop_times:
        columns["stop"][(time >= start) & (time < start + 3e-9)] = vdd
    columns["cal_fail"] = np.where(fail & (time > 1.2e-6), vdd, 0.0)
    for bit in range(6):
        columns[f"c{bit}"] = np.full_like(time, vdd * ((code >> bit) & 1))
    return columns


def test_channel_counts_dark_and_pulse_edges_apart(tmp_path):
    write_table(tmp_path / "channel.dat", channel_columns([1.3e-6, 2.402e-6]))
    write_log(tmp_path / "run.log", {"t_pulse_ns": 2400, "t_end_ns": 2600})
    figures = post.channel(tmp_path)
    assert figures["stop_edges_dark"] == 1
    assert figures["stop_edges_pulse"] == 1
    assert figures["stop_latency_ns"] == pytest.approx(2.0, abs=0.1)
    assert figures["wake_us"] == pytest.approx(1.2, abs=0.001)
    assert figures["code"] == 36
    assert figures["first_sample_ns"] == pytest.approx(374.65, abs=0.1)
    assert figures["cmp_margin_v"] == pytest.approx(0.54, abs=1e-6)


def test_channel_margin_of_a_comparator_between_levels(tmp_path):
    write_table(tmp_path / "channel.dat", channel_columns([2.402e-6], cmp_level=1.1))
    write_log(tmp_path / "run.log", {"t_pulse_ns": 2400, "t_end_ns": 2600})
    assert post.channel(tmp_path)["cmp_margin_v"] == pytest.approx(-0.16, abs=1e-6)


def test_channel_fail_figures(tmp_path):
    write_table(tmp_path / "channel.dat", channel_columns([], armed_at=2e-6, code=63, fail=True, end=1.601e-6))
    write_log(tmp_path / "run.log", {"t_pulse_ns": 1400, "t_end_ns": 1600})
    figures = post.channel_fail(tmp_path)
    assert figures == {"cal_fail": 1, "code": 63, "armed": 0, "stop_edges": 0}


def test_channel_fail_that_arms_and_fires(tmp_path):
    write_table(tmp_path / "channel.dat", channel_columns([1.402e-6], armed_at=1.3e-6, code=40, end=1.601e-6))
    write_log(tmp_path / "run.log", {"t_pulse_ns": 1400, "t_end_ns": 1600})
    figures = post.channel_fail(tmp_path)
    assert figures == {"cal_fail": 0, "code": 40, "armed": 1, "stop_edges": 1}


def test_channel_fail_past_the_record_fails(tmp_path):
    write_table(tmp_path / "channel.dat", channel_columns([], end=1.5e-6))
    write_log(tmp_path / "run.log", {"t_pulse_ns": 1400, "t_end_ns": 1600})
    with pytest.raises(MeasureError):
        post.channel_fail(tmp_path)


@pytest.mark.parametrize("stops,dark,pulse", [([0.7e-6, 1.702e-6], 1, 1), ([1.702e-6, 1.75e-6], 0, 2)])
def test_channel_skip_counts_dark_and_pulse_edges_apart(tmp_path, stops, dark, pulse):
    write_table(tmp_path / "channel.dat", channel_columns(stops, armed_at=0.68e-6, end=1.901e-6))
    write_log(tmp_path / "run.log", {"t_pulse_ns": 1700, "t_end_ns": 1900})
    figures = post.channel_skip(tmp_path)
    assert (figures["stop_edges_dark"], figures["stop_edges_pulse"]) == (dark, pulse)
    assert figures["wake_us"] == pytest.approx(0.58, abs=0.001)


def test_channel_with_no_return_edge(tmp_path):
    write_table(tmp_path / "channel.dat", channel_columns([]))
    write_log(tmp_path / "run.log", {"t_pulse_ns": 2400, "t_end_ns": 2600})
    figures = post.channel(tmp_path)
    assert figures["stop_edges_dark"] == 0
    assert figures["stop_edges_pulse"] == 0
    assert "stop_latency_ns" not in figures


REUSE_TIMES = {"t_sleep_ns": 1400, "t_pulse_ns": 4000, "t_end_ns": 4200}


def reuse_columns(stop_times=(4.002e-6,), search_code=38, reuse_code=38, armed_at=2.975e-6, cmp_pulse=(2.574e-6, 2.58e-6),
                  wakes=2, vdd=1.8):
    """A search wake, a sleep from 1.4 us and a reuse wake from 2.4 us."""
    end = 4.201e-6
    time = np.linspace(0, end, int(round(end / 0.1e-9)) + 1)
    awake = (time > 100e-9) & (time < 1.4e-6)
    second = (time > 2.4e-6) if wakes == 2 else np.zeros_like(time, dtype=bool)
    columns = {"time": time, "vsupply": np.full_like(time, vdd)}
    columns["clk"] = clock_wave(time, np.arange(25e-9, end - 30e-9, 50e-9), vdd)
    columns["en"] = np.where(awake | second, vdd, 0.0)
    columns["pd"] = np.where(((time > 225.6e-9) & (time < 1.475e-6)) | (second & (time > 2.5256e-6)), 0.0, vdd)
    columns["armed"] = np.where(((time > 1.275e-6) & (time < 1.4e-6)) | (second & (time > armed_at)), vdd, 0.0)
    columns["cmp"] = np.where((time > cmp_pulse[0]) & (time < cmp_pulse[1]), vdd, 0.0)
    columns["stop"] = np.zeros_like(time)
    for start in stop_times:
        columns["stop"][(time >= start) & (time < start + 3e-9)] = vdd
    columns["cal_fail"] = np.zeros_like(time)
    code = np.where((time > 1.225e-6) & (time < 1.4e-6), search_code, np.where(second & (time > 2.925e-6), reuse_code, 0))
    for bit in range(6):
        columns[f"c{bit}"] = vdd * ((code.astype(int) >> bit) & 1)
    return columns


def test_reuse_figures(tmp_path):
    write_table(tmp_path / "reuse.dat", reuse_columns())
    write_log(tmp_path / "run.log", REUSE_TIMES)
    figures = post.reuse(tmp_path)
    assert figures["wake_us"] == pytest.approx(0.575, abs=0.001)
    assert figures["search_wake_us"] == pytest.approx(1.175, abs=0.001)
    assert (figures["search_code"], figures["code"], figures["code_change"]) == (38, 38, 0)
    assert figures["transient_margin_ns"] == pytest.approx(395.0, abs=0.2)
    assert (figures["stop_edges_dark"], figures["stop_edges_pulse"]) == (0, 1)


@pytest.mark.parametrize("reuse_code,change", [(39, 1), (37, -1)])
def test_reuse_code_change_keeps_its_sign(tmp_path, reuse_code, change):
    write_table(tmp_path / "reuse.dat", reuse_columns(reuse_code=reuse_code))
    write_log(tmp_path / "run.log", REUSE_TIMES)
    assert post.reuse(tmp_path)["code_change"] == change


def test_reuse_with_the_comparator_high_at_arming(tmp_path):
    write_table(tmp_path / "reuse.dat", reuse_columns(cmp_pulse=(2.96e-6, 2.99e-6)))
    write_log(tmp_path / "run.log", REUSE_TIMES)
    assert post.reuse(tmp_path)["transient_margin_ns"] == pytest.approx(-15.0, abs=0.2)


@pytest.mark.parametrize("stops,dark,pulse", [((0.8e-6, 4.002e-6), 1, 1), ((2.976e-6, 4.002e-6), 1, 1),
                                              ((4.002e-6, 4.1e-6), 0, 2)])
def test_reuse_counts_arming_edges_as_dark(tmp_path, stops, dark, pulse):
    write_table(tmp_path / "reuse.dat", reuse_columns(stop_times=stops))
    write_log(tmp_path / "run.log", REUSE_TIMES)
    figures = post.reuse(tmp_path)
    assert (figures["stop_edges_dark"], figures["stop_edges_pulse"]) == (dark, pulse)


@pytest.mark.parametrize("options", [{"wakes": 1}, {"armed_at": 4.1e-6}])
def test_reuse_without_a_second_arming_fails(tmp_path, options):
    write_table(tmp_path / "reuse.dat", reuse_columns(**options))
    write_log(tmp_path / "run.log", REUSE_TIMES)
    with pytest.raises(MeasureError):
        post.reuse(tmp_path)


def test_reuse_without_its_times_fails(tmp_path):
    write_table(tmp_path / "reuse.dat", reuse_columns())
    write_log(tmp_path / "run.log", {"t_pulse_ns": 4000, "t_end_ns": 4200})
    with pytest.raises(MeasureError):
        post.reuse(tmp_path)


THRESHOLD_TIMES = {"t_rise_ns": 1925, "t_top_ns": 2300, "t_fall_ns": 2325, "t_fall_end_ns": 2762.5,
                   "t_ramp2_ns": 3437.5, "t_ramp2_end_ns": 4037.5}


def threshold_columns(rise_trip, fall_trip, nominal_trip, code=36, vdd=1.8):
    time = np.linspace(0, 4.0725e-6, 40726)
    current = np.interp(time, [0, 1.875e-6, 1.925e-6, 2.3e-6, 2.325e-6, 2.7625e-6, 2.7675e-6,
                               3.3875e-6, 3.4375e-6, 4.0375e-6, 4.0675e-6, 4.0725e-6],
                        [0, 0, 3.5e-6, 6.5e-6, 4.5e-6, 1e-6, 0, 0, -10e-6, 20e-6, 0, 0])
    up = (time > 1.9e-6) & (time <= 2.3e-6)
    down = (time > 2.3e-6) & (time < 2.9e-6)
    nominal = (time > 3.4e-6) & (time < 4.0675e-6)
    output = np.where((up & (current > rise_trip)) | (down & (current > fall_trip)) | (nominal & (current > nominal_trip)), vdd, 0.0)
    rises = list(np.arange(3) * 50e-9 + 125e-9) + list(np.arange(21) * 50e-9 + 850e-9)
    columns = {"time": time, "vsupply": np.full_like(time, vdd), "iin": current, "clk": clock_wave(time, rises, vdd),
               "pd": np.where(time > 225.6e-9, 0.0, vdd), "cmp": output}
    for bit in range(6):
        columns[f"c{bit}"] = np.full_like(time, vdd * ((code >> bit) & 1))
    return columns


@pytest.mark.parametrize("rise,fall,nominal", [(5.6e-6, 3.8e-6, 2e-6), (4.3e-6, 4.1e-6, 9e-6)])
def test_threshold_trips_from_both_ramps(tmp_path, rise, fall, nominal):
    write_table(tmp_path / "threshold.dat", threshold_columns(rise, fall, nominal, code=37))
    write_log(tmp_path / "run.log", THRESHOLD_TIMES)
    figures = post.threshold(tmp_path)
    assert figures["error_ua"] == pytest.approx(abs(rise * 1e6 - 5), abs=0.01)
    assert figures["error_signed_ua"] == pytest.approx(rise * 1e6 - 5, abs=0.01)
    assert figures["trip_fall_ua"] == pytest.approx(fall * 1e6, abs=0.01)
    assert figures["hysteresis_ua"] == pytest.approx((rise - fall) * 1e6, abs=0.02)
    assert figures["error_uncal_ua"] == pytest.approx(abs(nominal * 1e6 - 5), abs=0.02)
    assert figures["dark_trip_code"] == 27
    assert figures["first_sample_ns"] == pytest.approx(949.65, abs=0.1)


def test_threshold_that_never_trips_fails(tmp_path):
    write_table(tmp_path / "threshold.dat", threshold_columns(9e-6, 4e-6, 2e-6))
    write_log(tmp_path / "run.log", THRESHOLD_TIMES)
    with pytest.raises(MeasureError):
        post.threshold(tmp_path)


def test_threshold_that_never_falls_fails(tmp_path):
    write_table(tmp_path / "threshold.dat", threshold_columns(5e-6, -1e-6, 2e-6))
    write_log(tmp_path / "run.log", THRESHOLD_TIMES)
    with pytest.raises(MeasureError):
        post.threshold(tmp_path)


def test_threshold_falling_on_the_fast_step_fails(tmp_path):
    write_table(tmp_path / "threshold.dat", threshold_columns(5e-6, 4.8e-6, 2e-6))
    write_log(tmp_path / "run.log", THRESHOLD_TIMES)
    with pytest.raises(MeasureError):
        post.threshold(tmp_path)


HIGH_TIMES = {"t_rise_ns": 1925, "t_top_ns": 2300}


def threshold_high_columns(trip, code=38, bank=(1, 1), vdd=1.8):
    time = np.linspace(0, 2.305e-6, 23051)
    current = np.interp(time, [0, 1.875e-6, 1.925e-6, 2.3e-6, 2.305e-6], [0, 0, 8e-6, 11e-6, 11e-6])
    ramp = time > 1.9e-6
    rises = list(np.arange(3) * 50e-9 + 125e-9) + list(np.arange(21) * 50e-9 + 850e-9)
    columns = {"time": time, "vsupply": np.full_like(time, vdd), "iin": current, "clk": clock_wave(time, rises, vdd),
               "pd": np.where(time > 225.6e-9, 0.0, vdd), "cmp": np.where(ramp & (current > trip), vdd, 0.0),
               "bank0": np.full_like(time, vdd * bank[0]), "bank1": np.full_like(time, vdd * bank[1])}
    for bit in range(6):
        columns[f"c{bit}"] = np.full_like(time, vdd * ((code >> bit) & 1))
    return columns


@pytest.mark.parametrize("trip", [10.1e-6, 8.7e-6])
def test_threshold_high_error_against_the_highest_setting(tmp_path, trip):
    write_table(tmp_path / "threshold_high.dat", threshold_high_columns(trip, code=38))
    write_log(tmp_path / "run.log", HIGH_TIMES)
    figures = post.threshold_high(tmp_path)
    assert figures["trip_ua"] == pytest.approx(trip * 1e6, abs=0.01)
    assert figures["error_ua"] == pytest.approx(abs(trip * 1e6 - 9.5), abs=0.01)
    assert figures["error_signed_ua"] == pytest.approx(trip * 1e6 - 9.5, abs=0.01)
    assert figures["dark_trip_code"] == 28
    assert figures["first_sample_ns"] == pytest.approx(949.65, abs=0.1)


@pytest.mark.parametrize("bank", [(0, 1), (1, 0)])
def test_threshold_high_with_a_bank_line_low_fails(tmp_path, bank):
    write_table(tmp_path / "threshold_high.dat", threshold_high_columns(9.5e-6, bank=bank))
    write_log(tmp_path / "run.log", HIGH_TIMES)
    with pytest.raises(MeasureError):
        post.threshold_high(tmp_path)


@pytest.mark.parametrize("trip", [11.5e-6, 7.5e-6])
def test_threshold_high_outside_its_ramp_fails(tmp_path, trip):
    write_table(tmp_path / "threshold_high.dat", threshold_high_columns(trip))
    write_log(tmp_path / "run.log", HIGH_TIMES)
    with pytest.raises(MeasureError):
        post.threshold_high(tmp_path)


def test_threshold_high_without_its_times_fails(tmp_path):
    write_table(tmp_path / "threshold_high.dat", threshold_high_columns(9.5e-6))
    write_log(tmp_path / "run.log", {"t_rise_ns": 1925})
    with pytest.raises(MeasureError):
        post.threshold_high(tmp_path)


WAKE_PERIOD = 2.25e-6
SELECT_TIMES = {}
for wake, setting in enumerate(("00", "01", "10", "11")):
    SELECT_TIMES.update({f"t_wake_{setting}_ns": 100 + 2250 * wake, f"t_rise_{setting}_ns": 1925 + 2250 * wake,
                         f"t_top_{setting}_ns": 2300 + 2250 * wake})


def threshold_select_columns(trips, settings=("00", "01", "10", "11"), code=37, vdd=1.8):
    """Four wakes a setting each, with the bank lines of each setting high while armed."""
    time = np.linspace(0, 9.055e-6, 36221)
    columns = {"time": time, "vsupply": np.full_like(time, vdd), "iin": np.zeros_like(time),
               "cmp": np.zeros_like(time), "pd": np.full_like(time, vdd),
               "bank0": np.zeros_like(time), "bank1": np.zeros_like(time)}
    rises = list(np.arange(3) * 50e-9 + 125e-9)
    for wake, (trip, setting) in enumerate(zip(trips, settings)):
        shift = wake * WAKE_PERIOD
        target = 5e-6 + 1.5e-6 * int(setting, 2)
        ramp = np.interp(time, shift + np.array([1.875e-6, 1.925e-6, 2.3e-6, 2.31e-6]),
                         [0, target - 1.5e-6, target + 1.5e-6, 0], left=0, right=0)
        columns["iin"] += ramp
        window = (time > shift + 1.9e-6) & (time < shift + 2.31e-6)
        columns["cmp"][window & (ramp > trip)] = vdd
        columns["pd"][(time > shift + 225.6e-9) & (time < shift + WAKE_PERIOD + 125.6e-9)] = 0.0
        armed = (time > shift + 1.851e-6) & (time < shift + 2.31e-6)
        columns["bank0"][armed] = vdd * int(setting[1])
        columns["bank1"][armed] = vdd * int(setting[0])
        if wake:
            rises += list(shift + np.arange(4) * 50e-9 + 75e-9)
        rises += list(shift + np.arange(21) * 50e-9 + 850e-9)
    columns["clk"] = clock_wave(time, rises, vdd)
    for bit in range(6):
        columns[f"c{bit}"] = np.full_like(time, vdd * ((code >> bit) & 1))
    return columns


def test_threshold_select_errors_against_each_setting(tmp_path):
    trips = (5.3e-6, 6.2e-6, 8.4e-6, 9.1e-6)
    write_table(tmp_path / "threshold_select.dat", threshold_select_columns(trips))
    write_log(tmp_path / "run.log", SELECT_TIMES)
    figures = post.threshold_select(tmp_path)
    for setting, trip, signed in zip(("00", "01", "10", "11"), trips, (0.3, -0.3, 0.4, -0.4)):
        assert figures[f"trip_{setting}_ua"] == pytest.approx(trip * 1e6, abs=0.01)
        assert figures[f"error_signed_{setting}_ua"] == pytest.approx(signed, abs=0.01)
        assert figures[f"error_{setting}_ua"] == pytest.approx(abs(signed), abs=0.01)
        assert figures[f"code_{setting}"] == 37
        assert figures[f"dark_trip_code_{setting}"] == 27
        assert figures[f"first_sample_{setting}_ns"] == pytest.approx(949.65, abs=0.1)


@pytest.mark.parametrize("settings", [("00", "10", "01", "11"), ("00", "01", "10", "10"), ("01", "01", "10", "11")])
def test_threshold_select_with_a_swapped_bank_line_or_setting_fails(tmp_path, settings):
    trips = [5e-6 + 1.5e-6 * int(setting, 2) for setting in settings]
    write_table(tmp_path / "threshold_select.dat", threshold_select_columns(trips, settings))
    write_log(tmp_path / "run.log", SELECT_TIMES)
    with pytest.raises(MeasureError):
        post.threshold_select(tmp_path)


def test_threshold_select_outside_a_ramp_fails(tmp_path):
    write_table(tmp_path / "threshold_select.dat", threshold_select_columns((5e-6, 6.5e-6, 8e-6, 11.2e-6)))
    write_log(tmp_path / "run.log", SELECT_TIMES)
    with pytest.raises(MeasureError):
        post.threshold_select(tmp_path)


def test_threshold_select_without_a_time_or_bank_line_fails(tmp_path):
    columns = threshold_select_columns((5e-6, 6.5e-6, 8e-6, 9.5e-6))
    write_table(tmp_path / "threshold_select.dat", columns)
    write_log(tmp_path / "run.log", {name: value for name, value in SELECT_TIMES.items() if name != "t_top_11_ns"})
    with pytest.raises(MeasureError):
        post.threshold_select(tmp_path)
    del columns["bank1"]
    write_table(tmp_path / "threshold_select.dat", columns)
    write_log(tmp_path / "run.log", SELECT_TIMES)
    with pytest.raises(MeasureError):
        post.threshold_select(tmp_path)


def offset_log(path, low=(0.1525, 0.1625), high=(-3.819, -3.801), unsolved=0):
    values = {"code_low": 24, "code_high": 32, "unsolved_points": unsolved}
    for side, (below, above), points in (("low", low, 5), ("high", high, 2)):
        values.update({f"{side}_below_ua": below, f"{side}_above_ua": above, f"{side}_points": points})
    write_log(path, values)


def test_offset_trip_code_from_two_brackets(tmp_path):
    offset_log(tmp_path / "run.log")
    figures = post.offset(tmp_path)
    assert figures["trip_low_ua"] == pytest.approx(0.1575)
    assert figures["trip_high_ua"] == pytest.approx(-3.81)
    assert figures["lsb_ua"] == pytest.approx(0.4959375)
    assert figures["segment_ua"] == pytest.approx(3.9675)
    assert figures["trip_code"] == pytest.approx(24.3175803, abs=1e-6)
    assert figures["points"] == 7


@pytest.mark.parametrize("low,high", [((0.1525, 0.1825), (-3.819, -3.801)), ((0.1625, 0.1525), (-3.819, -3.801)),
                                      ((2.0, 16.0), (-3.819, -3.801)), ((0.1525, 0.1625), (-16.0, 16.0))])
def test_offset_with_a_wide_reversed_or_open_bracket_fails(tmp_path, low, high):
    offset_log(tmp_path / "run.log", low=low, high=high)
    with pytest.raises(MeasureError):
        post.offset(tmp_path)


@pytest.mark.parametrize("high", [(0.1525, 0.1625), (-0.3475, -0.3375), (-6.8475, -6.8375), (4.1525, 4.1625)])
def test_offset_with_a_segment_that_did_not_switch_fails(tmp_path, high):
    offset_log(tmp_path / "run.log", high=high)
    with pytest.raises(MeasureError):
        post.offset(tmp_path)


def test_offset_with_an_unsolved_point_fails(tmp_path):
    offset_log(tmp_path / "run.log", unsolved=1)
    with pytest.raises(MeasureError):
        post.offset(tmp_path)


def test_offset_with_a_missing_value_fails(tmp_path):
    write_log(tmp_path / "run.log", {"code_low": 24, "code_high": 32, "unsolved_points": 0})
    with pytest.raises(MeasureError):
        post.offset(tmp_path)


def test_offset_with_a_garbled_value_fails(tmp_path):
    offset_log(tmp_path / "run.log")
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("low_above_ua = 1.625000e-01", "low_above_ua = 1.6250x0e-01"))
    with pytest.raises(MeasureError):
        post.offset(tmp_path)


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


def overload_columns(stop_at):
    time = np.linspace(0, 2e-6, 20001)
    cmp = np.where((time > 901e-9) & (time < 951e-9), 1.8, 0.0)
    stop = np.where((time > stop_at) & (time < 951e-9), 1.8, 0.0)
    level = np.where((time > 1800e-9) & (time < 1821e-9), 0.9, 0.6)
    return {"time": time, "vsupply": np.full_like(time, 1.8), "in": level, "cmp": cmp, "stop": stop}


OVERLOAD_TIMES = {"t_overload_ns": 900, "t_overload_end_ns": 921, "t_quiet_end_ns": 1400, "t_sleep_pulse_ns": 1800,
                  "t_end_ns": 2000}


def test_overload_recovery_latency_and_sleep_margin(tmp_path):
    write_table(tmp_path / "overload.dat", overload_columns(903.5e-9))
    write_log(tmp_path / "run.log", OVERLOAD_TIMES)
    figures = post.overload(tmp_path)
    assert figures["rearm_ns"] == pytest.approx(30, abs=0.2)
    assert figures["stop_latency_ns"] == pytest.approx(3.5, abs=0.15)
    assert figures["sleep_in_margin_mv"] == pytest.approx(900, abs=1)


def test_overload_without_a_stop_edge_fails(tmp_path):
    write_table(tmp_path / "overload.dat", overload_columns(3e-6))
    write_log(tmp_path / "run.log", OVERLOAD_TIMES)
    with pytest.raises(MeasureError):
        post.overload(tmp_path)


def test_post_without_a_folder_fails(tmp_path, capsys):
    assert post.main(["post", "ac", str(tmp_path / "absent")]) == 2
    assert post.main(["post", "ac", str(tmp_path)]) == 1


def test_channel_that_never_arms_has_no_wake_time(tmp_path):
    write_table(tmp_path / "channel.dat", channel_columns([], armed_at=3e-6))
    write_log(tmp_path / "run.log", {"t_pulse_ns": 2400, "t_end_ns": 2600})
    figures = post.channel(tmp_path)
    assert "wake_us" not in figures
    assert figures["stop_edges_pulse"] == 0


# ----------------------------------------------------------------------------
#  Walk
# ----------------------------------------------------------------------------

THRESHOLD_PEAKS = [5e-6 + 0.25e-6 * step for step in range(9)]
PAIR_SPACINGS = [4e-9, 5e-9, 6e-9, 7e-9, 8e-9, 10e-9, 12e-9]
WALK_PEAKS = [10e-6 * 200 ** ((step - 1) / 14) for step in range(16)]
WALK_TIMES = {"t_threshold_ns": 1500, "t_pair_ns": 2400, "t_walk_ns": 3450, "t_end_ns": 7050, "t_fine_ns": 12.7}


def walk_schedule():
    first, second, moment = [], [], 1500e-9
    for peak in THRESHOLD_PEAKS:
        first.append((moment, peak))
        moment += 100e-9
    for spacing in PAIR_SPACINGS:
        first.append((moment, 10e-6))
        second.append((moment + spacing, 10e-6))
        moment += 150e-9
    for peak in WALK_PEAKS:
        first.append((moment, peak))
        moment += 150e-9 if peak < 100e-6 else 300e-9
    return first, second


def walk_columns(fires_from=6.5e-6, resolves_from=7e-9, fold_after=None, armed_at=1.3e-6, vdd=1.8,
                 delay_shift=None, width_shift=None):
    """Returns into a channel whose STOP delay falls and width rises with the log of the peak.

    The shifts move the delay or width of the walk returns of the given
    indices into WALK_PEAKS.
    """
    time = np.linspace(0, 7050e-9, 70501)
    first, second = walk_schedule()
    columns = {"time": time, "vsupply": np.full_like(time, vdd)}
    columns["ifirst"] = trapezoids(time, first)
    columns["isecond"] = trapezoids(time, second)
    columns["armed"] = np.where(time > armed_at, vdd, 0.0)
    columns["cal_fail"] = np.zeros_like(time)
    columns["in"] = np.full_like(time, 0.6)
    columns["vdiff"] = np.full_like(time, -0.03)
    walk_starts = [start for start, _ in first[-len(WALK_PEAKS):]]
    shifts = [dict(enumerate([0.0] * len(WALK_PEAKS))), dict(enumerate([0.0] * len(WALK_PEAKS)))]
    for shift, given in zip(shifts, (delay_shift, width_shift)):
        shift.update(given or {})
    stop = np.zeros_like(time)
    spacings = dict(zip([start for start, _ in first[len(THRESHOLD_PEAKS):]], PAIR_SPACINGS))
    for start, peak in first:
        if peak < fires_from - 1e-9:
            continue
        delay, width = walk_response(peak, fold_after)
        if start in walk_starts:
            index = walk_starts.index(start)
            delay, width = delay + shifts[0][index], width + shifts[1][index]
        stop = np.maximum(stop, stop_pulse(time, start + delay, width, vdd))
        spacing = spacings.get(start)
        if spacing is not None and spacing >= resolves_from:
            stop = np.maximum(stop, stop_pulse(time, start + spacing + delay, width, vdd))
    columns["stop"] = stop
    columns["cmp"] = stop.copy()
    return columns


def stop_pulse(time, rise, width, vdd, edge=0.4e-9):
    """STOP high for width from rise, with linear edges centred on both crossings of vdd / 2."""
    return vdd * np.clip(np.minimum((time - rise) / edge, (rise + width - time) / edge) + 0.5, 0, 1)


def walk_response(peak, fold_after=None):
    decade = np.log10(peak / 10e-6)
    width = 3e-9 + 2e-9 * decade
    if fold_after is not None and peak > fold_after:
        width -= 2e-9
    return 4.5e-9 - 1e-9 * decade, width


def write_walk(path, **options):
    write_table(path / "walk.dat", walk_columns(**options))
    write_log(path / "run.log", WALK_TIMES)


def test_walk_figures(tmp_path):
    write_walk(tmp_path)
    figures = post.walk(tmp_path)
    assert figures["pulse_threshold_ua"] == pytest.approx(6.5)
    assert figures["double_pulse_ns"] == pytest.approx(7, abs=0.01)
    assert figures["raw_walk_ns"] == pytest.approx(1e9 * np.log10(200) * 1e-9, abs=0.01)
    assert figures["delay_10ua_ns"] == pytest.approx(4.5, abs=0.06)
    assert figures["width_2ma_ns"] == pytest.approx(3 + 2 * np.log10(200), abs=0.11)
    assert figures["width_rising"] == 1
    assert figures["width_rising_to_ua"] == pytest.approx(2000, rel=1e-3)
    assert figures["least_walk_peak_ua"] == pytest.approx(6.85, abs=0.01)
    assert figures["residual_walk_ns"] == pytest.approx(0, abs=1e-3)
    table = (tmp_path / "walk_table.txt").read_text().splitlines()
    assert len(table) == 17
    assert table[1].split()[0] == "B" and table[2].split()[0] == "A"


def test_walk_width_that_folds_back(tmp_path):
    write_walk(tmp_path, fold_after=1e-3)
    figures = post.walk(tmp_path)
    assert figures["width_rising"] == 0
    assert figures["width_rising_to_ua"] == pytest.approx(938.2, rel=1e-3)


def test_walk_below_the_pulse_threshold_is_listed_without_delay(tmp_path):
    write_walk(tmp_path, fires_from=7e-6)
    figures = post.walk(tmp_path)
    assert figures["pulse_threshold_ua"] == pytest.approx(7)
    assert figures["least_walk_peak_ua"] == pytest.approx(10, rel=1e-3)
    assert (tmp_path / "walk_table.txt").read_text().splitlines()[1].split()[2] == "-"


def test_walk_that_never_fires_fails(tmp_path):
    write_walk(tmp_path, fires_from=1)
    with pytest.raises(MeasureError):
        post.walk(tmp_path)


def test_walk_before_arming_fails(tmp_path):
    write_walk(tmp_path, armed_at=1.6e-6)
    with pytest.raises(MeasureError):
        post.walk(tmp_path)


def test_walk_with_a_return_before_recovery_fails(tmp_path):
    columns = walk_columns()
    time = columns["time"]
    columns["vdiff"] = columns["vdiff"] + np.where((time > 4900e-9) & (time < 4960e-9), 5e-3, 0.0)
    write_table(tmp_path / "walk.dat", columns)
    write_log(tmp_path / "run.log", WALK_TIMES)
    with pytest.raises(MeasureError):
        post.walk(tmp_path)


def test_walk_without_its_times_fails(tmp_path):
    write_table(tmp_path / "walk.dat", walk_columns())
    write_log(tmp_path / "run.log", {"t_threshold_ns": 1500, "t_pair_ns": 2400, "t_end_ns": 7050, "t_fine_ns": 12.7})
    with pytest.raises(MeasureError):
        post.walk(tmp_path)


def test_walk_without_its_table_fails(tmp_path):
    write_log(tmp_path / "run.log", WALK_TIMES)
    with pytest.raises(MeasureError):
        post.walk(tmp_path)


# Walk indices 4 and 6 (31.12 and 66.34 uA) are corrected returns of set B,
# and index 5 (45.44 uA) is the point of set A between them.

def test_walk_residual_of_corrected_returns_moved_either_way(tmp_path):
    write_walk(tmp_path, delay_shift={4: 40e-12, 6: -30e-12})
    assert post.walk(tmp_path)["residual_walk_ns"] == pytest.approx(0.070, abs=1e-3)


def test_walk_residual_of_a_moved_correction_point(tmp_path):
    write_walk(tmp_path, delay_shift={5: 40e-12})
    assert post.walk(tmp_path)["residual_walk_ns"] == pytest.approx(0.020, abs=1e-3)


def test_walk_residual_leaves_out_returns_past_the_range(tmp_path):
    write_walk(tmp_path, delay_shift={0: 0.3e-9, 10: -0.3e-9, 11: 0.3e-9})
    assert post.walk(tmp_path)["residual_walk_ns"] == pytest.approx(0, abs=1e-3)


def test_walk_with_a_width_that_falls_within_the_range_fails(tmp_path):
    write_walk(tmp_path, width_shift={7: -1.5e-9})
    with pytest.raises(MeasureError, match="width does not rise"):
        post.walk(tmp_path)


def test_walk_with_a_corrected_return_outside_the_correction_fails(tmp_path):
    write_walk(tmp_path, width_shift={2: -1e-9})
    with pytest.raises(MeasureError, match="outside"):
        post.walk(tmp_path)


def test_walk_with_a_second_stop_edge_in_the_range_fails(tmp_path):
    columns = walk_columns()
    time, start = columns["time"], walk_schedule()[0][-len(WALK_PEAKS) + 5][0]
    columns["stop"] = np.maximum(columns["stop"], stop_pulse(time, start + 20e-9, 2e-9, 1.8))
    write_table(tmp_path / "walk.dat", columns)
    write_log(tmp_path / "run.log", WALK_TIMES)
    with pytest.raises(MeasureError, match="2 STOP edges"):
        post.walk(tmp_path)


def test_walk_with_stop_falling_past_the_fine_steps_fails(tmp_path):
    write_walk(tmp_path, width_shift={15: 5e-9})
    with pytest.raises(MeasureError, match="past the fine time steps"):
        post.walk(tmp_path)
