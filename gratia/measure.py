# ============================================================================
#  measure.py    figures from bench waveforms
# ============================================================================

import numpy as np

from gratia.waves import MeasureError


# ----------------------------------------------------------------------------
#  Frequency domain
# ----------------------------------------------------------------------------

def low_frequency_db(frequency, magnitude):
    """Gain in dB at the lowest frequency of the sweep."""
    _sorted_axis(frequency, "frequency")
    if magnitude[0] <= 0:
        raise MeasureError("the low-frequency gain is not positive")
    return 20 * np.log10(magnitude[0])


def bandwidth_hz(frequency, magnitude):
    """First frequency where the gain falls 3 dB under its low-frequency value."""
    _sorted_axis(frequency, "frequency")
    level = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0:
        raise MeasureError("the gain never falls 3 dB within the sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("the sweep starts below its own reference")
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    start, end = magnitude[index - 1], magnitude[index]
    return 10 ** (low + (start - level) / (start - end) * (high - low))


def integrated_rms(frequency, density, low, high):
    """rms of a spectral density (per root hertz) from low to high.

    The band edges are interpolated on the sweep, which must cover them.
    """
    _sorted_axis(frequency, "frequency")
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise MeasureError(f"the spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low:.3g} to {high:.3g}")
    power = np.asarray(density, dtype=float) ** 2
    inside = (frequency > low) & (frequency < high)
    band = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(band, frequency, power)
    return float(np.sqrt(np.sum((values[1:] + values[:-1]) / 2 * np.diff(band))))


def input_referred_rms(frequency, output_density, input_density, low, high):
    """Output rms from low to high over the gain at the lowest frequency of the sweep.

    The gain is the ratio of the output to the input-referred density, which
    .noise gives for the same source.
    """
    _sorted_axis(frequency, "frequency")
    if input_density[0] <= 0 or output_density[0] <= 0:
        raise MeasureError("the low-frequency noise density is not positive")
    gain = output_density[0] / input_density[0]
    return integrated_rms(frequency, output_density, low, high) / gain


# ----------------------------------------------------------------------------
#  Time domain
# ----------------------------------------------------------------------------

def value_at(time, value, at):
    """Linear interpolation of a waveform at one time inside the record."""
    _sorted_axis(time, "time")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the record")
    return float(np.interp(at, time, value))


def overshoot_pct(time, value, step_at, settle_from, settle_to):
    """Peak past the final value over the step size, in per cent.

    The base is the value at the step and the final value is the mean from
    settle_from to settle_to. The peak is sought between the step and
    settle_to.
    """
    _sorted_axis(time, "time")
    if not time[0] < step_at < settle_from < settle_to <= time[-1]:
        raise MeasureError("the step and settling window do not fit the record")
    base = value_at(time, value, step_at)
    final = mean_over(time, value, settle_from, settle_to)
    size = final - base
    if abs(size) < 1e-9:
        raise MeasureError("the waveform shows no step")
    after = value[(time > step_at) & (time <= settle_to)]
    peak = np.max(after) if size > 0 else np.min(after)
    return max(0.0, float((peak - final) / size * 100))


def settle_time(time, value, start, tolerance=0.01):
    """Time from start until the waveform stays within tolerance of its step.

    The step runs from the value at start to the final sample. The last tenth
    of the record must already lie in the band, else the signal has not
    settled within the run.
    """
    _sorted_axis(time, "time")
    if not time[0] <= start < time[-1]:
        raise MeasureError("the start lies outside the record")
    initial = value_at(time, value, start)
    final = float(value[-1])
    band = tolerance * abs(final - initial)
    if band == 0:
        raise MeasureError("the waveform does not move")
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    if np.any(np.abs(value[tail] - final) > band):
        raise MeasureError("the waveform has not settled by the end of the run")
    outside = np.nonzero((time >= start) & (np.abs(value - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    return float(time[outside[-1] + 1] - start)


def rising_edges(time, value, low, high, start, end):
    """Rising edges within [start, end], each a pass from under low to over high."""
    _sorted_axis(time, "time")
    if not low < high:
        raise MeasureError("the low threshold must lie under the high one")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("the window lies outside the record")
    window = (time >= start) & (time <= end)
    state = value_at(time, value, start) > (low + high) / 2
    edges = 0
    for sample in value[window]:
        if state and sample < low:
            state = False
        elif not state and sample > high:
            state = True
            edges += 1
    return edges


def crossing_time(time, value, level, rising=True, after=None):
    """First time the waveform crosses level in the given direction."""
    _sorted_axis(time, "time")
    start = time[0] if after is None else after
    sign = 1 if rising else -1
    above = sign * (np.asarray(value) - level) > 0
    candidates = np.nonzero((~above[:-1]) & above[1:] & (time[1:] > start))[0]
    if len(candidates) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {start:.4g} s")
    index = candidates[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return float(t0 + (level - v0) / (v1 - v0) * (t1 - t0))


def crossing_times(time, value, level, rising=True, start=None, end=None):
    """Every crossing of level in the given direction within [start, end]."""
    _sorted_axis(time, "time")
    start = time[0] if start is None else start
    end = time[-1] if end is None else end
    sign = 1 if rising else -1
    above = sign * (np.asarray(value) - level) > 0
    indices = np.nonzero((~above[:-1]) & above[1:])[0]
    times = [float(time[i] + (level - value[i]) / (value[i + 1] - value[i]) * (time[i + 1] - time[i])) for i in indices]
    return [moment for moment in times if start <= moment <= end]


def pulse_starts(time, current, level):
    """Start and peak of each pulse of a current that rises above level.

    The start is the rising edge's line through its 10 % and 90 % points,
    taken back to zero, so a linear edge from zero gives its own start.
    """
    _sorted_axis(time, "time")
    current = np.asarray(current, dtype=float)
    above = current > level
    if not np.any(above):
        raise MeasureError(f"the current never rises above {level:.4g}")
    if above[0] or above[-1]:
        raise MeasureError("a pulse is cut by the start or end of the record")
    rises = np.nonzero(~above[:-1] & above[1:])[0] + 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    pulses = []
    quiet = 0
    for rise, fall in zip(rises, falls):
        top = rise + int(np.argmax(current[rise:fall]))
        peak = float(current[top])
        edge = slice(quiet, top + 1)
        t10 = crossing_times(time[edge], current[edge], 0.1 * peak)[-1:]
        t90 = crossing_times(time[edge], current[edge], 0.9 * peak)[-1:]
        if not t10 or not t90 or not t10[0] < t90[0]:
            raise MeasureError(f"the pulse near {time[rise]:.4g} s has no clean rising edge")
        pulses.append((t10[0] - 0.125 * (t90[0] - t10[0]), peak))
        quiet = fall
    return pulses


def pulse_response(time, value, level, start, end):
    """First rise of a waveform through level within [start, end], and its width.

    The width runs to the next fall through level, which must come before end.
    """
    rises = crossing_times(time, value, level, start=start, end=end)
    if not rises:
        raise MeasureError(f"no rise through {level:.4g} between {start:.4g} and {end:.4g} s")
    falls = crossing_times(time, value, level, rising=False, start=rises[0], end=end)
    if not falls:
        raise MeasureError(f"the output rising at {rises[0]:.4g} s stays high until {end:.4g} s")
    return rises[0], falls[0] - rises[0]


def least_passing(values, passed):
    """Least value from which every larger value passes."""
    if len(values) == 0 or len(values) != len(passed):
        raise MeasureError("no values, or values and verdicts of unequal length")
    order = np.argsort(values)
    if not passed[order[-1]]:
        raise MeasureError(f"the largest value, {values[order[-1]]:.4g}, does not pass")
    least = values[order[-1]]
    for index in order[::-1]:
        if not passed[index]:
            break
        least = values[index]
    return float(least)


def rising_extent(values, measures):
    """Highest value up to which the measure rises with the value, from the least value on."""
    if len(values) < 2 or len(values) != len(measures):
        raise MeasureError("fewer than two points, or values and measures of unequal length")
    order = np.argsort(values)
    highest = values[order[0]]
    for previous, index in zip(order[:-1], order[1:]):
        if not measures[index] > measures[previous]:
            break
        highest = values[index]
    return float(highest)


def width_correction(peaks, widths, delays, low, high):
    """Delay against STOP's width from the returns of peak low to high, in width order.

    A return must stand at each end of the span, and the width must rise with
    the peak over it, else the width does not tell the returns apart.
    """
    if not len(peaks) == len(widths) == len(delays):
        raise MeasureError("peaks, widths and delays of unequal length")
    peaks, widths, delays = (np.asarray(values, dtype=float) for values in (peaks, widths, delays))
    inside = (peaks >= low * 0.999) & (peaks <= high * 1.001)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two returns from {low:.4g} to {high:.4g}")
    order = np.argsort(peaks[inside])
    span, width, delay = peaks[inside][order], widths[inside][order], delays[inside][order]
    if span[0] > low * 1.001 or span[-1] < high * 0.999:
        raise MeasureError(f"the returns span {span[0]:.4g} to {span[-1]:.4g}, not {low:.4g} to {high:.4g}")
    falling = np.nonzero(np.diff(width) <= 0)[0]
    if len(falling):
        index = falling[0]
        raise MeasureError(f"the width does not rise from {span[index]:.4g} ({width[index]:.4g}) to "
                           f"{span[index + 1]:.4g} ({width[index + 1]:.4g})")
    return width, delay


def corrected_delays(table_widths, table_delays, widths, extend=False):
    """Delay that a width correction gives at each width, linear between its points.

    A width outside the table fails, unless extend carries its end segments on.
    """
    table_widths = np.asarray(table_widths, dtype=float)
    table_delays = np.asarray(table_delays, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if len(table_widths) < 2 or len(table_widths) != len(table_delays):
        raise MeasureError("a width correction needs at least two points of width and delay")
    if np.any(np.diff(table_widths) <= 0):
        raise MeasureError("the widths of the correction do not rise")
    below, above = widths < table_widths[0], widths > table_widths[-1]
    if not extend and np.any(below | above):
        outside = widths[below | above][0]
        raise MeasureError(f"the width {outside:.4g} lies outside the correction's "
                           f"{table_widths[0]:.4g} to {table_widths[-1]:.4g}")
    result = np.interp(widths, table_widths, table_delays)
    first = np.diff(table_delays[:2])[0] / np.diff(table_widths[:2])[0]
    last = np.diff(table_delays[-2:])[0] / np.diff(table_widths[-2:])[0]
    result = np.where(below, table_delays[0] + first * (widths - table_widths[0]), result)
    return np.where(above, table_delays[-1] + last * (widths - table_widths[-1]), result)


def residual_walk(table_widths, table_delays, widths, delays, extend=False):
    """Peak-to-peak of each delay less the corrected delay at its width."""
    if len(widths) < 2 or len(widths) != len(delays):
        raise MeasureError("a residual walk needs at least two returns, each with its width and delay")
    errors = np.asarray(delays, dtype=float) - corrected_delays(table_widths, table_delays, widths, extend)
    return float(np.max(errors) - np.min(errors))


def search_samples(time, clock, power_down, vdd, wake_cycles=6, bits=6):
    """Time PD falls and the falling clock edges at which the search samples CMP.

    The edge that releases PD is followed by wake_cycles rising edges of wake
    wait and one that starts the first trial. Each decision then takes two
    rising edges, and its sample is the falling edge just before it.
    """
    released = crossing_time(time, power_down, vdd / 2, rising=False)
    rising = crossing_times(time, clock, vdd / 2, start=released)
    falling = crossing_times(time, clock, vdd / 2, rising=False, start=released)
    decisions = [wake_cycles + 1 + 2 * bit for bit in range(bits)]
    if len(rising) <= decisions[-1]:
        raise MeasureError(f"the clock gives {len(rising)} rising edges after PD falls, too few for the search")
    samples = []
    for index in decisions:
        between = [moment for moment in falling if rising[index - 1] < moment < rising[index]]
        if len(between) != 1:
            raise MeasureError(f"{len(between)} falling clock edges before the decision at {rising[index] * 1e9:.1f} ns")
        samples.append(between[0])
    return released, samples


def band_margin(levels, vdd, low=0.3, high=0.7):
    """Least distance of logic levels from the band low*vdd to high*vdd; negative inside it."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0:
        raise MeasureError("no levels to judge")
    return float(np.min(np.maximum(low * vdd - levels, levels - high * vdd)))


def bracketed_current(below, above, resolution):
    """Middle of a bracket whose ends the comparator confirmed on either side of its trip."""
    if not below < above:
        raise MeasureError(f"the bracket {below:.4g} to {above:.4g} is empty or reversed")
    if above - below > resolution:
        raise MeasureError(f"the bracket {below:.4g} to {above:.4g} is wider than {resolution:.4g}")
    return (below + above) / 2


def fractional_code(code_low, current_low, code_high, current_high):
    """Code at which the dark channel trips, and the LSB, from two trips.

    Each current is the bench current into INR at which the channel trips
    with that code, so each LSB of DAC current replaces one LSB of it.
    """
    if code_high == code_low:
        raise MeasureError("the two codes are equal")
    lsb = (current_low - current_high) / (code_high - code_low)
    if lsb <= 0:
        raise MeasureError(f"the trip current moves the wrong way with the code ({lsb:.4g} per code)")
    return code_low + current_low / lsb, lsb


def mean_over(time, value, start, end):
    """Time average of a waveform over [start, end]."""
    _sorted_axis(time, "time")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("the window lies outside the record")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (end - start))


def code_of(bits, vdd):
    """Integer held by logic-level waveforms, least significant bit first."""
    code = 0
    for weight, level in enumerate(bits):
        if not (level < 0.3 * vdd or level > 0.7 * vdd):
            raise MeasureError(f"bit {weight} sits at {level:.3g} V, between logic levels")
        code |= int(level > 0.5 * vdd) << weight
    return code


def _sorted_axis(axis, name):
    axis = np.asarray(axis)
    if axis.ndim != 1 or len(axis) < 2:
        raise MeasureError(f"the {name} axis has fewer than two points")
    if np.any(np.diff(axis) < 0):
        raise MeasureError(f"the {name} axis is not sorted")
