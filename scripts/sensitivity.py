#!/usr/bin/env python3
"""Gain-law sensitivity to threshold mismatch"""

import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vga_measure.dataio import read_table  # noqa: E402
from vga_measure.sensitivity import (  # noqa: E402
    combine, devices, law_residual, shift_gate, sigma_vt)

# Blocks whose devices are shifted, and the file of the law run that holds each
BLOCKS = [("vga_ctrl", "cells.spice"), ("vga_bias", "cells.spice"), ("vga_cell", "law.sp")]


def simulate(source, folder, texts):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("header.spice", ".spiceinit"):
        shutil.copy(source / name, folder)
    for name, text in texts.items():
        (folder / name).write_text(text.replace(str(source), "."))
    result = subprocess.run(["ngspice", "-b", "law.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "law.dat").is_file():
        raise RuntimeError(f"{folder.name}: ngspice failed")
    table = read_table(folder / "law.dat")
    return table["v-sweep"] * 1.2, table["gain_db"]


def main():
    parser = argparse.ArgumentParser(description="Shift each device's threshold by one sigma in a law-bench run.")
    parser.add_argument("run", help="run folder of the law bench at one corner, without mismatch")
    parser.add_argument("--out", default="build/sensitivity", help="folder for the shifted runs")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--top", type=int, default=15, help="devices to list")
    args = parser.parse_args()

    # Read the law run's own deck and cells
    source, out = Path(args.run).resolve(), Path(args.out)
    texts = {name: (source / name).read_text() for name in ("law.sp", "cells.spice")}
    print("sensitivity: nominal run", flush=True)
    vctrl, nominal = simulate(source, out / "nominal", texts)

    # Shift one device at a time
    jobs = [(block, file, device) for block, file in BLOCKS for device in devices(texts[file], block)]
    print(f"sensitivity: {len(jobs)} devices, {args.jobs} at once", flush=True)

    def shifted(job):
        block, file, (device, kind, width, length) = job
        sigma = sigma_vt(kind, width, length)
        changed = dict(texts)
        changed[file] = shift_gate(texts[file], block, device, sigma)
        _, gain = simulate(source, out / f"{block}_{device}", changed)
        return block, device, sigma, law_residual(vctrl, gain, nominal)

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(shifted, jobs))

    # Report the generator's and one cell's totals, then the largest contributors
    generator = combine([r for block, _, _, r in results if block != "vga_cell"])
    cell = combine([r for block, _, _, r in results if block == "vga_cell"])
    print(f"generator and bias: {np.max(generator):.3f} dB largest one-sigma residual")
    print(f"one unit cell: {np.max(cell):.3f} dB largest one-sigma residual")
    results.sort(key=lambda item: -np.max(np.abs(item[3])))
    for block, device, sigma, residual in results[:args.top]:
        print(f"{block:9s} {device:8s} sigma {sigma * 1e3:5.2f} mV  residual {np.max(np.abs(residual)):.3f} dB")


if __name__ == "__main__":
    main()
