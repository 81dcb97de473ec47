#!/usr/bin/env python3
"""Two-tone intermodulation bench on the model"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from vga_measure.dataio import read_table  # noqa: E402
from vga_measure.model_blocks import characterise, instance_line  # noqa: E402
from vga_measure.spectrum import two_tone_im3  # noqa: E402
from vga_measure.spice import Corner, run_deck, write_init  # noqa: E402

TONES = (100e6, 110e6)
TONE_PEAK = 0.025
SETTLE = 50e-9
RECORD = 200e-9
STEP = 25e-12
CONTROL = 0.9


def dut_lines(corner, params):
    """The amplifier between the 50 ohm sources and the 200 fF loads, the model or the transistors."""
    if params is None:
        return [f".include {ROOT}/cells/vga_top.spice",
                "XDUT inp inn outp outn vctrl en fast bias_ok vdd 0 vga_top"]
    return [instance_line("MODEL", "inp inn outp outn vctrl en fast bias_ok vdd 0", params)]


def deck(corner, params, sources, analysis):
    lines = [
        "Two-tone intermodulation at maximum gain",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vfast fast 0 0",
        f"Vctl vctrl 0 {CONTROL * corner.vdd / 1.2:.6f}",
        "Vcm cm 0 0.65",
    ] + sources + [
        "Rsp sp inp 50",
        "Rsn sn inn 50",
    ] + dut_lines(corner, params) + [
        "Cop outp 0 200f",
        "Con outn 0 200f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save inp inn outp outn",
    ] + analysis + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tone_gains(corner, params):
    sources = ["Vsp sp cm dc 0 ac 0.5", "Vsn sn cm dc 0 ac -0.5"]
    analysis = [f"ac lin 11 {TONES[0]:g} {TONES[1]:g}",
                "let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))",
                "wrdata im3_gain.dat gain"]
    run_deck(corner.folder, "im3_gain", deck(corner, params, sources, analysis), ["im3_gain.dat"])
    table = read_table(corner.folder / "im3_gain.dat")
    freq = np.real(table["frequency"])
    gains = np.abs(table["gain"])
    if len(gains) != 11 or not np.allclose(freq[[0, -1]], TONES) or np.any(gains <= 0):
        raise RuntimeError("im3_gain.dat does not hold the gain at both tones")
    return gains[[0, -1]]


def two_tone(corner, params, gains):
    amplitudes = [TONE_PEAK / gain for gain in gains]
    sources = [
        f"Vp1 p1 cm dc 0 sin(0 {amplitudes[0] / 2:.6g} {TONES[0]:g})",
        f"Vp2 sp p1 dc 0 sin(0 {amplitudes[1] / 2:.6g} {TONES[1]:g})",
        f"Vn1 n1 cm dc 0 sin(0 {-amplitudes[0] / 2:.6g} {TONES[0]:g})",
        f"Vn2 sn n1 dc 0 sin(0 {-amplitudes[1] / 2:.6g} {TONES[1]:g})",
    ]
    stop = SETTLE + RECORD
    analysis = [f"tran {STEP:g} {stop:g} 0 {STEP:g}",
                "linearize outp outn",
                "let vout = v(outp) - v(outn)",
                "wrdata im3_tran.dat vout"]
    print(f"im3: input tones {amplitudes[0] * 1e3:.3f} and {amplitudes[1] * 1e3:.3f} mV peak", flush=True)
    run_deck(corner.folder, "im3_tran", deck(corner, params, sources, analysis), ["im3_tran.dat"])
    table = read_table(corner.folder / "im3_tran.dat")
    return two_tone_im3(table["time"], table["vout"], TONES[0], TONES[1], SETTLE, RECORD)


def report(result):
    for name in ("tone1", "tone2", "im3_low", "im3_high"):
        print(f"im3: {name} {result[name] * 1e3:.4f} mV peak")
    for name in ("tone1", "tone2"):
        if abs(result[name] / TONE_PEAK - 1) > 0.1:
            raise RuntimeError(f"{name} is {result[name] * 1e3:.2f} mV peak, not 50 mVppd")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistors", metavar="FOLDER",
                        help="run the whole top on transistors in FOLDER, a run folder of this bench")
    arguments = parser.parse_args()
    try:
        if arguments.transistors:
            folder = Path(arguments.transistors).resolve()
            environ = dict(os.environ, SIGNOFF_DIR=str(folder / "transistors"),
                           SIGNOFF_HEADER=str(folder / "header.spice"),
                           SIGNOFF_NETLIST=str(folder / "cells.spice"))
            corner = Corner(environ)
            write_init(corner.folder)
            params = None
            print(f"im3: whole top on transistors in {corner.folder}", flush=True)
        else:
            corner = Corner()
            write_init(corner.folder, with_model=True)
            params = characterise(corner)
        gains = tone_gains(corner, params)
        result = two_tone(corner, params, gains)
        report(result)
    except (RuntimeError, ValueError) as error:
        print(f"im3: {error}", file=sys.stderr)
        return 1
    print(f"dbc = {result['dbc']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
