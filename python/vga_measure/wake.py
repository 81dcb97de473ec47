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
              drift_span_s=0.5e-6, drift_tol_db=0.1):
    """Return wake_s, final_gain, final_gain_db, final_offset_v, drift_db and the window table.

    One-period windows start at t_enable and step by half a period. wake_s is
    the start of the earliest window from which every window holds its gain
    within gain_tol_db of the last window and its output offset within
    offset_tol_v, less t_enable. The last window only stands for the final
    gain if the record has settled, so the gains of the windows in the last
    drift_span_s of the record must all lie within drift_tol_db of each other.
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

    # Check that the record has settled
    drift_db = gain_drift_db(windows, t[-1] - drift_span_s)
    if drift_db > drift_tol_db:
        raise ValueError(f"the gain still moves by {drift_db:.3f} dB over the last "
                         f"{drift_span_s * 1e6:g} us of the record, more than {drift_tol_db:g} dB")

    # Judge against the last window
    final = windows[-1]
    if abs(final["offset_v"]) > offset_tol_v:
        raise ValueError(f"the output offset at the end, {final['offset_v']:g} V, is out of tolerance")
    if final["gain"] <= 0:
        raise ValueError("no output signal at the end of the record")
    final_gain_db = 20.0 * np.log10(final["gain"])
    for window in windows:
        gain_db = 20.0 * np.log10(window["gain"]) if window["gain"] > 0 else -np.inf
        window["settled"] = bool(abs(gain_db - final_gain_db) <= gain_tol_db
                                 and abs(window["offset_v"]) <= offset_tol_v)
    unsettled = [k for k, window in enumerate(windows) if not window["settled"]]
    first_settled = unsettled[-1] + 1 if unsettled else 0

    return {
        "wake_s": float(windows[first_settled]["t_start"] - t_enable),
        "final_gain": float(final["gain"]),
        "final_gain_db": float(final_gain_db),
        "final_offset_v": float(final["offset_v"]),
        "drift_db": drift_db,
        "windows": windows,
    }
