import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 13 violations.
[INFO DRT-0199]   Number of violations = 13.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with {last} violations.
[INFO DRT-0199]   Number of violations = {last}.
Total wire length = 1858 um.
[INFO DRT-0198] Complete detail routing.
"""


def slack_report(setup, hold):
    return f"""Startpoint: start_sync
Path Type: min
             {hold}   slack (MET)
worst slack max {setup}
worst slack min {hold}
"""


# route violations

def test_route_violations_last_iteration():
    assert flow.parse_route_violations(ROUTE_LOG.format(last=0)) == 0
    assert flow.parse_route_violations(ROUTE_LOG.format(last=7)) == 7


def test_route_violations_incomplete_route():
    text = ROUTE_LOG.format(last=0).replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ValueError):
        flow.parse_route_violations(text)


def test_route_violations_missing_count():
    with pytest.raises(ValueError):
        flow.parse_route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ValueError):
        flow.parse_route_violations("")


# slacks

def test_slack_signs():
    assert flow.parse_slacks(slack_report("-0.123", "0.456")) == {"setup": -0.123, "hold": 0.456}


def test_worst_slack_both_orders():
    assert flow.worst_slack(slack_report("-0.123", "0.456")) == -0.123
    assert flow.worst_slack(slack_report("0.456", "-0.123")) == -0.123
    assert flow.worst_slack(slack_report("79.0574", "0.2905")) == 0.2905
    assert flow.worst_slack(slack_report("0.2905", "79.0574")) == 0.2905


def test_slack_missing_or_garbled():
    with pytest.raises(ValueError):
        flow.parse_slacks("worst slack max 1.0\n")
    with pytest.raises(ValueError):
        flow.parse_slacks(slack_report("1.0", "abc"))
    with pytest.raises(ValueError):
        flow.parse_slacks(slack_report("INF", "0.2"))
    with pytest.raises(ValueError):
        flow.parse_slacks(slack_report("1.0", "0.2") * 2)
    with pytest.raises(ValueError):
        flow.parse_slacks("")


# derate read-back

def test_derate_pct():
    text = "set_propagated_clock [all_clocks]\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flow.parse_derate_pct(text) == pytest.approx(5.0)


def test_derate_pct_smaller_side():
    assert flow.parse_derate_pct("set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n") \
        == pytest.approx(3.0)
    assert flow.parse_derate_pct("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0200\n") \
        == pytest.approx(2.0)


def test_derate_missing_or_partial():
    with pytest.raises(ValueError):
        flow.parse_derate_pct("set_timing_derate -late 1.0500\n")
    with pytest.raises(ValueError):
        flow.parse_derate_pct("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n")
    with pytest.raises(ValueError):
        flow.parse_derate_pct("")
