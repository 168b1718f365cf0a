# ============================================================================
#  waves.py    readers for ngspice wrdata tables and logs
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A table, log or waveform that cannot give the figure asked for."""


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: {max(len(lines) - 1, 0)} rows, too few to measure")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in {' '.join(lines[0])}")
    try:
        rows = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header of {len(header)} columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: rows[:, header.index(name.lower())] for name in columns}


_LOG_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def printed_values(path, names):
    """Scalars among names that a log printed as 'name = number'; the last of each."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = _LOG_VALUE.match(line)
        if match and match[1].lower() in names:
            try:
                found[match[1].lower()] = float(match[2].rstrip(","))
            except ValueError:
                raise MeasureError(f"{path}: {match[1]} = {match[2]} is no number") from None
    return found


def read_values(path, names):
    """Scalars that a deck printed as 'name = number'; every name must be there."""
    found = printed_values(path, names)
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasureError(f"{path}: the deck printed no {', '.join(missing)}")
    return found


def print_figures(figures):
    """Figures as the 'name = number' lines that sign-off reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
