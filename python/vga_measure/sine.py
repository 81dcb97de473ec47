"""Sine fit of known frequency"""

import numpy as np

from .checks import number, same_length, series, increasing

POINTS_PER_PERIOD = 128
MIN_SAMPLES_PER_PERIOD = 8


def check_record(t, y, name="y"):
    t = series("t", t, min_length=3)
    y = series(name, y, min_length=3)
    same_length(t=t, **{name: y})
    increasing("t", t)
    return t, y


def _whole_periods(t, freq, t_start, t_end):
    """Return the period, the whole periods from t_start to t_end and their end, inside the record."""
    period = 1.0 / freq
    periods = int(np.floor((t_end - t_start) / period + 1e-9))
    if periods < 1:
        raise ValueError(f"window {t_start:g} to {t_end:g} s is shorter than one period")
    stop = t_start + periods * period
    if t_start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise ValueError(f"window {t_start:g} to {stop:g} s lies outside the record")
    return period, periods, stop


def fit_sine(t, y, freq, t_start, t_end):
    """Fit offset + a sin + b cos at freq over whole periods from t_start.

    t and y must already be checked. The record is resampled on a uniform grid
    first, because transient time steps are uneven and would weight the fit.
    Returns amplitude, offset, phase_rad and periods.
    """
    freq = number("freq", freq, positive=True)
    t_start = number("t_start", t_start)
    t_end = number("t_end", t_end)
    period, periods, stop = _whole_periods(t, freq, t_start, t_end)

    # Check the sampling
    inside = (t >= t_start) & (t <= stop)
    if np.count_nonzero(inside) < MIN_SAMPLES_PER_PERIOD * periods:
        raise ValueError(f"fewer than {MIN_SAMPLES_PER_PERIOD} samples a period in the window")
    edges = np.concatenate([[t_start], t[inside], [stop]])
    if np.max(np.diff(edges)) > period / 4:
        raise ValueError("a time step in the window is longer than a quarter period")

    # Resample and fit
    count = POINTS_PER_PERIOD * periods
    grid = t_start + (np.arange(count) + 0.5) * (period / POINTS_PER_PERIOD)
    values = np.interp(grid, t, y)
    angle = 2 * np.pi * freq * grid
    design = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(grid)])
    (a, b, offset), *_ = np.linalg.lstsq(design, values, rcond=None)

    return {
        "amplitude": float(np.hypot(a, b)),
        "offset": float(offset),
        "phase_rad": float(np.arctan2(b, a)),
        "periods": periods,
    }


def fit_harmonics(t, y, freq, t_start, t_end, harmonics=7):
    """Fit an offset, a drift and the first harmonics of freq over whole periods from t_start.

    t and y must already be checked. The fit runs on the simulator's own time
    points, so no interpolation adds harmonics of its own, and the drift term
    keeps a slow settling tail out of the sine terms. Returns amplitudes (index
    k holds harmonic k, index 0 the offset), phases_rad and periods.
    """
    freq = number("freq", freq, positive=True)
    t_start = number("t_start", t_start)
    t_end = number("t_end", t_end)
    if int(harmonics) != harmonics or harmonics < 1:
        raise ValueError(f"harmonics must be a positive whole number, not {harmonics!r}")
    harmonics = int(harmonics)
    period, periods, stop = _whole_periods(t, freq, t_start, t_end)

    # Check the sampling against the highest harmonic
    inside = (t >= t_start) & (t <= stop * (1 + 1e-12))
    if np.count_nonzero(inside) < MIN_SAMPLES_PER_PERIOD * periods:
        raise ValueError(f"fewer than {MIN_SAMPLES_PER_PERIOD} samples a period in the window")
    times = t[inside]
    edges = np.concatenate([[t_start], times, [stop]])
    if np.max(np.diff(edges)) > period / (2 * harmonics + 2):
        raise ValueError(f"a time step in the window is too long for harmonic {harmonics}")

    # Fit on the time points
    middle = 0.5 * (t_start + stop)
    columns = [np.ones_like(times), (times - middle) / (stop - t_start)]
    for k in range(1, harmonics + 1):
        angle = 2 * np.pi * k * freq * times
        columns += [np.sin(angle), np.cos(angle)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), y[inside], rcond=None)
    sines, cosines = coefficients[2::2], coefficients[3::2]

    return {
        "amplitudes": np.concatenate([[abs(coefficients[0])], np.hypot(sines, cosines)]),
        "phases_rad": np.concatenate([[0.0], np.arctan2(cosines, sines)]),
        "periods": periods,
    }
