# ============================================================================
#  spread.py    statistics of a figure over mismatch samples
# ============================================================================
# Run as `python3 -m gratia.spread SPEC_FOLDER BENCH CORNER FIGURE [codes]`
# after `signoff sim ... --samples N`, with the run's spec folder. With
# `codes` the figure is a dark trip code, and the share that would raise
# CAL_FAIL is printed too.

import math
import sys
from pathlib import Path

from gratia.waves import MeasureError, printed_values

# the search can only set trip codes 1 to 53, so anything else raises CAL_FAIL
VALID_CODES = (1, 53)


def sample_values(spec_folder, bench, corner, figure):
    """The figure that each mismatch sample's post step printed, by sample number."""
    folder = Path(spec_folder) / bench
    runs = sorted(folder.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise MeasureError(f"{folder}: no samples of corner {corner}")
    values = []
    for run in runs:
        found = printed_values(run / "post.log", [figure])
        if figure not in found or not math.isfinite(found[figure]):
            raise MeasureError(f"{run}: the post step printed no {figure}")
        values.append(found[figure])
    return values


def summary(values, valid=None):
    """Mean, sample sigma, extremes, and the share outside the valid codes where given."""
    if len(values) < 2:
        raise MeasureError("a spread needs at least two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    result = {"samples": len(values), "mean": mean, "sigma": sigma, "least": min(values), "greatest": max(values)}
    if valid is not None:
        low, high = valid
        outside = sum(1 for value in values if value < low or value >= high + 1)
        result["outside_share"] = outside / len(values)
    return result


def main(argv):
    if len(argv) not in (5, 6) or (len(argv) == 6 and argv[5] != "codes"):
        print("usage: python3 -m gratia.spread SPEC_FOLDER BENCH CORNER FIGURE [codes]", file=sys.stderr)
        return 2
    try:
        result = summary(sample_values(*argv[1:5]), VALID_CODES if len(argv) == 6 else None)
    except MeasureError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print(f"{argv[2]} {argv[3]} {argv[4]}: " + " ".join(f"{name}={value:.4g}" for name, value in result.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
