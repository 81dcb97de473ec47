"""Node sets linear in the supply from two operating points"""

import re
from pathlib import Path

from .checks import number

LINE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$")
DEVICE_NODE = re.compile(r"\.x[a-z0-9_]+\.(dt|\d+)$")
UNNAMED_NET = re.compile(r"\.net_\w+$")


def read_solution(path):
    """Return {node: volts} from a file that ngspice's wrnodev wrote."""
    if path is None:
        raise ValueError("no file given")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    nodes = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = LINE.match(line)
        if match is None:
            raise ValueError(f"{path}: unreadable line {line!r}")
        nodes[match.group(1).lower()] = number(match.group(1), match.group(2))
    if "vdd" not in nodes:
        raise ValueError(f"{path}: no supply node vdd")
    return nodes


def supply_fit(low, high, prefix, extra=(), max_slope=2.0):
    """Return [(node, offset, slope)] for the nodes under prefix and the nodes in extra, linear in vdd.

    low and high are solutions at two supplies. Branch currents, the internal nodes
    of devices (resistor thermal nodes, capacitor terminals) and an extraction's
    unlabelled nets are left out, because their names follow the layout's numbering.
    A node that moves by more than max_slope times the supply step is left floating
    (the middle of a stack of two off devices), because its level follows leakage.
    """
    vdd_low, vdd_high = number("low vdd", low.get("vdd")), number("high vdd", high.get("vdd"))
    if abs(vdd_high - vdd_low) < 0.05:
        raise ValueError(f"the two supplies {vdd_low:g} and {vdd_high:g} V are too close to fit")
    prefix = prefix.lower()
    extra = {node.lower() for node in extra}
    missing = sorted(extra - set(low))
    if missing:
        raise ValueError(f"nodes {', '.join(missing)} are not in the solution")
    fits = []
    for node in sorted(low):
        inside = (node.startswith(prefix) and "#" not in node
                  and not DEVICE_NODE.search(node) and not UNNAMED_NET.search(node))
        if not (inside or node in extra):
            continue
        if node not in high:
            raise ValueError(f"node {node} is in one solution only")
        slope = (high[node] - low[node]) / (vdd_high - vdd_low)
        if abs(slope) > max_slope:
            continue
        fits.append((node, low[node] - slope * vdd_low, slope))
    if not fits:
        raise ValueError(f"no node under {prefix!r}")
    return fits


def nodeset_lines(fits):
    """Return .nodeset lines that evaluate each fit at the deck's vdd parameter."""
    return [f".nodeset v({node}) = {{{offset:.5g} + {slope:.5g}*vdd}}" for node, offset, slope in fits]


def retarget(fits, prefix, new_prefix, nets):
    """Return fits renamed for another instance of the same circuit.

    Nodes under prefix move under new_prefix. A node named in nets is given each of
    the names it maps to (a tied loop net becomes its driver and its receiver), and
    every other node keeps its name.
    """
    prefix, new_prefix = prefix.lower(), new_prefix.lower()
    result = []
    for node, offset, slope in fits:
        if node in nets:
            result.extend((name, offset, slope) for name in nets[node])
        elif node.startswith(prefix):
            result.append((new_prefix + node[len(prefix):], offset, slope))
        else:
            result.append((node, offset, slope))
    return result
