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
