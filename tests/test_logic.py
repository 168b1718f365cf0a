# ============================================================================
#  test_logic.py    readers of the logic testbenches
# ============================================================================

import pytest

from gratia import logic
from gratia.waves import MeasureError


def test_printed_values_are_read():
    text = "FAIL at 3 ns: something\ncases = 30\nfailures = 3\n"
    assert logic.printed(text, ["cases", "failures"]) == {"cases": 30.0, "failures": 3.0}


def test_missing_value_fails():
    with pytest.raises(MeasureError):
        logic.printed("cases = 30\n", ["cases", "failures"])


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        logic.printed("cases = 30\nfailures = x\n", ["cases", "failures"])


def test_code_spread_of_known_codes():
    lines = ["code = 36 armed = 1 cal_fail = 0", "code = 38 armed = 1 cal_fail = 0",
             "code = 63 armed = 0 cal_fail = 1", "code = 37 armed = 1 cal_fail = 0"]
    figures, codes = logic.code_spread("\n".join(lines), 4)
    assert codes == [36, 38, 63, 37]
    assert figures["code_mean"] == pytest.approx(43.5)
    assert figures["code_sigma"] == pytest.approx(13.0256, rel=1e-4)
    assert (figures["code_min"], figures["code_max"]) == (36, 63)
    assert (figures["cal_fail"], figures["unarmed"]) == (1, 1)


def test_short_spread_fails():
    with pytest.raises(MeasureError):
        logic.code_spread("code = 36 armed = 1 cal_fail = 0\n", 2)


def test_garbled_code_line_fails():
    with pytest.raises(MeasureError):
        logic.code_spread("code = 3x armed = 1 cal_fail = 0\n", 1)
