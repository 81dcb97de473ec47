"""Node sets linear in the supply"""

import pytest

from vga_measure.nodeset import nodeset_lines, read_solution, retarget, supply_fit


def write(path, nodes):
    lines = ["* Intermediate Transient Solution"] + [f".ic v({name}) = {value}" for name, value in nodes.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_fit_recovers_a_line_in_the_supply(tmp_path):
    low = read_solution(write(tmp_path / "low.txt", {"vdd": 1.08, "xdut.pbias": 0.59, "xdut.nbias": 0.33}))
    high = read_solution(write(tmp_path / "high.txt", {"vdd": 1.32, "xdut.pbias": 0.91, "xdut.nbias": 0.25}))
    fits = {node: (offset, slope) for node, offset, slope in supply_fit(low, high, "xdut.")}
    offset, slope = fits["xdut.pbias"]
    assert slope == pytest.approx(0.32 / 0.24)
    assert offset + slope * 1.2 == pytest.approx(0.75)
    # falling node keeps its sign
    assert fits["xdut.nbias"][1] == pytest.approx(-0.08 / 0.24)


def test_fit_is_the_same_with_the_solutions_swapped(tmp_path):
    low = read_solution(write(tmp_path / "low.txt", {"vdd": 1.08, "xdut.a": 0.2}))
    high = read_solution(write(tmp_path / "high.txt", {"vdd": 1.32, "xdut.a": 0.5}))
    ((node, offset, slope),) = supply_fit(low, high, "xdut.")
    ((node_swapped, offset_swapped, slope_swapped),) = supply_fit(high, low, "xdut.")
    assert node == node_swapped == "xdut.a"
    assert (offset_swapped, slope_swapped) == pytest.approx((offset, slope))
    assert slope == pytest.approx(1.25)


def test_device_nodes_floating_nodes_and_branches_are_left_out(tmp_path):
    common = {"xdut.keep": 0.5, "xdut.xcore.x86.1": 0.4, "xdut.xr1.dt": 0.0,
              "xdut.xcore.net_12_3": 0.3, "vdd#branch": 1e-3, "outp": 0.8}
    low = read_solution(write(tmp_path / "low.txt", {"vdd": 1.08, "xdut.float": 0.1, **common}))
    high = read_solution(write(tmp_path / "high.txt", {"vdd": 1.32, "xdut.float": 1.1, **common}))
    names = [node for node, _, _ in supply_fit(low, high, "xdut.", extra=("outp",))]
    assert names == ["outp", "xdut.keep"]


def test_lines_evaluate_at_the_deck_supply():
    (line,) = nodeset_lines([("xdut.vcp", -0.5, 1.0)])
    assert line == ".nodeset v(xdut.vcp) = {-0.5 + 1*vdd}"


def test_missing_garbled_or_one_sided_input_fails(tmp_path):
    with pytest.raises(ValueError):
        read_solution(tmp_path / "absent.txt")
    (tmp_path / "bad.txt").write_text(".ic v(vdd) = 1.2\nnot a solution line\n")
    with pytest.raises(ValueError):
        read_solution(tmp_path / "bad.txt")
    (tmp_path / "novdd.txt").write_text(".ic v(xdut.a) = 0.3\n")
    with pytest.raises(ValueError):
        read_solution(tmp_path / "novdd.txt")
    low = read_solution(write(tmp_path / "low.txt", {"vdd": 1.08, "xdut.a": 0.2}))
    same = read_solution(write(tmp_path / "same.txt", {"vdd": 1.08, "xdut.a": 0.3}))
    with pytest.raises(ValueError):
        supply_fit(low, same, "xdut.")
    high = read_solution(write(tmp_path / "high.txt", {"vdd": 1.32}))
    with pytest.raises(ValueError):
        supply_fit(low, high, "xdut.")
    with pytest.raises(ValueError):
        supply_fit(low, low | {"vdd": 1.32}, "xdut.", extra=("outp",))


def test_retarget_moves_the_prefix_and_maps_tied_nets():
    fits = [("xdut.xopen.nbias", 0.6, -0.3), ("xdut.vcp", -0.6, 1.0), ("outp", -0.7, 1.2)]
    moved = retarget(fits, "xdut.xopen.", "xtop.", {"xdut.vcp": ()})
    assert moved == [("xtop.nbias", 0.6, -0.3), ("outp", -0.7, 1.2)]
    split = retarget(fits, "xdut.xopen.", "xtop.", {"xdut.vcp": ("servo", "servo_rcv")})
    assert [node for node, _, _ in split] == ["xtop.nbias", "servo", "servo_rcv", "outp"]
