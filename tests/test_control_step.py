"""Gain settling after control steps"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vga_measure.control_step import slowest_step, step_settling

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "control_step_post.py"
FREQ = 25e6
PERIOD = 1 / FREQ
EDGE = 0.2e-6
LENGTH = 3.0e-6
GAIN_DB = {0.1: 4.0, 0.5: 12.0, 0.9: 20.0}


def record(start, target, tau, sign=1.0, start_offset_db=0.0, final_offset_db=0.0, step=0.5e-9,
           supply=1.2, amplitude=0.005):
    """Build a record whose gain in dB settles exponentially after the edge."""
    t = np.arange(0, LENGTH + step / 2, step)
    start_db = sign * GAIN_DB[start] + start_offset_db
    final_db = sign * GAIN_DB[target] + final_offset_db
    after = t >= EDGE
    gain_db = np.full_like(t, start_db)
    gain_db[after] = final_db + (start_db - final_db) * np.exp(-(t[after] - EDGE) / tau)
    scale = supply / 1.2
    control = np.where(after, target * scale, start * scale)
    vin = amplitude * np.sin(2 * np.pi * FREQ * t)
    vout = 10 ** (gain_db / 20) * amplitude * np.sin(2 * np.pi * FREQ * t + 0.7) + 0.01
    return t, vin, vout, control


def settle(start, target, tau, **options):
    t, vin, vout, control = record(start, target, tau, **options)
    return step_settling(t, vin, vout, FREQ, EDGE, (start, target), (GAIN_DB[start], GAIN_DB[target]),
                         control)


def expected_settle(change_db, tau):
    """Start of the first half-period window whose centre lies past the 0.5 dB point."""
    crossing = tau * np.log(abs(change_db) / 0.5)
    return np.ceil((crossing - PERIOD / 2) / (PERIOD / 2)) * PERIOD / 2


@pytest.mark.parametrize("tau", [50e-9, 100e-9])
def test_rising_step_gives_known_time(tau):
    print(f"control step: 8 dB rise, tau {tau * 1e9:.0f} ns")
    result = settle(0.1, 0.5, tau)
    assert result["settle_s"] == pytest.approx(expected_settle(8.0, tau), abs=PERIOD / 2 + 1e-12)
    assert result["start_error_db"] == pytest.approx(0.0, abs=0.01)
    assert result["end_error_db"] == pytest.approx(0.0, abs=0.01)
    assert -8.0 < result["peak_error_db"] < -4.0


def test_falling_step_gives_known_time():
    print("control step: 16 dB fall, tau 60 ns")
    result = settle(0.9, 0.1, 60e-9)
    assert result["settle_s"] == pytest.approx(expected_settle(16.0, 60e-9), abs=PERIOD / 2 + 1e-12)
    assert 8.0 < result["peak_error_db"] < 16.0


def test_slow_step_reads_past_two_microseconds():
    print("control step: 16 dB rise, tau 650 ns, settled near 2.25 us")
    result = settle(0.1, 0.9, 650e-9)
    assert result["settle_s"] == pytest.approx(expected_settle(16.0, 650e-9), abs=PERIOD / 2 + 1e-12)
    assert result["settle_s"] > 2.2e-6


def test_supply_scaled_levels():
    print("control step: levels scaled to a 1.08 V supply")
    t, vin, vout, control = record(0.5, 0.9, 80e-9, supply=1.08)
    result = step_settling(t, vin, vout, FREQ, EDGE, (0.45, 0.81), (12.0, 20.0), control)
    assert result["settle_s"] == pytest.approx(expected_settle(8.0, 80e-9), abs=PERIOD / 2 + 1e-12)


@pytest.mark.parametrize("taus, worst", [([40e-9, 200e-9], 1), ([200e-9, 40e-9], 0)])
def test_slowest_step_wins_in_either_order(taus, worst):
    print(f"control step: taus {taus}, slowest is step {worst}")
    times = [settle(0.1, 0.9, tau)["settle_s"] for tau in taus]
    assert slowest_step(times) == worst
    assert times[worst] > 3 * times[1 - worst]


def test_never_settling_step_raises():
    print("control step: tau of 2 us in a 2.8 us record")
    with pytest.raises(ValueError, match="still .* at the end of the record"):
        settle(0.1, 0.9, 2e-6)


def test_step_settling_to_another_gain_raises():
    print("control step: the gain settles 0.8 dB below its settled value")
    with pytest.raises(ValueError, match="still -0.80 dB off"):
        settle(0.5, 0.9, 50e-9, final_offset_db=-0.8)


def test_step_settling_at_the_end_raises():
    print("control step: within 0.5 dB only in the last 0.1 us")
    crossing = LENGTH - EDGE - 0.1e-6
    with pytest.raises(ValueError, match="only for the last"):
        settle(0.1, 0.9, crossing / np.log(16.0 / 0.5))


@pytest.mark.parametrize("offset_db", [0.3, -0.3])
def test_unsettled_start_raises(offset_db):
    print(f"control step: start {offset_db:+} dB off its settled gain")
    with pytest.raises(ValueError, match="does not start settled"):
        settle(0.1, 0.5, 50e-9, start_offset_db=offset_db)


def test_swapped_settled_gains_raise():
    print("control step: settled gains given in the wrong order")
    t, vin, vout, control = record(0.1, 0.5, 50e-9)
    with pytest.raises(ValueError, match="against the control"):
        step_settling(t, vin, vout, FREQ, EDGE, (0.1, 0.5), (12.0, 4.0), control)


def test_swapped_levels_raise():
    t, vin, vout, _ = record(0.1, 0.5, 50e-9)
    with pytest.raises(ValueError, match="against the control"):
        step_settling(t, vin, vout, FREQ, EDGE, (0.5, 0.1), (4.0, 12.0))


def test_inverted_gain_law_raises():
    t, vin, vout, _ = record(0.1, 0.5, 50e-9, sign=-1.0)
    with pytest.raises(ValueError, match="against the control"):
        step_settling(t, vin, vout, FREQ, EDGE, (0.1, 0.5), (-4.0, -12.0))


def test_late_edge_raises():
    print("control step: edge given 0.3 us late")
    t, vin, vout, _ = record(0.1, 0.5, 50e-9)
    with pytest.raises(ValueError, match="does not start settled"):
        step_settling(t, vin, vout, FREQ, EDGE + 0.3e-6, (0.1, 0.5), (4.0, 12.0))


def test_early_edge_raises():
    t, vin, vout, control = record(0.1, 0.5, 50e-9)
    with pytest.raises(ValueError, match="midway"):
        step_settling(t, vin, vout, FREQ, EDGE - 0.1e-6, (0.1, 0.5), (4.0, 12.0), control)


def test_control_record_mismatch_raises():
    t, vin, vout, control = record(0.1, 0.5, 50e-9)
    with pytest.raises(ValueError, match="control before the edge"):
        step_settling(t, vin, vout, FREQ, EDGE, (0.1, 0.5), (4.0, 12.0), control * 1.2 / 1.08)


def test_small_step_raises():
    t, vin, vout, _ = record(0.1, 0.5, 50e-9)
    with pytest.raises(ValueError, match="only"):
        step_settling(t, vin, vout, FREQ, EDGE, (0.1, 0.5), (4.0, 12.0), min_step_db=10.0)


def test_garbled_or_missing_input_raises():
    t, vin, vout, control = record(0.1, 0.5, 50e-9)
    levels, gains = (0.1, 0.5), (4.0, 12.0)
    bad_calls = [
        (None, vin, vout, EDGE, levels, gains),
        (t, None, vout, EDGE, levels, gains),
        (t, vin, vout[:-5], EDGE, levels, gains),
        (t, vin, np.where(t > 1e-6, np.nan, vout), EDGE, levels, gains),
        (t[::-1], vin, vout, EDGE, levels, gains),
        (t, vin, vout, None, levels, gains),
        (t, vin, vout, LENGTH, levels, gains),
        (t, vin, vout, 0.01e-6, levels, gains),
        (t, vin, vout, EDGE, (0.1,), gains),
        (t, vin, vout, EDGE, (0.1, 0.5, 0.9), gains),
        (t, vin, vout, EDGE, (0.5, 0.5), gains),
        (t, vin, vout, EDGE, ("0.1", "0.5"), gains),
        (t, vin, vout, EDGE, levels, None),
        (t, vin * 0, vout, EDGE, levels, gains),
        (t, vin, vout * 0, EDGE, levels, gains),
    ]
    for args in bad_calls:
        with pytest.raises(ValueError):
            step_settling(*args[:3], FREQ, *args[3:])
    with pytest.raises(ValueError):
        step_settling(t, vin, vout, 0.0, EDGE, levels, gains)
    with pytest.raises(ValueError):
        step_settling(t, vin, vout, FREQ, EDGE, levels, gains, control[:-1])
    for times in ([], None, [1e-6, np.nan], [1e-6, -1e-7], ["1e-6"]):
        with pytest.raises(ValueError):
            slowest_step(times)


# Post script on a synthetic run folder
STEPS = ((0.1, 0.5, 60e-9), (0.5, 0.9, 150e-9), (0.9, 0.5, 40e-9), (0.5, 0.1, 50e-9),
         (0.1, 0.9, 300e-9), (0.9, 0.1, 70e-9))


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, supply=1.08, taus=None):
    """Write the three settled gains and the six step records of one run."""
    for level, gain_db in GAIN_DB.items():
        write_table(folder / f"control_step_ac_{level * 10:02.0f}.dat",
                    {"frequency": np.array([FREQ]), "gain_db": np.array([gain_db])})
    for k, (start, target, tau) in enumerate(STEPS):
        tau = taus[k] if taus else tau
        t, vin, vout, control = record(start, target, tau, step=2e-9, supply=supply)
        write_table(folder / f"control_step_{start * 10:02.0f}_{target * 10:02.0f}.dat",
                    {"time": t, "vin_diff": vin, "vout_diff": vout, "control": control,
                     "supply": np.full_like(t, supply)})


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, _, value in
            (line.partition(" = ") for line in output.splitlines() if " = " in line)}


def test_post_prints_every_step_and_the_slowest(tmp_path):
    print("control_step_post: six steps at 1.08 V, slowest 0.1 to 0.9 V")
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for start, target, tau in STEPS:
        change_db = GAIN_DB[target] - GAIN_DB[start]
        name = f"step_{start * 10:02.0f}_{target * 10:02.0f}_us"
        assert values[name] == pytest.approx(expected_settle(change_db, tau) * 1e6, abs=0.021)
    assert values["time_us"] == values["step_01_09_us"]
    assert values["time_us"] == max(value for name, value in values.items() if name.startswith("step_"))


def test_post_fails_on_a_step_that_never_settles(tmp_path):
    print("control_step_post: 0.5 to 0.9 V with tau 2 us")
    write_run(tmp_path, taus=[60e-9, 2e-6, 40e-9, 50e-9, 300e-9, 70e-9])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "0.5 to 0.9 V not timed" in result.stderr
    assert "time_us" not in result.stdout


def test_post_fails_on_a_missing_record(tmp_path):
    print("control_step_post: no 0.9 to 0.1 V record")
    write_run(tmp_path)
    (tmp_path / "control_step_09_01.dat").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "0.9 to 0.1 V not timed" in result.stderr
    assert "time_us" not in result.stdout


def test_post_fails_on_a_garbled_settled_gain(tmp_path):
    print("control_step_post: settled gain file without numbers")
    write_run(tmp_path)
    (tmp_path / "control_step_ac_05.dat").write_text("frequency gain_db\n2.5e7 nan\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no settled gain at 0.5 V" in result.stderr
    assert "time_us" not in result.stdout
