# ============================================================================
#  test_model.py    channel model runs and its parameter file
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gratia import model
from gratia.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "tests" / "cases" / "channel_params.sv"
SOURCES = [PARAMETERS, model.MODEL, model.BANDWIDTH_BENCH]


def test_parameter_file_holds_every_value(tmp_path):
    path = tmp_path / "channel_params.sv"
    model.write_parameters(path, {"R_LOAD": 1680.0, "NOISE_CURRENT": 1.2e-11}, "ss_hot", seed=7, noise=True)
    text = path.read_text()
    assert "localparam real R_LOAD = 1.680000000e+03;" in text
    assert "localparam real NOISE_CURRENT = 1.200000000e-11;" in text
    assert "localparam bit NOISE_ON = 1'b1;" in text
    assert "NOISE_SEED = 7;" in text
    assert "ss_hot" in text


def test_fit_without_block_runs_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.fit_channel(tmp_path, 1.8)


# Each simulator writes the impulse response of the same parameters, and
# the two records must agree to the last printed digit.
def test_icarus_and_verilator_agree(tmp_path):
    icarus = tmp_path / "icarus"
    icarus.mkdir()
    shutil.copy(PARAMETERS, icarus / "channel_params.sv")
    magnitude = model.model_response(icarus)
    build = tmp_path / "verilator"
    subprocess.run(["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                    "--top-module", "bandwidth_tb", "-Mdir", str(build), "-o", "bandwidth", *map(str, SOURCES)],
                   check=True, capture_output=True, timeout=600)
    subprocess.run([str(build / "bandwidth"), f"+out={tmp_path / 'verilator.dat'}"], check=True,
                   capture_output=True, timeout=600)
    assert (icarus / "impulse.dat").read_text() == (tmp_path / "verilator.dat").read_text()
    assert magnitude[0] == pytest.approx(1680.08 * 3.9686, rel=1e-3)


def test_corner_without_signoff_environment_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        model.signoff_corner()


DAC_LOG = """zero_ua = -1.394805419e+01
half_ua = -1.377173412e+01
bank_low_ua = 1.4995126611e+00
bank_high_ua = 3.0112e+00
bank_both_ua = 4.4984463594e+00
full_ua = 1.7837384953e+01
"""


def test_dac_currents_of_a_known_log(tmp_path):
    log = tmp_path / "dac.log"
    log.write_text(DAC_LOG)
    currents = model.dac_currents(log)
    assert currents["I_PEDESTAL"] == pytest.approx(13.948054e-6)
    assert currents["I_HALF"] == pytest.approx(0.17632e-6, rel=1e-4)
    assert currents["I_LSB"] == pytest.approx(31.785439e-6 / 63)
    assert currents["I_BANK_LOW"] == pytest.approx(1.4995127e-6)
    assert currents["I_BANK_HIGH"] == pytest.approx(3.0112e-6)


# the high line is 0.0112 uA over its 3 uA, the worst of the three
def test_bank_error_is_the_largest_of_either_sign(tmp_path):
    log = tmp_path / "dac.log"
    log.write_text(DAC_LOG)
    figures = model.bank_figures(log)
    assert figures["bank_error_ua"] == pytest.approx(0.0112, abs=1e-6)
    log.write_text(DAC_LOG.replace("3.0112e+00", "2.9888e+00"))
    assert model.bank_figures(log)["bank_error_ua"] == pytest.approx(0.0112, abs=1e-6)
    log.write_text(DAC_LOG.replace("3.0112e+00", "2.9990e+00").replace("4.4984463594e+00", "4.4800e+00"))
    assert model.bank_figures(log)["bank_error_ua"] == pytest.approx(0.02, abs=1e-6)


def test_dac_log_without_bank_fails(tmp_path):
    log = tmp_path / "dac.log"
    log.write_text("\n".join(line for line in DAC_LOG.splitlines() if not line.startswith("bank_high")))
    with pytest.raises(MeasureError):
        model.dac_currents(log)
    with pytest.raises(MeasureError):
        model.bank_figures(log)


def test_bank_line_that_adds_nothing_fails(tmp_path):
    log = tmp_path / "dac.log"
    log.write_text(DAC_LOG.replace("bank_low_ua = 1.4995126611e+00", "bank_low_ua = -2.0e-03"))
    with pytest.raises(MeasureError):
        model.dac_currents(log)


# ----------------------------------------------------------------------------
#  STOP width
# ----------------------------------------------------------------------------

STOP_RECORD = """return 1.000000e-05 1775000.5
stop 1776607.0 1
stop 1780857.0 0
return 1.000000e-04 1980060.5
stop 1980809.0 1
stop 1987309.0 0
"""


def test_stop_widths_of_a_known_record(tmp_path):
    path = tmp_path / "stop_width.dat"
    path.write_text(STOP_RECORD)
    assert model.stop_widths(path, (10, 100)) == pytest.approx({10.0: 4.25, 100.0: 6.5})


# the widths follow their returns, not the order of the record
def test_stop_widths_in_either_order(tmp_path):
    lines = STOP_RECORD.splitlines()
    path = tmp_path / "stop_width.dat"
    path.write_text("\n".join(lines[3:] + lines[:3]) + "\n")
    assert model.stop_widths(path, (10, 100)) == pytest.approx({10.0: 4.25, 100.0: 6.5})


@pytest.mark.parametrize("record", [
    STOP_RECORD.replace("stop 1780857.0 0\n", ""),
    STOP_RECORD.replace("stop 1776607.0 1\nstop 1780857.0 0\n", ""),
    STOP_RECORD.replace("stop 1780857.0 0\n", "stop 1780857.0 0\nstop 1781000.0 1\nstop 1782000.0 0\n"),
    STOP_RECORD.replace("stop 1776607.0 1\nstop 1780857.0 0\n", "stop 1780857.0 0\nstop 1776607.0 1\n"),
    STOP_RECORD.replace("1980809.0 1", "1980809.0 x"),
    STOP_RECORD.replace("1.000000e-04", "0.1mA"),
    STOP_RECORD.replace("1.000000e-04", "1.000000e-05"),
    "stop 1776607.0 1\n" + STOP_RECORD,
    STOP_RECORD.split("return 1.000000e-04")[0],
])
def test_broken_stop_record_fails(tmp_path, record):
    path = tmp_path / "stop_width.dat"
    path.write_text(record)
    with pytest.raises(MeasureError):
        model.stop_widths(path, (10, 100))


def test_missing_stop_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.stop_widths(tmp_path / "stop_width.dat", (10, 100))
