#!/usr/bin/env python3
"""Gain settling after control steps."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vga_measure.control_step import slowest_step, step_settling  # noqa: E402
from vga_measure.dataio import read_table  # noqa: E402

TONE_HZ = 25e6
EDGE_S = 0.2e-6
STEPS = ((0.1, 0.5), (0.5, 0.9), (0.9, 0.5), (0.5, 0.1), (0.1, 0.9), (0.9, 0.1))


def tag(level):
    return f"{level * 10:02.0f}"


def small_signal_gain(path):
    table = read_table(path)
    if "gain_db" not in table:
        raise ValueError(f"{path}: no gain_db column")
    if len(table["gain_db"]) != 1:
        raise ValueError(f"{path}: one frequency point expected, got {len(table['gain_db'])}")
    return float(np.real(table["gain_db"][0]))


def time_step(folder, start, target, settled_db):
    record = read_table(folder / f"control_step_{tag(start)}_{tag(target)}.dat")
    for name in ("vin_diff", "vout_diff", "control", "supply"):
        if name not in record:
            raise ValueError(f"no {name} column in the record")

    # Scale the levels with the supply
    supply = record["supply"]
    if np.ptp(supply) > 1e-3 * np.mean(supply):
        raise ValueError("the supply moves during the record")
    scale = float(np.mean(supply)) / 1.2

    return step_settling(record["time"], record["vin_diff"], record["vout_diff"], TONE_HZ, EDGE_S,
                         (start * scale, target * scale), (settled_db[start], settled_db[target]),
                         record["control"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Read the settled gains
    settled_db = {}
    for level in sorted({level for step in STEPS for level in step}):
        try:
            settled_db[level] = small_signal_gain(folder / f"control_step_ac_{tag(level)}.dat")
        except ValueError as error:
            raise SystemExit(f"control_step: no settled gain at {level} V: {error}") from None
        print(f"control_step: settled gain {settled_db[level]:.3f} dB at {level} V")

    # Time every step
    results, failures = [], []
    for start, target in STEPS:
        try:
            result = time_step(folder, start, target, settled_db)
        except ValueError as error:
            failures.append(f"control_step: {start} to {target} V not timed: {error}")
            print(failures[-1])
            continue
        print(f"control_step: {start} to {target} V, {result['settle_s'] * 1e6:.2f} us, start "
              f"{result['start_error_db']:+.3f} dB, peak {result['peak_error_db']:+.2f} dB, "
              f"end {result['end_error_db']:+.3f} dB against the settled gain")
        results.append(result)
    if failures:
        raise SystemExit("\n".join(failures))

    # Print the figures
    for (start, target), result in zip(STEPS, results):
        print(f"step_{tag(start)}_{tag(target)}_us = {result['settle_s'] * 1e6:.4f}")
    worst = slowest_step([result["settle_s"] for result in results])
    print(f"control_step: slowest step {STEPS[worst][0]} to {STEPS[worst][1]} V")
    print(f"time_us = {results[worst]['settle_s'] * 1e6:.4f}")


if __name__ == "__main__":
    main()
