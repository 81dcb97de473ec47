"""Sequencer record around the model"""

import numpy as np

from .checks import number, same_length, series, increasing
from .wake import wake_time

RESPONSE_S = 1e-9
UNKNOWN_BAND = 0.05
UNKNOWN_MIN_S = 1e-9
LOGIC_COLUMNS = ("en", "fast", "ready", "fast_logic", "ready_logic")


def crossings(t, v, threshold, rising):
    """Return the times at which v crosses threshold upwards (rising) or downwards, interpolated."""
    above = v > threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def unknown_spans(t, v, level, band, min_span):
    """Return (start, stop) of every stretch where v stays within band of level for at least min_span."""
    inside = np.abs(v - level) <= band
    spans = []
    k = 0
    while k < len(t):
        if not inside[k]:
            k += 1
            continue
        start = k
        while k < len(t) and inside[k]:
            k += 1
        if t[k - 1] - t[start] >= min_span:
            spans.append((float(t[start]), float(t[k - 1])))
    return spans


def check_columns(record, channels):
    """Return the record's columns as checked arrays, keyed as in the record."""
    if not isinstance(record, dict):
        raise ValueError("the record must be a table of named columns")
    names = ["time", *LOGIC_COLUMNS]
    for vin, vout in channels.values():
        names += [vin, vout]
    missing = [name for name in names if name not in record]
    if missing:
        raise ValueError("record lacks columns: " + ", ".join(missing))
    columns = {name: series(name, record[name], min_length=3) for name in names}
    same_length(**columns)
    increasing("time", columns["time"])
    return columns


def enable_edges(t, en, threshold):
    """Return the first enable, the en-low pulse's fall and the second enable."""
    rises = crossings(t, en, threshold, rising=True)
    falls = crossings(t, en, threshold, rising=False)
    if en[0] > threshold:
        raise ValueError("en is high at the start of the record")
    if len(rises) != 2 or len(falls) != 1:
        raise ValueError(f"en rises {len(rises)} and falls {len(falls)} times, 2 and 1 expected")
    if not rises[0] < falls[0] < rises[1]:
        raise ValueError("en does not rise, fall and rise again in that order")
    return float(rises[0]), float(falls[0]), float(rises[1])


def settled_time(t, columns, channels, freq, start, stop):
    """Return the latest time at which a channel's first settled window ends, with its name and wake result."""
    # Take the samples from just before the enable to a margin before the stop
    first = max(int(np.searchsorted(t, start)) - 1, 0)
    last = int(np.searchsorted(t, stop - RESPONSE_S, side="right"))
    window = slice(first, last)
    period = 1.0 / freq
    results = {}
    for name, (vin, vout) in channels.items():
        try:
            results[name] = wake_time(t[window], columns[vin][window], columns[vout][window], freq, start)
        except ValueError as error:
            raise ValueError(f"{name}, enable at {start * 1e6:.4f} us: {error}") from None
    worst = max(results, key=lambda name: results[name]["wake_s"])
    return start + results[worst]["wake_s"] + period, worst, results


def judge_enable(t, columns, threshold, start, stop, settled, label):
    """Return the failures of one enable and the time at which ready rose."""
    failures = []
    ready_rises = [x for x in crossings(t, columns["ready"], threshold, True) if start < x < stop]
    ready_falls = [x for x in crossings(t, columns["ready"], threshold, False) if start < x < stop]
    fast_falls = [x for x in crossings(t, columns["fast"], threshold, False) if start < x < stop]

    # Check that ready rises once and stays
    if len(ready_rises) != 1:
        failures.append(f"{label}: ready rose {len(ready_rises)} times, once expected")
    if ready_falls:
        failures.append(f"{label}: ready fell at {ready_falls[0] * 1e6:.4f} us while en was high")
    ready_at = ready_rises[0] if ready_rises else None

    # Check ready against the model's settling
    if ready_at is not None and ready_at < settled:
        failures.append(f"{label}: ready rose at {ready_at * 1e6:.4f} us, before the model settled "
                        f"at {settled * 1e6:.4f} us")

    # Check that fast is released once and before ready
    if columns["fast"][np.searchsorted(t, start)] < threshold:
        failures.append(f"{label}: fast was low at the enable")
    if len(fast_falls) != 1:
        failures.append(f"{label}: fast fell {len(fast_falls)} times, once expected")
    elif ready_at is not None and fast_falls[0] > ready_at:
        failures.append(f"{label}: fast fell at {fast_falls[0] * 1e6:.4f} us, after ready rose")
    return failures, ready_at


def judge_restart(t, columns, threshold, fall, rise):
    """Return the failures of the en-low pulse: ready falls and fast rises at once and both hold."""
    failures = []
    for name, rising in (("ready", False), ("fast", True)):
        level = columns[name][np.searchsorted(t, fall) - 1]
        if (level > threshold) == rising:
            failures.append(f"restart: {name} was already {'high' if rising else 'low'} when en fell")
            continue
        edges = [x for x in crossings(t, columns[name], threshold, rising) if x >= fall]
        if not edges or edges[0] > fall + RESPONSE_S:
            failures.append(f"restart: {name} did not {'rise' if rising else 'fall'} within "
                            f"{RESPONSE_S * 1e9:g} ns of en falling")
        late = [x for x in crossings(t, columns[name], threshold, not rising) if fall < x <= rise]
        if late:
            failures.append(f"restart: {name} moved back at {late[0] * 1e6:.4f} us while en was low")
    return failures


def judge_sequence(record, channels, vdd, freq):
    """Judge the record of a sequencer run around the model.

    record holds time, en, fast, ready (the buffered outputs), fast_logic and
    ready_logic (the bridge outputs, at vdd/2 when unknown) and, for each
    channel, its input and output differences, named by channels as
    {name: (vin, vout)}. en must rise, fall and rise again. Returns failures
    (a list of messages), unknown_outputs (a count) and, for each enable, the
    time from the enable to ready and to the model's settling, with the
    channel that settled last.
    """
    vdd = number("vdd", vdd, positive=True)
    freq = number("freq", freq, positive=True)
    if not channels:
        raise ValueError("no channels given")
    columns = check_columns(record, channels)
    t = columns["time"]
    threshold = vdd / 2
    first, fall, second = enable_edges(t, columns["en"], threshold)

    # Find the model's settling after each enable
    settled_first, worst_first, _ = settled_time(t, columns, channels, freq, first, fall)
    settled_second, worst_second, _ = settled_time(t, columns, channels, freq, second, t[-1])

    # Judge both enables and the restart
    failures, ready_first = judge_enable(t, columns, threshold, first, fall, settled_first, "first enable")
    failures += judge_restart(t, columns, threshold, fall, second)
    more, ready_second = judge_enable(t, columns, threshold, second, t[-1], settled_second, "second enable")
    failures += more

    # Count unknown outputs
    unknown = 0
    for name in ("fast_logic", "ready_logic"):
        unknown += len(unknown_spans(t, columns[name], threshold, UNKNOWN_BAND * vdd, UNKNOWN_MIN_S))

    enables = []
    for label, start, ready_at, settled, worst in (("first", first, ready_first, settled_first, worst_first),
                                                   ("second", second, ready_second, settled_second, worst_second)):
        enables.append({
            "label": label,
            "enable_s": start,
            "ready_s": None if ready_at is None else float(ready_at - start),
            "settled_s": float(settled - start),
            "last_channel": worst,
        })
    return {"failures": failures, "unknown_outputs": unknown, "enables": enables}
