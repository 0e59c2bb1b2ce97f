# =============================================================================
# flow_reports.py: slacks and violations from the OpenROAD flow's reports
# =============================================================================
"""Called after the stock flow has run glemira_ctrl:

    python3 -m glemira.flow_reports WORK_HOME

WORK_HOME is the flow's own, holding reports/ and logs/ of sky130hd/glemira_ctrl/base.
"""

import json
import re
import sys
from pathlib import Path

from .data import MeasurementError, figure

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = Path("sky130hd/glemira_ctrl/base")
SLACK_LINE = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")


def _text(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: no such report")
    return path.read_text()


def corner_slacks(path):
    """{(corner, check): worst slack in ns} from the slack tables of corner_slacks.tcl."""
    slacks, section = {}, None
    for line in _text(path).splitlines():
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[1] not in CORNERS or words[2] not in CHECKS:
                raise MeasurementError(f"{path}: unknown section '{line.strip()}'")
            section = (words[1], words[2])
            if section in slacks:
                raise MeasurementError(f"{path}: section '{line.strip()}' comes twice")
            slacks[section] = []
            continue
        match = SLACK_LINE.match(line.strip())
        if section is None or not match:
            raise MeasurementError(f"{path}: unread line '{line.strip()}'")
        slacks[section].append((match.group(1), float(match.group(2))))
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            groups = slacks.get((corner, check))
            if not groups:
                raise MeasurementError(f"{path}: no {check} slack at the {corner} corner")
            if "clk" not in dict(groups):
                raise MeasurementError(f"{path}: no clk group in the {check} slack at the {corner} corner")
            worst[(corner, check)] = min(value for _, value in groups)
    return worst


def _metric(path, name):
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    value = metrics.get(name)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
        raise MeasurementError(f"{path}: {name} is missing or not a count")
    return int(value)


def route_violations(reports, logs):
    """Detailed-routing DRC errors plus nets that break the antenna rule."""
    metrics = logs / "5_2_route.json"
    drc = _metric(metrics, "detailedroute__route__drc_errors")
    antenna = _metric(metrics, "detailedroute__antenna__violating__nets")
    listed = len(re.findall(r"^\s*violation type:", _text(reports / "5_route_drc.rpt"), re.MULTILINE))
    if listed != drc:
        raise MeasurementError(f"{reports / '5_route_drc.rpt'}: lists {listed} violations, the metric {drc}")
    _text(reports / "drt_antennas.log")
    return drc + antenna


def figures(work):
    work = Path(work)
    reports, logs = work / "reports" / STAGE, work / "logs" / STAGE
    _text(reports / "6_finish.rpt")
    slacks = corner_slacks(reports / "6_corner_slacks.rpt")
    result = {f"{check}_slack_{corner}_ns": slacks[(corner, check)] for corner in CORNERS for check in CHECKS}
    result["route_violations"] = route_violations(reports, logs)
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m glemira.flow_reports WORK_HOME", file=sys.stderr)
        return 2
    try:
        lines = [figure(name, value) for name, value in figures(argv[1]).items()]
    except MeasurementError as error:
        print(f"error: flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
