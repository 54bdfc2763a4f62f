"""Route violations and corner slacks from the OpenROAD flow's reports."""

import json
import re

from measure.levels import MeasurementError

DRC_METRIC = "detailedroute__route__drc_errors"
DERATE = (0.95, 1.05)

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None


def route_violations(path):
    """Detailed-route DRC count from the route step's metrics file."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise MeasurementError(f"{path}: no {DRC_METRIC}")
    value = metrics[DRC_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasurementError(f"{path}: {DRC_METRIC} is {value!r}, not a count")
    return value


def corner_report(text, corner, name="report"):
    """Worst max-path and min-path slack of one corner's report, after checking its header."""
    header = {}
    for line in text.splitlines()[:3]:
        key, _, value = line.partition(" ")
        header[key] = value.strip()
    if header.get("corner") != corner:
        raise MeasurementError(f"{name}: made for corner {header.get('corner')!r}, not {corner!r}")
    derate = header.get("derate", "").split()
    try:
        early, late = float(derate[1]), float(derate[3])
    except (IndexError, ValueError):
        raise MeasurementError(f"{name}: no derate line in its header") from None
    if derate[0] != "early" or derate[2] != "late" or (early, late) != DERATE:
        raise MeasurementError(f"{name}: derate {header['derate']!r}, not early {DERATE[0]} late {DERATE[1]}")

    slacks = {"max": [], "min": []}
    path_type = None
    for number, line in enumerate(text.splitlines(), 1):
        match = PATH_TYPE.match(line)
        if match:
            path_type = match.group(1)
            continue
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match or path_type is None:
            raise MeasurementError(f"{name}, line {number}: cannot read {line.strip()!r}")
        try:
            slack = float(match.group(1))
        except ValueError:
            raise MeasurementError(f"{name}, line {number}: slack {match.group(1)!r} is not a number") from None
        if (slack < 0) != (match.group(2) == "VIOLATED"):
            raise MeasurementError(f"{name}, line {number}: slack {slack} marked {match.group(2)}")
        slacks[path_type].append(slack)
        path_type = None
    for path_type, found in slacks.items():
        if not found:
            raise MeasurementError(f"{name}: no {path_type} path")
    return min(slacks["max"]), min(slacks["min"])


def worst_slacks(reports):
    """Worst setup and hold slack over the corners, from {corner: (name, text)}."""
    if not reports:
        raise MeasurementError("no corner reports")
    setup, hold = {}, {}
    for corner, (name, text) in reports.items():
        setup[corner], hold[corner] = corner_report(text, corner, name)
    return min(setup.values()), min(hold.values()), setup, hold
