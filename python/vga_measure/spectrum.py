"""Coherent spectra and two-tone intermodulation"""

import numpy as np

from .checks import number, same_length, series


def coherent_spectrum(t, v, t_start, duration):
    """Return the bin spacing and the one-sided amplitude spectrum of a uniformly sampled record.

    The record from t_start over duration must hold whole samples at one time
    step, and every tone must sit on a bin (coherent sampling), so no window is used.
    """
    t = series("t", t, min_length=16)
    v = series("v", v, min_length=16)
    same_length(t=t, v=v)
    t_start = number("t_start", t_start)
    duration = number("duration", duration, positive=True)
    step = np.diff(t)
    if np.any(step <= 0):
        raise ValueError("time is not strictly increasing")
    dt = float(np.median(step))
    if np.max(np.abs(step - dt)) > 1e-6 * dt:
        raise ValueError("the record is not uniformly sampled (linearize it first)")
    count = int(round(duration / dt))
    if abs(count * dt - duration) > 1e-6 * duration:
        raise ValueError(f"duration {duration:g} s is not a whole number of {dt:g} s steps")
    first = int(np.searchsorted(t, t_start - 0.5 * dt))
    if first + count > len(t):
        raise ValueError(f"the record ends before {t_start + duration:g} s")
    if abs(t[first] - t_start) > 1e-3 * dt:
        raise ValueError(f"no sample at t_start {t_start:g} s")
    spectrum = np.abs(np.fft.rfft(v[first:first + count])) * 2 / count
    spectrum[0] /= 2
    return 1 / (count * dt), spectrum


def _bin(frequency, spacing, name):
    index = frequency / spacing
    if abs(index - round(index)) > 1e-6:
        raise ValueError(f"{name} at {frequency:g} Hz is not on a bin of {spacing:g} Hz: the record is not coherent")
    return int(round(index))


def two_tone_im3(t, v, f1, f2, t_start, duration):
    """Read the tones and the third-order products of a two-tone record.

    Returns the amplitudes of both tones and both products (2 f1 - f2 and
    2 f2 - f1) and dbc, the larger product against the smaller tone.
    """
    f1 = number("f1", f1, positive=True)
    f2 = number("f2", f2, positive=True)
    if f2 <= f1:
        raise ValueError("f2 must lie above f1")
    if 2 * f1 - f2 <= 0:
        raise ValueError("2 f1 - f2 must be positive")
    spacing, spectrum = coherent_spectrum(t, v, t_start, duration)
    bins = {
        "tone1": _bin(f1, spacing, "f1"),
        "tone2": _bin(f2, spacing, "f2"),
        "im3_low": _bin(2 * f1 - f2, spacing, "2 f1 - f2"),
        "im3_high": _bin(2 * f2 - f1, spacing, "2 f2 - f1"),
    }
    if bins["im3_high"] >= len(spectrum):
        raise ValueError("2 f2 - f1 lies above the Nyquist frequency")
    result = {name: float(spectrum[index]) for name, index in bins.items()}
    carrier = min(result["tone1"], result["tone2"])
    if carrier < 0.01 * max(result["tone1"], result["tone2"]):
        raise ValueError("a tone is missing from the record (under 1% of the other)")
    product = max(result["im3_low"], result["im3_high"], 1e-30)
    result["dbc"] = float(20 * np.log10(product / carrier))
    result["spacing"] = float(spacing)
    return result
