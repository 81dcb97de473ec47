"""Gain settling after a supply step"""

import numpy as np

from .checks import number
from .sine import check_record, fit_sine

STEP_TOL_V = 0.005
REFERENCE_TOL_DB = 0.1
WINDOWS_PER_PERIOD = 10


def window_gains(t, vin_diff, vout_diff, freq, start, end):
    """Return the start times and gains in dB of one-period windows from start to end.

    The windows step by a tenth of a period, and the last one ends at end.
    """
    period = 1.0 / freq
    spacing = period / WINDOWS_PER_PERIOD
    count = int(np.floor((end - start) / spacing + 1e-9)) - WINDOWS_PER_PERIOD + 1
    if count < 1:
        raise ValueError(f"segment {start:g} to {end:g} s is shorter than one period")
    starts = list(start + spacing * np.arange(count))
    if end - period - starts[-1] > 1e-6 * period:
        starts.append(end - period)
    gains = []
    for window_start in starts:
        vin = fit_sine(t, vin_diff, freq, window_start, window_start + period)
        vout = fit_sine(t, vout_diff, freq, window_start, window_start + period)
        if vin["amplitude"] <= 0 or vout["amplitude"] <= 0:
            raise ValueError(f"no signal in the window at {window_start:g} s")
        gains.append(20.0 * np.log10(vout["amplitude"] / vin["amplitude"]))
    return np.array(starts), np.array(gains)


def supply_step_settling(t, vin_diff, vout_diff, supply, freq, t_step, step_v,
                         gain_old_db, gain_new_db, tol_db=0.5, hold_s=0.5e-6):
    """Return settle_s, peak_db and before_db of a supply-step record.

    The supply must sit at its old level before t_step and within STEP_TOL_V
    of old + step_v over the last period. The one-period windows that end
    before t_step must hold the small-signal gain at the old supply,
    gain_old_db, within REFERENCE_TOL_DB. From t_step on, windows step by a
    tenth of a period, and settle_s is the start of the earliest window from which
    every window holds its gain within tol_db of gain_new_db, the small-signal
    gain at the new supply, less t_step. The record must go on for hold_s
    after that. peak_db is the largest deviation from gain_new_db, with its
    sign, and before_db the transient gain before the step less gain_old_db.
    """
    t, vin_diff = check_record(t, vin_diff, "vin_diff")
    _, vout_diff = check_record(t, vout_diff, "vout_diff")
    _, supply = check_record(t, supply, "supply")
    freq = number("freq", freq, positive=True)
    t_step = number("t_step", t_step)
    step_v = number("step_v", step_v)
    gain_old_db = number("gain_old_db", gain_old_db)
    gain_new_db = number("gain_new_db", gain_new_db)
    tol_db = number("tol_db", tol_db, positive=True)
    hold_s = number("hold_s", hold_s, positive=True)
    period = 1.0 / freq
    if step_v == 0:
        raise ValueError("step_v must not be zero")
    if not t[0] + period <= t_step <= t[-1] - hold_s - period:
        raise ValueError("t_step leaves less than a period before it or less than hold_s after it")

    # Check the supply step
    before = t < t_step
    last = t >= t[-1] - period
    old_v = float(np.mean(supply[before]))
    new_v = float(np.mean(supply[last]))
    if np.ptp(supply[before]) > STEP_TOL_V:
        raise ValueError("the supply moves before the step")
    if abs(new_v - old_v - step_v) > STEP_TOL_V:
        raise ValueError(f"the supply moves by {new_v - old_v:+.4f} V, expected {step_v:+.4f} V")

    # Check the gain before the step against the small-signal gain
    _, gains_before = window_gains(t, vin_diff, vout_diff, freq, t[0], t_step)
    before_db = float(gains_before[-1] - gain_old_db)
    if abs(before_db) > REFERENCE_TOL_DB:
        raise ValueError(f"the gain before the step is {before_db:+.3f} dB off the small-signal gain "
                         f"at the old supply, more than {REFERENCE_TOL_DB:g} dB")

    # Time the return into the band
    starts, gains = window_gains(t, vin_diff, vout_diff, freq, t_step, t[-1])
    deviation = gains - gain_new_db
    if abs(deviation[-1]) > tol_db:
        raise ValueError(f"the gain is never back within {tol_db:g} dB of its value at the new "
                         f"supply: {deviation[-1]:+.2f} dB off at the end of the record")
    outside = np.flatnonzero(np.abs(deviation) > tol_db)
    settled_from = starts[outside[-1] + 1] if outside.size else t_step
    if t[-1] - settled_from < hold_s:
        raise ValueError(f"the gain is back within {tol_db:g} dB only {t[-1] - settled_from:.3g} s "
                         f"before the end of the record, less than {hold_s:g} s")
    worst = int(np.argmax(np.abs(deviation)))

    return {"settle_s": float(settled_from - t_step), "peak_db": float(deviation[worst]),
            "before_db": before_db}
