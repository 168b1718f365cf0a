# ============================================================================
#  fit.py    small-signal fits of the channel model's blocks
# ============================================================================

import numpy as np

from gratia.waves import MeasureError

DETECTOR_C = 1e-12
DETECTOR_R = 100.0


# ----------------------------------------------------------------------------
#  Least squares
# ----------------------------------------------------------------------------

def levenberg_marquardt(residual, start, iterations=300):
    """Minimises the sum of squares of residual(x) over the logarithms of x.

    Every parameter is positive, so the search runs on its logarithm, which
    keeps the steps in proportion across twelve decades of units.
    """
    point = np.log(np.asarray(start, dtype=float))
    values = residual(np.exp(point))
    cost = values @ values
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((len(values), len(point)))
        for index in range(len(point)):
            shifted = point.copy()
            shifted[index] += 1e-6
            jacobian[:, index] = (residual(np.exp(shifted)) - values) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ values
        while True:
            matrix = normal + damping * np.diag(np.diag(normal)) + 1e-12 * np.eye(len(point))
            step = np.linalg.lstsq(matrix, -gradient, rcond=None)[0]
            trial = residual(np.exp(point + step))
            trial_cost = trial @ trial
            if np.isfinite(trial_cost) and trial_cost < cost:
                break
            damping *= 4
            if damping > 1e9:
                return np.exp(point), float(np.sqrt(cost / len(values)))
        point, values = point + step, trial
        damping = max(damping / 3, 1e-9)
        converged = cost - trial_cost < 1e-12 * cost
        cost = trial_cost
        if converged:
            break
    return np.exp(point), float(np.sqrt(cost / len(values)))


def _relative(model, data):
    error = (model - data) / np.abs(data)
    return np.concatenate([error.real, error.imag])


def _band(frequency, low, high):
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"fewer than 4 points from {low:.3g} to {high:.3g} Hz")
    return inside


# ----------------------------------------------------------------------------
#  RGC input and TIA
# ----------------------------------------------------------------------------

RGC_NAMES = ("C_IN", "GM_M1", "A_BOOST", "TAU_BOOST", "G_M1", "R_LOAD", "C_LOAD")
RGC_START = (0.5e-12, 2.3e-3, 60.0, 1.4e-9, 0.6e-3, 1700.0, 0.2e-12)


def rgc_response(parameters, frequency):
    """Input impedance and detector-current to TIA-output transfer.

    Common-gate M1 of transconductance GM_M1 and output conductance G_M1,
    its gate driven by a booster of gain A_BOOST and time constant
    TAU_BOOST, IN loaded by C_IN, the MOS load R_LOAD with C_LOAD, and the
    detector model in front.
    """
    c_in, gm, gain, tau, g_out, r_load, c_load = parameters
    s = 2j * np.pi * np.asarray(frequency)
    grounded = gm * (1 + gain / (1 + s * tau)) + g_out
    output = s * c_load + 1 / r_load
    z_in = 1 / (s * c_in + grounded - g_out * grounded / (output + g_out))
    tia = z_in * grounded / (output + g_out)
    detector = 1 / (1 + s * DETECTOR_C * (DETECTOR_R + z_in))
    return z_in, detector * tia


def fit_rgc(frequency, z_in, transfer, r_load_start=None):
    """RGC parameters from the input impedance and the detector-to-TIA transfer.

    The fit runs from 20 MHz to 3 GHz with the band of 100 MHz to 1.5 GHz,
    which sets the bandwidth, weighted three times. Below 20 MHz the
    booster's AC coupling shifts the input impedance, which the bandwidth
    does not see.
    """
    band = _band(frequency, 20e6, 3e9)
    weight = np.where((frequency[band] >= 100e6) & (frequency[band] <= 1.5e9), 3.0, 1.0)
    weight = np.concatenate([weight, weight])
    start = list(RGC_START)
    start[5] = r_load_start or abs(transfer[0])

    def residual(parameters):
        model_z, model_t = rgc_response(parameters, frequency[band])
        return np.concatenate([_relative(model_z, z_in[band]), weight * _relative(model_t, transfer[band])])

    parameters, error = levenberg_marquardt(residual, start)
    return dict(zip(RGC_NAMES, parameters)), error


# ----------------------------------------------------------------------------
#  First-order blocks
# ----------------------------------------------------------------------------

def fit_pole(frequency, response, low=1e6, high=2e9):
    """Gain and time constant of a single-pole transfer."""
    band = _band(frequency, low, high)
    start = (abs(response[0]), 1 / (2 * np.pi * _corner(frequency, response)))

    def residual(parameters):
        gain, tau = parameters
        return _relative(gain / (1 + 2j * np.pi * frequency[band] * tau), response[band])

    parameters, error = levenberg_marquardt(residual, start)
    return tuple(parameters), error


def fit_parallel_rc(frequency, impedance, low=1e6, high=2e9):
    """Resistance and capacitance of an impedance R parallel to C."""
    band = _band(frequency, low, high)
    resistance = impedance[0].real
    start = (resistance, 1 / (2 * np.pi * resistance * _corner(frequency, impedance)))

    def residual(parameters):
        r, c = parameters
        return _relative(r / (1 + 2j * np.pi * frequency[band] * r * c), impedance[band])

    parameters, error = levenberg_marquardt(residual, start)
    return tuple(parameters), error


def fit_series_rc(frequency, admittance, low=50e6, high=2e9):
    """Resistance and capacitance of an admittance R in series with C."""
    band = _band(frequency, low, high)
    omega = 2 * np.pi * frequency[band]
    capacitance = np.median(admittance[band].imag / omega)
    if not capacitance > 0:
        raise MeasureError("the admittance is not capacitive")
    start = (1 / (omega[len(omega) // 2] * capacitance), capacitance)

    def residual(parameters):
        r, c = parameters
        s = 1j * omega
        return _relative(s * c / (1 + s * r * c), admittance[band])

    parameters, error = levenberg_marquardt(residual, start)
    return tuple(parameters), error


def _corner(frequency, response):
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0]
    if len(below) == 0:
        raise MeasureError("the response never falls 3 dB within the sweep")
    return frequency[below[0]]


# ----------------------------------------------------------------------------
#  Time records
# ----------------------------------------------------------------------------

def impulse_spectrum(time, response, frequency):
    """Fourier transform of an impulse response sampled at a fixed interval."""
    time = np.asarray(time, dtype=float)
    if len(time) < 16:
        raise MeasureError("the impulse response is too short")
    interval = np.diff(time)
    if np.any(interval <= 0) or np.ptp(interval) > 1e-3 * interval[0]:
        raise MeasureError("the impulse response is not sampled at a fixed interval")
    phase = np.exp(-2j * np.pi * np.outer(frequency, time))
    return phase @ np.asarray(response, dtype=float) * interval[0]


def trip_point(drive, output, level, rising=True):
    """Drive at which the output first crosses level, in the sweep's order."""
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    above = output > level
    if rising:
        crossing = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        crossing = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(crossing) == 0:
        raise MeasureError("the output never crosses its level within the sweep")
    index = crossing[0]
    start, end = output[index], output[index + 1]
    return float(drive[index] + (level - start) / (end - start) * (drive[index + 1] - drive[index]))
