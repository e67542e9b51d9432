# ----------------------------------------------------------------------------
# test_flow.py   Report parsers of the OpenROAD flow script
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import flow                # noqa: E402
from measure.waves import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# ============================================================================
# Slack
# ============================================================================

@pytest.mark.parametrize("name, setup, hold", [
    ("flow_sta_hold.log", 10.5909, 0.5545),
    ("flow_sta_setup.log", -0.3120, 0.1875),
    ("flow_sta_hold_violated.log", 4.2, -0.0420),
])
def test_worst_slack(name, setup, hold):
    assert flow.worst_slack(case(name)) == pytest.approx((setup, hold))


def test_setup_worse_than_hold():
    setup, hold = flow.worst_slack(case("flow_sta_setup.log"))
    assert min(setup, hold) == pytest.approx(-0.3120)


def test_hold_worse_than_setup():
    setup, hold = flow.worst_slack(case("flow_sta_hold_violated.log"))
    assert min(setup, hold) == pytest.approx(-0.0420)


@pytest.mark.parametrize("old, new, message", [
    ("worst slack min 0.5545\n", "", "no worst min slack"),
    ("worst slack max 10.5909\n", "", "no worst max slack"),
    ("worst slack max 10.5909", "worst slack max 10.59.09", "unreadable slack"),
    ("worst slack min 0.5545", "worst slack min 0.5545ns", "unreadable slack"),
    ("worst slack max 10.5909", "worst slack max INF", "no constrained path"),
    ("worst slack min 0.5545", "worst slack min nan", "no constrained path"),
    ("Startpoint: range_act", "[ERROR STA-0164] spef: unknown net\nStartpoint: range_act",
     "openroad"),
    ("Startpoint: range_act", "[WARNING STA-0441] set_input_delay relative to a clock "
     "defined on the same port/pin not allowed.\nStartpoint: range_act", "openroad"),
])
def test_bad_slack_report_fails(old, new, message):
    text = case("flow_sta_hold.log")
    assert old in text
    with pytest.raises(MeasureError, match=message):
        flow.worst_slack(text.replace(old, new, 1))


def test_empty_slack_report_fails():
    with pytest.raises(MeasureError, match="no worst"):
        flow.worst_slack("")


# ============================================================================
# Violations
# ============================================================================

def test_clean_route():
    route_log = case("flow_route.log")
    assert flow.router_violations("", route_log) == 0
    assert flow.antenna_violations(route_log) == 0


def test_route_with_violations():
    route_log = case("flow_route_violations.log")
    assert flow.router_violations(case("flow_route_drc.rpt"), route_log) == 6
    assert flow.antenna_violations(route_log) == 2


def test_router_report_and_log_disagree():
    with pytest.raises(MeasureError, match="router report holds 6 violations, its log 0"):
        flow.router_violations(case("flow_route_drc.rpt"), case("flow_route.log"))


def test_garbled_router_count_fails():
    route_log = case("flow_route_violations.log").replace("violations = 6.", "violations = six.")
    with pytest.raises(MeasureError, match="unreadable count 'six'"):
        flow.router_violations(case("flow_route_drc.rpt"), route_log)


def test_garbled_antenna_count_fails():
    route_log = case("flow_route_violations.log").replace("Found 2 net", "Found -2 net")
    with pytest.raises(MeasureError, match="unreadable count '-2'"):
        flow.antenna_violations(route_log)


def test_route_log_without_counts_fails():
    text = "\n".join(line for line in case("flow_route.log").splitlines()
                     if "DRT-0199" not in line and "ANT-0002" not in line)
    with pytest.raises(MeasureError, match="no line matches"):
        flow.router_violations("", text)
    with pytest.raises(MeasureError, match="no line matches"):
        flow.antenna_violations(text)


def test_klayout_counts():
    assert flow.klayout_violations(case("flow_drc_clean.lyrdb")) == 0
    assert flow.klayout_violations(case("flow_drc_violations.lyrdb")) == 2


def test_klayout_report_without_items_fails():
    text = case("flow_drc_clean.lyrdb").replace(" <items>\n </items>\n", "")
    with pytest.raises(MeasureError, match="no items section"):
        flow.klayout_violations(text)


def test_truncated_klayout_report_fails():
    text = case("flow_drc_violations.lyrdb")
    with pytest.raises(MeasureError, match="KLayout report"):
        flow.klayout_violations(text[: len(text) // 2])


# ============================================================================
# Files and tools
# ============================================================================

def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="5_route_drc.rpt: report missing"):
        flow.read_report(tmp_path / "5_route_drc.rpt")


def test_missing_tool_fails(monkeypatch, capsys):
    monkeypatch.setattr(flow.shutil, "which", lambda tool: None if tool == "openroad" else tool)
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing tool: openroad" in captured.err


def test_failed_step_fails(tmp_path):
    with pytest.raises(MeasureError, match="false exited with code 1"):
        flow.run_logged(["false"], tmp_path / "step.log")
