# ============================================================================
#  drift.py    drift of the dark trip code with temperature and supply
# ============================================================================
# Run as `python3 -m gratia.drift SPEC_FOLDER CORNER NAME NOMINAL` after
# `signoff sim ... offset --corner CORNER --samples N --at NAME=A,NOMINAL,B`.
# Each sample's trip code at every condition is compared with the same
# sample's code at the nominal one.

import math
import re
import sys
from pathlib import Path

from gratia.waves import MeasureError, printed_values

LSB_UA = 0.5
_RUN = re.compile(r"^(?P<corner>\w+?)_(?P<name>[a-z]+)_(?P<value>-?[\d.]+)_sample_(?P<sample>\d+)$")


def trip_codes(spec_folder, corner, name):
    """Trip code of every sample at every value of the swept condition."""
    folder = Path(spec_folder) / "offset"
    codes = {}
    for run in sorted(folder.glob(f"{corner}_{name}_*_sample_*")):
        match = _RUN.match(run.name)
        if not match or match["corner"] != corner or match["name"] != name:
            raise MeasureError(f"{run}: not a run of {corner} with {name} swept")
        found = printed_values(run / "post.log", ["trip_code"])
        if "trip_code" not in found or not math.isfinite(found["trip_code"]):
            raise MeasureError(f"{run}: the post step printed no trip_code")
        codes.setdefault(float(match["value"]), {})[int(match["sample"])] = found["trip_code"]
    if len(codes) < 2:
        raise MeasureError(f"{folder}: {len(codes)} values of {name} at {corner}, two or more needed")
    return codes


def drift(codes, nominal):
    """Per value: mean, sigma and largest magnitude of each sample's code less its nominal code."""
    if nominal not in codes:
        raise MeasureError(f"no runs at the nominal {nominal}")
    reference = codes[nominal]
    result = {}
    for value, samples in sorted(codes.items()):
        if value == nominal:
            continue
        if set(samples) != set(reference):
            raise MeasureError(f"the samples at {value} are not those at the nominal {nominal}")
        changes = [samples[sample] - reference[sample] for sample in sorted(reference)]
        if len(changes) < 2:
            raise MeasureError("a drift needs at least two samples")
        mean = sum(changes) / len(changes)
        sigma = math.sqrt(sum((change - mean) ** 2 for change in changes) / (len(changes) - 1))
        result[value] = {"samples": len(changes), "mean": mean, "sigma": sigma,
                         "largest": max(changes, key=abs)}
    return result


def main(argv):
    if len(argv) != 5:
        print("usage: python3 -m gratia.drift SPEC_FOLDER CORNER NAME NOMINAL", file=sys.stderr)
        return 2
    try:
        result = drift(trip_codes(argv[1], argv[2], argv[3]), float(argv[4]))
    except (MeasureError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    for value, figures in result.items():
        print(f"drift {argv[2]} {argv[3]}={value:g} against {argv[4]}: samples={figures['samples']} "
              f"mean={figures['mean']:+.3f} codes ({figures['mean'] * LSB_UA:+.3f} uA) "
              f"sigma={figures['sigma']:.3f} codes largest={figures['largest']:+.3f} codes "
              f"({figures['largest'] * LSB_UA:+.3f} uA)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
