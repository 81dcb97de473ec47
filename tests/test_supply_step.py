"""Gain settling after a supply step"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vga_measure.supply_step import supply_step_settling

ROOT = Path(__file__).resolve().parent.parent
FREQ = 10e6
T_STEP = 0.3e-6
STEP_V = 0.1
GAIN_OLD_DB, GAIN_NEW_DB = 2.0, 3.0
TAU = 0.2e-6


def window_peak(kick_db, tau=TAU):
    """Mean of the decaying kick over the first one-period window."""
    period = 1 / FREQ
    return kick_db * tau / period * (1 - np.exp(-period / tau))


def record(kick_db=3.0, tau=TAU, end=2.8e-6, offset_db=0.0, step_v=STEP_V, old_db=GAIN_OLD_DB):
    """Tone record whose gain jumps by kick_db at the step and decays to the new gain."""
    t = np.arange(0, end + 1e-12, 2.5e-9)
    vin = 5e-3 * np.sin(2 * np.pi * FREQ * t)
    after = t >= T_STEP
    deviation = np.where(after, kick_db * np.exp(-(t - T_STEP) / tau) + offset_db, 0.0)
    gain_db = np.where(after, GAIN_NEW_DB + deviation, old_db)
    vout = 5e-3 * 10 ** (gain_db / 20) * np.sin(2 * np.pi * FREQ * t + 0.3) + 0.02
    supply = 1.08 + step_v * np.clip((t - T_STEP) / 10e-9, 0, 1)
    return t, vin, vout, supply


def settle(*signals, step_v=STEP_V, **options):
    return supply_step_settling(*signals, FREQ, T_STEP, step_v, GAIN_OLD_DB, GAIN_NEW_DB, **options)


def test_decay_time_and_peak():
    print("timing a 3 dB kick decaying with 0.2 us")
    result = settle(*record())
    expected = TAU * np.log(3.0 / 0.5)
    assert result["settle_s"] == pytest.approx(expected, abs=0.1e-6)
    assert result["peak_db"] == pytest.approx(window_peak(3.0), abs=0.3)
    assert abs(result["before_db"]) < 0.01


def test_slower_decay_takes_longer():
    print("timing a 0.4 us decay against a 0.2 us one")
    fast = settle(*record(tau=0.2e-6))["settle_s"]
    slow = settle(*record(tau=0.4e-6))["settle_s"]
    assert slow == pytest.approx(2 * fast, rel=0.25)


def test_negative_kick_keeps_its_sign():
    print("timing a -3 dB kick")
    result = settle(*record(kick_db=-3.0))
    assert result["settle_s"] == pytest.approx(TAU * np.log(6.0), abs=0.1e-6)
    assert result["peak_db"] == pytest.approx(window_peak(-3.0), abs=0.3)


def test_step_down():
    print("timing a step down")
    result = settle(*record(step_v=-0.1), step_v=-0.1)
    assert result["settle_s"] == pytest.approx(TAU * np.log(6.0), abs=0.1e-6)


def test_gain_never_back_fails():
    print("checking a gain that stays 0.8 dB off")
    with pytest.raises(ValueError, match="never back"):
        settle(*record(offset_db=0.8))


def test_late_settling_fails():
    print("checking a record that ends soon after the gain is back")
    with pytest.raises(ValueError, match="before the end of the record"):
        settle(*record(tau=0.6e-6, end=1.7e-6))


def test_wrong_supply_step_fails():
    print("checking the supply step's direction and presence")
    with pytest.raises(ValueError, match="supply moves by"):
        settle(*record(step_v=-0.1))
    with pytest.raises(ValueError, match="supply moves by"):
        settle(*record(step_v=0.0))


def test_gain_before_step_off_reference_fails():
    print("checking the gain before the step against the small-signal gain")
    with pytest.raises(ValueError, match="before the step"):
        settle(*record(old_db=GAIN_OLD_DB + 0.3))


def test_garbled_input_fails():
    print("checking missing and non-finite records")
    t, vin, vout, supply = record()
    vout[100] = np.nan
    with pytest.raises(ValueError):
        settle(t, vin, vout, supply)
    with pytest.raises(ValueError):
        settle(t, None, vout, supply)


def write_level(folder, name, tau, gain_new_db=GAIN_NEW_DB):
    t, vin, vout, supply = record(tau=tau)
    rows = "\n".join(f"{a:.9e} {b:.9e} {c:.9e} {d:.9e}" for a, b, c, d in zip(t, vin, vout, supply))
    (folder / f"supply_step_{name}.dat").write_text("time vin_diff vout_diff supply\n" + rows + "\n")
    (folder / f"supply_step_{name}_old.dat").write_text(f"frequency gain_db\n1e7 {GAIN_OLD_DB}\n")
    (folder / f"supply_step_{name}_new.dat").write_text(f"frequency gain_db\n1e7 {gain_new_db}\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.08")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "supply_step_post.py")],
                          env=environment, capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in output.splitlines() if " = " in line}


@pytest.mark.parametrize("taus", [(0.2e-6, 0.4e-6), (0.4e-6, 0.2e-6)])
def test_post_prints_the_worse_level(tmp_path, taus):
    print(f"running the post script with decays of {taus[0]:g} and {taus[1]:g} s")
    write_level(tmp_path, "low", taus[0])
    write_level(tmp_path, "high", taus[1])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["time_us"] == max(values["time_low_us"], values["time_high_us"])
    assert values["time_us"] == pytest.approx(0.4 * np.log(6.0), abs=0.1)


def test_post_fails_without_a_level(tmp_path):
    print("running the post script with one level missing")
    write_level(tmp_path, "low", TAU)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "time_us" not in result.stdout


def test_post_fails_when_the_gain_is_never_back(tmp_path):
    print("running the post script on a gain that stays 0.8 dB off")
    write_level(tmp_path, "low", TAU, gain_new_db=GAIN_NEW_DB - 0.8)
    write_level(tmp_path, "high", TAU)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "never back" in result.stderr
    assert "time_us" not in result.stdout
