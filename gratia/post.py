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
from gratia.waves import MeasureError, read_table, read_values

NOISE_BAND = (1e6, 220e6)
THRESHOLD_UA = 5.0
STARTUP_LINES = ("nsink", "pinv", "vload", "ntail", "vclamp", "outm", "outr")
CODE_BITS = tuple(f"c{bit}" for bit in range(6))


# ----------------------------------------------------------------------------
#  Benches
# ----------------------------------------------------------------------------

def ac(folder):
    table = read_table(folder / "ac.dat", ["frequency", "zt", "ztia"])
    return {
        "zt_dbohm": measure.low_frequency_db(table["frequency"], table["zt"]),
        "bw_mhz": measure.bandwidth_hz(table["frequency"], table["zt"]) / 1e6,
        "rload_ohm": float(table["ztia"][0]),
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
    return {"in_rms_ua": rms * 1e6, "density_100mhz_pa": density * 1e12}


def step(folder):
    table = read_table(folder / "step.dat", ["time", "outm", "outr"])
    times = read_values(folder / "run.log", ["t_main_ns", "t_replica_ns", "t_end_ns"])
    main, replica, end = (times[name] * 1e-9 for name in ("t_main_ns", "t_replica_ns", "t_end_ns"))
    return {
        "overshoot_pct": measure.overshoot_pct(table["time"], table["outm"], main, replica - 4e-9, replica),
        "overshoot_replica_pct": measure.overshoot_pct(table["time"], table["outr"], replica, end - 4e-9, end),
    }


def startup(folder):
    table = read_table(folder / "startup.dat", ["time", *STARTUP_LINES])
    release = read_values(folder / "run.log", ["t_release_ns"])["t_release_ns"] * 1e-9
    figures = {f"settle_{line}_ns": measure.settle_time(table["time"], table[line], release) * 1e9
               for line in STARTUP_LINES}
    figures["settle_ns"] = max(figures.values())
    return figures


def channel(folder):
    table = read_table(folder / "channel.dat", ["time", "vsupply", "en", "armed", "stop", "cal_fail", *CODE_BITS])
    times = read_values(folder / "run.log", ["t_pulse_ns", "t_end_ns"])
    time, vdd = table["time"], float(np.median(table["vsupply"]))
    pulse, end = times["t_pulse_ns"] * 1e-9, times["t_end_ns"] * 1e-9
    enable = measure.crossing_time(time, table["en"], vdd / 2)
    low, high = 0.3 * vdd, 0.7 * vdd
    figures = {
        "stop_edges_dark": measure.rising_edges(time, table["stop"], low, high, enable, pulse),
        "stop_edges_pulse": measure.rising_edges(time, table["stop"], low, high, pulse, end),
        "code": measure.code_of([measure.value_at(time, table[bit], pulse) for bit in CODE_BITS], vdd),
        "cal_fail": int(measure.value_at(time, table["cal_fail"], pulse) > vdd / 2),
    }
    # A channel that never arms has no wake time, so the figure is left out
    # and its row stays unmeasured.
    if np.any(table["armed"][time > enable] > vdd / 2):
        figures["wake_us"] = (measure.crossing_time(time, table["armed"], vdd / 2, after=enable) - enable) * 1e6
    else:
        print("post channel: ARMED never rose, so wake_us is not measured", file=sys.stderr)
    return figures


def threshold(folder):
    table = read_table(folder / "threshold.dat", ["time", "vsupply", "iin", "cmp", *CODE_BITS])
    names = ["t_ramp1_ns", "t_ramp1_end_ns", "t_ramp2_ns", "t_ramp2_end_ns"]
    times = {name: value * 1e-9 for name, value in read_values(folder / "run.log", names).items()}
    time, vdd = table["time"], float(np.median(table["vsupply"]))
    calibrated = trip_current(time, table["iin"], table["cmp"], vdd, times["t_ramp1_ns"], times["t_ramp1_end_ns"])
    nominal = trip_current(time, table["iin"], table["cmp"], vdd, times["t_ramp2_ns"], times["t_ramp2_end_ns"])
    code = measure.code_of([measure.value_at(time, table[bit], times["t_ramp1_ns"]) for bit in CODE_BITS], vdd)
    return {
        "trip_ua": calibrated * 1e6,
        "error_ua": abs(calibrated * 1e6 - THRESHOLD_UA),
        "error_signed_ua": calibrated * 1e6 - THRESHOLD_UA,
        "trip_uncal_ua": nominal * 1e6,
        "error_uncal_ua": abs(nominal * 1e6 - THRESHOLD_UA),
        "code": code,
        "dark_trip_code": code - 10,
    }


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
    table = read_table(folder / "overload.dat", ["time", "vsupply", "in", "cmp"])
    names = ["t_overload_end_ns", "t_quiet_end_ns", "t_sleep_pulse_ns", "t_end_ns"]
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
    return {
        "rearm_ns": (max(falls) - ended) * 1e9,
        "in_max_v": float(np.max(table["in"][window])),
        "sleep_in_max_v": float(np.max(table["in"][sleeping])),
        "sleep_in_margin_mv": (vdd - float(np.max(table["in"][sleeping]))) * 1e3,
    }


# ----------------------------------------------------------------------------
#  Shared steps
# ----------------------------------------------------------------------------

def trip_current(time, current, output, vdd, start, end):
    """Input current at the first rising edge of the comparator within a ramp."""
    if measure.value_at(time, output, start) > vdd / 2:
        raise MeasureError(f"the comparator is already high when the ramp at {start * 1e9:.0f} ns starts")
    crossing = measure.crossing_time(time, output, vdd / 2, after=start)
    if crossing > end:
        raise MeasureError(f"the comparator never rises during the ramp from {start * 1e9:.0f} ns")
    return measure.value_at(time, current, crossing)


BENCHES = {"ac": ac, "core": core, "noise": noise, "step": step, "startup": startup, "channel": channel,
           "threshold": threshold, "power": power, "overload": overload}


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
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
