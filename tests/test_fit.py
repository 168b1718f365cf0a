# ============================================================================
#  test_fit.py    small-signal fits against known responses
# ============================================================================

import numpy as np
import pytest

from gratia import fit
from gratia.measure import bandwidth_hz
from gratia.waves import MeasureError

FREQUENCY = np.logspace(6, 10, 161)
S = 2j * np.pi * FREQUENCY


# ----------------------------------------------------------------------------
#  First-order blocks
# ----------------------------------------------------------------------------

def test_pole_recovers_gain_and_time_constant():
    response = 3.9 / (1 + S * 0.18e-9)
    (gain, tau), error = fit.fit_pole(FREQUENCY, response)
    assert gain == pytest.approx(3.9, rel=1e-4)
    assert tau == pytest.approx(0.18e-9, rel=1e-4)
    assert error < 1e-4


def test_parallel_rc_recovers_both():
    impedance = 6900 / (1 + S * 6900 * 24e-15)
    (resistance, capacitance), _ = fit.fit_parallel_rc(FREQUENCY, impedance)
    assert resistance == pytest.approx(6900, rel=1e-4)
    assert capacitance == pytest.approx(24e-15, rel=1e-4)


def test_series_rc_recovers_both():
    admittance = S * 11e-15 / (1 + S * 11e-15 * 1700)
    (resistance, capacitance), _ = fit.fit_series_rc(FREQUENCY, admittance)
    assert resistance == pytest.approx(1700, rel=1e-3)
    assert capacitance == pytest.approx(11e-15, rel=1e-4)


def test_inductive_admittance_fails():
    with pytest.raises(MeasureError):
        fit.fit_series_rc(FREQUENCY, 1 / (S * 1e-9))


def test_flat_response_has_no_corner():
    with pytest.raises(MeasureError):
        fit.fit_pole(FREQUENCY, np.full(len(FREQUENCY), 2.0 + 0j))


# ----------------------------------------------------------------------------
#  RGC
# ----------------------------------------------------------------------------

def test_rgc_recovers_its_own_response():
    truth = (0.45e-12, 2.0e-3, 50.0, 1.2e-9, 0.5e-3, 1500.0, 0.25e-12)
    z_in, transfer = fit.rgc_response(truth, FREQUENCY)
    parameters, error = fit.fit_rgc(FREQUENCY, z_in, transfer)
    model_z, model_t = fit.rgc_response([parameters[name] for name in fit.RGC_NAMES], FREQUENCY)
    assert error < 1e-3
    assert bandwidth_hz(FREQUENCY, np.abs(model_t)) == pytest.approx(bandwidth_hz(FREQUENCY, np.abs(transfer)), rel=1e-3)
    assert parameters["R_LOAD"] == pytest.approx(1500, rel=1e-3)


def test_rgc_transfer_is_the_load_at_low_frequency():
    _, transfer = fit.rgc_response((0.45e-12, 2.0e-3, 50.0, 1.2e-9, 0.5e-3, 1500.0, 0.25e-12), [1e3])
    assert transfer[0].real == pytest.approx(1500, rel=1e-4)


# ----------------------------------------------------------------------------
#  Time records
# ----------------------------------------------------------------------------

def test_impulse_spectrum_of_one_pole():
    tau = 0.5e-9
    time = np.arange(0, 40e-9, 1e-12)
    spectrum = fit.impulse_spectrum(time, np.exp(-time / tau) / tau, FREQUENCY)
    corner = 1 / (2 * np.pi * tau)
    assert abs(spectrum[0]) == pytest.approx(1.0, rel=2e-3)
    assert bandwidth_hz(FREQUENCY, np.abs(spectrum)) == pytest.approx(corner, rel=0.01)


def test_uneven_record_fails():
    time = np.sort(np.random.default_rng(1).uniform(0, 1e-9, 100))
    with pytest.raises(MeasureError):
        fit.impulse_spectrum(time, np.ones(100), FREQUENCY)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        fit.impulse_spectrum(np.arange(5) * 1e-12, np.ones(5), FREQUENCY)


def test_trip_points_in_both_directions():
    drive = np.linspace(-0.02, 0.02, 401)
    output = np.where(drive > 0.003, 1.8, 0.0)
    assert fit.trip_point(drive, output, 0.9) == pytest.approx(0.003, abs=1e-4)
    falling = np.where(drive[::-1] > -0.012, 1.8, 0.0)
    assert fit.trip_point(drive[::-1], falling, 0.9, rising=False) == pytest.approx(-0.012, abs=1e-4)


def test_trip_point_without_crossing_fails():
    with pytest.raises(MeasureError):
        fit.trip_point(np.linspace(0, 1, 10), np.zeros(10), 0.9)
    with pytest.raises(MeasureError):
        fit.trip_point(np.linspace(0, 1, 10), np.linspace(0, 1.8, 10), 0.9, rising=False)
