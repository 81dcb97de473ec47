"""Output 1 dB compression and third harmonic from amplitude steps"""

import numpy as np

from .checks import number
from .sine import check_record, fit_harmonics

HARMONICS = 7


def measure_steps(t, vin_diff, vout_diff, freq, step_times):
    """Return one row per step: t_start, t_end, in_mvppd, out_mvppd, gain_db and hd3_dbc.

    step_times lists settled (t_start, t_end) windows in order of rising input
    amplitude. hd3_dbc is the output's third harmonic against its fundamental.
    """
    t, vin_diff = check_record(t, vin_diff, "vin_diff")
    _, vout_diff = check_record(t, vout_diff, "vout_diff")
    freq = number("freq", freq, positive=True)
    if step_times is None:
        raise ValueError("step_times is missing")
    try:
        windows = [(float(start), float(end)) for start, end in step_times]
    except (TypeError, ValueError):
        raise ValueError("step_times must be a list of (t_start, t_end) pairs") from None
    if len(windows) < 3:
        raise ValueError(f"{len(windows)} steps given, at least 3 needed")
    for (start, end), (next_start, _) in zip(windows, windows[1:]):
        if not start < end <= next_start:
            raise ValueError("step windows must be ordered and must not overlap")

    # Fit each step
    steps = []
    for start, end in windows:
        vin = fit_harmonics(t, vin_diff, freq, start, end, HARMONICS)["amplitudes"]
        vout = fit_harmonics(t, vout_diff, freq, start, end, HARMONICS)["amplitudes"]
        if vin[1] <= 0 or vout[1] <= 0:
            raise ValueError(f"no signal in the step at {start:g} s")
        steps.append({
            "t_start": start,
            "t_end": end,
            "in_mvppd": 2000.0 * vin[1],
            "out_mvppd": 2000.0 * vout[1],
            "gain_db": 20.0 * np.log10(vout[1] / vin[1]),
            "hd3_dbc": 20.0 * np.log10(max(vout[3], 1e-12) / vout[1]),
        })
    inputs = [step["in_mvppd"] for step in steps]
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("input amplitude does not rise from step to step")
    return steps


def p1db_from_steps(t, vin_diff, vout_diff, freq, step_times):
    """Return out_mvppd at 1 dB compression, gain_small_db and the per-step table.

    The small-signal gain is the mean of the first two steps. Each row of steps
    holds the fields of measure_steps and compression_db.
    """
    steps = measure_steps(t, vin_diff, vout_diff, freq, step_times)

    # Compare with the small-signal gain
    gain_small_db = float(np.mean([steps[0]["gain_db"], steps[1]["gain_db"]]))
    for step in steps:
        step["compression_db"] = gain_small_db - step["gain_db"]

    # Interpolate the 1 dB point
    for k in range(2, len(steps)):
        low, high = steps[k - 1], steps[k]
        if high["compression_db"] >= 1.0:
            if low["compression_db"] >= 1.0:
                raise ValueError("the gain is already 1 dB down before the last small step")
            fraction = (1.0 - low["compression_db"]) / (high["compression_db"] - low["compression_db"])
            out_mvppd = low["out_mvppd"] + fraction * (high["out_mvppd"] - low["out_mvppd"])
            return {"out_mvppd": float(out_mvppd), "gain_small_db": gain_small_db, "steps": steps}
    raise ValueError("no step compresses by 1 dB")


def hd3_at_output(steps, out_mvppd):
    """Interpolate the third harmonic in dBc at an output level, in dB of output.

    The level must lie between two adjacent steps whose outputs rise.
    """
    out_mvppd = number("out_mvppd", out_mvppd, positive=True)
    if not steps or len(steps) < 2:
        raise ValueError("at least two steps are needed")
    for low, high in zip(steps, steps[1:]):
        if low["out_mvppd"] <= out_mvppd <= high["out_mvppd"]:
            if high["out_mvppd"] <= low["out_mvppd"]:
                raise ValueError(f"the output does not rise through {out_mvppd:g} mVppd")
            level = np.log10([low["out_mvppd"], high["out_mvppd"]])
            fraction = (np.log10(out_mvppd) - level[0]) / (level[1] - level[0])
            return float(low["hd3_dbc"] + fraction * (high["hd3_dbc"] - low["hd3_dbc"]))
    raise ValueError(f"no two adjacent steps bracket {out_mvppd:g} mVppd of output")


def check_inputs(steps, targets, tolerance=0.02):
    """Check that the step inputs rise in the ratios of targets, the deck's own step list.

    A record made from another step list than the one its windows assume fails here.
    """
    if steps is None or targets is None or len(steps) != len(targets):
        raise ValueError("one target is needed for every step")
    targets = np.asarray(targets, dtype=float)
    if np.any(~np.isfinite(targets)) or np.any(targets <= 0):
        raise ValueError("targets must be positive")
    inputs = np.array([step["in_mvppd"] for step in steps])
    error = (inputs / inputs[0]) / (targets / targets[0]) - 1
    worst = int(np.argmax(np.abs(error)))
    if abs(error[worst]) > tolerance:
        raise ValueError(f"step {worst} has {inputs[worst]:.2f} mVppd of input, {100 * error[worst]:+.1f}% "
                         f"off its target ratio: the record does not follow the step list")
