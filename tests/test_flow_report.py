"""Routed sequencer report reading"""

from pathlib import Path

import pytest

from vga_measure.flow_report import corner_slacks, drc_markers, route_violations, worst_slacks

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("slow", "fast")


def path(corner, path_type, slack, group="clk"):
    state = "MET" if slack >= 0 else "VIOLATED"
    return "\n".join([
        "Startpoint: sync[0]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)",
        "Endpoint: sync[1]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)",
        f"Path Group: {group}",
        f"Path Type: {path_type}",
        f"Corner: {corner}",
        "",
        "   Delay     Time   Description",
        "-----------------------------------------------------------",
        "   0.317    0.317 v sync[1]$_DFF_PN0_/D (sg13g2_dfrbpq_1)",
        "-----------------------------------------------------------",
        f"{slack:17.3f}   slack ({state})",
        "",
        "",
    ])


def report(paths):
    return "Corner timing of vga_seq, corners: slow fast\n" + "".join(
        path(*entry) for entry in paths)


FULL = [("slow", "max", 7.25), ("slow", "min", 0.412), ("fast", "max", 9.5), ("fast", "min", 0.084)]


# Known answer
def test_case_report_read_exactly():
    text = (CASES / "flow_timing.rpt").read_text()
    assert corner_slacks(text, CORNERS) == {
        "slow": {"max": 11.226, "min": 0.371},
        "fast": {"max": 11.618, "min": 0.097},
    }
    assert worst_slacks(text, CORNERS) == (11.226, 0.097)


def test_setup_and_hold_not_swapped():
    setup, hold = worst_slacks(report(FULL), CORNERS)
    assert setup == 7.25
    assert hold == 0.084


# Worst corner in either order
@pytest.mark.parametrize("slow_first", [True, False])
@pytest.mark.parametrize("setup_worst, hold_worst", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_whatever_the_order(slow_first, setup_worst, hold_worst):
    paths = []
    for corner in ("slow", "fast") if slow_first else ("fast", "slow"):
        paths.append((corner, "max", 2.5 if corner == setup_worst else 7.0))
        paths.append((corner, "min", 0.05 if corner == hold_worst else 0.3))
    assert worst_slacks(report(paths), CORNERS) == (2.5, 0.05)


def test_worst_path_within_a_corner():
    paths = FULL + [("slow", "max", 3.125, "asynchronous"), ("fast", "min", 0.021, "asynchronous")]
    assert corner_slacks(report(paths), CORNERS)["slow"]["max"] == 3.125
    assert worst_slacks(report(paths), CORNERS) == (3.125, 0.021)


def test_violated_slack_keeps_its_sign():
    paths = [("slow", "max", -1.5), ("slow", "min", 0.2), ("fast", "max", 4.0), ("fast", "min", -0.12)]
    assert worst_slacks(report(paths), CORNERS) == (-1.5, -0.12)


# Missing or garbled reports
@pytest.mark.parametrize("text", [
    "",
    "Corner timing of vga_seq, corners: slow fast\n",
    report(FULL[:2]),
    report([entry for entry in FULL if entry[1] == "max"]),
    report(FULL) + "No paths found.\n",
    "Warning: There are 2 unconstrained endpoints.\n" + report(FULL),
    report(FULL).replace("Corner: fast", "Corner: typ"),
    report(FULL).replace("Corner: slow\n", "", 1),
    report(FULL).replace("Path Type: max", "Path Type: both", 1),
    report(FULL).replace("7.250   slack", "7.2.5   slack"),
    report(FULL).replace("7.250   slack (MET)", "slack (MET)"),
    report(FULL).replace("7.250   slack (MET)", "-7.250   slack (MET)"),
    report(FULL).replace("0.412   slack (MET)", "0.412   slack (VIOLATED)"),
    report(FULL) + "Startpoint: en (input port clocked by clk)\nPath Type: max\nCorner: slow\n",
])
def test_missing_or_garbled_timing_fails(text):
    with pytest.raises(ValueError):
        worst_slacks(text, CORNERS)


@pytest.mark.parametrize("corners", [(), ("slow", "slow")])
def test_corner_list_checked(corners):
    with pytest.raises(ValueError):
        worst_slacks(report(FULL), corners)


def test_non_text_timing_fails():
    with pytest.raises(ValueError):
        worst_slacks(None, CORNERS)


# Router metrics
def test_route_case_counts_final_values():
    assert route_violations((CASES / "flow_route.json").read_text()) == 5


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[1, 2]",
    '{"detailedroute__route__drc_errors": 0}',
    '{"detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": 0.5, "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": false, "detailedroute__antenna__violating__nets": 0}',
])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(ValueError):
        route_violations(text)


# KLayout DRC markers
def test_drc_case_counts_each_rule():
    text = (CASES / "flow_drc.lyrdb").read_text()
    assert drc_markers(text, top="vga_seq") == {"M1.b": 3, "M2.j/k": 1}


def test_clean_drc_report_has_no_markers():
    text = (CASES / "flow_drc.lyrdb").read_text()
    clean = text[:text.index("<items>")] + "<items>\n </items>\n</report-database>\n"
    assert drc_markers(clean, top="vga_seq") == {}


def test_drc_report_of_another_cell_fails():
    with pytest.raises(ValueError):
        drc_markers((CASES / "flow_drc.lyrdb").read_text(), top="vga_core")


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("report-database", "layout"),
    lambda text: text[:text.index("<items>")] + "</report-database>\n",
    lambda text: text.replace("<multiplicity>2</multiplicity>", "<multiplicity>two</multiplicity>"),
    lambda text: text.replace("<category>'M2.j/k'</category>", "<category></category>"),
])
def test_missing_or_garbled_drc_report_fails(edit):
    text = edit((CASES / "flow_drc.lyrdb").read_text())
    with pytest.raises(ValueError):
        drc_markers(text)
