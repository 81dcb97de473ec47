"""Gain settling after control steps"""

import numpy as np

from .checks import number, series
from .sine import check_record, fit_sine

CONTROL_TOL_V = 0.01


def _windows(t, vin_diff, vout_diff, freq, start, end):
    """Return the start times and gains in dB of one-period windows from start to end.

    The windows step by half a period, and the last one ends at end.
    """
    period = 1.0 / freq
    count = int(np.floor((end - start) / (period / 2) + 1e-9)) - 1
    if count < 1:
        raise ValueError(f"segment {start:g} to {end:g} s is shorter than one period")
    starts = list(start + 0.5 * period * np.arange(count))
    if end - period - starts[-1] > 1e-6 * period:
        starts.append(end - period)
    gains = []
    for window_start in starts:
        vin = fit_sine(t, vin_diff, freq, window_start, window_start + period)
        vout = fit_sine(t, vout_diff, freq, window_start, window_start + period)
        if vin["amplitude"] <= 0:
            raise ValueError(f"no input signal in the window at {window_start:g} s")
        if vout["amplitude"] <= 0:
            raise ValueError(f"no output signal in the window at {window_start:g} s")
        gains.append(20.0 * np.log10(vout["amplitude"] / vin["amplitude"]))
    return np.array(starts), np.array(gains)


def _pair(name, values):
    pair = series(name, values, min_length=2)
    if pair.size != 2:
        raise ValueError(f"{name} must hold two values, the start's and the target's, got {pair.size}")
    return pair


def step_settling(t, vin_diff, vout_diff, freq, t_edge, levels, settled_db, control=None,
                  gain_tol_db=0.5, start_tol_db=0.1, hold_s=0.3e-6, min_step_db=1.0):
    """Return settle_s and the gain errors of one control-step record.

    levels holds the control voltage before and after the edge at t_edge, and
    settled_db the small-signal gain at each of them. The one-period window
    that ends at the edge must hold the starting gain within start_tol_db,
    which shows that the record starts settled. From the edge, one-period
    windows step by half a period, and settle_s is the start of the earliest
    window from which every window holds its gain within gain_tol_db of the
    target's settled gain, less t_edge. The gain must be in that band at the
    end of the record and have held it for hold_s, and the settled gains must
    move by at least min_step_db in the direction of the control. When the
    control record is given, it must sit within 10 mV of each level over the
    period before the edge and the last period of the record, and pass midway
    between them within a period of the edge.
    """
    t, vin_diff = check_record(t, vin_diff, "vin_diff")
    _, vout_diff = check_record(t, vout_diff, "vout_diff")
    freq = number("freq", freq, positive=True)
    t_edge = number("t_edge", t_edge)
    levels = _pair("levels", levels)
    settled_db = _pair("settled_db", settled_db)
    gain_tol_db = number("gain_tol_db", gain_tol_db, positive=True)
    start_tol_db = number("start_tol_db", start_tol_db, positive=True)
    hold_s = number("hold_s", hold_s, positive=True)
    min_step_db = number("min_step_db", min_step_db, positive=True)
    period = 1.0 / freq
    if levels[0] == levels[1]:
        raise ValueError("the start and target levels are the same, so there is no step")
    if not t[0] + period <= t_edge <= t[-1] - hold_s - period:
        raise ValueError(f"the edge at {t_edge:g} s leaves less than a period before it or less "
                         f"than {hold_s:g} s and a period after it")

    # Check the settled gains against the control
    change_db = settled_db[1] - settled_db[0]
    if np.sign(change_db) != np.sign(levels[1] - levels[0]):
        raise ValueError(f"the settled gain moves by {change_db:+.2f} dB, against the control's "
                         f"move from {levels[0]:g} to {levels[1]:g} V")
    if abs(change_db) < min_step_db:
        raise ValueError(f"the settled gain moves by only {change_db:+.2f} dB")

    # Check the control record
    if control is not None:
        _, control = check_record(t, control, "control")
        spans = (("before the edge", levels[0], (t >= t_edge - period) & (t < t_edge)),
                 ("at the end", levels[1], t >= t[-1] - period))
        for name, level, span in spans:
            if not np.any(span):
                raise ValueError(f"no control samples {name}")
            value = float(np.mean(control[span]))
            if abs(value - level) > CONTROL_TOL_V:
                raise ValueError(f"control {name} is {value:.4f} V, expected {level:.4f} V")
        beyond = (control - np.mean(levels)) * (levels[1] - levels[0]) > 0
        past = np.flatnonzero((t >= t_edge) & beyond)
        if not past.size or t[past[0]] > t_edge + period:
            raise ValueError(f"the control does not pass midway between its levels within a period "
                             f"of the edge at {t_edge:g} s")

    # Check that the record starts settled
    _, gains_before = _windows(t, vin_diff, vout_diff, freq, t_edge - period, t_edge)
    start_error_db = float(gains_before[-1] - settled_db[0])
    if abs(start_error_db) > start_tol_db:
        raise ValueError(f"the gain before the edge is {start_error_db:+.3f} dB off the settled gain "
                         f"at {levels[0]:g} V, more than {start_tol_db:g} dB, so the record does "
                         "not start settled")

    # Time the step against the target's settled gain
    starts, gains = _windows(t, vin_diff, vout_diff, freq, t_edge, t[-1])
    errors = gains - settled_db[1]
    if abs(errors[-1]) > gain_tol_db:
        raise ValueError(f"the gain is still {errors[-1]:+.2f} dB off the settled gain at "
                         f"{levels[1]:g} V at the end of the record, {(t[-1] - t_edge) * 1e6:.2f} us "
                         f"after the edge, more than {gain_tol_db:g} dB")
    outside = np.flatnonzero(np.abs(errors) > gain_tol_db)
    settled_from = starts[outside[-1] + 1] if outside.size else t_edge
    if t[-1] - settled_from < hold_s:
        raise ValueError(f"the gain is within {gain_tol_db:g} dB of the settled gain at "
                         f"{levels[1]:g} V only for the last {(t[-1] - settled_from) * 1e6:.2f} us "
                         f"of the record, less than {hold_s * 1e6:g} us")

    return {
        "settle_s": float(settled_from - t_edge),
        "start_error_db": start_error_db,
        "end_error_db": float(errors[-1]),
        "peak_error_db": float(errors[np.argmax(np.abs(errors))]),
    }


def slowest_step(times):
    """Return the index of the longest settling time."""
    times = series("times", times, min_length=1)
    if np.any(times < 0):
        raise ValueError("a settling time is negative")
    return int(np.argmax(times))
