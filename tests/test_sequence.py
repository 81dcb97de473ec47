"""Sequencer record around the model"""

import numpy as np
import pytest

from vga_measure.sequence import crossings, judge_sequence, unknown_spans

VDD = 1.2
FREQ = 50e6
STEP = 0.2e-9
STOP = 5.6e-6
FIRST = 100e-9
FALL = 2.81e-6
SECOND = 2.86e-6
READY_DELAY = 1.825e-6
FAST_DELAY = 0.665e-6
GAIN = 8.0
AMPLITUDE = 0.005


def level(t, rises, falls, start_high=False, edge=100e-12):
    """Logic waveform from 0 to VDD with linear edges at the given times."""
    points = [(0.0, VDD if start_high else 0.0)]
    for when, rising in sorted([(x, True) for x in rises] + [(x, False) for x in falls]):
        points += [(when - edge / 2, 0.0 if rising else VDD), (when + edge / 2, VDD if rising else 0.0)]
    times, values = zip(*points)
    return np.interp(t, times, values)


def channel(t, settle_first, settle_second, offset=0.1):
    """Input and output of one channel that settles the given times after each enable."""
    vin = AMPLITUDE * np.sin(2 * np.pi * FREQ * t)
    gain = np.zeros_like(t)
    bias = np.zeros_like(t)
    for start, stop, settle in ((FIRST, FALL, settle_first), (SECOND, STOP + 1, settle_second)):
        on = (t >= start) & (t < stop)
        settled = on & (t >= start + settle)
        gain[on] = GAIN / 3
        bias[on] = offset
        gain[settled] = GAIN
        bias[settled] = 0.002
    return vin, gain * AMPLITUDE * np.sin(2 * np.pi * FREQ * t + 0.7) + bias


def record(ready_delay=READY_DELAY, fast_delay=FAST_DELAY, settles=None, reaction=0.2e-9,
           fast_reaction=0.2e-9, offset=0.1):
    """Record of a sequence with two enables and one en-low pulse."""
    settles = settles or {"top": (305e-9, 205e-9)}
    t = np.arange(0, STOP, STEP)
    table = {
        "time": t,
        "en": level(t, [FIRST, SECOND], [FALL]),
        "ready": level(t, [FIRST + ready_delay, SECOND + ready_delay], [FALL + reaction]),
        "fast": level(t, [FALL + fast_reaction], [FIRST + fast_delay, SECOND + fast_delay], start_high=True),
    }
    table["ready_logic"] = table["ready"].copy()
    table["fast_logic"] = table["fast"].copy()
    channels = {}
    for name, (first, second) in settles.items():
        table[f"vin_{name}"], table[f"vout_{name}"] = channel(t, first, second, offset)
        channels[name] = (f"vin_{name}", f"vout_{name}")
    return table, channels


def test_crossings_and_unknown_spans():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(t, v, 0.25, True) == pytest.approx([0.25])
    assert crossings(t, v, 0.25, False) == pytest.approx([2.75])
    assert unknown_spans(t, np.array([0.0, 0.6, 0.6, 0.6, 1.2]), 0.6, 0.06, 1.5) == [(1.0, 3.0)]
    assert unknown_spans(t, np.array([0.0, 0.6, 0.6, 0.0, 1.2]), 0.6, 0.06, 1.5) == []


def test_known_sequence_passes():
    table, channels = record()
    result = judge_sequence(table, channels, VDD, FREQ)
    print(result["failures"])
    assert result["failures"] == []
    assert result["unknown_outputs"] == 0
    first, second = result["enables"]
    assert first["ready_s"] == pytest.approx(READY_DELAY, abs=1e-12)
    assert second["ready_s"] == pytest.approx(READY_DELAY, abs=1e-12)
    assert first["settled_s"] == pytest.approx(330e-9, abs=1e-12)
    assert second["settled_s"] == pytest.approx(230e-9, abs=1e-12)


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_ready_before_settling_fails(offset):
    table, channels = record(settles={"top": (305e-9, 1.905e-6)}, offset=offset)
    result = judge_sequence(table, channels, VDD, FREQ)
    assert len(result["failures"]) == 1
    assert "second enable: ready rose" in result["failures"][0]
    assert result["enables"][1]["settled_s"] == pytest.approx(1.93e-6, abs=1e-12)


def test_half_delay_fails():
    table, channels = record(ready_delay=READY_DELAY / 2, settles={"top": (1.005e-6, 1.005e-6)})
    result = judge_sequence(table, channels, VDD, FREQ)
    assert len(result["failures"]) == 2


@pytest.mark.parametrize("late, early", [("bottom", "top"), ("top", "bottom")])
def test_last_channel_wins(late, early):
    table, channels = record(settles={late: (1.905e-6, 105e-9), early: (305e-9, 1.905e-6)})
    result = judge_sequence(table, channels, VDD, FREQ)
    first, second = result["enables"]
    assert first["last_channel"] == late
    assert second["last_channel"] == early
    assert first["settled_s"] == pytest.approx(1.93e-6, abs=1e-12)
    assert len(result["failures"]) == 2


def test_swapped_ready_edge_fails():
    table, channels = record()
    table["ready"] = VDD - table["ready"]
    failures = judge_sequence(table, channels, VDD, FREQ)["failures"]
    assert "first enable: ready rose 0 times, once expected" in failures
    assert any("first enable: ready fell" in failure for failure in failures)
    table, channels = record()
    table["ready"] = level(table["time"], [FALL], [FIRST + READY_DELAY, SECOND + READY_DELAY], start_high=True)
    result = judge_sequence(table, channels, VDD, FREQ)
    assert any("first enable: ready rose 0 times" in failure for failure in result["failures"])
    assert any("restart: ready was already low" in failure for failure in result["failures"])


def test_slow_restart_fails():
    table, channels = record(reaction=20e-9)
    failures = judge_sequence(table, channels, VDD, FREQ)["failures"]
    assert failures == ["restart: ready did not fall within 1 ns of en falling"]
    table, channels = record(fast_reaction=5e-9)
    failures = judge_sequence(table, channels, VDD, FREQ)["failures"]
    assert failures == ["restart: fast did not rise within 1 ns of en falling"]


def test_fast_after_ready_fails():
    table, channels = record(fast_delay=READY_DELAY + 100e-9)
    failures = judge_sequence(table, channels, VDD, FREQ)["failures"]
    assert len(failures) == 2
    assert all("after ready rose" in failure for failure in failures)


def test_unknown_output_is_counted():
    table, channels = record()
    t = table["time"]
    table["ready_logic"] = np.where((t > 3e-6) & (t < 3.01e-6), VDD / 2, table["ready_logic"])
    assert judge_sequence(table, channels, VDD, FREQ)["unknown_outputs"] == 1


def test_missing_or_garbled_record_fails():
    table, channels = record()
    for name in ("ready", "vout_top"):
        broken = dict(table)
        broken[name] = None
        with pytest.raises(ValueError):
            judge_sequence(broken, channels, VDD, FREQ)
    broken = dict(table)
    broken["fast"] = np.where(table["time"] > 1e-6, np.nan, table["fast"])
    with pytest.raises(ValueError):
        judge_sequence(broken, channels, VDD, FREQ)
    broken = dict(table)
    broken["en"] = table["en"][:-5]
    with pytest.raises(ValueError):
        judge_sequence(broken, channels, VDD, FREQ)
    broken = dict(table)
    broken["en"] = level(table["time"], [FIRST], [])
    with pytest.raises(ValueError, match="en rises"):
        judge_sequence(broken, channels, VDD, FREQ)
    with pytest.raises(ValueError):
        judge_sequence(table, {}, VDD, FREQ)
    with pytest.raises(ValueError):
        judge_sequence("time en ready", channels, VDD, FREQ)
