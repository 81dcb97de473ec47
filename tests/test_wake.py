"""Wake-up time"""

import numpy as np
import pytest

from vga_measure.wake import wake_time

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
