#!/usr/bin/env python3
"""Wake-up time and ready's margin from the whole-macro record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vga_measure.dataio import read_table  # noqa: E402
from vga_measure.sine import fit_sine  # noqa: E402
from vga_measure.wake import ready_after_wake  # noqa: E402

TONE_HZ = 12.5e6
ENABLE_S = 100.1e-9
COLUMNS = ("time", "vin_diff", "vout_diff", "ready_level", "supply")


def main():
    # Take the record and its last enable edge, the wake bench's unless given
    record, enable_s = "wake.dat", ENABLE_S
    if len(sys.argv) == 3:
        record, enable_s = sys.argv[1], float(sys.argv[2])
    elif len(sys.argv) != 1:
        raise SystemExit("usage: wake_post.py [RECORD ENABLE_S]")

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / record)
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise SystemExit(f"wake: {record} lacks {', '.join(missing)}")
    time = table["time"]
    result = ready_after_wake(time, table["vin_diff"], table["vout_diff"], table["ready_level"],
                              table["supply"], TONE_HZ, enable_s)

    # Read the input offset over the last period, for the log
    period = 1 / TONE_HZ
    input_offset = fit_sine(time, table["vin_diff"], TONE_HZ, time[-1] - period, time[-1])["offset"]

    print(f"wake: input offset {input_offset * 1e3:.2f} mV, "
          f"final gain {result['final_gain_db']:.2f} dB, "
          f"offset {result['final_offset_v'] * 1e3:.2f} mV, "
          f"drift {result['drift_db']:.3f} dB over the last 0.5 us, "
          f"ready {result['ready_s'] * 1e6:.4f} us after enable")
    print(f"time_us = {result['wake_s'] * 1e6:.4f}")
    print(f"ready_after_wake_us = {result['ready_after_wake_s'] * 1e6:.4f}")
    print(f"ready_us = {result['ready_s'] * 1e6:.4f}")
    print(f"final_gain_db = {result['final_gain_db']:.3f}")
    print(f"final_offset_mv = {result['final_offset_v'] * 1e3:.3f}")
    print(f"input_offset_mv = {input_offset * 1e3:.3f}")
    print(f"drift_db = {result['drift_db']:.4f}")


if __name__ == "__main__":
    main()
