# ----------------------------------------------------------------------------
# flow_reports.py : slack and routing violations from the flow's reports
# ----------------------------------------------------------------------------
import json
import re

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
TIME = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+data (arrival|required) time\s*$", re.MULTILINE)
ROUNDING_NS = 0.002
PATH_TYPE = {"setup": "max", "hold": "min"}


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def worst_slack(text, check, corner):
    """Worst slack in ns over the paths of one report_checks report."""
    if not re.search(r"^\s*time 1ns\s*$", text, re.MULTILINE):
        raise ReportError("the report does not give its time unit as 1ns")

    paths = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)[1:]
    if not paths:
        raise ReportError(f"no timed path in the {check} report at {corner}")

    slacks = []
    for path in paths:
        kind = re.search(r"^Path Type: (\S+)\s*$", path, re.MULTILINE)
        if not kind or kind.group(1) != PATH_TYPE[check]:
            raise ReportError(f"a path in the {check} report is not of type {PATH_TYPE[check]}")
        found = re.search(r"^Corner: (\S+)\s*$", path, re.MULTILINE)
        if not found or found.group(1) != corner:
            raise ReportError(f"a path in the {check} report is not timed at {corner}")

        lines = [SLACK.match(line) for line in path.splitlines() if "slack" in line]
        if len(lines) != 1 or lines[0] is None:
            raise ReportError(f"a path in the {check} report at {corner} has no readable slack line")
        value, verdict = float(lines[0].group(1)), lines[0].group(2)
        if (verdict == "MET") != (value >= 0):
            raise ReportError(f"slack {value} is marked {verdict} in the {check} report at {corner}")

        # The first arrival and required times are those of the path itself,
        # ahead of the summary, which prints the arrival negated.
        times = {}
        for number, name in TIME.findall(path):
            times.setdefault(name, float(number))
        if len(times) != 2:
            raise ReportError(f"a path in the {check} report at {corner} lacks its arrival or required time")
        margin = times["required"] - times["arrival"]
        if check == "hold":
            margin = -margin
        if abs(margin - value) > ROUNDING_NS:
            raise ReportError(f"slack {value} disagrees with the path's times ({margin:.3f}) "
                              f"in the {check} report at {corner}")
        slacks.append(value)

    return min(slacks)


# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------
def violations(text):
    """Number of violations in the detailed router's DRC report."""
    count = 0
    expect = ("violation type:", "srcs:", "bbox =")
    for number, line in enumerate(line for line in text.splitlines() if line.strip()):
        if not line.strip().startswith(expect[number % 3]):
            raise ReportError(f"unreadable line in the routing report: {line.strip()!r}")
        if number % 3 == 0:
            count += 1
    if text.strip() and not text.rstrip().splitlines()[-1].strip().startswith("bbox ="):
        raise ReportError("the routing report ends inside a violation")
    return count


def routed_violations(metrics_text):
    """Violation count that detailed routing logs in its metrics."""
    try:
        value = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError("the routing metrics hold no violation count") from error
    if not isinstance(value, int) or value < 0:
        raise ReportError(f"the routing metrics give {value!r} violations")
    return value
