#!/usr/bin/env python3
"""Generator law against one unit cell"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from vga_measure.dataio import read_table  # noqa: E402
from vga_measure.gain_fit import fit_gain  # noqa: E402
from vga_measure.spice import Corner, run_deck, unit_cell_text, write_init  # noqa: E402

POINTS = 41
DRIVE_V = 1e-3


def law_deck(corner):
    # The cell's inputs sit at vcm, where the previous stage's outputs sit in the cascade.
    # The drive is ideal and the outputs are unloaded, because both figures are DC gains and the
    # next stage's gates draw no DC current.
    step = 0.02 / 1.2
    start = 0.1 / 1.2
    stop = 0.9 / 1.2 + 0.5 * step
    return "\n".join([
        "Generator law against one unit cell",
        f".include {corner.header}",
        f".include {corner.netlist}",
        unit_cell_text(),
        "* supplies and pins",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        "Venb enb 0 0",
        "Vratio ratio 0 0.75",
        "Bctl vctrl 0 V = v(vdd) * v(ratio)",
        "",
        "* bias and generator with their own vcn and vcp loops closed",
        "XBIAS en nbias pbias ok vdd 0 vga_bias",
        "XCTRL vctrl vcn vcn vcp vcp gpass gpass d2 d2 vcm en nbias pbias vdd 0 vga_ctrl",
        "",
        "* one unit cell, a small differential step about vcm",
        "Vd d 0 0",
        "Bp inp 0 V = v(vcm) + v(d) / 2",
        "Bn inn 0 V = v(vcm) - v(d) / 2",
        "XU inp inn outp outn vcn vcp nbias en enb vdd vdd 0 vga_cell",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save outp outn",
        f"alter Vd dc = {DRIVE_V / 2:g}",
        f"dc Vratio {start:.6f} {stop:.6f} {step:.6f}",
        "let high = v(outp) - v(outn)",
        f"alter Vd dc = {-DRIVE_V / 2:g}",
        f"dc Vratio {start:.6f} {stop:.6f} {step:.6f}",
        "let low = v(outp) - v(outn)",
        f"let gain_db = db((dc1.high - low) / {DRIVE_V:g})",
        "wrdata law.dat gain_db",
        ".endc",
        ".end",
    ]) + "\n"


def main():
    try:
        corner = Corner()
        write_init(corner.folder)
        print(f"law: generator and one unit cell at {corner.name}", flush=True)
        run_deck(corner.folder, "law", law_deck(corner), ["law.dat"])
        table = read_table(corner.folder / "law.dat")
        table["vctrl"] = table["v-sweep"] * 1.2
        if len(table["vctrl"]) != POINTS:
            raise ValueError(f"law.dat holds {len(table['vctrl'])} points, {POINTS} expected")
        if not np.allclose(table["vctrl"][[0, -1]], [0.1, 0.9], atol=1e-4):
            raise ValueError("law.dat does not run from 0.1 to 0.9 V at 1.2 V")
        result = fit_gain(table["vctrl"], table["gain_db"])
    except (RuntimeError, ValueError) as error:
        print(f"law: {error}", file=sys.stderr)
        return 1

    print(f"law: one cell from {table['gain_db'][0]:.3f} to {table['gain_db'][-1]:.3f} dB")
    print(f"span_db = {result['span_db']:.4f}")
    print(f"error_db = {result['error_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
