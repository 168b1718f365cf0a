# ============================================================================
#  test_flow.py    flow figures from written reports and metrics
# ============================================================================

import json

import pytest

from flow.run import FlowError, figures, read_corner, read_metric

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def write_route(folder, drc=0, antenna=0, **extra):
    metrics = {ROUTE_KEYS[0]: drc, ROUTE_KEYS[1]: antenna, **extra}
    (folder / "5_2_route.json").write_text(json.dumps(metrics))


def write_sta(path, setup, hold, check="complete", resets="9"):
    path.write_text(
        "OpenSTA 3.1.0\n"
        f"constraints {check}\n"
        f"reset recovery checks {resets}\n"
        "Startpoint: en (input port clocked by clk)\n"
        f"           {setup:.3f}   slack (MET)\n"
        f"worst slack max {setup}\n"
        f"worst slack min {hold}\n"
    )
    return path


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def test_known_figures(tmp_path):
    write_route(tmp_path, drc=2, antenna=1)
    corners = {
        "slow": write_sta(tmp_path / "sta_slow.log", 7.5, 0.25),
        "fast": write_sta(tmp_path / "sta_fast.log", 9.0, -0.125),
    }
    assert figures(tmp_path, corners) == {
        "setup_slack_ns": 7.5,
        "hold_slack_ns": -0.125,
        "route_violations": 3,
    }


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(tmp_path, order):
    write_route(tmp_path)
    slacks = {"slow": (3.25, 0.5), "fast": (6.0, 0.0625)}
    corners = {corner: write_sta(tmp_path / f"sta_{corner}.log", *slacks[corner]) for corner in order}
    values = figures(tmp_path, corners)
    assert values["setup_slack_ns"] == 3.25
    assert values["hold_slack_ns"] == 0.0625


# ----------------------------------------------------------------------------
#  Failures
# ----------------------------------------------------------------------------

def test_missing_sta_log_fails(tmp_path):
    write_route(tmp_path)
    corners = {"slow": write_sta(tmp_path / "sta_slow.log", 1.0, 0.1), "fast": tmp_path / "sta_fast.log"}
    with pytest.raises(FlowError):
        figures(tmp_path, corners)


def test_missing_metrics_fails(tmp_path):
    corners = {"slow": write_sta(tmp_path / "sta_slow.log", 1.0, 0.1)}
    with pytest.raises(FlowError):
        figures(tmp_path, corners)


def test_missing_key_fails(tmp_path):
    (tmp_path / "5_2_route.json").write_text(json.dumps({ROUTE_KEYS[0]: 0}))
    with pytest.raises(FlowError):
        read_metric(tmp_path / "5_2_route.json", ROUTE_KEYS[1])


def test_missing_hold_line_fails(tmp_path):
    path = tmp_path / "sta_slow.log"
    path.write_text("constraints complete\nworst slack max 1.0\n")
    with pytest.raises(FlowError):
        read_corner(path)


@pytest.mark.parametrize("value", ["N/A", None, "nan", [1]])
def test_garbled_metric_fails(tmp_path, value):
    write_route(tmp_path, drc=value)
    with pytest.raises(FlowError):
        read_metric(tmp_path / "5_2_route.json", ROUTE_KEYS[0])


def test_garbled_slack_fails(tmp_path):
    path = tmp_path / "sta_slow.log"
    path.write_text("constraints complete\nworst slack max 1.0ns\nworst slack min 0.1\n")
    with pytest.raises(FlowError):
        read_corner(path)


def test_garbled_json_fails(tmp_path):
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FlowError):
        read_metric(tmp_path / "5_2_route.json", ROUTE_KEYS[0])


def test_incomplete_constraints_fail(tmp_path):
    path = write_sta(tmp_path / "sta_slow.log", 1.0, 0.1, check="incomplete")
    with pytest.raises(FlowError):
        read_corner(path)


def test_unchecked_constraints_fail(tmp_path):
    path = tmp_path / "sta_slow.log"
    path.write_text("worst slack max 1.0\nworst slack min 0.1\n")
    with pytest.raises(FlowError):
        read_corner(path)


def test_reset_checks_are_read(tmp_path):
    assert read_corner(write_sta(tmp_path / "sta_slow.log", 1.0, 0.1))["reset_checks"] == 9


@pytest.mark.parametrize("resets", ["0", "nine", None])
def test_untimed_reset_fails(tmp_path, resets):
    path = write_sta(tmp_path / "sta_slow.log", 1.0, 0.1, resets=resets or "9")
    if resets is None:
        path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "reset" not in line))
    with pytest.raises(FlowError):
        read_corner(path)
