# ============================================================================
#  test_cal_ctrl.py    Icarus runs of the cal_ctrl testbench
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "cal_ctrl_tb.sv", ROOT / "rtl" / "cal_ctrl.sv"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("cal_ctrl") / "cal_ctrl_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
        check=True,
        capture_output=True,
        text=True,
    )
    return image


def run_bench(image, *plusargs):
    result = subprocess.run(
        ["vvp", "-n", str(image), *plusargs],
        capture_output=True,
        text=True,
        timeout=300,
    )
    lines = result.stdout.strip().splitlines()
    match = SUMMARY.match(lines[-1]) if lines else None
    assert match, f"no summary line in:\n{result.stdout}"
    return result.returncode, int(match[1]), int(match[2]), result.stdout


def test_bench_passes(bench):
    returncode, passed, failed, output = run_bench(bench)
    assert returncode == 0, output
    assert failed == 0, output
    assert passed > 300, output


# A sum of t + 11 must be reported, which shows the bench can fail.
def test_wrong_sum_is_caught(bench):
    returncode, passed, failed, output = run_bench(bench, "+wrong_sum")
    assert returncode != 0, output
    assert failed > 0, output


# Expecting the complement of THR on the bank lines must be reported.
def test_wrong_bank_is_caught(bench):
    returncode, passed, failed, output = run_bench(bench, "+wrong_bank")
    assert returncode != 0, output
    assert failed > 0, output


# Expecting a search on every stored-code wake must be reported, which shows
# that those wakes load the stored code.
def test_stored_code_wakes_are_checked(bench):
    returncode, passed, failed, output = run_bench(bench, "+no_store")
    assert returncode != 0, output
    assert failed > 0, output
    assert "no search expected" not in output, output
