"""Figures of the trim logic's OpenROAD flow, read from its reports and logs."""
import json
import math
import pathlib
import re


class FlowError(Exception):
    """A flow report is missing or does not give the figure asked for."""


def read_text(path):
    path = pathlib.Path(path)
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: cannot read ({error})") from error


def worst_slack(text, side):
    """The one 'worst slack max|min X' line of a report_worst_slack, in ns."""
    if side not in ("max", "min"):
        raise FlowError(f"side {side!r} must be max or min")
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} 'worst slack {side}' lines, expected one")
    try:
        slack = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {side} {found[0]!r} is not a number") from None
    if not math.isfinite(slack):
        raise FlowError(f"worst slack {side} is {found[0]}: no path is timed")
    return slack


def worst(slacks):
    """Least slack over the corners, from {corner: ns}."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(slacks.values())


def setup_findings(text):
    """Lines that check_setup printed between its two markers; empty when the constraints cover every path."""
    match = re.search(r"^check_setup begin$(.*?)^check_setup end$", text, flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError("no check_setup section in the timing log")
    return [line for line in match.group(1).splitlines() if line.strip()]


def route_violations(report, metrics):
    """Violations listed in the detailed router's report, which must agree with the router's own count."""
    text = read_text(report)
    listed = len(re.findall(r"^violation type:", text, flags=re.MULTILINE))
    if text.strip() and not listed:
        raise FlowError(f"{report}: text but no 'violation type:' entry")

    try:
        counted = json.loads(read_text(metrics))["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{metrics}: no detailedroute__route__drc_errors ({error})") from None
    if counted != listed:
        raise FlowError(f"{report} lists {listed} violations, the router counted {counted}")
    return listed
