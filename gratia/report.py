# ============================================================================
#  report.py    results table of the README from a sign-off run
# ============================================================================
# Run as `python3 -m gratia.report VALUES_CSV RUN_NAME` after `signoff run`.
# It rewrites the part of README.md between the two results markers.

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BEGIN = "<!-- results begin: written by gratia/report.py -->"
END = "<!-- results end -->"


class ReportError(Exception):
    """A values file or configuration that cannot give the table."""


def rows_of(configs):
    """Every [[spec]] row of the configurations, in their order."""
    rows = []
    for path in configs:
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    return rows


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
            corner = record["where"].split()[0] if record["where"].strip() else ""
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


def rewrite(readme, text):
    body = Path(readme).read_text()
    if BEGIN not in body or END not in body:
        raise ReportError(f"{readme}: the results markers are missing")
    head, rest = body.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    Path(readme).write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m gratia.report VALUES_CSV RUN_NAME", file=sys.stderr)
        return 2
    try:
        rows = rows_of(["signoff/gratia.limits.toml", "signoff/gratia.toml"])
        text = f"Figures of {argv[2]}. Each cell is the worst value at that corner.\n\n" + table(rows, read_values(argv[1]))
        rewrite("README.md", text)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
