import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


# ROUTING
def test_drc_markers_are_counted():
    assert flow_run.count_drc_markers((CASES / "flow_route_drc.rpt").read_text()) == 3


def test_empty_drc_report_is_clean():
    assert flow_run.count_drc_markers("") == 0


def test_route_log_gives_last_counts():
    assert flow_run.route_log_counts((CASES / "flow_route.log").read_text()) == (3, 1)


def test_route_log_without_count_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.route_log_counts("[INFO DRT-0180] Post processing.\n[INFO ANT-0002] Found 0 net violations.\n")


def test_route_log_without_antenna_check_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.route_log_counts("[INFO DRT-0199]   Number of violations = 0.\n")


# TIMING
def test_worst_slacks():
    assert flow_run.worst_slacks((CASES / "flow_sta.log").read_text()) == (-0.4172, 0.2518)


def test_clean_check_setup():
    assert flow_run.setup_warnings((CASES / "flow_sta.log").read_text()) == []


def test_check_setup_warning_is_returned():
    text = "check_setup begin\nWarning: There are 2 unconstrained endpoints.\ncheck_setup end\n"
    assert flow_run.setup_warnings(text) == ["Warning: There are 2 unconstrained endpoints."]


def test_check_setup_markers_missing_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.setup_warnings("worst slack max 1.0\n")


@pytest.mark.parametrize("text", [
    "worst slack max 1.2\n",
    "worst slack max INF\nworst slack min 0.3\n",
    "worst slack max 1.2\nworst slack max 1.1\nworst slack min 0.3\n",
    "worst slack max n/a\nworst slack min 0.3\n",
])
def test_unusable_slack_fails(text):
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slacks(text)
