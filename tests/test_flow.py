# ----------------------------------------------------------------------------
# test_flow.py    known answers for the flow's figures
# ----------------------------------------------------------------------------

import json
import os
import subprocess
import sys

import pytest

FLOW = os.path.join(os.path.dirname(__file__), "..", "flow")
sys.path.insert(0, FLOW)
import figures  # noqa: E402

REPORT = """\
Warning: There is 1 input port missing set_input_delay.
  rst_n
Startpoint: rst_n (input port)
Endpoint: ready (output port clocked by clk)
Path Group: path delay
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       0.0000    0.0000 ^ input external delay
   0.0041    0.0344    0.0056    0.0056 ^ rst_n (in)
   0.0329    0.2164    0.9432    0.9488 ^ output11/X (sg13g2_buf_1)
             0.2164    0.0018    0.9488 ^ ready (out)
                                 0.9488   data arrival time

                     120.0000  120.0000   max_delay
                    -100.0000   20.0000   output external delay
                                20.0000   data required time
-------------------------------------------------------------------------------
                                20.0000   data required time
                                -0.9488   data arrival time
-------------------------------------------------------------------------------
                                19.0512   slack (MET)


Startpoint: bit_in (input port clocked by clk)
Endpoint: code_q[3]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

-------------------------------------------------------------------------------
                               999.8940   data required time
                              -700.8319   data arrival time
-------------------------------------------------------------------------------
                               299.0621   slack (MET)


Startpoint: ready_q$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: ready_q$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min

-------------------------------------------------------------------------------
                                 0.7451   data required time
                                -0.7030   data arrival time
-------------------------------------------------------------------------------
                                -0.0421   slack (VIOLATED)


worst slack max 19.0512
worst slack min -0.0421
"""

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 40,
    "detailedroute__route__drc_errors__iter:1": 3,
    "detailedroute__route__drc_errors": 2,
}


# ============================================================================
# Known answers
# ============================================================================

def test_setup_is_max_and_hold_is_min_with_their_signs():
    assert figures.worst_slacks(REPORT) == (19.0512, -0.0421)


def test_route_count_is_the_last_iteration():
    assert figures.route_violations(json.dumps(ROUTE)) == 2


def test_script_prints_every_figure(tmp_path):
    (tmp_path / "route.json").write_text(json.dumps(ROUTE))
    (tmp_path / "slow.rpt").write_text(REPORT)
    (tmp_path / "fast.rpt").write_text(REPORT.replace("19.0512", "19.6022"))
    result = subprocess.run(
        [sys.executable, os.path.join(FLOW, "figures.py"),
         tmp_path / "route.json", tmp_path / "slow.rpt", tmp_path / "fast.rpt"],
        capture_output=True, text=True, check=True)
    assert result.stdout.splitlines() == [
        "route_violations = 2",
        "setup_slack_slow_ns = 19.0512",
        "hold_slack_slow_ns = -0.0421",
        "setup_slack_fast_ns = 19.6022",
        "hold_slack_fast_ns = -0.0421",
    ]


# ============================================================================
# Missing and garbled reports
# ============================================================================

def test_missing_report_fails(tmp_path):
    (tmp_path / "route.json").write_text(json.dumps(ROUTE))
    (tmp_path / "slow.rpt").write_text(REPORT)
    with pytest.raises(figures.FigureError):
        figures.figures(tmp_path / "route.json", tmp_path / "slow.rpt", tmp_path / "fast.rpt")
    result = subprocess.run(
        [sys.executable, os.path.join(FLOW, "figures.py"),
         tmp_path / "route.json", tmp_path / "slow.rpt", tmp_path / "fast.rpt"],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("report", [
    "",
    REPORT[:len(REPORT) // 2],
    REPORT.replace("worst slack min -0.0421\n", ""),
    REPORT.replace("worst slack max 19.0512", "worst slack max INF"),
    REPORT.replace("worst slack max 19.0512", "worst slack max 1e+30"),
    REPORT.replace("-0.0421   slack (VIOLATED)", "-0.0421   slack (MET)"),
    REPORT.replace("worst slack min -0.0421", "worst slack min 0.0421"),
    REPORT.replace("Path Type: min\n", ""),
])
def test_garbled_timing_report_fails(report):
    with pytest.raises(figures.FigureError):
        figures.worst_slacks(report)


@pytest.mark.parametrize("text", [
    "",
    '{"detailedroute__route__drc_errors": ',
    json.dumps({"detailedroute__route__drc_errors__iter:0": 40}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps([0]),
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(figures.FigureError):
        figures.route_violations(text)
