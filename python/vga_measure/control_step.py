"""Gain settling after control steps"""

import numpy as np

from .checks import number, series
from .sine import check_record, fit_sine
from .wake import gain_drift_db

CONTROL_TOL_V = 0.01


def _windows(t, vin_diff, vout_diff, freq, start, end):
    """Fit one-period windows from start by half a period, the last one ending at end."""
    period = 1.0 / freq
    starts = list(start + 0.5 * period * np.arange(int(np.floor((end - start) / (period / 2) + 1e-9)) - 1))
    if not starts:
        raise ValueError(f"segment {start:g} to {end:g} s is shorter than one period")
    if end - period - starts[-1] > 1e-6 * period:
        starts.append(end - period)
    windows = []
    for window_start in starts:
        vin = fit_sine(t, vin_diff, freq, window_start, window_start + period)
        vout = fit_sine(t, vout_diff, freq, window_start, window_start + period)
        if vin["amplitude"] <= 0:
            raise ValueError(f"no input signal in the window at {window_start:g} s")
        if vout["amplitude"] <= 0:
            raise ValueError(f"no output signal in the window at {window_start:g} s")
        windows.append({"t_start": window_start, "gain": vout["amplitude"] / vin["amplitude"]})
    for window in windows:
        window["gain_db"] = float(20.0 * np.log10(window["gain"]))
    return windows


def step_settling(t, vin_diff, vout_diff, freq, edges, levels, control=None,
                  gain_tol_db=0.5, min_step_db=1.0, drift_span_s=0.25e-6, drift_tol_db=0.1):
    """Return time_s, the worst step, and the table of steps of a control-step record.

    edges lists the times of the control steps and levels the control voltage
    of each segment, levels[0] before the first edge. A segment runs from its
    edge to the next one, the last to the end of the record. Its final gain is
    the gain of the one-period window that ends with the segment, and its
    gains over the last drift_span_s must lie within drift_tol_db of each
    other. One-period windows step by half a period from each edge, and a
    step's settle_s is the start of the earliest window from which every
    window of the segment holds its gain within gain_tol_db of the final
    gain, less the edge. Every step must move the final gain by at least
    min_step_db in the direction of the control. When the control record is
    given, it must sit within 10 mV of each level at the end of its segment.
    """
    t, vin_diff = check_record(t, vin_diff, "vin_diff")
    _, vout_diff = check_record(t, vout_diff, "vout_diff")
    freq = number("freq", freq, positive=True)
    edges = series("edges", edges, min_length=1)
    levels = series("levels", levels, min_length=2)
    gain_tol_db = number("gain_tol_db", gain_tol_db, positive=True)
    min_step_db = number("min_step_db", min_step_db, positive=True)
    drift_span_s = number("drift_span_s", drift_span_s, positive=True)
    drift_tol_db = number("drift_tol_db", drift_tol_db, positive=True)
    period = 1.0 / freq
    if len(levels) != len(edges) + 1:
        raise ValueError(f"{len(edges)} edges need {len(edges) + 1} levels, got {len(levels)}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not strictly increasing")
    if np.any(np.diff(levels) == 0):
        raise ValueError("two neighbouring segments share a control level, so there is no step")

    # Check the segments
    bounds = np.concatenate([[t[0]], edges, [t[-1]]])
    for start, end in zip(bounds[:-1], bounds[1:]):
        if end - start < drift_span_s + period:
            raise ValueError(f"segment {start:g} to {end:g} s is shorter than the drift span "
                             "and one period, or lies outside the record")

    # Check the control record
    if control is not None:
        _, control = check_record(t, control, "control")
        for k, (start, end) in enumerate(zip(bounds[:-1], bounds[1:])):
            tail = (t >= end - period) & (t <= end)
            if not np.any(tail):
                raise ValueError(f"no control samples at the end of segment {k}")
            level = float(np.mean(control[tail]))
            if abs(level - levels[k]) > CONTROL_TOL_V:
                raise ValueError(f"control at the end of segment {k} is {level:.4f} V, "
                                 f"expected {levels[k]:.4f} V")

    # Fit every segment
    segments = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        windows = _windows(t, vin_diff, vout_diff, freq, start, end)
        drift_db = gain_drift_db(windows, end - drift_span_s - 1e-6 * period)
        if drift_db > drift_tol_db:
            raise ValueError(f"the gain still moves by {drift_db:.3f} dB over the last "
                             f"{drift_span_s * 1e6:g} us of the segment ending at {end:g} s, "
                             f"more than {drift_tol_db:g} dB")
        segments.append({"windows": windows, "final_db": windows[-1]["gain_db"], "drift_db": drift_db})

    # Time every step
    steps = []
    for k, edge in enumerate(edges):
        before, after = segments[k], segments[k + 1]
        change_db = after["final_db"] - before["final_db"]
        if np.sign(change_db) != np.sign(levels[k + 1] - levels[k]):
            raise ValueError(f"the gain moves by {change_db:+.2f} dB at the step at {edge:g} s, "
                             f"against the control's move from {levels[k]:g} to {levels[k + 1]:g} V")
        if abs(change_db) < min_step_db:
            raise ValueError(f"the gain moves by only {change_db:+.2f} dB at the step at {edge:g} s")
        windows = after["windows"]
        unsettled = [j for j, window in enumerate(windows)
                     if abs(window["gain_db"] - after["final_db"]) > gain_tol_db]
        settled_from = windows[unsettled[-1] + 1]["t_start"] if unsettled else edge
        steps.append({
            "t_edge": float(edge),
            "from_level": float(levels[k]),
            "to_level": float(levels[k + 1]),
            "initial_db": float(before["final_db"]),
            "final_db": float(after["final_db"]),
            "drift_db": float(after["drift_db"]),
            "settle_s": float(settled_from - edge),
        })

    worst = max(range(len(steps)), key=lambda k: steps[k]["settle_s"])
    return {"time_s": steps[worst]["settle_s"], "worst": worst, "steps": steps,
            "initial_drift_db": float(segments[0]["drift_db"])}
