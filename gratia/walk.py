# ============================================================================
#  walk.py    walk bench step check and correction table
# ============================================================================
# Run as `python3 -m gratia.walk step FOLDER HALF_FOLDER` to compare two runs
# of the walk bench, or `python3 -m gratia.walk table SPEC_FOLDER --out TEXT
# --plot PNG --run TEXT` to write the correction table from a run at every
# corner.

import argparse
import sys
from pathlib import Path

from gratia import measure, plots
from gratia.post import CORRECTION_RANGE, correction_rows
from gratia.waves import MeasureError

STEP_LIMIT_S    = 10e-12
TABLE_CORNER    = "tt"
HEADER          = ("set", "peak_ua", "delay_ns", "width_ns", "edges")
SCRIPT          = "gratia/walk.py"


# ----------------------------------------------------------------------------
#  Reader
# ----------------------------------------------------------------------------

def read_walk_table(path):
    """Rows of the walk_table.txt that the walk bench's post writes, in seconds and amperes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such walk table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != HEADER:
        raise MeasureError(f"{path}: the first line is not the header {' '.join(HEADER)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(HEADER) or words[0] not in ("A", "B"):
            raise MeasureError(f"{path}, line {number}: unreadable row {' '.join(words)}")
        try:
            peak, edges = float(words[1]) * 1e-6, int(words[4])
            delay, width = (None if word == "-" else float(word) * 1e-9 for word in words[2:4])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: unreadable row {' '.join(words)}") from None
        if (delay is None or width is None) != (edges == 0):
            raise MeasureError(f"{path}, line {number}: a delay and width need a STOP edge, and only then")
        rows.append({"set": words[0], "peak": peak, "delay": delay, "width": width, "edges": edges})
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two walk returns")
    return rows


# ----------------------------------------------------------------------------
#  Step check
# ----------------------------------------------------------------------------

def step_changes(rows, half_rows):
    """Change of delay and width of each return from one run to the run at half its step."""
    if len(rows) != len(half_rows):
        raise MeasureError(f"the runs have {len(rows)} and {len(half_rows)} walk returns")
    changes = []
    for row, half in zip(rows, half_rows):
        if row["set"] != half["set"] or abs(row["peak"] - half["peak"]) > 1e-3 * row["peak"]:
            raise MeasureError(f"the returns at {row['peak'] * 1e6:.2f} and {half['peak'] * 1e6:.2f} uA do not match")
        if row["edges"] != half["edges"]:
            raise MeasureError(f"the {row['peak'] * 1e6:.2f} uA return gives {row['edges']} and {half['edges']} "
                               f"STOP edges")
        if row["edges"] == 0:
            continue
        changes.append({"peak": row["peak"], "delay": half["delay"] - row["delay"],
                        "width": half["width"] - row["width"]})
    if not changes:
        raise MeasureError("no walk return fires in both runs")
    return changes


def step_check(folder, half_folder, out=sys.stdout):
    """Print each return's change and the largest; True while every change stays under the limit."""
    changes = step_changes(read_walk_table(Path(folder) / "walk_table.txt"),
                           read_walk_table(Path(half_folder) / "walk_table.txt"))
    print("walk step: peak uA, change of delay and width at half the step, ps", file=out)
    for change in changes:
        print(f"  {change['peak'] * 1e6:8.2f}  {change['delay'] * 1e12:7.1f}  {change['width'] * 1e12:7.1f}",
              file=out)
    largest = max(changes, key=lambda change: max(abs(change["delay"]), abs(change["width"])))
    size = max(abs(largest["delay"]), abs(largest["width"]))
    print(f"largest change = {size * 1e12:.1f} ps, at {largest['peak'] * 1e6:.2f} uA "
          f"(limit {STEP_LIMIT_S * 1e12:.0f} ps)", file=out)
    # The table holds whole picoseconds, so the change is judged rounded.
    return round(size * 1e12, 3) < round(STEP_LIMIT_S * 1e12, 3)


# ----------------------------------------------------------------------------
#  Correction table
# ----------------------------------------------------------------------------

def correction_table(rows):
    """Width, delay and correction of set A over the correction range, zero at its top."""
    table = correction_rows(rows, "A")
    widths, delays = measure.width_correction([row["peak"] for row in table], [row["width"] for row in table],
                                              [row["delay"] for row in table], *CORRECTION_RANGE)
    peaks = sorted(row["peak"] for row in table)
    return [{"peak": peak, "width": width, "delay": delay, "correction": delay - delays[-1]}
            for peak, width, delay in zip(peaks, widths, delays)]


def corner_residuals(table, rows):
    """Residual walk of one corner with its own set A, and with the table over set B and over every return."""
    own = correction_table(rows)
    table_widths = [point["width"] for point in table]
    table_delays = [point["delay"] for point in table]
    checked = correction_rows(rows, "B")
    every = sorted(correction_rows(rows, "A") + checked, key=lambda row: row["peak"])
    outside = sum(not table_widths[0] <= row["width"] <= table_widths[-1] for row in every)
    return {
        "own": measure.residual_walk([point["width"] for point in own], [point["delay"] for point in own],
                                     [row["width"] for row in checked], [row["delay"] for row in checked]),
        "set_b": measure.residual_walk(table_widths, table_delays, [row["width"] for row in checked],
                                       [row["delay"] for row in checked], extend=True),
        "every": measure.residual_walk(table_widths, table_delays, [row["width"] for row in every],
                                       [row["delay"] for row in every], extend=True),
        "outside": outside,
    }


def table_text(table, residuals, run):
    low, high = (value * 1e6 for value in CORRECTION_RANGE)
    lines = [
        f"# Generated by {SCRIPT} (make walk-table) from {run}. Do not edit.",
        "#",
        f"# Walk correction from STOP's width, made from set A of the walk bench at {TABLE_CORNER}",
        f"# over {low:g} uA to {high:g} uA. The correction is subtracted from the delay, is zero",
        "# at the top of the range, and is linear in the width between points.",
        "#",
        f"# {'peak_ua':>9}{'width_ns':>10}{'delay_ns':>10}{'correction_ns':>15}",
    ]
    for point in table:
        lines.append(f"  {point['peak'] * 1e6:9.2f}{point['width'] * 1e9:10.3f}{point['delay'] * 1e9:10.3f}"
                     f"{point['correction'] * 1e9:15.3f}")
    lines += [
        "#",
        f"# Residual walk over {low:g} uA to {high:g} uA at each corner, in ns: with the corner's",
        f"# own set A (the walk_residual row), and with the {TABLE_CORNER} table above over set B and",
        "# over every return of the range. A width outside the table is read on the line of",
        "# the table's end segment, and outside counts those returns.",
        "#",
        f"# {'corner':<9}{'own':>8}{'table_b':>10}{'table_all':>11}{'outside':>9}",
    ]
    for corner, figures in residuals.items():
        lines.append(f"  {corner:<9}{figures['own'] * 1e9:8.3f}{figures['set_b'] * 1e9:10.3f}"
                     f"{figures['every'] * 1e9:11.3f}{figures['outside']:9d}")
    return "\n".join(lines) + "\n"


def write_table(spec_folder, out, plot, run):
    corners = plots.specification()[0]
    if TABLE_CORNER not in corners:
        raise MeasureError(f"no corner {TABLE_CORNER} among {', '.join(corners)}")
    runs = {corner: read_walk_table(Path(spec_folder) / corner / "walk_table.txt") for corner in corners}
    table = correction_table(runs[TABLE_CORNER])
    residuals = {corner: corner_residuals(table, rows) for corner, rows in runs.items()}
    Path(out).write_text(table_text(table, residuals, run))
    plots.draw_walk(runs, CORRECTION_RANGE, plot, run)
    return residuals


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m gratia.walk")
    kinds = parser.add_subparsers(dest="kind", required=True)
    step = kinds.add_parser("step")
    step.add_argument("folder", metavar="RUN_FOLDER")
    step.add_argument("half", metavar="HALF_STEP_RUN_FOLDER")
    table = kinds.add_parser("table")
    table.add_argument("spec", metavar="SPEC_FOLDER")
    table.add_argument("--out", required=True, metavar="TEXT")
    table.add_argument("--plot", required=True, metavar="PNG")
    table.add_argument("--run", required=True, metavar="TEXT")
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv[1:])
    try:
        if options.kind == "step":
            return 0 if step_check(options.folder, options.half) else 1
        if not options.run.strip():
            print("walk table: the run text is empty", file=sys.stderr)
            return 2
        residuals = write_table(options.spec, options.out, options.plot, options.run)
    except MeasureError as error:
        print(f"walk {options.kind}: {error}", file=sys.stderr)
        return 1
    for corner, figures in residuals.items():
        print(f"{corner}: residual {figures['own'] * 1e9:.3f} ns with its own set A, "
              f"{figures['set_b'] * 1e9:.3f} ns with the {TABLE_CORNER} table over set B")
    print(f"walk table: wrote {options.out} and {options.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
