#!/usr/bin/env python3
"""Gain settling after a supply step."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vga_measure.dataio import read_table  # noqa: E402
from vga_measure.supply_step import supply_step_settling  # noqa: E402

TONE_HZ = 10e6
STEP_AT_S = 0.3e-6
LEVELS = (("low", 0.1), ("high", 0.9))


def small_signal_gain(path):
    table = read_table(path)
    if len(table["gain_db"]) != 1:
        raise ValueError(f"{path}: one frequency point expected, got {len(table['gain_db'])}")
    return float(table["gain_db"][0].real)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply_v = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not 1.0 < supply_v < 1.4:
        raise SystemExit(f"supply_step: SIGNOFF_VDD is {supply_v}, not a supply of this design")
    step_v = 0.1 if supply_v < 1.25 else -0.1

    # Time each level
    times = []
    for name, vctrl in LEVELS:
        record = read_table(folder / f"supply_step_{name}.dat")
        gain_old_db = small_signal_gain(folder / f"supply_step_{name}_old.dat")
        gain_new_db = small_signal_gain(folder / f"supply_step_{name}_new.dat")
        try:
            result = supply_step_settling(record["time"], record["vin_diff"], record["vout_diff"],
                                          record["supply"], TONE_HZ, STEP_AT_S, step_v,
                                          gain_old_db, gain_new_db)
        except ValueError as error:
            raise SystemExit(f"supply_step: vctrl {vctrl} V not timed: {error}") from None
        print(f"supply_step: vctrl {vctrl} V, {gain_old_db:.2f} dB at {supply_v:.2f} V, "
              f"{gain_new_db:.2f} dB at {supply_v + step_v:.2f} V, peak {result['peak_db']:+.2f} dB, "
              f"{result['before_db']:+.3f} dB against the small-signal gain before the step")
        print(f"time_{name}_us = {result['settle_s'] * 1e6:.4f}")
        print(f"peak_{name}_db = {result['peak_db']:.3f}")
        times.append(result["settle_s"])
    print(f"time_us = {max(times) * 1e6:.4f}")


if __name__ == "__main__":
    main()
