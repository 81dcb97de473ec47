"""Stability bench post script"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from stability_post import LOOPS  # noqa: E402

FREQ = np.logspace(1, 10, 181)
RECEIVER_RATIO = 1e9


def write_loop(folder, name, pole_hz):
    """Write the two probe runs of T = 1000 / (1 + jf/pole)^2 behind a high-impedance receiver."""
    loop_gain = 1000 / (1 + 1j * FREQ / pole_hz) ** 2
    v_rcv = -1 / (1 + loop_gain)
    v_drv = 1 + v_rcv
    i_probe = -RECEIVER_RATIO / (1 + RECEIVER_RATIO) * np.ones_like(FREQ)

    def columns(*vectors):
        return np.column_stack([FREQ] + [part for vector in vectors for part in (vector.real, vector.imag)])

    np.savetxt(folder / f"loop_{name}_v.dat", columns(v_drv, v_rcv), header="frequency v_drv v_drv v_rcv v_rcv",
               comments="")
    np.savetxt(folder / f"loop_{name}_i.dat", columns(i_probe + 0j), header="frequency i_probe i_probe",
               comments="")


def expected_margin(pole_hz):
    ugf = pole_hz * np.sqrt(1000 - 1)
    return 180 - 2 * np.degrees(np.arctan(ugf / pole_hz))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "stability_post.py")],
                          env=environment, capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in output.splitlines() if " = " in line}


@pytest.mark.parametrize("worst", [LOOPS[0], LOOPS[-1]])
def test_smallest_margin_is_printed(tmp_path, worst):
    print(f"running the post script with the smallest margin in {worst}")
    for name in LOOPS:
        write_loop(tmp_path, name, 1e3 if name == worst else 1e5)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert len([name for name in values if name.startswith("pm_") and name != "pm_deg"]) == len(LOOPS)
    assert values["pm_deg"] == pytest.approx(expected_margin(1e3), abs=0.5)
    assert values[f"pm_{worst}_deg"] == values["pm_deg"]


def test_every_loop_of_the_top_is_listed():
    print("checking the list of loops")
    for loop in ("servo", "vcn", "regulator", "converter", "trim"):
        for level in ("low", "mid", "high"):
            assert f"{loop}_{level}" in LOOPS
    for loop in ("cm", "offset"):
        for mode in ("released", "fast"):
            for level in ("low", "high"):
                assert f"{loop}_{mode}_{level}" in LOOPS


def test_missing_loop_fails(tmp_path):
    print("running the post script with one loop's files missing")
    for name in LOOPS[1:]:
        write_loop(tmp_path, name, 1e5)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in figures(result.stdout)
    assert LOOPS[0] in result.stdout + result.stderr


def test_garbled_file_fails(tmp_path):
    print("running the post script with a garbled file")
    for name in LOOPS:
        write_loop(tmp_path, name, 1e5)
    (tmp_path / f"loop_{LOOPS[3]}_i.dat").write_text("frequency i_probe i_probe\n1e1 nan-ish 0\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in figures(result.stdout)
