# ============================================================================
#  test_measure.py    known answers for the bench measurements
# ============================================================================

import numpy as np
import pytest

from gratia import measure
from gratia.waves import MeasureError
from signals import clock_wave, trapezoids


# ----------------------------------------------------------------------------
#  Frequency domain
# ----------------------------------------------------------------------------

def single_pole(gain, pole):
    frequency = np.logspace(6, 10, 161)
    return frequency, gain / np.sqrt(1 + (frequency / pole) ** 2)


def test_low_frequency_gain_of_a_known_pole():
    frequency, magnitude = single_pole(2000.0, 300e6)
    assert measure.low_frequency_db(frequency, magnitude) == pytest.approx(66.02, abs=0.01)


def test_bandwidth_of_a_single_pole():
    frequency, magnitude = single_pole(2000.0, 300e6)
    assert measure.bandwidth_hz(frequency, magnitude) == pytest.approx(300e6, rel=0.01)


def test_bandwidth_that_never_falls_fails():
    frequency = np.logspace(6, 8, 21)
    with pytest.raises(MeasureError):
        measure.bandwidth_hz(frequency, np.ones_like(frequency))


def test_rms_of_a_flat_density():
    frequency = np.logspace(6, np.log10(220e6), 200)
    density = np.full_like(frequency, 10e-12)
    expected = 10e-12 * np.sqrt(219e6)
    assert measure.integrated_rms(frequency, density, 1e6, 220e6) == pytest.approx(expected, rel=1e-3)


def test_rms_stops_at_the_band_edge_of_a_longer_sweep():
    frequency = np.logspace(6, np.log10(300e6), 400)
    density = 1e-19 * frequency
    expected = 1e-19 * np.sqrt((220e6 ** 3 - 1e6 ** 3) / 3)
    assert measure.integrated_rms(frequency, density, 1e6, 220e6) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("pole", [150e6, 600e6])
def test_input_referred_rms_divides_by_the_low_frequency_gain(pole):
    frequency = np.logspace(6, np.log10(3e9), 300)
    output = np.full_like(frequency, 2e-6)
    gain = 5000 / np.sqrt(1 + (frequency / pole) ** 2)
    expected = 2e-6 * np.sqrt(3e9 - 1e6) / 5000
    assert measure.input_referred_rms(frequency, output, output / gain, 1e6, 3e9) == pytest.approx(expected, rel=1e-3)


def test_input_referred_rms_without_gain_fails():
    frequency = np.logspace(6, np.log10(3e9), 50)
    with pytest.raises(MeasureError):
        measure.input_referred_rms(frequency, np.ones_like(frequency), np.zeros_like(frequency), 1e6, 3e9)


def test_rms_needs_the_whole_band():
    frequency = np.logspace(7, 8, 50)
    with pytest.raises(MeasureError):
        measure.integrated_rms(frequency, np.ones_like(frequency), 1e6, 220e6)


# ----------------------------------------------------------------------------
#  Time domain
# ----------------------------------------------------------------------------

def second_order_step(zeta, size=1.0, base=0.5):
    time = np.linspace(0, 40e-9, 8001)
    omega = 2 * np.pi * 300e6
    damped = omega * np.sqrt(1 - zeta ** 2)
    shifted = np.clip(time - 2e-9, 0, None)
    response = 1 - np.exp(-zeta * omega * shifted) * (np.cos(damped * shifted) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * shifted))
    return time, base + size * response


@pytest.mark.parametrize("size", [1.0, -1.0])
def test_overshoot_of_a_second_order_step(size):
    zeta = 0.5
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    time, value = second_order_step(zeta, size)
    assert measure.overshoot_pct(time, value, 2e-9, 30e-9, 40e-9) == pytest.approx(expected, abs=0.2)


def test_overshoot_of_a_flat_line_fails():
    time = np.linspace(0, 40e-9, 101)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(time, np.full_like(time, 1.2), 2e-9, 30e-9, 40e-9)


@pytest.mark.parametrize("start,end", [(0.2, 1.0), (1.0, 0.2)])
def test_settle_time_of_an_exponential(start, end):
    time = np.linspace(0, 500e-9, 50001)
    tau = 20e-9
    value = np.where(time < 50e-9, start, end + (start - end) * np.exp(-(time - 50e-9) / tau))
    assert measure.settle_time(time, value, 50e-9) == pytest.approx(tau * np.log(100), rel=0.01)


def test_settle_time_of_an_unsettled_wave_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.sin(time * 1e8), 10e-9)


def pulses(times, width=5e-9, high=1.8):
    time = np.linspace(0, 200e-9, 20001)
    value = np.zeros_like(time)
    for start in times:
        value[(time >= start) & (time < start + width)] = high
    return time, value


def test_rising_edges_counted_in_a_window():
    time, value = pulses([20e-9, 60e-9, 120e-9])
    assert measure.rising_edges(time, value, 0.54, 1.26, 0, 100e-9) == 2
    assert measure.rising_edges(time, value, 0.54, 1.26, 100e-9, 200e-9) == 1


def test_rising_edges_ignore_chatter_inside_the_band():
    time = np.linspace(0, 100e-9, 10001)
    value = 0.9 + 0.2 * np.sin(2 * np.pi * time / 5e-9)
    value[time > 50e-9] = 1.8
    assert measure.rising_edges(time, value, 0.54, 1.26, 0, 100e-9) == 1


def test_a_level_that_starts_high_is_no_edge():
    time, value = pulses([0.0], width=50e-9)
    assert measure.rising_edges(time, value, 0.54, 1.26, 10e-9, 100e-9) == 0


def test_crossing_times_of_a_triangle():
    time = np.linspace(0, 100e-9, 1001)
    value = np.where(time < 50e-9, time / 50e-9, (100e-9 - time) / 50e-9)
    assert measure.crossing_time(time, value, 0.25) == pytest.approx(12.5e-9, rel=1e-6)
    assert measure.crossing_time(time, value, 0.25, rising=False) == pytest.approx(87.5e-9, rel=1e-6)


def test_crossing_that_never_happens_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.crossing_time(time, np.zeros_like(time), 0.5)


def test_every_crossing_of_a_triangle_wave_in_a_window():
    time = np.linspace(0, 200e-9, 2001)
    value = np.abs(((time / 50e-9) % 2) - 1)
    assert measure.crossing_times(time, value, 0.5) == pytest.approx([75e-9, 175e-9], rel=1e-6)
    assert measure.crossing_times(time, value, 0.5, rising=False) == pytest.approx([25e-9, 125e-9], rel=1e-6)
    assert measure.crossing_times(time, value, 0.5, rising=False, start=50e-9, end=150e-9) == pytest.approx([125e-9], rel=1e-6)


def search_waves(rises, released=225.6e-9):
    time = np.linspace(0, 2.5e-6, 250001)
    power_down = np.where(time < released, 1.8, 0.0)
    return time, clock_wave(time, rises), power_down


def test_search_samples_of_a_running_clock():
    time, clock, power_down = search_waves([25e-9 + 50e-9 * edge for edge in range(40)])
    released, samples = measure.search_samples(time, clock, power_down, 1.8)
    assert released == pytest.approx(225.6e-9, abs=0.02e-9)
    assert samples == pytest.approx([600.25e-9 + 100e-9 * bit for bit in range(6)], abs=0.02e-9)


def test_search_samples_after_a_held_clock():
    rises = [25e-9 + 50e-9 * edge for edge in range(5)] + [850e-9 + 50e-9 * edge for edge in range(21)]
    time, clock, power_down = search_waves(rises)
    released, samples = measure.search_samples(time, clock, power_down, 1.8)
    assert samples[0] - released == pytest.approx(949.65e-9, abs=0.05e-9)
    assert samples[-1] == pytest.approx(1675.25e-9, abs=0.02e-9)


def test_search_samples_of_a_clock_that_stops_early_fail():
    time, clock, power_down = search_waves([25e-9 + 50e-9 * edge for edge in range(20)])
    with pytest.raises(MeasureError):
        measure.search_samples(time, clock, power_down, 1.8)


def test_search_samples_without_power_up_fail():
    time, clock, _ = search_waves([25e-9 + 50e-9 * edge for edge in range(40)])
    with pytest.raises(MeasureError):
        measure.search_samples(time, clock, np.full_like(time, 1.8), 1.8)


@pytest.mark.parametrize("levels", [[0.0, 1.8, 1.2], [1.2, 0.0, 1.8]])
def test_band_margin_is_negative_inside_the_band(levels):
    assert measure.band_margin(levels, 1.8) == pytest.approx(-0.06)


@pytest.mark.parametrize("levels", [[0.1, 1.7, 1.6], [1.6, 1.7, 0.1]])
def test_band_margin_outside_the_band(levels):
    assert measure.band_margin(levels, 1.8) == pytest.approx(0.34)


def test_band_margin_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.band_margin([], 1.8)


def test_bracketed_current_takes_the_middle():
    assert measure.bracketed_current(4.3145, 4.324, 0.02) == pytest.approx(4.31925)


@pytest.mark.parametrize("below,above", [(4.324, 4.3145), (4.3, 4.3), (4.3, 4.35), (float("nan"), 4.3)])
def test_bracketed_current_reversed_empty_wide_or_garbled_fails(below, above):
    with pytest.raises(MeasureError):
        measure.bracketed_current(below, above, 0.02)


@pytest.mark.parametrize("order", [False, True])
def test_fractional_code_from_two_trips(order):
    trips = [(24, 1e-6), (32, -3e-6)]
    if order:
        trips.reverse()
    code, lsb = measure.fractional_code(*trips[0], *trips[1])
    assert code == pytest.approx(26.0)
    assert lsb == pytest.approx(0.5e-6)


def test_fractional_code_above_both_codes():
    code, lsb = measure.fractional_code(24, 9e-6, 32, 5e-6)
    assert code == pytest.approx(42.0)


def test_fractional_code_with_the_wrong_slope_or_one_code_fails():
    with pytest.raises(MeasureError):
        measure.fractional_code(24, -3e-6, 32, 1e-6)
    with pytest.raises(MeasureError):
        measure.fractional_code(24, 1e-6, 24, -3e-6)


def test_mean_of_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.mean_over(time, time * 1e6, 0.2e-6, 0.6e-6) == pytest.approx(0.4)


def test_code_is_read_least_significant_bit_first():
    assert measure.code_of([1.8, 0, 0, 0, 0, 0], 1.8) == 1
    assert measure.code_of([0, 0, 0, 0, 0, 1.8], 1.8) == 32
    assert measure.code_of([0, 0, 1.8, 0, 0, 1.8], 1.8) == 36


def test_code_between_levels_fails():
    with pytest.raises(MeasureError):
        measure.code_of([0.9, 0, 0, 0, 0, 0], 1.8)


def test_unsorted_time_fails():
    with pytest.raises(MeasureError):
        measure.value_at(np.array([0.0, 2.0, 1.0]), np.zeros(3), 0.5)


# ----------------------------------------------------------------------------
#  Returns
# ----------------------------------------------------------------------------

def test_pulse_starts_and_peaks():
    time = np.linspace(0, 400e-9, 40001)
    pulses = [(50.3e-9, 5e-6), (150e-9, 2e-3), (300.7e-9, 7.5e-6)]
    found = measure.pulse_starts(time, trapezoids(time, pulses), 1e-6)
    assert len(found) == 3
    for (start, peak), (expected_start, expected_peak) in zip(found, pulses):
        assert start == pytest.approx(expected_start, abs=5e-12)
        assert peak == pytest.approx(expected_peak, rel=1e-6)


def test_pulse_cut_by_the_record_fails():
    time = np.linspace(0, 100e-9, 10001)
    with pytest.raises(MeasureError):
        measure.pulse_starts(time, trapezoids(time, [(97e-9, 10e-6)]), 1e-6)


def test_record_without_pulses_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        measure.pulse_starts(time, np.zeros_like(time), 1e-6)


def test_pulse_response_delay_and_width():
    time = np.linspace(0, 100e-9, 10001)
    output = np.where((time > 24e-9) & (time < 31.5e-9), 1.8, 0.0)
    rise, width = measure.pulse_response(time, output, 0.9, 20e-9, 60e-9)
    assert rise == pytest.approx(24e-9, abs=2e-11)
    assert width == pytest.approx(7.5e-9, abs=2e-11)


def test_pulse_response_that_stays_high_fails():
    time = np.linspace(0, 100e-9, 10001)
    output = np.where(time > 24e-9, 1.8, 0.0)
    with pytest.raises(MeasureError):
        measure.pulse_response(time, output, 0.9, 20e-9, 60e-9)


def test_pulse_response_without_a_rise_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        measure.pulse_response(time, np.zeros_like(time), 0.9, 20e-9, 60e-9)


@pytest.mark.parametrize("values, passed, least", [
    ([5.0, 5.5, 6.0, 6.5, 7.0], [False, False, False, True, True], 6.5),
    ([7.0, 6.5, 6.0, 5.5, 5.0], [True, True, False, False, False], 6.5),
    ([4, 5, 6, 7, 8], [True, False, True, True, True], 6),
    ([8, 7, 6, 5, 4], [True, True, True, False, True], 6),
])
def test_least_passing_needs_every_larger_value(values, passed, least):
    assert measure.least_passing(values, passed) == least


@pytest.mark.parametrize("values, passed", [([5.0, 6.0, 7.0], [True, True, False]), ([], [])])
def test_least_passing_without_a_passing_top_fails(values, passed):
    with pytest.raises(MeasureError):
        measure.least_passing(values, passed)


@pytest.mark.parametrize("order", [1, -1])
def test_rising_extent_stops_at_the_first_fall(order):
    peaks = np.array([10, 20, 40, 80, 160])
    widths = np.array([4.3, 6.0, 9.0, 12.5, 10.7])
    assert measure.rising_extent(peaks[::order], widths[::order]) == 80


def test_rising_extent_of_a_monotonic_measure():
    assert measure.rising_extent([10, 20, 40], [4.3, 6.0, 9.0]) == 40


def test_rising_extent_of_a_single_point_fails():
    with pytest.raises(MeasureError):
        measure.rising_extent([10], [4.3])


def test_width_correction_in_peak_order():
    widths, delays = measure.width_correction([40, 10, 20, 5], [6.0, 4.0, 5.0, 3.0], [1.5, 2.5, 2.0, 3.5], 10, 40)
    assert list(widths) == [4.0, 5.0, 6.0]
    assert list(delays) == [2.5, 2.0, 1.5]


@pytest.mark.parametrize("order", [1, -1])
def test_width_correction_with_a_width_that_falls_fails(order):
    peaks, widths = np.array([10, 20, 40, 80]), np.array([4.0, 5.0, 4.8, 6.0])
    with pytest.raises(MeasureError):
        measure.width_correction(peaks[::order], widths[::order], np.ones(4)[::order], 10, 80)


@pytest.mark.parametrize("peaks", [[10, 20, 30], [20, 30, 40], [10, 20]])
def test_width_correction_short_of_its_span_fails(peaks):
    with pytest.raises(MeasureError):
        measure.width_correction(peaks, [4.0, 5.0, 6.0][:len(peaks)], [3.0, 2.0, 1.0][:len(peaks)], 10, 40)


def test_width_correction_with_a_missing_delay_fails():
    with pytest.raises(MeasureError):
        measure.width_correction([10, 20, 40], [4.0, 5.0, 6.0], [2.5, 2.0], 10, 40)


def test_residual_walk_of_known_errors():
    # errors of +0.1 and -0.15 ns against the table, 0.25 ns apart
    residual = measure.residual_walk([4.0, 5.0, 6.0], [2.5, 2.0, 1.5], [4.5, 5.5], [2.35, 1.6])
    assert residual == pytest.approx(0.25)


def test_residual_walk_with_the_table_reversed_differs():
    # delays that fall with the width, read against a table that rises, leave the whole walk
    assert measure.residual_walk([4.0, 6.0], [1.5, 2.5], [4.5, 5.5], [2.25, 1.75]) == pytest.approx(1.0)
    assert measure.residual_walk([4.0, 6.0], [2.5, 1.5], [4.5, 5.5], [2.25, 1.75]) == pytest.approx(0.0)


def test_residual_walk_outside_the_table_fails():
    with pytest.raises(MeasureError):
        measure.residual_walk([4.0, 5.0, 6.0], [2.5, 2.0, 1.5], [3.9, 5.5], [2.5, 1.75])


def test_corrected_delays_extended_by_the_end_segments():
    delays = measure.corrected_delays([4.0, 5.0, 6.0], [2.5, 2.0, 1.8], [3.0, 7.0], extend=True)
    assert list(delays) == pytest.approx([3.0, 1.6])


@pytest.mark.parametrize("widths, delays", [([4.0], [2.5]), ([4.0, 4.0], [2.5, 2.0]), ([5.0, 4.0], [2.0, 2.5])])
def test_corrected_delays_from_a_bad_table_fails(widths, delays):
    with pytest.raises(MeasureError):
        measure.corrected_delays(widths, delays, [4.5])


def test_residual_walk_of_a_single_return_fails():
    with pytest.raises(MeasureError):
        measure.residual_walk([4.0, 5.0], [2.5, 2.0], [4.5], [2.25])
