# ============================================================================
#  report.py    results table of the README from a sign-off run
# ============================================================================
# Run as `python3 -m gratia.report SECTION CONFIG SPEC_FOLDER RUN` after
# `signoff run CONFIG`, with that run's spec folder (build/signoff/NAME/spec).
# It rewrites the part of README.md between the section's two markers.

import csv
import sys
import tomllib
from pathlib import Path

from gratia.waves import MeasureError, printed_values

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# figures that the design review asks the benches to print, beside the rows
REVIEW_FIGURES = (
    ("ac", "rload_ohm", "ohm", "R1"),
    ("tia_op", "inverter_ua", "uA", "R3, S2"),
    ("tia_op", "m1_gate_v", "V", "R3"),
    ("tia_op", "load_vsd_over_vov", "", "R2"),
    ("tia_op", "m1_margin_v", "V", "R3"),
    ("tia_op", "sink_margin_v", "V", "R3"),
    ("tia_op", "ni_margin_v", "V", "R3"),
    ("tia_op", "pi_margin_v", "V", "R3"),
    ("tia_op", "pair_margin_v", "V", "R3"),
    ("tia_op", "tail_margin_v", "V", "R3"),
    ("threshold", "dark_trip_code", "", "R5"),
    ("threshold", "error_signed_ua", "uA", "R4"),
    ("power", "sleep_vibias_v", "V", "R9"),
    ("threshold", "code", "", "F2, F3"),
    ("channel", "code", "", "F2, F3"),
    ("threshold", "first_sample_ns", "ns", "F3, G4"),
    ("channel", "first_sample_ns", "ns", "F3, G4"),
    ("threshold", "trip_fall_ua", "uA", "F4"),
    ("noise", "decision_in_rms_ua", "uA", "F4, F5"),
    ("threshold", "cmp_margin_v", "V", "F7"),
    ("channel", "cmp_margin_v", "V", "F7"),
    ("startup", "pd_in_v", "V", "F8"),
    ("startup", "pd_inr_v", "V", "F8"),
    ("offset", "lsb_ua", "uA", "F1"),
    ("threshold_high", "error_signed_ua", "uA", "Q4, Q5"),
    ("threshold_high", "dark_trip_code", "", "P5"),
    ("offset", "segment_ua", "uA", "Q1"),
    ("walk", "width_rising_to_ua", "uA", "F10"),
    ("walk", "width_2ma_ns", "ns", "F10"),
    ("walk", "raw_walk_ns", "ns", "F13"),
)


class ReportError(Exception):
    """A values file or configuration that cannot give the table."""


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, included first."""
    path = Path(config)
    if not path.is_file():
        raise ReportError(f"{path}: no such configuration")
    data = tomllib.loads(path.read_text())
    rows = rows_of(data["include"]) if "include" in data else []
    return rows + data.get("spec", [])


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such values file")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise ReportError(f"{path}: the header lacks row, where or value")
        values = {}
        for record in reader:
            try:
                number = float(record["value"])
            except ValueError:
                raise ReportError(f"{path}: {record['row']} at {record['where']} is {record['value']!r}") from None
            # "tt sample 3" for a sample, "tt, sigma of 30 samples" for a statistic
            corner = record["where"].replace(",", " ").split()[0] if record["where"].strip() else ""
            values.setdefault(record["row"], {}).setdefault(corner, []).append(number)
    return values


def worst(row, numbers):
    """The value furthest from meeting the row: the least under a min, the greatest under a max."""
    if "min" in row and "max" not in row:
        return min(numbers)
    if "max" in row and "min" not in row:
        return max(numbers)
    if "min" in row and "max" in row:
        return max(numbers, key=lambda number: max(row["min"] - number, number - row["max"]))
    return max(numbers, key=abs)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts) or "printed"
    return text + " (stretch)" * bool(row.get("stretch"))


def table(rows, values):
    lines = ["| Row | Figure | Limit | Unit | " + " | ".join(CORNERS) + " |",
             "|---|---|---|---|" + "---|" * len(CORNERS)]
    for row in rows:
        found = values.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            numbers = found.get(corner)
            if numbers:
                cells.append(f"{worst(row, numbers):.4g}" + f" (worst of {len(numbers)})" * (len(numbers) > 1))
            else:
                cells.append("–" if corner not in row.get("corners", CORNERS) else "not run")
        lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def run_figures(folder, names):
    """{name: value} printed as 'name = number' in a run folder's logs."""
    found = {}
    for log in ("run.log", "post.log"):
        if (Path(folder) / log).is_file():
            try:
                found |= printed_values(Path(folder) / log, names)
            except MeasureError as error:
                raise ReportError(str(error)) from None
    return found


def review_table(spec_folder):
    """Design review figures at each corner, as a range over the mismatch samples."""
    spec_folder = Path(spec_folder)
    lines = ["| Figure | Finding | Unit | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    for bench, name, unit, finding in REVIEW_FIGURES:
        cells = []
        for corner in CORNERS:
            folders = [folder for folder in sorted((spec_folder / bench).glob(f"{corner}*"))
                       if folder.name == corner or folder.name.startswith(f"{corner}_sample_")]
            numbers = [figures[name] for folder in folders if name in (figures := run_figures(folder, {name}))]
            if not numbers:
                cells.append("not run")
            elif min(numbers) == max(numbers):
                cells.append(f"{numbers[0]:.4g}")
            else:
                cells.append(f"{min(numbers):.4g} to {max(numbers):.4g}")
        lines.append(f"| {bench}.{name} | {finding} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def bench_times(spec_folder):
    """Runs and wall seconds of each bench, from the run folders' file times.

    A run lasts from its deck being written to its post step's log, or to
    ngspice's log for a bench with no post step. A command bench's run
    lasts from its command line being written to the command's log.
    """
    spec_folder = Path(spec_folder)
    times = {}
    for bench in sorted(folder for folder in spec_folder.iterdir() if folder.is_dir()):
        for run in sorted(folder for folder in bench.iterdir() if folder.is_dir()):
            if (run / "run.sp").is_file():
                deck = run / "run.sp"
                log = run / "post.log" if (run / "post.log").is_file() else run / "run.log"
            else:
                deck, log = run / "command.log.cmd", run / "command.log"
            if not deck.is_file() or not log.is_file():
                raise ReportError(f"{run}: the run has no deck or no log")
            times.setdefault(bench.name, []).append(max(0.0, log.stat().st_mtime - deck.stat().st_mtime))
    if not times:
        raise ReportError(f"{spec_folder}: no bench runs")
    return {bench: (len(seconds), sum(seconds), max(seconds)) for bench, seconds in times.items()}


def times_table(spec_folder):
    lines = ["| Bench | Runs | Seconds in all | Longest run (s) |", "|---|---|---|---|"]
    total = 0.0
    for bench, (runs, seconds, longest) in bench_times(spec_folder).items():
        lines.append(f"| {bench} | {runs} | {seconds:.0f} | {longest:.0f} |")
        total += seconds
    lines.append(f"| all | | {total:.0f} | |")
    return "\n".join(lines)


def markers(section):
    return (f"<!-- {section} begin: written by gratia/report.py -->", f"<!-- {section} end -->")


def rewrite(readme, section, text):
    begin, end = markers(section)
    body = Path(readme).read_text()
    if begin not in body or end not in body:
        raise ReportError(f"{readme}: the {section} markers are missing")
    head, rest = body.split(begin, 1)
    tail = rest.split(end, 1)[1]
    Path(readme).write_text(f"{head}{begin}\n{text}\n{end}{tail}")


def main(argv):
    if len(argv) != 5 or argv[1] not in ("results", "schematic", "core"):
        print("usage: python3 -m gratia.report {results,schematic,core} CONFIG SPEC_FOLDER RUN", file=sys.stderr)
        return 2
    section, config, spec, run = argv[1], argv[2], Path(argv[3]), argv[4]
    try:
        text = (f"The rows below are the figures of {run}. Each cell is the worst value at that corner.\n\n"
                + table(rows_of(config), read_values(spec / "values.csv")))
        if section == "results":
            text += ("\n\nThe same run printed the following figures for the design review, as a range over the"
                     " mismatch samples where there are any.\n\n" + review_table(spec)
                     + "\n\nEach bench took the following time in that run, as wall seconds of its runs with eight"
                     " running at once. Each ngspice run is one thread, and the flow runs on four.\n\n" + times_table(spec))
        rewrite("README.md", section, text)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
