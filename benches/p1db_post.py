#!/usr/bin/env python3
"""Output 1 dB compression and third harmonic from the stepped-tone records."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vga_measure.compression import check_inputs, hd3_at_output, p1db_from_steps  # noqa: E402
from vga_measure.dataio import read_table  # noqa: E402

TONE_HZ = 10e6
FIT_PERIODS = 1
HD3_OUT_MVPPD = 100.0

# output level in Vppd at the small-signal gain and settling periods of each step, as in p1db.sp
SCHEDULE = [(0.01, 1), (0.02, 1), (0.07, 1), (0.105, 1), (0.2, 2), (0.4, 3), (0.56, 3), (0.8, 3), (1.1, 3)]
LEVELS = {"0p1": ("0.1", 8), "0p5": ("0.5", 9), "0p9": ("0.9", 9)}


def windows(steps):
    period = 1 / TONE_HZ
    start, result = 0.0, []
    for _, settle in SCHEDULE[:steps]:
        result.append((start + settle * period, start + (settle + FIT_PERIODS) * period))
        start += (settle + FIT_PERIODS) * period
    return result


def measure(path, steps):
    table = read_table(path)
    result = p1db_from_steps(table["time"], table["vin_diff"], table["vout_diff"], TONE_HZ, windows(steps))
    check_inputs(result["steps"], [target for target, _ in SCHEDULE[:steps]])
    result["hd3_dbc"] = hd3_at_output(result["steps"], HD3_OUT_MVPPD)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Measure each level's record
    results = {}
    for name, (level, steps) in LEVELS.items():
        results[name] = measure(folder / f"p1db_{level}.dat", steps)
        print(f"p1db_post: vctrl {level} V, small-signal gain {results[name]['gain_small_db']:.2f} dB",
              file=sys.stderr)
        for step in results[name]["steps"]:
            print(f"p1db_post:   in {step['in_mvppd']:8.2f} mVppd  out {step['out_mvppd']:8.2f} mVppd"
                  f"  compression {step['compression_db']:6.3f} dB  hd3 {step['hd3_dbc']:7.2f} dBc",
                  file=sys.stderr)

    # Print maximum gain under the locked name, then each level
    print(f"out_mvppd = {results['0p9']['out_mvppd']:.2f}")
    for name in ("0p1", "0p5"):
        print(f"out_{name}_mvppd = {results[name]['out_mvppd']:.2f}")
    for name in LEVELS:
        print(f"hd3_{name}_dbc = {results[name]['hd3_dbc']:.2f}")


if __name__ == "__main__":
    main()
