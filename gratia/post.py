# ============================================================================
#  post.py    figures of each bench from its run folder
# ============================================================================
# Run as `python3 -m gratia.post BENCH [FOLDER]` after the bench's deck. The
# folder defaults to $SIGNOFF_DIR. Figures are printed as 'name = value'.

import os
import sys
from pathlib import Path

import numpy as np

from gratia import measure
from gratia.waves import MeasureError, print_figures, read_table, read_values

NOISE_BAND = (1e6, 220e6)
DECISION_NOISE_BAND = (1e6, 3e9)
THRESHOLD_UA = 5.0
BANK_STEP_UA = 1.5
HIGHEST_THRESHOLD_UA = THRESHOLD_UA + 3 * BANK_STEP_UA
# THR[1:0] of each wake of the threshold_select deck, in order
THRESHOLD_SETTINGS = ("00", "01", "10", "11")
STARTUP_LINES = ("nsink", "pinv", "vload", "ntail", "vclamp", "icmp", "idac", "ngate", "outm", "outr")
CODE_BITS = tuple(f"c{bit}" for bit in range(6))
CHANNEL_COLUMNS = ("vsupply", "clk", "en", "pd", "cmp", "armed", "stop", "cal_fail", *CODE_BITS)
BRACKET_UA = 0.025
# eight D6 units of 0.5 uA, half of that either way
SEGMENT_RANGE_UA = (2.0, 6.0)
WALK_COLUMNS = ("vsupply", "ifirst", "isecond", "armed", "cal_fail", "cmp", "stop", "in", "vdiff")
RETURN_LEVEL = 1e-6
WALK_RANGE = (10e-6, 2e-3)
# STOP's width rises with the peak up to M1's cut-off at about 260 uA
CORRECTION_RANGE = (10e-6, 206.48e-6)
RECOVERY = {"vdiff": 1e-3, "in": 1e-3}


# ----------------------------------------------------------------------------
#  Benches
# ----------------------------------------------------------------------------

def ac(folder):
    table = read_table(folder / "ac.dat", ["frequency", "zt", "ztia", "zdecision"])
    return {
        "zt_dbohm": measure.low_frequency_db(table["frequency"], table["zt"]),
        "bw_mhz": measure.bandwidth_hz(table["frequency"], table["zt"]) / 1e6,
        "rload_ohm": float(table["ztia"][0]),
        "decision_bw_mhz": measure.bandwidth_hz(table["frequency"], table["zdecision"]) / 1e6,
    }


def core(folder):
    table = read_table(folder / "core.dat", ["frequency", "zt"])
    return {
        "zt_dbohm": measure.low_frequency_db(table["frequency"], table["zt"]),
        "bw_mhz": measure.bandwidth_hz(table["frequency"], table["zt"]) / 1e6,
    }


def noise(folder):
    table = read_table(folder / "noise.dat", ["frequency", "density"])
    rms = measure.integrated_rms(table["frequency"], table["density"], *NOISE_BAND)
    density = np.interp(100e6, table["frequency"], table["density"])
    decision = read_table(folder / "decision.dat", ["frequency", "onoise", "inoise"])
    return {
        "in_rms_ua": rms * 1e6,
        "density_100mhz_pa": density * 1e12,
        "decision_in_rms_ua": measure.input_referred_rms(decision["frequency"], decision["onoise"],
                                                         decision["inoise"], *DECISION_NOISE_BAND) * 1e6,
    }


def step(folder):
    table = read_table(folder / "step.dat", ["time", "outm", "outr"])
    times = read_values(folder / "run.log", ["t_main_ns", "t_replica_ns", "t_end_ns"])
    main, replica, end = (times[name] * 1e-9 for name in ("t_main_ns", "t_replica_ns", "t_end_ns"))
    return {
        "overshoot_pct": measure.overshoot_pct(table["time"], table["outm"], main, replica - 4e-9, replica),
        "overshoot_replica_pct": measure.overshoot_pct(table["time"], table["outr"], replica, end - 4e-9, end),
    }


def startup(folder):
    table = read_table(folder / "startup.dat", ["time", *STARTUP_LINES, "in", "inr"])
    release = read_values(folder / "run.log", ["t_release_ns"])["t_release_ns"] * 1e-9
    figures = {f"settle_{line}_ns": measure.settle_time(table["time"], table[line], release) * 1e9
               for line in STARTUP_LINES}
    figures["settle_ns"] = max(figures.values())
    figures["pd_in_v"] = measure.value_at(table["time"], table["in"], release - 1e-9)
    figures["pd_inr_v"] = measure.value_at(table["time"], table["inr"], release - 1e-9)
    return figures


def channel(folder):
    run = ChannelRun(folder)
    figures = run.return_figures("channel")
    figures["cal_fail"] = run.flag_at("cal_fail", run.pulse)
    figures.update(search_figures(run.time, run.table["clk"], run.table["pd"], run.table["cmp"], run.vdd))
    return figures


def channel_fail(folder):
    run = ChannelRun(folder)
    return {
        "cal_fail": run.flag_at("cal_fail", run.end),
        "code": run.code_at(run.end),
        "armed": int(np.max(run.table["armed"][run.time >= run.enable]) > 0.3 * run.vdd),
        "stop_edges": run.stop_edges(run.enable, run.end),
    }


def channel_skip(folder):
    return ChannelRun(folder).return_figures("channel_skip")


def reuse(folder):
    run = ChannelRun(folder, "reuse", ["t_sleep_ns", "t_pulse_ns", "t_end_ns"])
    sleep = run.times["t_sleep_ns"] * 1e-9
    enables = measure.crossing_times(run.time, run.table["en"], run.vdd / 2)
    if len(enables) != 2 or not enables[0] < sleep < enables[1] < run.pulse:
        raise MeasureError(f"{len(enables)} EN rising edges where a search wake and a reuse wake were expected")
    searched, wake = enables

    # search wake, armed before the sleep
    before = sleep - 10e-9
    if run.flag_at("armed", before) != 1 or run.flag_at("cal_fail", before) != 0:
        raise MeasureError("the search wake did not arm before the sleep")
    search_code = run.code_at(before)

    # reuse wake
    search_armed = run.rise_after("armed", searched)
    armed_at = run.rise_after("armed", wake)
    if armed_at is None or armed_at > run.pulse:
        raise MeasureError("ARMED never rose after the reuse wake")
    released = measure.crossing_time(run.time, run.table["pd"], run.vdd / 2, rising=False, after=wake)
    code = run.code_at(run.pulse)
    return {
        "search_code": search_code,
        "code": code,
        "code_change": code - search_code,
        "search_wake_us": (search_armed - searched) * 1e6,
        "wake_us": (armed_at - wake) * 1e6,
        "transient_margin_ns": quiet_margin(run.time, run.table["cmp"], run.vdd, released, armed_at) * 1e9,
        "stop_edges_dark": run.stop_edges(searched, run.pulse),
        "stop_edges_pulse": run.stop_edges(run.pulse, run.end),
    }


def threshold(folder):
    table = read_table(folder / "threshold.dat", ["time", "vsupply", "iin", "clk", "pd", "cmp", *CODE_BITS])
    names = ["t_rise_ns", "t_top_ns", "t_fall_ns", "t_fall_end_ns", "t_ramp2_ns", "t_ramp2_end_ns"]
    times = {name: value * 1e-9 for name, value in read_values(folder / "run.log", names).items()}
    time, vdd = table["time"], float(np.median(table["vsupply"]))
    figures = calibrated_figures(time, table, vdd, times, THRESHOLD_UA)
    rising = figures["trip_ua"] * 1e-6
    # the falling trip must lie on the slow part of the falling ramp
    falling = trip_current(time, table["iin"], table["cmp"], vdd, times["t_fall_ns"], times["t_fall_end_ns"], rising=False)
    nominal = trip_current(time, table["iin"], table["cmp"], vdd, times["t_ramp2_ns"], times["t_ramp2_end_ns"])
    figures.update({
        "trip_fall_ua": falling * 1e6,
        "hysteresis_ua": (rising - falling) * 1e6,
        "trip_uncal_ua": nominal * 1e6,
        "error_uncal_ua": abs(nominal * 1e6 - THRESHOLD_UA),
    })
    return figures


def threshold_high(folder):
    table = read_table(folder / "threshold_high.dat",
                       ["time", "vsupply", "iin", "clk", "pd", "cmp", "bank0", "bank1", *CODE_BITS])
    times = {name: value * 1e-9 for name, value in read_values(folder / "run.log", ["t_rise_ns", "t_top_ns"]).items()}
    time, vdd = table["time"], float(np.median(table["vsupply"]))

    # a bank line left low would put the trip near a lower setting
    for line in ("bank0", "bank1"):
        if not measure.value_at(time, table[line], times["t_rise_ns"]) > vdd / 2:
            raise MeasureError(f"{line.upper()} is low when the ramp starts, so THR = 11 never took effect")

    return calibrated_figures(time, table, vdd, times, HIGHEST_THRESHOLD_UA)


def threshold_select(folder):
    table = read_table(folder / "threshold_select.dat",
                       ["time", "vsupply", "iin", "clk", "pd", "cmp", "bank0", "bank1", *CODE_BITS])
    edges = ("wake", "rise", "top")
    names = [f"t_{edge}_{setting}_ns" for setting in THRESHOLD_SETTINGS for edge in edges]
    times = {name: value * 1e-9 for name, value in read_values(folder / "run.log", names).items()}
    vdd = float(np.median(table["vsupply"]))

    figures = {}
    for setting in THRESHOLD_SETTINGS:
        start, rise, top = (times[f"t_{edge}_{setting}_ns"] for edge in edges)
        if not start < rise < top:
            raise MeasureError(f"the wake of setting {setting} does not run from EN rising to its ramp's top")
        inside = (table["time"] >= start) & (table["time"] <= top)
        wake = {name: column[inside] for name, column in table.items()}

        # each bank line must follow its own THR bit, so a swapped line or
        # a wake out of order fails here
        for line, bit in (("bank0", setting[1]), ("bank1", setting[0])):
            if (measure.value_at(wake["time"], wake[line], rise) > vdd / 2) != (bit == "1"):
                level = "low" if bit == "1" else "high"
                raise MeasureError(f"{line.upper()} is {level} when the ramp of setting {setting} starts")

        target = THRESHOLD_UA + BANK_STEP_UA * int(setting, 2)
        found = calibrated_figures(wake["time"], wake, vdd, {"t_rise_ns": rise, "t_top_ns": top}, target)
        figures.update({
            f"error_{setting}_ua": found["error_ua"],
            f"error_signed_{setting}_ua": found["error_signed_ua"],
            f"trip_{setting}_ua": found["trip_ua"],
            f"code_{setting}": found["code"],
            f"dark_trip_code_{setting}": found["dark_trip_code"],
            f"first_sample_{setting}_ns": found["first_sample_ns"],
        })
    return figures


def offset(folder):
    names = ["code_low", "code_high", "unsolved_points"]
    for side in ("low", "high"):
        names += [f"{side}_below_ua", f"{side}_above_ua", f"{side}_points"]
    values = read_values(folder / "run.log", names)
    if values["unsolved_points"] != 0:
        raise MeasureError(f"{values['unsolved_points']:.0f} operating points of the search did not solve")
    trips = {side: measure.bracketed_current(values[f"{side}_below_ua"], values[f"{side}_above_ua"], BRACKET_UA)
             for side in ("low", "high")}

    # The D6 segment is the only change between the two codes, so the trips
    # differ by its current.
    segment = trips["low"] - trips["high"]
    if not SEGMENT_RANGE_UA[0] <= segment <= SEGMENT_RANGE_UA[1]:
        raise MeasureError(f"the trips at codes {values['code_low']:.0f} and {values['code_high']:.0f} differ by "
                           f"{segment:.4g} uA, outside the D6 segment's {SEGMENT_RANGE_UA[0]} to {SEGMENT_RANGE_UA[1]} uA")
    code, lsb = measure.fractional_code(values["code_low"], trips["low"], values["code_high"], trips["high"])
    return {"trip_code": code, "lsb_ua": lsb, "segment_ua": segment, "trip_low_ua": trips["low"],
            "trip_high_ua": trips["high"], "points": int(values["low_points"] + values["high_points"])}


def power(folder):
    table = read_table(folder / "power.dat", ["time", "vsupply", "isupply", "vibias"])
    names = ["t_active_ns", "t_active_end_ns", "t_sleep_ns", "t_sleep_end_ns"]
    times = {name: value * 1e-9 for name, value in read_values(folder / "run.log", names).items()}
    time = table["time"]
    vdd = float(np.median(table["vsupply"]))
    active = measure.mean_over(time, table["isupply"], times["t_active_ns"], times["t_active_end_ns"])
    sleep = measure.mean_over(time, table["isupply"], times["t_sleep_ns"], times["t_sleep_end_ns"])
    return {
        "active_mw": active * vdd * 1e3,
        "active_ma": active * 1e3,
        "sleep_ua": sleep * 1e6,
        "sleep_vibias_v": measure.mean_over(time, table["vibias"], times["t_sleep_ns"], times["t_sleep_end_ns"]),
    }


def overload(folder):
    table = read_table(folder / "overload.dat", ["time", "vsupply", "in", "cmp", "stop"])
    names = ["t_overload_ns", "t_overload_end_ns", "t_quiet_end_ns", "t_sleep_pulse_ns", "t_end_ns"]
    times = {name: value * 1e-9 for name, value in read_values(folder / "run.log", names).items()}
    time, vdd = table["time"], float(np.median(table["vsupply"]))
    ended, quiet = times["t_overload_end_ns"], times["t_quiet_end_ns"]
    if measure.value_at(time, table["cmp"], quiet) > vdd / 2:
        raise MeasureError("the comparator is still high at the end of the recovery window")
    window = (time >= ended) & (time <= quiet)
    falls = [ended]
    if np.any(table["cmp"][window] > vdd / 2):
        high = np.nonzero(window & (table["cmp"] > vdd / 2))[0][-1]
        falls.append(measure.crossing_time(time, table["cmp"], vdd / 2, rising=False, after=time[high - 1]))
    sleeping = time >= times["t_sleep_pulse_ns"]
    start = times["t_overload_ns"]
    return {
        "stop_latency_ns": (measure.crossing_time(time, table["stop"], vdd / 2, after=start) - start) * 1e9,
        "rearm_ns": (max(falls) - ended) * 1e9,
        "in_max_v": float(np.max(table["in"][window])),
        "sleep_in_max_v": float(np.max(table["in"][sleeping])),
        "sleep_in_margin_mv": (vdd - float(np.max(table["in"][sleeping]))) * 1e3,
    }


def walk(folder):
    table = read_table(folder / "walk.dat", ["time", *WALK_COLUMNS])
    names = ["t_threshold_ns", "t_pair_ns", "t_walk_ns", "t_end_ns", "t_fine_ns"]
    times = {name: value * 1e-9 for name, value in read_values(folder / "run.log", names).items()}
    time, vdd = table["time"], float(np.median(table["vsupply"]))
    returns = measure.pulse_starts(time, table["ifirst"], RETURN_LEVEL)
    seconds = measure.pulse_starts(time, table["isecond"], RETURN_LEVEL)
    starts = [start for start, _ in returns]
    windows = dict(zip(starts, starts[1:] + [times["t_end_ns"]]))

    # armed and recovered before every return
    settled = times["t_threshold_ns"] - 1e-9
    dark = {name: measure.value_at(time, table[name], settled) for name in RECOVERY}
    residual = {name: 0.0 for name in RECOVERY}
    for start in starts:
        before = start - 1e-9
        if measure.value_at(time, table["armed"], before) < 0.7 * vdd:
            raise MeasureError(f"ARMED is not high before the return at {start * 1e9:.1f} ns")
        if measure.value_at(time, table["cal_fail"], before) > 0.3 * vdd:
            raise MeasureError("CAL_FAIL is high")
        for name in ("cmp", "stop"):
            if measure.value_at(time, table[name], before) > 0.3 * vdd:
                raise MeasureError(f"{name.upper()} is still high before the return at {start * 1e9:.1f} ns")
        for name, tolerance in RECOVERY.items():
            offset = abs(measure.value_at(time, table[name], before) - dark[name])
            if offset > tolerance:
                raise MeasureError(f"{name} sits {offset * 1e3:.2f} mV off its dark level before the return at "
                                   f"{start * 1e9:.1f} ns")
            residual[name] = max(residual[name], offset)

    def edges(start):
        return measure.rising_edges(time, table["stop"], 0.3 * vdd, 0.7 * vdd, start, windows[start])

    # Each section starts with its first return, which the edge fit may place
    # a few picoseconds early.
    def section(first, last):
        return [(start, peak) for start, peak in returns if times[first] - 1e-9 <= start < times[last] - 1e-9]

    # pulse threshold
    sweep = section("t_threshold_ns", "t_pair_ns")
    counts = [edges(start) for start, _ in sweep]
    print("pulse threshold: peak uA and STOP edges")
    for (_, peak), count in zip(sweep, counts):
        print(f"  {peak * 1e6:8.2f}  {count}")
    threshold = measure.least_passing([peak for _, peak in sweep], [count == 1 for count in counts])

    # double pulse
    spacings, pair_counts = [], []
    for start, _ in section("t_pair_ns", "t_walk_ns"):
        later = [second for second, _ in seconds if start < second < windows[start]]
        if len(later) != 1:
            raise MeasureError(f"{len(later)} second returns follow the return at {start * 1e9:.1f} ns")
        spacings.append(later[0] - start)
        pair_counts.append(edges(start))
    print("double pulse: spacing ns and STOP edges")
    for spacing, count in zip(spacings, pair_counts):
        print(f"  {spacing * 1e9:8.2f}  {count}")
    double = measure.least_passing(spacings, [count == 2 for count in pair_counts])

    # walk and STOP width
    rows = []
    for index, (start, peak) in enumerate(sorted(section("t_walk_ns", "t_end_ns"), key=lambda item: item[1])):
        count = edges(start)
        delay = width = None
        if count > 0:
            rise, width = measure.pulse_response(time, table["stop"], vdd / 2, start, windows[start])
            delay = rise - start
            if delay + width > times["t_fine_ns"]:
                raise MeasureError(f"STOP falls {(delay + width) * 1e9:.2f} ns after the return at "
                                   f"{start * 1e9:.1f} ns, past the fine time steps")
        rows.append({"set": "BA"[index % 2], "peak": peak, "delay": delay, "width": width, "edges": count})
    write_walk_table(folder / "walk_table.txt", rows)
    firing = [row for row in rows if row["edges"] > 0]
    if len(firing) < 2:
        raise MeasureError("fewer than two walk returns fire")
    ranged = [row for row in firing if WALK_RANGE[0] * 0.999 <= row["peak"] <= WALK_RANGE[1] * 1.001]
    peaks = [row["peak"] for row in ranged]
    if not peaks or min(peaks) > WALK_RANGE[0] * 1.001 or max(peaks) < WALK_RANGE[1] * 0.999:
        raise MeasureError("the walk needs firing returns at both 10 uA and 2 mA")
    delays = [row["delay"] for row in ranged]
    rising_to = measure.rising_extent([row["peak"] for row in firing], [row["width"] for row in firing])
    corrected = correction_residual(rows)
    return {
        "pulse_threshold_ua": threshold * 1e6,
        "double_pulse_ns": double * 1e9,
        "raw_walk_ns": (max(delays) - min(delays)) * 1e9,
        "residual_walk_ns": corrected * 1e9,
        "delay_10ua_ns": ranged[0]["delay"] * 1e9,
        "delay_2ma_ns": ranged[-1]["delay"] * 1e9,
        "width_10ua_ns": ranged[0]["width"] * 1e9,
        "width_2ma_ns": ranged[-1]["width"] * 1e9,
        "width_rising": int(rising_to >= firing[-1]["peak"]),
        "width_rising_to_ua": rising_to * 1e6,
        "least_walk_peak_ua": firing[0]["peak"] * 1e6,
        "walk_extra_edges": sum(row["edges"] > 1 for row in rows),
        "recovery_vdiff_mv": residual["vdiff"] * 1e3,
        "recovery_in_mv": residual["in"] * 1e3,
    }


def correction_rows(rows, group):
    """Walk returns of one set within the correction range, each with exactly one STOP edge."""
    low, high = CORRECTION_RANGE
    chosen = [row for row in rows if row["set"] == group and low * 0.999 <= row["peak"] <= high * 1.001]
    for row in chosen:
        if row["edges"] != 1:
            raise MeasureError(f"the {row['peak'] * 1e6:.2f} uA return of set {group} gives {row['edges']} "
                               f"STOP edges, not one")
    return chosen


def correction_residual(rows):
    """Residual walk of set B once corrected from STOP's width by set A of the same run."""
    table = correction_rows(rows, "A")
    widths, delays = measure.width_correction([row["peak"] for row in table], [row["width"] for row in table],
                                              [row["delay"] for row in table], *CORRECTION_RANGE)
    checked = correction_rows(rows, "B")
    return measure.residual_walk(widths, delays, [row["width"] for row in checked],
                                 [row["delay"] for row in checked])


def write_walk_table(path, rows):
    """Delay and STOP width of each walk return, printed and written beside the run."""
    lines = [f"{'set':<4}{'peak_ua':>10}{'delay_ns':>10}{'width_ns':>10}{'edges':>7}"]
    for row in rows:
        delay = f"{row['delay'] * 1e9:10.3f}" if row["delay"] is not None else f"{'-':>10}"
        width = f"{row['width'] * 1e9:10.3f}" if row["width"] is not None else f"{'-':>10}"
        lines.append(f"{row['set']:<4}{row['peak'] * 1e6:10.2f}{delay}{width}{row['edges']:7d}")
    path.write_text("\n".join(lines) + "\n")
    print("walk: set, peak, delay from the return's start to STOP rising, STOP width")
    for line in lines:
        print("  " + line)


# ----------------------------------------------------------------------------
#  Shared steps
# ----------------------------------------------------------------------------

def trip_current(time, current, output, vdd, start, end, rising=True):
    """Input current at the first edge of the comparator within a ramp."""
    state, edge = ("high", "rises") if rising else ("low", "falls")
    if (measure.value_at(time, output, start) > vdd / 2) == rising:
        raise MeasureError(f"the comparator is already {state} when the ramp at {start * 1e9:.0f} ns starts")
    crossings = measure.crossing_times(time, output, vdd / 2, rising=rising, start=start, end=end)
    if not crossings:
        raise MeasureError(f"the comparator never {edge} during the ramp from {start * 1e9:.0f} ns")
    return measure.value_at(time, current, crossings[0])


def calibrated_figures(time, table, vdd, times, target_ua):
    """Rising trip of the calibrated ramp against its target, the code in use and the search figures."""
    rising = trip_current(time, table["iin"], table["cmp"], vdd, times["t_rise_ns"], times["t_top_ns"])
    code = measure.code_of([measure.value_at(time, table[bit], times["t_rise_ns"]) for bit in CODE_BITS], vdd)
    figures = {
        "trip_ua": rising * 1e6,
        "error_ua": abs(rising * 1e6 - target_ua),
        "error_signed_ua": rising * 1e6 - target_ua,
        "code": code,
        "dark_trip_code": code - 10,
    }
    figures.update(search_figures(time, table["clk"], table["pd"], table["cmp"], vdd))
    return figures


def quiet_margin(time, output, vdd, start, end):
    """Time from the comparator's last crossing of mid-supply after start to end.

    A comparator that is still high at end gives the time it has been high,
    negative. One that never crossed is quiet from start.
    """
    crossings = sorted(measure.crossing_times(time, output, vdd / 2, rising=True, start=start, end=end)
                       + measure.crossing_times(time, output, vdd / 2, rising=False, start=start, end=end))
    last = crossings[-1] if crossings else start
    if measure.value_at(time, output, end) > vdd / 2:
        return -(end - last)
    return end - last


def search_figures(time, clock, power_down, output, vdd):
    """Time from PD falling to the first search sample, and the least CMP margin at the samples."""
    released, samples = measure.search_samples(time, clock, power_down, vdd)
    levels = [measure.value_at(time, output, moment) for moment in samples]
    return {"first_sample_ns": (samples[0] - released) * 1e9, "cmp_margin_v": measure.band_margin(levels, vdd)}


class ChannelRun:
    """Waveforms of one wake of the whole channel and the times of its deck."""

    def __init__(self, folder, name="channel", times=("t_pulse_ns", "t_end_ns")):
        self.table = read_table(folder / f"{name}.dat", ["time", *CHANNEL_COLUMNS])
        self.times = read_values(folder / "run.log", list(times))
        self.time = self.table["time"]
        self.vdd = float(np.median(self.table["vsupply"]))
        self.pulse, self.end = self.times["t_pulse_ns"] * 1e-9, self.times["t_end_ns"] * 1e-9
        self.enable = measure.crossing_time(self.time, self.table["en"], self.vdd / 2)

    def stop_edges(self, start, end):
        return measure.rising_edges(self.time, self.table["stop"], 0.3 * self.vdd, 0.7 * self.vdd, start, end)

    def code_at(self, moment):
        return measure.code_of([measure.value_at(self.time, self.table[bit], moment) for bit in CODE_BITS], self.vdd)

    def flag_at(self, name, moment):
        return int(measure.value_at(self.time, self.table[name], moment) > self.vdd / 2)

    def return_figures(self, bench):
        """STOP edges in the dark and for the return, the code, and the wake time where ARMED rose."""
        figures = {
            "stop_edges_dark": self.stop_edges(self.enable, self.pulse),
            "stop_edges_pulse": self.stop_edges(self.pulse, self.end),
            "code": self.code_at(self.pulse),
        }
        if figures["stop_edges_pulse"] > 0:
            figures["stop_latency_ns"] = self.stop_latency() * 1e9
        # A channel that never arms has no wake time, so the figure is left
        # out and its row stays unmeasured.
        if self.wake_time() is not None:
            figures["wake_us"] = self.wake_time() * 1e6
        else:
            print(f"post {bench}: ARMED never rose, so wake_us is not measured", file=sys.stderr)
        return figures

    def rise_after(self, name, moment):
        """First rise of a logic line through mid-supply after moment, or None."""
        later = self.time > moment
        if not np.any(self.table[name][later] > self.vdd / 2):
            return None
        return measure.crossing_time(self.time, self.table[name], self.vdd / 2, after=moment)

    def stop_latency(self):
        """Start of the return to the first STOP rising edge after it."""
        return measure.crossing_time(self.time, self.table["stop"], self.vdd / 2, after=self.pulse) - self.pulse

    def wake_time(self):
        """EN rising to ARMED rising, or None for a channel that never arms."""
        if not np.any(self.table["armed"][self.time > self.enable] > self.vdd / 2):
            return None
        return measure.crossing_time(self.time, self.table["armed"], self.vdd / 2, after=self.enable) - self.enable


BENCHES = {"ac": ac, "core": core, "noise": noise, "step": step, "startup": startup, "channel": channel,
           "channel_fail": channel_fail, "channel_skip": channel_skip, "threshold": threshold,
           "threshold_high": threshold_high, "threshold_select": threshold_select, "reuse": reuse,
           "offset": offset, "power": power, "overload": overload, "walk": walk}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m gratia.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print(f"post {argv[1]}: no run folder (give one, or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
