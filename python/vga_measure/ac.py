"""Band edges and peaking"""

import numpy as np

from .checks import number, same_length, series, increasing


def _crossing(log_freq, mag_db, target):
    """Return the log frequency where mag_db first falls to target, or None."""
    for k in range(1, len(mag_db)):
        if mag_db[k] <= target:
            fraction = (mag_db[k - 1] - target) / (mag_db[k - 1] - mag_db[k])
            return log_freq[k - 1] + fraction * (log_freq[k] - log_freq[k - 1])
    return None


def band_edges(freq, mag_db, f_ref, lower=True):
    """Return bw_hz, fl_hz, peaking_db and ref_db of a magnitude response.

    The reference level is the magnitude at f_ref, interpolated in log frequency.
    peaking_db is the largest magnitude above it anywhere in the sweep, or zero.
    With lower=False the lower edge is not searched and fl_hz is None.
    """
    freq = series("freq", freq, min_length=3)
    mag_db = series("mag_db", mag_db, min_length=3)
    f_ref = number("f_ref", f_ref, positive=True)
    same_length(freq=freq, mag_db=mag_db)
    increasing("freq", freq)
    if freq[0] <= 0:
        raise ValueError("freq must be positive")
    if not freq[0] < f_ref < freq[-1]:
        raise ValueError(f"f_ref {f_ref:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")

    log_freq = np.log10(freq)
    log_ref = np.log10(f_ref)
    ref_db = float(np.interp(log_ref, log_freq, mag_db))
    target = ref_db - 3.0

    # Search upward from f_ref
    above = freq > f_ref
    log_up = np.concatenate([[log_ref], log_freq[above]])
    mag_up = np.concatenate([[ref_db], mag_db[above]])
    log_bw = _crossing(log_up, mag_up, target)
    if log_bw is None:
        raise ValueError("the magnitude never falls 3 dB above f_ref within the sweep")
    result = {
        "bw_hz": float(10.0 ** log_bw),
        "fl_hz": None,
        "peaking_db": float(max(np.max(mag_db), ref_db) - ref_db),
        "ref_db": ref_db,
    }
    if not lower:
        return result

    # Search downward from f_ref
    below = freq < f_ref
    log_down = np.concatenate([[log_ref], log_freq[below][::-1]])
    mag_down = np.concatenate([[ref_db], mag_db[below][::-1]])
    log_fl = _crossing(log_down, mag_down, target)
    if log_fl is None:
        raise ValueError("the magnitude never falls 3 dB below f_ref within the sweep")
    result["fl_hz"] = float(10.0 ** log_fl)
    return result
