#!/usr/bin/env python3
"""Wake-up time from the whole-macro record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vga_measure.dataio import read_table  # noqa: E402
from vga_measure.wake import wake_time  # noqa: E402

TONE_HZ = 50e6
ENABLE_S = 100.1e-9


def main():
    # Take the record and its last enable edge, the wake bench's unless given
    record, enable_s = "wake.dat", ENABLE_S
    if len(sys.argv) == 3:
        record, enable_s = sys.argv[1], float(sys.argv[2])
    elif len(sys.argv) != 1:
        raise SystemExit("usage: wake_post.py [RECORD ENABLE_S]")

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / record)
    result = wake_time(table["time"], table["vin_diff"], table["vout_diff"], TONE_HZ, enable_s)
    print(f"wake: final gain {result['final_gain_db']:.2f} dB, "
          f"offset {result['final_offset_v'] * 1e3:.2f} mV, "
          f"drift {result['drift_db']:.3f} dB over the last 0.5 us")
    print(f"time_us = {result['wake_s'] * 1e6:.4f}")
    print(f"final_gain_db = {result['final_gain_db']:.3f}")
    print(f"final_offset_mv = {result['final_offset_v'] * 1e3:.3f}")
    print(f"drift_db = {result['drift_db']:.4f}")


if __name__ == "__main__":
    main()
