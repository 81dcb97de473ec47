"""Wake-up time"""

import numpy as np
import pytest

from vga_measure.wake import last_rise, ready_after_wake, ready_rise, wake_time

FREQ = 50e6
T_ENABLE = 100e-9
GAIN = 3.0


def record(segments, stop=1.5e-6, amplitude=0.01, drift_db_per_s=0.0):
    """Build a record whose gain and offset change at the given times."""
    t = np.arange(0, stop + 0.05e-9, 0.1e-9)
    gain = np.zeros_like(t)
    offset = np.zeros_like(t)
    for start, segment_gain, segment_offset in sorted(segments):
        gain[t >= start] = segment_gain
        offset[t >= start] = segment_offset
    gain = gain * 10 ** (drift_db_per_s * t / 20)
    vin = amplitude * np.sin(2 * np.pi * FREQ * t)
    vout = gain * amplitude * np.sin(2 * np.pi * FREQ * t + 1.0) + offset
    return t, vin, vout


def test_gain_step_gives_wake_time():
    t, vin, vout = record([(0, 0.0, 0.3), (T_ENABLE + 100e-9, GAIN / 2, 0.0),
                           (T_ENABLE + 305e-9, GAIN, 0.005)])
    result = wake_time(t, vin, vout, FREQ, T_ENABLE)
    assert result["wake_s"] == pytest.approx(310e-9, abs=1e-12)
    assert result["final_gain"] == pytest.approx(GAIN, rel=1e-3)
    assert result["final_gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.01)
    assert result["final_offset_v"] == pytest.approx(0.005, abs=1e-4)


def test_offset_settles_last():
    t, vin, vout = record([(0, GAIN, 0.3), (T_ENABLE + 200e-9, GAIN, 0.05),
                           (T_ENABLE + 405e-9, GAIN, -0.01)])
    result = wake_time(t, vin, vout, FREQ, T_ENABLE)
    assert result["wake_s"] == pytest.approx(410e-9, abs=1e-12)


@pytest.mark.parametrize("early, late", [(200e-9, 600e-9), (600e-9, 200e-9)])
def test_latest_failure_wins(early, late):
    t, vin, vout = record([(0, 0.0, 0.0), (T_ENABLE + 50e-9, GAIN, 0.0),
                           (T_ENABLE + early, GAIN / 3, 0.0), (T_ENABLE + early + 10e-9, GAIN, 0.0),
                           (T_ENABLE + late, GAIN, 0.1), (T_ENABLE + late + 10e-9, GAIN, 0.0)])
    result = wake_time(t, vin, vout, FREQ, T_ENABLE)
    assert result["wake_s"] == pytest.approx(610e-9, abs=1e-12)


def test_tolerances_are_used():
    t, vin, vout = record([(0, GAIN * 10 ** (-2.0 / 20), 0.0), (T_ENABLE + 300e-9, GAIN, 0.0)])
    assert wake_time(t, vin, vout, FREQ, T_ENABLE)["wake_s"] == pytest.approx(300e-9, abs=1e-12)
    relaxed = wake_time(t, vin, vout, FREQ, T_ENABLE, gain_tol_db=2.5)
    assert relaxed["wake_s"] == pytest.approx(0.0, abs=1e-12)


def test_offset_at_end_raises():
    t, vin, vout = record([(0, GAIN, 0.03)])
    with pytest.raises(ValueError, match="offset"):
        wake_time(t, vin, vout, FREQ, T_ENABLE)


def test_short_or_bad_record_raises():
    t, vin, vout = record([(0, GAIN, 0.0)], stop=170e-9)
    with pytest.raises(ValueError, match="periods"):
        wake_time(t, vin, vout, FREQ, T_ENABLE)
    t, vin, vout = record([(0, GAIN, 0.0)])
    with pytest.raises(ValueError):
        wake_time(t, vin, vout, FREQ, -1e-9)
    with pytest.raises(ValueError):
        wake_time(t, vin * 0, vout, FREQ, T_ENABLE)
    with pytest.raises(ValueError):
        wake_time(t, vin, vout[:-3], FREQ, T_ENABLE)
    with pytest.raises(ValueError):
        wake_time(t, vin, vout, 0.0, T_ENABLE)
    with pytest.raises(ValueError):
        wake_time(t, vin, np.where(t > 5e-7, np.inf, vout), FREQ, T_ENABLE)


def test_drifting_record_raises():
    print("wake: 0.15 dB drift over the last 0.5 us")
    t, vin, vout = record([(0, 0.0, 0.3), (T_ENABLE + 200e-9, GAIN, 0.0)],
                          drift_db_per_s=0.15 / 0.5e-6)
    with pytest.raises(ValueError, match="still moves"):
        wake_time(t, vin, vout, FREQ, T_ENABLE)


def test_slow_drift_passes():
    print("wake: 0.05 dB drift over the last 0.5 us")
    t, vin, vout = record([(0, 0.0, 0.3), (T_ENABLE + 200e-9, GAIN, 0.0)],
                          drift_db_per_s=0.05 / 0.5e-6)
    result = wake_time(t, vin, vout, FREQ, T_ENABLE)
    assert result["wake_s"] == pytest.approx(200e-9, abs=1e-12)
    assert 0.04 < result["drift_db"] < 0.05


def test_late_step_raises():
    t, vin, vout = record([(0, GAIN, 0.0), (1.3e-6, GAIN * 1.02, 0.0)])
    with pytest.raises(ValueError, match="still moves"):
        wake_time(t, vin, vout, FREQ, T_ENABLE)


def test_record_shorter_than_drift_span_raises():
    t, vin, vout = record([(0, GAIN, 0.0)], stop=0.5e-6)
    with pytest.raises(ValueError, match="drift span"):
        wake_time(t, vin, vout, FREQ, T_ENABLE)


READY_FREQ = 12.5e6
VDD = 1.08


def ready_record(wake_after_enable, ready_after_enable, stop=4.0e-6, step=1e-9):
    """Build a 12.5 MHz record that settles and a ready edge, each at its time after enable."""
    t = np.arange(0, stop + step / 2, step)
    vin = 0.005 * np.sin(2 * np.pi * READY_FREQ * t) + 0.01
    gain = np.where(t >= T_ENABLE + wake_after_enable, GAIN, GAIN / 2)
    vout = gain * 0.005 * np.sin(2 * np.pi * READY_FREQ * t + 0.5)
    edge = T_ENABLE + ready_after_enable
    ready = VDD * np.clip((t - edge) / 100e-12 + 0.5, 0, 1)
    supply = np.full_like(t, VDD)
    return t, vin, vout, ready, supply


def test_ready_rise_is_interpolated_at_half_supply():
    t = np.linspace(0, 1e-6, 101)
    ready = np.clip((t - 0.4e-6) / 0.2e-6, 0, 1) * VDD
    assert ready_rise(t, ready, np.full_like(t, VDD), 0.1e-6) == pytest.approx(0.5e-6, abs=1e-12)


@pytest.mark.parametrize("wake, ready, margin", [(1.6e-6, 1.84e-6, 0.24e-6),
                                                  (1.92e-6, 1.84e-6, -0.08e-6)])
def test_ready_after_wake_in_both_orders(wake, ready, margin):
    print(f"wake: settled {wake * 1e6:g} us and ready {ready * 1e6:g} us after enable")
    t, vin, vout, ready_level, supply = ready_record(wake, ready)
    result = ready_after_wake(t, vin, vout, ready_level, supply, READY_FREQ, T_ENABLE)
    assert result["wake_s"] == pytest.approx(wake, abs=1e-9)
    assert result["ready_s"] == pytest.approx(ready, abs=1e-11)
    assert result["ready_after_wake_s"] == pytest.approx(margin, abs=2e-9)


def test_slow_wake_before_ready_is_negative():
    print("wake: settled at 1.9 us, ready at 1.83 us at ss_cold")
    t, vin, vout, ready_level, supply = ready_record(1.9e-6, 1.83e-6)
    result = ready_after_wake(t, vin, vout, ready_level, supply, READY_FREQ, T_ENABLE)
    # The window from 1.88 us holds a quarter period of the old gain and passes
    assert result["wake_s"] == pytest.approx(1.88e-6, abs=1e-9)
    assert result["ready_after_wake_s"] == pytest.approx(-0.05e-6, abs=2e-9)


def test_ready_falling_or_missing_raises():
    t, vin, vout, ready_level, supply = ready_record(1.6e-6, 1.83e-6)
    with pytest.raises(ValueError, match="already high"):
        ready_rise(t, VDD - ready_level, supply, T_ENABLE)
    with pytest.raises(ValueError, match="never rises"):
        ready_rise(t, ready_level * 0, supply, T_ENABLE)
    with pytest.raises(ValueError, match="already high"):
        ready_rise(t, ready_level, supply, 3e-6)
    with pytest.raises(ValueError):
        ready_rise(t, None, supply, T_ENABLE)
    with pytest.raises(ValueError):
        ready_rise(t, ready_level[:-1], supply, T_ENABLE)
    with pytest.raises(ValueError):
        ready_rise(t, np.where(t > 1e-6, np.nan, ready_level), supply, T_ENABLE)
    with pytest.raises(ValueError, match="outside"):
        ready_rise(t, ready_level, supply, 5e-6)


def test_ready_glitch_or_late_fall_raises():
    t, vin, vout, ready_level, supply = ready_record(1.6e-6, 1.83e-6)
    glitch = np.where((t > 1.0e-6) & (t < 1.01e-6), VDD, ready_level)
    with pytest.raises(ValueError, match="changes 3 times"):
        ready_rise(t, glitch, supply, T_ENABLE)
    late_fall = np.where(t > 3.9e-6, 0.0, ready_level)
    with pytest.raises(ValueError, match="falls again"):
        ready_rise(t, late_fall, supply, T_ENABLE)


def test_moving_supply_raises():
    t, vin, vout, ready_level, supply = ready_record(1.6e-6, 1.83e-6)
    with pytest.raises(ValueError, match="supply moves"):
        ready_rise(t, ready_level, supply * (1 + 0.01 * (t > 2e-6)), T_ENABLE)


def creeping_record():
    """Build a record that comes to 0.6 dB below GAIN, then creeps to 0.3 dB below it."""
    return record([(0, 0.0, 0.3), (T_ENABLE + 200e-9, GAIN * 10 ** (-0.6 / 20), 0.0),
                   (T_ENABLE + 600e-9, GAIN * 10 ** (-0.3 / 20), 0.0)])


def test_settled_gain_replaces_the_end_of_the_record():
    print("wake: judged against the settled gain, 0.3 dB above the end of the record")
    t, vin, vout = creeping_record()
    by_end = wake_time(t, vin, vout, FREQ, T_ENABLE)
    assert by_end["wake_s"] == pytest.approx(200e-9, abs=1e-12)
    settled = wake_time(t, vin, vout, FREQ, T_ENABLE, settled_gain=GAIN)
    # The window from 590 ns holds half a period of each level and reads 0.45 dB below GAIN
    assert settled["wake_s"] == pytest.approx(590e-9, abs=1e-12)
    assert settled["final_gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=1e-9)
    assert settled["end_error_db"] == pytest.approx(-0.3, abs=0.005)
    assert settled["end_gain_db"] == pytest.approx(20 * np.log10(GAIN) - 0.3, abs=0.005)


def test_settled_gain_below_the_record():
    print("wake: judged against a settled gain 0.3 dB below the end of the record")
    t, vin, vout = record([(0, 0.0, 0.3), (T_ENABLE + 200e-9, GAIN * 10 ** (0.6 / 20), 0.0),
                           (T_ENABLE + 400e-9, GAIN, 0.0)])
    result = wake_time(t, vin, vout, FREQ, T_ENABLE, settled_gain=GAIN * 10 ** (-0.3 / 20))
    assert result["wake_s"] == pytest.approx(400e-9, abs=1e-12)
    assert result["end_error_db"] == pytest.approx(0.3, abs=0.005)


def test_settled_gain_skips_the_drift_check():
    print("wake: a record that still drifts 0.15 dB, judged against its settled gain")
    t, vin, vout = record([(0, 0.0, 0.3), (T_ENABLE + 200e-9, GAIN, 0.0)],
                          drift_db_per_s=0.15 / 0.5e-6)
    result = wake_time(t, vin, vout, FREQ, T_ENABLE, settled_gain=GAIN * 10 ** (0.35 / 20))
    assert 0.14 < result["drift_db"] < 0.16
    assert result["wake_s"] == pytest.approx(200e-9, abs=1e-12)


def test_record_that_ends_unsettled_raises():
    print("wake: the end of the record lies 0.7 dB from the settled gain")
    t, vin, vout = creeping_record()
    with pytest.raises(ValueError, match="no wake-up"):
        wake_time(t, vin, vout, FREQ, T_ENABLE, settled_gain=GAIN * 10 ** (0.4 / 20))
    with pytest.raises(ValueError, match="no wake-up"):
        wake_time(t, vin, vout, FREQ, T_ENABLE, settled_gain=GAIN * 10 ** (-0.9 / 20))


@pytest.mark.parametrize("bad", [0.0, -GAIN, np.nan, "high"])
def test_bad_settled_gain_raises(bad):
    t, vin, vout = creeping_record()
    with pytest.raises(ValueError, match="settled_gain"):
        wake_time(t, vin, vout, FREQ, T_ENABLE, settled_gain=bad)


def enable_record(edges, stop=2e-6, step=1e-9):
    """Build an en record that starts low and toggles at the given times, with 2 ns edges."""
    t = np.arange(0, stop + step / 2, step)
    level = np.zeros_like(t)
    for k, edge in enumerate(edges):
        ramp = np.clip((t - edge) / 2e-9 + 0.5, 0, 1)
        level = level + (ramp if k % 2 == 0 else -ramp)
    return t, VDD * level, np.full_like(t, VDD)


def test_last_rise_takes_the_second_enable():
    print("wake: en rises at 100 ns, falls at 400.5 ns and rises again at 500.25 ns")
    t, en, supply = enable_record([100e-9, 400.5e-9, 500.25e-9])
    assert last_rise(t, en, supply) == pytest.approx(500.25e-9, abs=1e-12)
    t, en, supply = enable_record([100.25e-9])
    assert last_rise(t, en, supply) == pytest.approx(100.25e-9, abs=1e-12)


def test_last_rise_needs_en_high_at_the_end():
    t, en, supply = enable_record([100e-9, 400e-9])
    with pytest.raises(ValueError, match="low at the end"):
        last_rise(t, en, supply)
    with pytest.raises(ValueError, match="never rises"):
        last_rise(t, np.full_like(t, VDD), supply)
    with pytest.raises(ValueError):
        last_rise(t, en[:-2], supply)
    with pytest.raises(ValueError, match="supply moves"):
        last_rise(t, en, supply * (1 + 0.01 * (t > 1e-6)))
