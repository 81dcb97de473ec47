"""Routed sequencer reports"""

import json
import re
import xml.etree.ElementTree as ElementTree

SLACK_LINE = re.compile(r"\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*")
PATH_TYPES = {"max": "setup", "min": "hold"}
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def _text(name, text):
    if not isinstance(text, str):
        raise ValueError(f"{name} must be text")
    if not text.strip():
        raise ValueError(f"{name} is empty")
    return text


def _path_blocks(text):
    blocks = []
    for line in text.splitlines():
        if line.startswith("Startpoint:"):
            blocks.append([])
        if blocks:
            blocks[-1].append(line)
    return blocks


def _single(block, prefix):
    values = [line[len(prefix):].strip() for line in block if line.startswith(prefix)]
    if len(values) != 1:
        raise ValueError(f"path {block[0]!r} has {len(values)} '{prefix}' lines")
    return values[0]


def _path_slack(block):
    slacks = [SLACK_LINE.fullmatch(line) for line in block if "slack" in line]
    if len(slacks) != 1 or slacks[0] is None:
        raise ValueError(f"path {block[0]!r} has no single readable slack line")
    value = float(slacks[0].group(1))
    state = slacks[0].group(2)
    if (value < 0 and state == "MET") or (value > 0 and state == "VIOLATED"):
        raise ValueError(f"path {block[0]!r} reports {value} ns as {state}")
    return value


def corner_slacks(text, corners):
    """Return {corner: {"max": ns, "min": ns}}, the worst slack of each path type at each corner.

    text is OpenSTA's report_checks output for several corners (each path with its Corner: line).
    Every corner must have both path types, and any warning or missing path fails.
    """
    _text("timing report", text)
    corners = list(corners)
    if not corners or len(set(corners)) != len(corners):
        raise ValueError(f"corners must be distinct names, got {corners}")

    # Reject set-up warnings and empty queries
    for line in text.splitlines():
        if line.lstrip().startswith(("Warning", "Error")) or "No paths found" in line:
            raise ValueError(f"timing report has {line.strip()!r}")

    # Keep the worst path of each corner and type
    worst = {corner: {} for corner in corners}
    for block in _path_blocks(text):
        path_type = _single(block, "Path Type:")
        corner = _single(block, "Corner:")
        if path_type not in PATH_TYPES:
            raise ValueError(f"path {block[0]!r} has unknown type {path_type!r}")
        if corner not in worst:
            raise ValueError(f"path {block[0]!r} is at corner {corner!r}, not one of {corners}")
        slack = _path_slack(block)
        previous = worst[corner].get(path_type)
        worst[corner][path_type] = slack if previous is None else min(previous, slack)

    # Check every corner is covered
    for corner, slacks in worst.items():
        for path_type, check in PATH_TYPES.items():
            if path_type not in slacks:
                raise ValueError(f"no {check} path at corner {corner}")
    return worst


def worst_slacks(text, corners):
    """Return (setup, hold), the worst slack in ns over all the given corners."""
    worst = corner_slacks(text, corners)
    setup = min(slacks["max"] for slacks in worst.values())
    hold = min(slacks["min"] for slacks in worst.values())
    return setup, hold


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{name} is not a count: {value!r}")
    return value


def route_violations(text):
    """Return the detailed router's DRC errors plus antenna-violating nets from its metrics JSON.

    The flow writes the antenna metrics twice into one file. The last value of a key is the final
    one, and json keeps the last.
    """
    _text("route metrics", text)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ValueError("route metrics are not a JSON object")
    missing = [key for key in ROUTE_KEYS if key not in metrics]
    if missing:
        raise ValueError("route metrics lack " + ", ".join(missing))
    return sum(_count(key, metrics[key]) for key in ROUTE_KEYS)


def drc_markers(text, top=None):
    """Return {rule: count} of the markers in a KLayout report database (.lyrdb)."""
    _text("DRC report", text)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ValueError(f"DRC report is not XML: {error}") from None
    if root.tag != "report-database":
        raise ValueError(f"DRC report has root <{root.tag}>, not <report-database>")

    # Check the checked cell
    if top is not None:
        cell = root.findtext("top-cell")
        if cell is None or cell.strip() != top:
            raise ValueError(f"DRC report is of cell {cell!r}, not {top!r}")

    # Count the markers of each rule
    items = root.find("items")
    if items is None:
        raise ValueError("DRC report has no <items> section")
    markers = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise ValueError("DRC marker without a rule")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise ValueError(f"DRC marker of {rule} has multiplicity {multiplicity!r}")
        markers[rule] = markers.get(rule, 0) + int(multiplicity)
    return markers
