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
