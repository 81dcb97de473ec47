#!/usr/bin/env python3
"""Gain settling after control steps."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vga_measure.control_step import step_settling  # noqa: E402
from vga_measure.dataio import read_table  # noqa: E402

TONE_HZ = 25e6
FIRST_EDGE_S = 0.3e-6
SEGMENT_S = 2.0e-6
LEVELS_V = (0.1, 0.5, 0.9, 0.5, 0.1, 0.9, 0.1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "control_step.dat")

    # scale the levels with the supply
    supply = table["supply"]
    if np.ptp(supply) > 1e-3 * np.mean(supply):
        raise ValueError("the supply moves during the record")
    levels = [level * float(np.mean(supply)) / 1.2 for level in LEVELS_V]
    edges = [FIRST_EDGE_S + k * SEGMENT_S for k in range(len(LEVELS_V) - 1)]

    result = step_settling(table["time"], table["vin_diff"], table["vout_diff"], TONE_HZ,
                           edges, levels, table["control"])
    for step, before, after in zip(result["steps"], LEVELS_V, LEVELS_V[1:]):
        print(f"control_step: {before} to {after} V, {step['initial_db']:.2f} to "
              f"{step['final_db']:.2f} dB, drift {step['drift_db']:.3f} dB")
    for step, before, after in zip(result["steps"], LEVELS_V, LEVELS_V[1:]):
        name = f"step_{before * 10:02.0f}_{after * 10:02.0f}_us"
        print(f"{name} = {step['settle_s'] * 1e6:.4f}")
    print(f"time_us = {result['time_s'] * 1e6:.4f}")


if __name__ == "__main__":
    main()
