# =============================================================================
# test_flow_reports.py: slacks and violations read from the flow's reports
# =============================================================================

import json

import pytest

from glemira import flow_reports
from glemira.data import MeasurementError

SLACKS = {("slow", "setup"): (28.91, 22.52), ("slow", "hold"): (1.00, 0.85),
          ("fast", "setup"): (30.27, 23.93), ("fast", "hold"): (0.23, 0.10)}

VIOLATION = """violation type: Short
\tsrcs: net12 net14
\tbbox = ( 20.1, 30.2 ) - ( 20.4, 30.5 ) on Layer met1
"""


def write_flow(work, slacks=SLACKS, drc=0, antenna=0, listed=None, skip=()):
    reports = work / "reports" / flow_reports.STAGE
    logs = work / "logs" / flow_reports.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    lines = []
    for (corner, check), (asynchronous, clock) in slacks.items():
        lines += [f"corner {corner} {check}", "Group                                  Slack",
                  "--------------------------------------------",
                  f"asynchronous                           {asynchronous:.2f}",
                  f"clk                                    {clock:.2f}", ""]
    files = {"6_corner_slacks.rpt": "\n".join(lines), "6_finish.rpt": "worst slack max 22.52\n",
             "5_route_drc.rpt": VIOLATION * (drc if listed is None else listed), "drt_antennas.log": ""}
    for name, text in files.items():
        if name not in skip:
            (reports / name).write_text(text)
    if "5_2_route.json" not in skip:
        metrics = {"detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": antenna}
        (logs / "5_2_route.json").write_text(json.dumps(metrics))


def test_each_corner_and_check(tmp_path):
    write_flow(tmp_path)
    figures = flow_reports.figures(tmp_path)
    assert figures == {"setup_slack_slow_ns": 22.52, "hold_slack_slow_ns": 0.85, "setup_slack_fast_ns": 23.93,
                       "hold_slack_fast_ns": 0.10, "route_violations": 0}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_group_in_either_order(tmp_path, order):
    slacks = dict(SLACKS)
    slacks[("fast", "hold")] = (-0.05, 0.40)[::order]
    write_flow(tmp_path, slacks)
    assert flow_reports.figures(tmp_path)["hold_slack_fast_ns"] == -0.05


def test_violations_add_drc_and_antenna(tmp_path):
    write_flow(tmp_path, drc=2, antenna=3)
    assert flow_reports.figures(tmp_path)["route_violations"] == 5


def test_drc_report_unlike_its_metric_fails(tmp_path):
    write_flow(tmp_path, drc=2, listed=1)
    with pytest.raises(MeasurementError, match="lists 1 violations"):
        flow_reports.figures(tmp_path)


@pytest.mark.parametrize("name", ["6_corner_slacks.rpt", "6_finish.rpt", "5_route_drc.rpt", "drt_antennas.log",
                                  "5_2_route.json"])
def test_missing_report_fails(tmp_path, name):
    write_flow(tmp_path, skip=(name,))
    with pytest.raises(MeasurementError, match="no such report"):
        flow_reports.figures(tmp_path)


def test_missing_corner_fails(tmp_path):
    write_flow(tmp_path, {key: value for key, value in SLACKS.items() if key != ("slow", "hold")})
    with pytest.raises(MeasurementError, match="no hold slack at the slow corner"):
        flow_reports.figures(tmp_path)


def test_garbled_slack_fails(tmp_path):
    write_flow(tmp_path)
    path = tmp_path / "reports" / flow_reports.STAGE / "6_corner_slacks.rpt"
    path.write_text(path.read_text().replace("22.52", "22.5x"))
    with pytest.raises(MeasurementError, match="unread line"):
        flow_reports.figures(tmp_path)


def test_missing_metric_fails(tmp_path):
    write_flow(tmp_path)
    path = tmp_path / "logs" / flow_reports.STAGE / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(MeasurementError, match="antenna__violating__nets is missing"):
        flow_reports.figures(tmp_path)
