import json
import math
import pathlib
import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = pathlib.PurePath("sky130hd", "bomret_logic", "base")
ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowReportError(RuntimeError):
    pass


def _read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from error


def corner_slacks(path):
    """{(corner, check): worst slack in ns over every path group} from the corners report.

    Each section starts with 'corner NAME CHECK' and holds OpenSTA's slack_only
    table. A section with no group, a repeated section, a missing corner or
    check, or any line that is none of these raises.
    """
    slacks = {}
    section = None
    for number, line in enumerate(_read(path).splitlines(), 1):
        text = line.strip()
        if not text or set(text) == {"-"}:
            continue
        heading = re.fullmatch(r"corner\s+(\S+)\s+(\S+)", text)
        if heading:
            section = heading.groups()
            if section[1] not in CHECKS:
                raise FlowReportError(f"{path}:{number}: unknown check '{section[1]}'")
            if section in slacks:
                raise FlowReportError(f"{path}:{number}: corner {section[0]} {section[1]} appears twice")
            slacks[section] = []
            continue
        if re.fullmatch(r"Group\s+Slack", text):
            if section is None:
                raise FlowReportError(f"{path}:{number}: table before any corner heading")
            continue
        row = re.fullmatch(r"(\S.*?)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", text)
        if row is None or section is None:
            raise FlowReportError(f"{path}:{number}: unparsed line '{text}'")
        value = float(row.group(2))
        if not math.isfinite(value):
            raise FlowReportError(f"{path}:{number}: slack is not finite: '{text}'")
        slacks[section].append(value)

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowReportError(f"{path}: no section for {', '.join(missing)}")
    empty = [f"{corner} {check}" for (corner, check), values in slacks.items() if not values]
    if empty:
        raise FlowReportError(f"{path}: no path group in {', '.join(empty)}")
    return {key: min(values) for key, values in slacks.items()}


def worst_slack(slacks, check):
    """The lowest slack of `check` over the flow's corners."""
    return min(slacks[(corner, check)] for corner in CORNERS)


def metric(path, name):
    """One number from a flow stage's metrics JSON; absent or not a number raises."""
    try:
        metrics = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict) or name not in metrics:
        raise FlowReportError(f"{path} has no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{name} in {path} is not a number: {value!r}")
    return value


def route_violations(path):
    count = metric(path, ROUTE_METRIC)
    if count != int(count) or count < 0:
        raise FlowReportError(f"{ROUTE_METRIC} in {path} is not a count: {count}")
    return int(count)


def figures(work):
    """The bench's figures from a flow run's WORK_HOME."""
    work = pathlib.Path(work)
    slacks = corner_slacks(work / "reports" / STAGE / "6_corners.rpt")
    return {
        "route_violations": route_violations(work / "logs" / STAGE / "5_2_route.json"),
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
    }
