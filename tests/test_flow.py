import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import flow  # noqa: E402


def checks(slack, verdict):
    return f"""Startpoint: a (rising edge-triggered flip-flop clocked by clk)
Endpoint: b (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
-------------------------------------------------------------
             2.2273   data required time
            -1.9201   data arrival time
-------------------------------------------------------------
{slack:>19}   slack ({verdict})
"""


def report(setup, hold):
    return f"## setup\n{setup}\n## hold\n{hold}\n## area\ncore cell area 1234.500 um2\n"


def test_known_slack():
    text = report(checks("0.3072", "MET") + checks("0.1250", "MET"), checks("-0.0150", "VIOLATED"))
    assert flow.worst_slack(text, "setup") == pytest.approx(0.125)
    assert flow.worst_slack(text, "hold") == pytest.approx(-0.015)
    assert flow.cell_area(text) == pytest.approx(1234.5)


def test_swapped_sign_fails():
    text = report(checks("-0.3072", "MET"), checks("0.0150", "MET"))
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "setup")


def test_missing_section_fails():
    text = f"## setup\n{checks('0.3072', 'MET')}\n## area\n"
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "hold")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(report("No paths found.", checks("0.1", "MET")), "setup")


def test_derate():
    sdc = "create_clock -name clk -period 2.0000 [get_ports {clk}]\n" \
          "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flow.derate_percent(sdc) == pytest.approx(5)
    assert flow.clock_period(sdc) == pytest.approx(2)
    with pytest.raises(flow.FlowError):
        flow.derate_percent("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late 1.0500\n")


def test_route_violations():
    log = "[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations(log, "") == 0
    with pytest.raises(flow.FlowError):
        flow.route_violations("", "")
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, "violation type: Short\n")
