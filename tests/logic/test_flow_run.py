"""Known answers for the figures that flow/run.py reads from the flow's reports."""

import importlib.util
import json
import os
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parents[2] / "flow" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

FINISH = """
==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 11.57

==========================================================================
finish report_checks -path_delay min
--------------------------------------------------------------------------
Path Type: min
Corner: fast
                                  0.15   slack (MET)

Path Type: min
Corner: fast
                                  0.10   slack (MET)

==========================================================================
finish report_checks -path_delay max
--------------------------------------------------------------------------
Path Type: max
Corner: slow
                                 11.57   slack (MET)
"""


def test_corner_slacks_and_worst():
    text = "slow setup 11.5687\nslow hold 0.2405\nfast setup 11.8213\nfast hold 0.0991\n"
    corners = run.corner_slacks(text)
    assert corners["slow"] == {"setup": 11.5687, "hold": 0.2405}
    assert run.worst_by_corner(corners) == {"slow": 0.2405, "fast": 0.0991}


def test_worst_picks_setup_or_hold_in_either_order():
    one = run.corner_slacks("slow setup -0.3\nslow hold 0.2\nfast setup 0.5\nfast hold -0.1\n")
    other = run.corner_slacks("fast hold -0.1\nfast setup 0.5\nslow hold 0.2\nslow setup -0.3\n")
    assert run.worst_by_corner(one) == run.worst_by_corner(other) == {"slow": -0.3, "fast": -0.1}


@pytest.mark.parametrize("text", [
    "slow setup 1.0\nslow hold 0.2\nfast setup 1.0\n",
    "slow setup 1.0\nslow hold 0.2\nfast setup 1.0\nfast hold nan\n",
    "slow setup 1.0\nslow hold 0.2\nfast setup 1.0\nfast hold 0.1 ns\n",
    "slow setup 1.0\nslow setup 1.1\nslow hold 0.2\nfast setup 1.0\nfast hold 0.1\n",
    "",
])
def test_corner_slacks_refuse_missing_or_garbled(text):
    with pytest.raises(run.FlowError):
        run.corner_slacks(text)


def test_route_violations_add_routing_and_antenna():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert run.route_violations(json.dumps(metrics)) == 5


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__drc_errors": 0}',
    '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": "N/A"}',
    '{"detailedroute__route__drc_errors": 0,',
])
def test_route_violations_refuse_missing_or_garbled(text):
    with pytest.raises(run.FlowError):
        run.route_violations(text)


def test_stock_worst_and_agreement():
    assert run.stock_worst(FINISH) == (11.57, 0.10)
    violated = FINISH.replace("0.10   slack (MET)", "-0.05   slack (VIOLATED)")
    assert run.stock_worst(violated) == (11.57, -0.05)
    corners = run.corner_slacks("slow setup 11.5687\nslow hold 0.2405\nfast setup 11.8213\nfast hold 0.0991\n")
    run.agree(corners, run.stock_worst(FINISH))
    with pytest.raises(run.FlowError):
        run.agree(corners, (11.57, 0.20))
    with pytest.raises(run.FlowError):
        run.stock_worst(FINISH.replace("worst slack max 11.57", ""))


def test_report_missing_or_stale(tmp_path):
    source, made = tmp_path / "design.sv", tmp_path / "6_finish.rpt"
    with pytest.raises(run.FlowError):
        run.report(made, [source])
    source.write_text("module m; endmodule\n")
    made.write_text("worst slack max 1.00\n")
    os.utime(source, (2000, 2000))
    os.utime(made, (1000, 1000))
    with pytest.raises(run.FlowError):
        run.report(made, [source])
    os.utime(made, (3000, 3000))
    assert run.report(made, [source]) == "worst slack max 1.00\n"
