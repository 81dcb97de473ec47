#!/usr/bin/env python3
"""Band edges and peaking from the ac bench's responses."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vga_measure.ac import band_edges  # noqa: E402
from vga_measure.dataio import read_table  # noqa: E402

REFERENCE_HZ = 50e6
LEVELS = ["0p1", "0p5", "0p9"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "ac.dat")

    # Read every level, the lower edge only at maximum gain
    edges = {}
    for level in LEVELS:
        column = f"mag_db_{level}"
        if column not in table:
            raise SystemExit(f"ac_post: {column} is missing from ac.dat")
        edges[level] = band_edges(table["frequency"], table[column], REFERENCE_HZ,
                                  lower=(level == "0p9"))
        print(f"ac_post: vctrl {level.replace('p', '.')} V, {edges[level]['ref_db']:.2f} dB at 50 MHz",
              file=sys.stderr)

    # Print the maximum-gain edges, then each level
    print(f"bw_mhz = {edges['0p9']['bw_hz'] / 1e6:.2f}")
    print(f"fl_mhz = {edges['0p9']['fl_hz'] / 1e6:.4f}")
    for level in ("0p1", "0p5"):
        print(f"bw_{level}_mhz = {edges[level]['bw_hz'] / 1e6:.2f}")
    for level in LEVELS:
        print(f"peaking_{level}_db = {edges[level]['peaking_db']:.3f}")
    print(f"peaking_db = {max(edges[level]['peaking_db'] for level in LEVELS):.3f}")


if __name__ == "__main__":
    main()
