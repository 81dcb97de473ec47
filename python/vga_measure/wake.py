"""Wake-up time from a sliding sine fit"""

import numpy as np

from .checks import number
from .sine import check_record, fit_sine

MIN_PERIODS = 4


def gain_drift_db(windows, t_from):
    """Return the spread in dB of the gains of the windows that start at or after t_from."""
    gains = [window["gain"] for window in windows if window["t_start"] >= t_from]
    if len(gains) < 2:
        raise ValueError("fewer than two windows in the drift span")
    if min(gains) <= 0:
        raise ValueError("no output signal in the drift span")
    return float(20.0 * np.log10(max(gains) / min(gains)))


def wake_time(t, vin_diff, vout_diff, freq, t_enable, gain_tol_db=0.5, offset_tol_v=0.02,
              drift_span_s=0.5e-6, drift_tol_db=0.1, settled_gain=None):
    """Return wake_s, final_gain, final_gain_db, final_offset_v, drift_db and the window table.

    One-period windows start at t_enable and step by half a period. wake_s is
    the start of the earliest window from which every window holds its gain
    within gain_tol_db of the final gain and its output offset within
    offset_tol_v, less t_enable.

    Given settled_gain, the gain of the settled amplifier at freq, the final
    gain is that gain, and the last window must already lie within both
    tolerances. end_gain_db and end_error_db then give the last window's gain
    and its distance from the final gain. Without it the final gain is the last
    window's, which only stands for the settled gain if the record has settled,
    so the gains of the windows in the last drift_span_s of the record must all
    lie within drift_tol_db of each other.
    """
    t, vin_diff = check_record(t, vin_diff, "vin_diff")
    _, vout_diff = check_record(t, vout_diff, "vout_diff")
    freq = number("freq", freq, positive=True)
    t_enable = number("t_enable", t_enable)
    gain_tol_db = number("gain_tol_db", gain_tol_db, positive=True)
    offset_tol_v = number("offset_tol_v", offset_tol_v, positive=True)
    drift_span_s = number("drift_span_s", drift_span_s, positive=True)
    drift_tol_db = number("drift_tol_db", drift_tol_db, positive=True)
    period = 1.0 / freq
    if t_enable < t[0]:
        raise ValueError("t_enable lies before the record")
    if t[-1] - t_enable < MIN_PERIODS * period:
        raise ValueError(f"record holds less than {MIN_PERIODS} periods after t_enable")
    if t[-1] - t_enable < drift_span_s + period:
        raise ValueError("record after t_enable is shorter than the drift span")

    # Fit the windows
    windows = []
    count = int(np.floor((t[-1] - t_enable) / (period / 2) + 1e-9)) - 1
    for k in range(count):
        start = t_enable + k * period / 2
        vin = fit_sine(t, vin_diff, freq, start, start + period)
        vout = fit_sine(t, vout_diff, freq, start, start + period)
        if vin["amplitude"] <= 0:
            raise ValueError(f"no input signal in the window at {start:g} s")
        windows.append({
            "t_start": start,
            "gain": vout["amplitude"] / vin["amplitude"],
            "offset_v": vout["offset"],
        })

    # Check the end of the record
    last = windows[-1]
    if abs(last["offset_v"]) > offset_tol_v:
        raise ValueError(f"the output offset at the end, {last['offset_v']:g} V, is out of tolerance")
    if last["gain"] <= 0:
        raise ValueError("no output signal at the end of the record")
    end_gain_db = float(20.0 * np.log10(last["gain"]))
    drift_db = gain_drift_db(windows, t[-1] - drift_span_s)

    # Take the final gain from the settled amplifier, or else from a record that has settled
    if settled_gain is None:
        if drift_db > drift_tol_db:
            raise ValueError(f"the gain still moves by {drift_db:.3f} dB over the last "
                             f"{drift_span_s * 1e6:g} us of the record, more than {drift_tol_db:g} dB")
        final_gain = last["gain"]
    else:
        final_gain = number("settled_gain", settled_gain, positive=True)
    final_gain_db = 20.0 * np.log10(final_gain)
    end_error_db = end_gain_db - final_gain_db
    if abs(end_error_db) > gain_tol_db:
        raise ValueError(f"the gain at the end of the record lies {end_error_db:+.3f} dB from the "
                         f"settled gain, outside {gain_tol_db:g} dB, so the record holds no wake-up")

    # Judge every window against the final gain
    for window in windows:
        gain_db = 20.0 * np.log10(window["gain"]) if window["gain"] > 0 else -np.inf
        window["settled"] = bool(abs(gain_db - final_gain_db) <= gain_tol_db
                                 and abs(window["offset_v"]) <= offset_tol_v)
    unsettled = [k for k, window in enumerate(windows) if not window["settled"]]
    first_settled = unsettled[-1] + 1 if unsettled else 0

    return {
        "wake_s": float(windows[first_settled]["t_start"] - t_enable),
        "final_gain": float(final_gain),
        "final_gain_db": float(final_gain_db),
        "final_offset_v": float(last["offset_v"]),
        "end_gain_db": end_gain_db,
        "end_error_db": float(end_error_db),
        "drift_db": drift_db,
        "windows": windows,
    }


def _steady_level(supply):
    level = float(np.mean(supply))
    if level <= 0:
        raise ValueError("the supply is not positive")
    if np.ptp(supply) > 1e-3 * level:
        raise ValueError("the supply moves during the record")
    return level


def last_rise(t, signal, supply, name="en"):
    """Return the time of the last rise of signal through half the supply.

    signal must rise at least once and stay above half the supply from its last
    rise to the end of the record, and the supply must be steady. The crossing
    is interpolated between samples.
    """
    t, signal = check_record(t, signal, name)
    _, supply = check_record(t, supply, "supply")
    level = _steady_level(supply)
    high = signal > level / 2
    if not high[-1]:
        raise ValueError(f"{name} is low at the end of the record")
    rises = np.flatnonzero(~high[:-1] & high[1:])
    if rises.size == 0:
        raise ValueError(f"{name} never rises")
    k = rises[-1]
    fraction = (level / 2 - signal[k]) / (signal[k + 1] - signal[k])
    return float(t[k] + fraction * (t[k + 1] - t[k]))


def ready_rise(t, ready, supply, t_from):
    """Return the time at which ready rises through half the supply after t_from.

    ready must sit below half the supply at t_from, cross it upward exactly
    once after t_from and stay above it to the end of the record, and the
    supply must be steady over the record. The crossing is interpolated
    between samples.
    """
    t, ready = check_record(t, ready, "ready")
    _, supply = check_record(t, supply, "supply")
    t_from = number("t_from", t_from)
    level = _steady_level(supply)
    if not t[0] <= t_from < t[-1]:
        raise ValueError("t_from lies outside the record")

    # Find the crossings after t_from
    after = t >= t_from
    times = t[after]
    high = ready[after] > level / 2
    if high[0]:
        raise ValueError(f"ready is already high at {t_from:g} s")
    if not high[-1]:
        raise ValueError("ready never rises, or falls again before the end of the record")
    changes = np.flatnonzero(np.diff(high.astype(int)))
    if changes.size != 1:
        raise ValueError(f"ready changes {changes.size} times after {t_from:g} s, once expected")

    # Interpolate the rising edge
    k = changes[0]
    below, above = ready[after][k], ready[after][k + 1]
    fraction = (level / 2 - below) / (above - below)
    return float(times[k] + fraction * (times[k + 1] - times[k]))


def ready_after_wake(t, vin_diff, vout_diff, ready, supply, freq, t_enable, **tolerances):
    """Return the wake_time result with ready_s and ready_after_wake_s added.

    ready_s runs from t_enable to ready's rise, and ready_after_wake_s from
    the wake time to ready's rise, negative when ready rises first.
    """
    result = wake_time(t, vin_diff, vout_diff, freq, t_enable, **tolerances)
    ready_s = ready_rise(t, ready, supply, t_enable) - float(t_enable)
    result["ready_s"] = ready_s
    result["ready_after_wake_s"] = ready_s - result["wake_s"]
    return result
