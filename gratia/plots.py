# ============================================================================
#  plots.py    datasheet plots drawn from run folders
# ============================================================================
# Run as `python3 -m gratia.plots KIND FOLDER... --out PNG --run TEXT`, with
# KIND one of transimpedance, transient, histogram or layout (whose FOLDER is
# the picture that KLayout wrote). The text names the run
# that wrote the folders and goes into the caption and the PNG metadata.

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from gratia import measure
from gratia.post import CHANNEL_COLUMNS, CODE_BITS
from gratia.spread import VALID_CODES, sample_values, summary
from gratia.waves import MeasureError, read_table, read_values

LIMITS       = Path(__file__).resolve().parents[1] / "signoff" / "gratia.limits.toml"
SCRIPT       = "gratia/plots.py"
SIZE_INCHES  = (6.0, 3.5)
DPI          = 100
SWEEP_HZ     = (1e6, 1e10)
TRACES       = ("en", "pd", "armed", "cmp", "stop")
TRACE_PITCH  = 1.5
SAMPLE_RUN   = re.compile(r"^(\w+?)_sample_(\d+)$")


# ----------------------------------------------------------------------------
#  Readers
# ----------------------------------------------------------------------------

def specification(path=LIMITS):
    """Corner names, and the transimpedance (dBohm) and bandwidth (MHz) floors."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    corners = [corner.get("name") for corner in config.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise MeasureError(f"{path}: no named corners")
    floors = {spec.get("name"): spec.get("min") for spec in config.get("spec", [])}
    for name in ("transimpedance", "bandwidth"):
        if not isinstance(floors.get(name), (int, float)):
            raise MeasureError(f"{path}: no minimum for the {name} row")
    return corners, float(floors["transimpedance"]), float(floors["bandwidth"])


def transimpedance_curves(spec_folder, corners):
    """Frequency and transimpedance in dBohm of the ac bench at each corner."""
    folder = Path(spec_folder) / "ac"
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    curves = {}
    for corner in corners:
        try:
            table = read_table(folder / corner / "ac.dat", ["frequency", "zt"])
        except MeasureError as error:
            raise MeasureError(f"corner {corner}: {error}") from None
        frequency, zt = table["frequency"], table["zt"]
        if frequency[0] > SWEEP_HZ[0] * 1.001 or frequency[-1] < SWEEP_HZ[1] * 0.999:
            raise MeasureError(f"corner {corner}: the sweep runs from {frequency[0]:.3g} to "
                               f"{frequency[-1]:.3g} Hz, short of 1 MHz to 10 GHz")
        if np.any(zt <= 0):
            raise MeasureError(f"corner {corner}: a transimpedance is not positive")
        curves[corner] = (frequency, 20 * np.log10(zt))
    return curves


def code_trace(table, vdd):
    """CODE at every time point from the bit voltages, c0 the least significant bit."""
    code = np.zeros(len(table[CODE_BITS[0]]), dtype=int)
    for weight, bit in enumerate(CODE_BITS):
        code |= (np.asarray(table[bit]) > vdd / 2).astype(int) << weight
    return code


def channel_trace(run_folder):
    """Logic levels, CODE and the marked times of one channel run."""
    folder = Path(run_folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    table = read_table(folder / "channel.dat", ["time", *CHANNEL_COLUMNS])
    pulse = read_values(folder / "run.log", ["t_pulse_ns"])["t_pulse_ns"] * 1e-9
    time = table["time"]
    vdd = float(np.median(table["vsupply"]))
    if vdd <= 0:
        raise MeasureError(f"{folder}: the supply is not positive")

    try:
        enable = measure.crossing_time(time, table["en"], vdd / 2)
    except MeasureError:
        raise MeasureError(f"{folder}: EN never rises") from None
    try:
        stop = measure.crossing_time(time, table["stop"], vdd / 2, after=enable)
    except MeasureError:
        raise MeasureError(f"{folder}: STOP never rises after EN") from None
    if not enable < pulse < time[-1]:
        raise MeasureError(f"{folder}: the return pulse at {pulse * 1e9:.0f} ns lies outside the run")

    return {
        "time": time,
        "levels": {name: (table[name] > vdd / 2).astype(int) for name in TRACES},
        "code": code_trace(table, vdd),
        "enable": enable,
        "stop": stop,
        "pulse": pulse,
    }


def trip_codes(spec_folder):
    """Dark trip codes of the offset bench by corner, each list in sample order."""
    folder = Path(spec_folder) / "offset"
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    runs = {}
    for run in folder.iterdir():
        match = SAMPLE_RUN.match(run.name)
        if not match or not run.is_dir():
            raise MeasureError(f"{run}: not a mismatch sample folder (CORNER_sample_N)")
        runs.setdefault(match[1], {})[int(match[2])] = run
    if not runs:
        raise MeasureError(f"{folder}: no mismatch samples")

    codes = {}
    for corner, samples in sorted(runs.items()):
        numbers = sorted(samples)
        missing = sorted(set(range(1, numbers[-1] + 1)) - set(numbers))
        if missing:
            raise MeasureError(f"{folder}: corner {corner} lacks samples {', '.join(map(str, missing))}")
        if numbers[0] < 1:
            raise MeasureError(f"{folder}: corner {corner} has a sample numbered 0")
        codes[corner] = sample_values(spec_folder, "offset", corner, "trip_code")
    return codes


# ----------------------------------------------------------------------------
#  Plots
# ----------------------------------------------------------------------------

def new_figure(rows=1, heights=None):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True,
                                gridspec_kw={"height_ratios": heights} if heights else None)
    return figure, axes


def save(figure, path, title, run):
    figure.text(0.01, 0.01, f"Source: {run}. Generated by {SCRIPT}.", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    metadata = {
        "Title": title,
        "Description": f"Generated by {SCRIPT} from {run}",
        "Software": f"{SCRIPT} with matplotlib {matplotlib.__version__}",
        "Source": run,
    }
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)


def draw_transimpedance(spec_folder, out, run):
    corners, floor_dbohm, floor_mhz = specification()
    curves = transimpedance_curves(spec_folder, corners)
    title = "Transimpedance, detector current to VP - VN"

    figure, axis = new_figure()
    for corner, (frequency, gain) in curves.items():
        axis.semilogx(frequency, gain, label=corner, linewidth=1.2)
    axis.axhline(floor_dbohm, color="0.3", linestyle="--", linewidth=0.9)
    axis.axvline(floor_mhz * 1e6, color="0.3", linestyle=":", linewidth=0.9)
    axis.annotate(f"{floor_dbohm:g} dBohm floor", (SWEEP_HZ[0] * 1.3, floor_dbohm), xytext=(0, 3),
                  textcoords="offset points", fontsize=7, color="0.3")
    axis.annotate(f"{floor_mhz:g} MHz", (floor_mhz * 1e6, floor_dbohm - 20), xytext=(3, 0),
                  textcoords="offset points", fontsize=7, color="0.3")

    axis.set_xlim(*SWEEP_HZ)
    axis.set_ylim(floor_dbohm - 30, max(gain.max() for _, gain in curves.values()) + 5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Transimpedance (dBohm)")
    axis.set_title(title, fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left", ncol=5)
    save(figure, out, title, run)


def draw_transient(run_folder, out, run):
    trace = channel_trace(run_folder)
    time = trace["time"]
    span = max(trace["stop"], trace["pulse"]) - trace["enable"]
    start = max(time[0], trace["enable"] - 0.05 * span)
    end = min(time[-1], max(trace["stop"], trace["pulse"]) + 0.05 * span)
    shown = (time >= start) & (time <= end)
    microseconds = time[shown] * 1e6
    title = f"Channel wake and return, {Path(run_folder).name}"

    figure, (logic, code) = new_figure(2, heights=[2.2, 1])
    for row, name in enumerate(reversed(TRACES)):
        logic.step(microseconds, trace["levels"][name][shown] + row * TRACE_PITCH, where="post",
                   linewidth=1, color="tab:blue")
    logic.set_yticks([row * TRACE_PITCH + 0.5 for row in range(len(TRACES))])
    logic.set_yticklabels([name.upper() for name in reversed(TRACES)], fontsize=8)
    logic.set_ylim(-0.4, len(TRACES) * TRACE_PITCH)
    logic.set_title(title, fontsize=10)

    code.step(microseconds, trace["code"][shown], where="post", linewidth=1, color="tab:purple")
    code.set_ylabel("CODE", fontsize=8)
    code.set_ylim(-4, 2 ** len(CODE_BITS) + 4)
    code.set_yticks([0, 32, 63])
    code.set_xlabel("Time (us)")
    code.set_xlim(start * 1e6, end * 1e6)

    for axis in (logic, code):
        axis.axvline(trace["pulse"] * 1e6, color="tab:red", linestyle="--", linewidth=0.8)
        axis.grid(True, axis="x", linewidth=0.3)
    logic.annotate(f"return at {trace['pulse'] * 1e9:.0f} ns", (trace["pulse"] * 1e6, len(TRACES) * TRACE_PITCH),
                   xytext=(-4, -10), textcoords="offset points", ha="right", fontsize=7, color="tab:red")

    # STOP is a few nanoseconds wide, far below one pixel at this scale, so
    # its rising edge is marked as well.
    logic.plot(trace["stop"] * 1e6, 1.15, marker="v", markersize=5, color="tab:blue")
    final = trace["code"][shown][np.searchsorted(time[shown], trace["pulse"])]
    code.annotate(f"{final}", (trace["pulse"] * 1e6, final), xytext=(-4, 4), textcoords="offset points",
                  ha="right", fontsize=7, color="tab:purple")
    save(figure, out, title, run)


def draw_histogram(spec_folders, out, run):
    codes = {}
    for folder in spec_folders:
        for corner, values in trip_codes(folder).items():
            if corner in codes:
                raise MeasureError(f"{folder}: corner {corner} is given twice")
            codes[corner] = values
    low, high = VALID_CODES
    title = "Dark trip code over mismatch samples"

    figure, axis = new_figure()
    bins = np.arange(low - 2, high + 4)
    for corner, values in codes.items():
        figures = summary(values)
        axis.hist(values, bins=bins, histtype="stepfilled", alpha=0.45,
                  label=f"{corner}: {figures['samples']} samples, mean {figures['mean']:.1f}, "
                        f"sigma {figures['sigma']:.1f}")
    # The search settles on an integer code, so a fractional trip code up to
    # high + 1 still lands on a valid code. The band is drawn to match.
    axis.axvspan(low, high + 1, color="tab:green", alpha=0.08, label=f"valid codes {low} to {high}")
    for edge in (low, high + 1):
        axis.axvline(edge, color="tab:green", linewidth=0.9)

    axis.set_xlim(bins[0], bins[-1])
    axis.set_xlabel("Dark trip code (DAC LSB)")
    axis.set_ylabel("Samples")
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=7, loc="upper right")
    save(figure, out, title, run)


def draw_walk(runs, correction_range, out, run):
    """Delay and STOP width of the walk returns against the peak, one line a corner."""
    title = "STOP delay and width against the return's peak"
    low, high = (value * 1e6 for value in correction_range)

    figure, (delay, width) = new_figure(2)
    for corner, rows in runs.items():
        firing = sorted((row for row in rows if row["edges"] > 0), key=lambda row: row["peak"])
        if len(firing) < 2:
            raise MeasureError(f"corner {corner}: fewer than two walk returns fire")
        peaks = [row["peak"] * 1e6 for row in firing]
        line, = delay.semilogx(peaks, [row["delay"] * 1e9 for row in firing], marker=".", markersize=4,
                               linewidth=1, label=corner)
        width.semilogx(peaks, [row["width"] * 1e9 for row in firing], marker=".", markersize=4, linewidth=1,
                       color=line.get_color())
    for axis in (delay, width):
        axis.axvspan(low, high, color="tab:green", alpha=0.08)
        axis.grid(True, which="both", linewidth=0.3)
    width.annotate(f"correction range {low:g} to {high:g} uA", (low, width.get_ylim()[1]), xytext=(3, -10),
                   textcoords="offset points", fontsize=7, color="tab:green")
    delay.set_ylabel("Delay (ns)")
    width.set_ylabel("STOP width (ns)")
    width.set_xlabel("Peak (uA)")
    delay.set_title(title, fontsize=10)
    delay.legend(fontsize=7, loc="upper right", ncol=5)
    save(figure, out, title, run)


def draw_layout(image_path, out, run):
    """A picture of a drawn cell from KLayout, with the caption of the run."""
    image_path = Path(image_path)
    if not image_path.is_file():
        raise MeasureError(f"{image_path}: no such picture")
    try:
        image = plt.imread(image_path)
    except (OSError, ValueError, SyntaxError) as error:
        raise MeasureError(f"{image_path}: unreadable picture ({error})") from None
    if image.ndim != 3 or min(image.shape[:2]) < 2:
        raise MeasureError(f"{image_path}: not a colour picture")
    title = "Layout of afe_core"
    height, width = image.shape[:2]
    figure = plt.figure(figsize=(3.0 + 6.0 * width / height, 7.0), dpi=DPI)
    axis = figure.add_subplot(1, 1, 1)
    axis.imshow(image, interpolation="lanczos")
    axis.set_axis_off()
    axis.set_title(title, fontsize=10)
    save(figure, out, title, run)


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gratia.plots")
    kinds = parser.add_subparsers(dest="kind", required=True)
    for kind, folder, many in (("transimpedance", "SPEC_FOLDER", False), ("transient", "RUN_FOLDER", False),
                               ("histogram", "SPEC_FOLDER", True), ("layout", "PNG", False)):
        command = kinds.add_parser(kind)
        command.add_argument("folders", metavar=folder, nargs="+" if many else 1)
        command.add_argument("--out", required=True, metavar="PNG")
        command.add_argument("--run", required=True, metavar="TEXT")
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv[1:])
    if not options.run.strip():
        print(f"plots {options.kind}: the run text is empty", file=sys.stderr)
        return 2
    try:
        if options.kind == "transimpedance":
            draw_transimpedance(options.folders[0], options.out, options.run)
        elif options.kind == "transient":
            draw_transient(options.folders[0], options.out, options.run)
        elif options.kind == "layout":
            draw_layout(options.folders[0], options.out, options.run)
        else:
            draw_histogram(options.folders, options.out, options.run)
    except MeasureError as error:
        print(f"plots {options.kind}: {error}", file=sys.stderr)
        return 1
    print(f"plots {options.kind}: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
