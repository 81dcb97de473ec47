"""Double-injection loop gain"""

import shutil
import subprocess

import numpy as np
import pytest

from vga_measure.dataio import read_table
from vga_measure.loop import loop_gain_double_injection, phase_margin

GM1, R1, C1 = 1e-3, 100e3, 159.15e-12
GM2, R2, C2 = 1e-3, 20e3, 0.8e-12
RIN, CIN = 20e3, 0.8e-12

# The probe breaks the loop between drv and rcv, which both carry a load.
DECK = f"""two-pole loop with a probe
G1 n1 0 rcv 0 {GM1}
R1 n1 0 {R1}
C1 n1 0 {C1}
G2 0 drv n1 0 {GM2}
R2 drv 0 {R2}
C2 drv 0 {C2}
Rin rcv 0 {RIN}
Cin rcv 0 {CIN}
Vp drv rcv DC 0 AC 1
Ip 0 rcv DC 0 AC 0
.control
set wr_singlescale
set wr_vecnames
ac dec 50 10 10g
wrdata voltage_run.txt v(drv) v(rcv) i(vp)
alter @vp[acmag]=0
alter @ip[acmag]=1
ac dec 50 10 10g
wrdata current_run.txt v(drv) v(rcv) i(vp)
.endc
.end
"""


def impedance(resistance, capacitance, freq):
    return resistance / (1 + 2j * np.pi * freq * resistance * capacitance)


def exact_loop_gain(freq):
    load = 1 / (1 / impedance(R2, C2, freq) + 1 / impedance(RIN, CIN, freq))
    return GM1 * impedance(R1, C1, freq) * GM2 * load


def exact_phase_margin():
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(exact_loop_gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + np.degrees(np.angle(exact_loop_gain(low))), low


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not installed"
    folder = tmp_path_factory.mktemp("loop")
    (folder / "loop.sp").write_text(DECK)
    print("running ngspice on the two-pole loop")
    result = subprocess.run([ngspice, "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_table(folder / "voltage_run.txt"), read_table(folder / "current_run.txt")


def test_double_injection_matches_the_loop(runs):
    voltage_run, current_run = runs
    freq = voltage_run["frequency"].real
    loop_gain = loop_gain_double_injection(voltage_run["v(drv)"], voltage_run["v(rcv)"],
                                           current_run["i(vp)"])
    exact = exact_loop_gain(freq)
    useful = np.abs(exact) > 1e-3
    assert np.count_nonzero(useful) > 300
    assert np.max(np.abs(loop_gain[useful] / exact[useful] - 1)) < 0.01
    assert loop_gain[0].real > 900


def test_single_injections_alone_are_wrong(runs):
    voltage_run, current_run = runs
    freq = voltage_run["frequency"].real
    exact = exact_loop_gain(freq)
    voltage_only = -voltage_run["v(drv)"] / voltage_run["v(rcv)"]
    current_only = -current_run["i(vp)"] / (current_run["i(vp)"] + 1)
    assert abs(voltage_only[0] / exact[0] - 1) > 0.5
    assert abs(current_only[0] / exact[0] - 1) > 0.5


def test_phase_margin_of_the_loop(runs):
    voltage_run, current_run = runs
    freq = voltage_run["frequency"].real
    loop_gain = loop_gain_double_injection(voltage_run["v(drv)"], voltage_run["v(rcv)"],
                                           current_run["i(vp)"])
    expected_pm, expected_ugf = exact_phase_margin()
    result = phase_margin(freq, loop_gain)
    assert 30 < expected_pm < 70
    assert result["pm_deg"] == pytest.approx(expected_pm, abs=1.0)
    assert result["ugf_hz"] == pytest.approx(expected_ugf, rel=0.01)
    assert result["dc_gain_db"] == pytest.approx(60.0, abs=0.01)


def test_single_pole_gives_ninety_degrees():
    freq = np.logspace(0, 8, 401)
    loop_gain = 1000 / (1 + 1j * freq / 1e3)
    result = phase_margin(freq, loop_gain)
    assert result["pm_deg"] == pytest.approx(90.06, abs=0.05)
    assert result["ugf_hz"] == pytest.approx(1e6, rel=1e-3)
    assert result["dc_gain_db"] == pytest.approx(60.0, abs=1e-3)


def test_phase_unwrapped_beyond_minus_180():
    freq = np.logspace(0, 8, 801)
    loop_gain = 1e4 / (1 + 1j * freq / 10) ** 3
    result = phase_margin(freq, loop_gain)
    ugf = 10 * np.sqrt(1e4 ** (2 / 3) - 1)
    assert result["ugf_hz"] == pytest.approx(ugf, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(180 - 3 * np.degrees(np.arctan(ugf / 10)), abs=0.2)
    assert result["pm_deg"] < 0


@pytest.mark.parametrize("loop_gain", [
    0.5 / (1 + 1j * np.logspace(0, 6, 61) / 1e3),
    1000 * np.ones(61),
    -1000 / (1 + 1j * np.logspace(0, 6, 61) / 1e3),
])
def test_phase_margin_refuses_bad_loops(loop_gain):
    with pytest.raises(ValueError):
        phase_margin(np.logspace(0, 6, 61), loop_gain)


def test_bad_input_raises():
    freq = np.logspace(0, 6, 61)
    good = 1000 / (1 + 1j * freq / 1e3)
    with pytest.raises(ValueError):
        phase_margin(freq[::-1], good)
    with pytest.raises(ValueError):
        phase_margin(freq[:-1], good)
    with pytest.raises(ValueError):
        phase_margin(freq, np.where(freq > 1e4, np.nan, good))
    with pytest.raises(ValueError):
        loop_gain_double_injection(good, good[:-1], good)
    with pytest.raises(ValueError):
        loop_gain_double_injection(good, np.zeros_like(good), good)
    with pytest.raises(ValueError):
        loop_gain_double_injection(good, good, good, inject_current=0)
    with pytest.raises(ValueError):
        loop_gain_double_injection(None, good, good)


def test_smallest_margin_in_both_orders():
    print("picking the smallest of unequal margins in both orders")
    from vga_measure.loop import smallest_margin
    assert smallest_margin({"servo_low": 48.0, "vcn_low": 61.0}) == ("servo_low", 48.0)
    assert smallest_margin({"vcn_low": 61.0, "servo_low": 48.0}) == ("servo_low", 48.0)
    with pytest.raises(ValueError):
        smallest_margin({})
    with pytest.raises(ValueError):
        smallest_margin({"servo_low": float("nan")})
