#!/usr/bin/env python3
"""Phase margins of the loops broken in the stability bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vga_measure.dataio import read_table  # noqa: E402
from vga_measure.loop import loop_gain_double_injection, phase_margin, smallest_margin  # noqa: E402

GENERATOR_LOOPS = ("servo", "vcn", "regulator", "converter", "trim")
OFFSET_LOOPS = ("cm_released", "cm_fast", "offset_released", "offset_fast")
LOOPS = tuple(f"{loop}_{level}" for level in ("low", "mid", "high") for loop in GENERATOR_LOOPS) + \
    tuple(f"{loop}_{level}" for level in ("low", "high") for loop in OFFSET_LOOPS)


def loop_figures(folder, name):
    voltage_run = read_table(folder / f"loop_{name}_v.dat")
    current_run = read_table(folder / f"loop_{name}_i.dat")
    freq = voltage_run["frequency"]
    if len(freq) != len(current_run["frequency"]) or (freq != current_run["frequency"]).any():
        raise ValueError(f"{name}: the two runs have different frequency points")
    loop_gain = loop_gain_double_injection(voltage_run["v_drv"], voltage_run["v_rcv"],
                                           current_run["i_probe"])
    return phase_margin(freq.real, loop_gain)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Measure each loop and keep the smallest margin
    # Every loop is tried before the bench fails, so one unmeasurable loop does not hide the others.
    margins = {}
    failed = []
    for name in LOOPS:
        try:
            figures = loop_figures(folder, name)
        except ValueError as error:
            print(f"stability: {name} loop not measured: {error}")
            failed.append(name)
            continue
        print(f"stability: {name} loop, {figures['dc_gain_db']:.1f} dB at the lowest frequency, "
              f"crossing at {figures['ugf_hz'] / 1e6:.4g} MHz")
        print(f"pm_{name}_deg = {figures['pm_deg']:.2f}")
        margins[name] = figures["pm_deg"]
    if failed:
        raise SystemExit(f"stability: no margin for {', '.join(failed)}")
    name, margin = smallest_margin(margins)
    print(f"stability: smallest margin in the {name} loop")
    print(f"pm_deg = {margin:.2f}")


if __name__ == "__main__":
    main()
