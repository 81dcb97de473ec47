#!/usr/bin/env python3
"""Transient gain of the whole macro after wake-up."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vga_measure.dataio import read_table  # noqa: E402
from vga_measure.sine import fit_sine  # noqa: E402

TONE_HZ = 25e6
ENABLE_S = 100.1e-9
WINDOW_S = (2.3e-6, 2.5e-6)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "function.dat")
    time = table["time"]

    # require ready before the window, so the gain is read after wake-up
    ready = table["ready_level"]
    high = ready > 0.5 * max(ready)
    if not high.any() or max(ready) < 0.5:
        raise SystemExit("function: ready never rose")
    ready_s = time[high.argmax()]
    if ready_s > WINDOW_S[0]:
        raise SystemExit(f"function: ready rose at {ready_s * 1e6:.3f} us, after the window")
    print(f"function: ready at {(ready_s - ENABLE_S) * 1e6:.3f} us after enable")

    # fit the tone at both ports over the window
    vin = fit_sine(time, table["vin_diff"], TONE_HZ, *WINDOW_S)
    vout = fit_sine(time, table["vout_diff"], TONE_HZ, *WINDOW_S)
    gain_db = 20 * math.log10(vout["amplitude"] / vin["amplitude"])
    print(f"gain_db = {gain_db:.3f}")
    print(f"ready_us = {(ready_s - ENABLE_S) * 1e6:.4f}")
    print(f"offset_mv = {vout['offset'] * 1e3:.3f}")


if __name__ == "__main__":
    main()
