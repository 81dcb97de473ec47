"""Gain settling after control steps"""

import numpy as np
import pytest

from vga_measure.control_step import step_settling

FREQ = 50e6
PERIOD = 1 / FREQ
FIRST_EDGE = 0.3e-6
SEGMENT = 0.8e-6
GAIN_DB = {0.1: 4.0, 0.5: 12.0, 0.9: 20.0}


def record(levels, taus, sign=1.0, amplitude=0.005):
    """Build a record whose gain in dB settles exponentially after each edge."""
    edges = FIRST_EDGE + SEGMENT * np.arange(len(levels) - 1)
    t = np.arange(0, edges[-1] + SEGMENT + 0.05e-9, 0.1e-9)
    gain_db = np.full_like(t, sign * GAIN_DB[levels[0]])
    control = np.full_like(t, levels[0])
    for k, (edge, tau) in enumerate(zip(edges, taus)):
        start_db = sign * GAIN_DB[levels[k]]
        final_db = sign * GAIN_DB[levels[k + 1]]
        after = t >= edge
        gain_db[after] = final_db + (start_db - final_db) * np.exp(-(t[after] - edge) / tau)
        control[after] = levels[k + 1]
    vin = amplitude * np.sin(2 * np.pi * FREQ * t)
    vout = 10 ** (gain_db / 20) * amplitude * np.sin(2 * np.pi * FREQ * t + 0.7)
    return t, vin, vout, edges, control


def expected_settle(change_db, tau):
    """Start of the first half-period window whose centre lies past the 0.5 dB point."""
    crossing = tau * np.log(abs(change_db) / 0.5)
    return np.ceil((crossing - PERIOD / 2) / (PERIOD / 2)) * PERIOD / 2


@pytest.mark.parametrize("tau", [50e-9, 100e-9])
def test_exponential_step_gives_known_time(tau):
    print(f"control step: 8 dB rise, tau {tau * 1e9:.0f} ns")
    levels = [0.1, 0.5]
    t, vin, vout, edges, control = record(levels, [tau])
    result = step_settling(t, vin, vout, FREQ, edges, levels, control)
    step = result["steps"][0]
    assert step["settle_s"] == pytest.approx(expected_settle(8.0, tau), abs=PERIOD / 2 + 1e-12)
    assert step["initial_db"] == pytest.approx(4.0, abs=0.01)
    assert step["final_db"] == pytest.approx(12.0, abs=0.01)
    assert result["time_s"] == step["settle_s"]


def test_falling_step_gives_known_time():
    levels = [0.9, 0.1]
    t, vin, vout, edges, control = record(levels, [60e-9])
    result = step_settling(t, vin, vout, FREQ, edges, levels, control)
    assert result["time_s"] == pytest.approx(expected_settle(16.0, 60e-9), abs=PERIOD / 2 + 1e-12)


@pytest.mark.parametrize("taus, worst", [([30e-9, 100e-9], 1), ([100e-9, 30e-9], 0)])
def test_slowest_step_wins_in_either_order(taus, worst):
    print(f"control step: taus {taus}, slowest is step {worst}")
    levels = [0.1, 0.9, 0.5]
    t, vin, vout, edges, control = record(levels, taus)
    result = step_settling(t, vin, vout, FREQ, edges, levels, control)
    times = [step["settle_s"] for step in result["steps"]]
    assert result["worst"] == worst
    assert result["time_s"] == max(times)
    assert times[worst] > 2 * times[1 - worst]


def test_six_transitions():
    levels = [0.1, 0.5, 0.9, 0.5, 0.1, 0.9, 0.1]
    t, vin, vout, edges, control = record(levels, [30e-9, 40e-9, 50e-9, 60e-9, 70e-9, 45e-9])
    result = step_settling(t, vin, vout, FREQ, edges, levels, control)
    assert len(result["steps"]) == 6
    assert result["worst"] == 4
    assert [step["to_level"] for step in result["steps"]] == levels[1:]


def test_swapped_levels_raise():
    print("control step: levels given in the wrong order")
    t, vin, vout, edges, _ = record([0.1, 0.9, 0.5], [40e-9, 40e-9])
    with pytest.raises(ValueError, match="against the control"):
        step_settling(t, vin, vout, FREQ, edges, [0.1, 0.5, 0.9])


def test_inverted_gain_law_raises():
    levels = [0.1, 0.5]
    t, vin, vout, edges, _ = record(levels, [40e-9], sign=-1.0)
    with pytest.raises(ValueError, match="against the control"):
        step_settling(t, vin, vout, FREQ, edges, levels)


def test_edge_in_the_wrong_place_raises():
    levels = [0.1, 0.5, 0.9]
    t, vin, vout, edges, _ = record(levels, [40e-9, 40e-9])
    late = edges + np.array([0.0, 0.3e-6])
    with pytest.raises(ValueError, match="still moves"):
        step_settling(t, vin, vout, FREQ, late, levels)


def test_control_record_mismatch_raises():
    levels = [0.1, 0.5, 0.9]
    t, vin, vout, edges, control = record(levels, [40e-9, 40e-9])
    with pytest.raises(ValueError, match="control at the end"):
        step_settling(t, vin, vout, FREQ, edges, levels, control * 1.2 / 1.08)


def test_segment_still_moving_raises():
    print("control step: tau of 200 ns in a 0.8 us segment")
    levels = [0.1, 0.9]
    t, vin, vout, edges, _ = record(levels, [200e-9])
    with pytest.raises(ValueError, match="still moves"):
        step_settling(t, vin, vout, FREQ, edges, levels)


def test_small_step_raises():
    levels = [0.1, 0.5]
    t, vin, vout, edges, _ = record(levels, [40e-9])
    with pytest.raises(ValueError, match="only"):
        step_settling(t, vin, vout, FREQ, edges, levels, min_step_db=10.0)


def test_garbled_or_missing_input_raises():
    levels = [0.1, 0.5, 0.9]
    t, vin, vout, edges, control = record(levels, [40e-9, 40e-9])
    bad_calls = [
        (None, vin, vout, edges, levels),
        (t, None, vout, edges, levels),
        (t, vin, vout[:-5], edges, levels),
        (t, vin, np.where(t > 1e-6, np.nan, vout), edges, levels),
        (t[::-1], vin, vout, edges, levels),
        (t, vin, vout, None, levels),
        (t, vin, vout, edges, levels[:2]),
        (t, vin, vout, edges[::-1], levels),
        (t, vin, vout, edges + 1e-6, levels),
        (t, vin, vout, edges, [0.1, 0.5, 0.5]),
        (t, vin, vout, edges, ["0.1", "0.5", "0.9"]),
        (t, vin * 0, vout, edges, levels),
        (t, vin, vout * 0, edges, levels),
    ]
    for args in bad_calls:
        with pytest.raises(ValueError):
            step_settling(*args[:3], FREQ, *args[3:])
    with pytest.raises(ValueError):
        step_settling(t, vin, vout, 0.0, edges, levels)
    with pytest.raises(ValueError):
        step_settling(t, vin, vout, FREQ, edges, levels, control[:-1])
