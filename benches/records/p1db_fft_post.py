#!/usr/bin/env python3
"""Output compression from the steady-tone records"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from vga_measure.dataio import read_table  # noqa: E402
from vga_measure.tone import compression_point, fundamental_vpp  # noqa: E402

TONE_HZ = 50e6
START = 200e-9
PERIODS = 10

# input levels in mVppd at the source, as in p1db_fft.sp
LEVELS = [5, 60, 80, 100, 120]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Read each level's fundamentals
    inputs, outputs = [], []
    for level in LEVELS:
        table = read_table(folder / f"p1db_fft_{level}.dat")
        vin = fundamental_vpp(table["time"], table["vin_diff"], TONE_HZ, START, PERIODS) * 1e3
        vout = fundamental_vpp(table["time"], table["vout_diff"], TONE_HZ, START, PERIODS) * 1e3
        if abs(vin / level - 1) > 0.05:
            raise SystemExit(f"p1db_fft_post: {level} mVppd level reads {vin:.2f} mVppd at the input")
        inputs.append(vin)
        outputs.append(vout)

    # Interpolate the 1 dB point
    result = compression_point(inputs, outputs)
    for vin, vout, gain, drop in zip(result["inputs"], result["outputs"], result["gains_db"],
                                     result["compression_db"]):
        print(f"p1db_fft_post: in {vin:8.2f} mVppd  out {vout:8.2f} mVppd  gain {gain:6.2f} dB"
              f"  compression {drop:6.3f} dB", file=sys.stderr)
    print(f"gain_small_db = {result['gains_db'][0]:.3f}")
    for level, drop in zip(LEVELS, result["compression_db"]):
        print(f"compression_{level}_db = {drop:.3f}")
    print(f"p1db_out_mvppd = {result['output']:.2f}")


if __name__ == "__main__":
    main()
