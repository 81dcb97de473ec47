#!/usr/bin/env python3
"""Wake-up time and ready's margin from the whole-macro record and its settled point."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vga_measure.dataio import read_table  # noqa: E402
from vga_measure.sine import fit_sine  # noqa: E402
from vga_measure.wake import last_rise, ready_after_wake  # noqa: E402

TONE_HZ = 12.5e6
COLUMNS = ("time", "vin_diff", "vout_diff", "ready_level", "supply", "enable")
SETTLED_COLUMNS = ("frequency", "settled_gain", "fast_level", "enable_level", "offset_level")


def settled_gain(path, supply):
    """Return the settled gain at the tone and the output offset of the operating point with en high and fast low."""
    table = read_table(path)
    missing = [name for name in SETTLED_COLUMNS if name not in table]
    if missing:
        raise ValueError(f"{path.name} lacks {', '.join(missing)}")
    frequency = np.real(table["frequency"])
    if frequency.size != 1 or abs(frequency[0] / TONE_HZ - 1) > 1e-6:
        raise ValueError(f"{path.name} holds no single point at {TONE_HZ:g} Hz")
    if not np.iscomplexobj(table["settled_gain"]):
        raise ValueError(f"{path.name} holds no complex gain")
    if float(table["fast_level"][0]) > 0.1 * supply:
        raise ValueError(f"fast sits at {float(table['fast_level'][0]):.3f} V at the settled point")
    if float(table["enable_level"][0]) < 0.9 * supply:
        raise ValueError(f"en sits at {float(table['enable_level'][0]):.3f} V at the settled point")
    return float(abs(table["settled_gain"][0])), float(table["offset_level"][0])


def report(folder, record):
    """Read a record and its settled point from folder and print the wake-up figures."""
    folder = Path(folder)
    table = read_table(folder / record)
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise ValueError(f"{record} lacks {', '.join(missing)}")
    time, supply = table["time"], table["supply"]
    reference, settled_offset = settled_gain(folder / (Path(record).stem + "_settled.dat"), float(np.mean(supply)))

    # Time the wake-up from the last enable edge
    enable_s = last_rise(time, table["enable"], supply)
    result = ready_after_wake(time, table["vin_diff"], table["vout_diff"], table["ready_level"],
                              supply, TONE_HZ, enable_s, settled_gain=reference)

    # Read the input offset over the last period, for the log
    period = 1 / TONE_HZ
    input_offset = fit_sine(time, table["vin_diff"], TONE_HZ, time[-1] - period, time[-1])["offset"]

    print(f"wake: enable at {enable_s * 1e6:.4f} us, input offset {input_offset * 1e3:.2f} mV, "
          f"settled gain {result['final_gain_db']:.3f} dB, "
          f"{result['end_error_db']:+.3f} dB from it at the end of the record, "
          f"offset {result['final_offset_v'] * 1e3:.2f} mV, "
          f"ready {result['ready_s'] * 1e6:.4f} us after enable")
    print(f"time_us = {result['wake_s'] * 1e6:.4f}")
    print(f"ready_after_wake_us = {result['ready_after_wake_s'] * 1e6:.4f}")
    print(f"ready_us = {result['ready_s'] * 1e6:.4f}")
    print(f"enable_us = {enable_s * 1e6:.4f}")
    print(f"settled_gain_db = {result['final_gain_db']:.3f}")
    print(f"end_error_db = {result['end_error_db']:.4f}")
    print(f"final_offset_mv = {result['final_offset_v'] * 1e3:.3f}")
    print(f"settled_offset_mv = {settled_offset * 1e3:.3f}")
    print(f"input_offset_mv = {input_offset * 1e3:.3f}")
    print(f"drift_db = {result['drift_db']:.4f}")


def main():
    # Take the record, the wake bench's unless given
    record = "wake.dat"
    if len(sys.argv) == 2:
        record = sys.argv[1]
    elif len(sys.argv) != 1:
        raise SystemExit("usage: wake_post.py [RECORD]")
    try:
        report(os.environ.get("SIGNOFF_DIR", "."), record)
    except ValueError as error:
        raise SystemExit(f"wake: {error}") from None


if __name__ == "__main__":
    main()
