# ============================================================================
#  signals.py    waveforms shared by the measurement tests
# ============================================================================

import numpy as np


def clock_wave(time, rises, high=1.8):
    """Clock pulses of 25 ns with 0.5 ns edges from the given rising edges."""
    points, levels = [0.0], [0.0]
    for rise in rises:
        points += [rise, rise + 0.5e-9, rise + 25e-9, rise + 25.5e-9]
        levels += [0.0, high, high, 0.0]
    return np.interp(time, points + [time[-1]], levels + [0.0])


def trapezoids(time, pulses, edge=1.25e-9, flat=2.55e-9):
    """Returns of (start, peak) with the given edges and flat top, summed."""
    current = np.zeros_like(time)
    for start, peak in pulses:
        points = [start, start + edge, start + edge + flat, start + 2 * edge + flat]
        current += np.interp(time, points, [0, peak, peak, 0], left=0, right=0)
    return current
