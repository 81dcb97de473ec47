#!/usr/bin/env python3
"""Model agreement bench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from vga_measure.dataio import read_table  # noqa: E402
from vga_measure.model_blocks import characterise, instance_line  # noqa: E402
from vga_measure.model_fit import largest_difference  # noqa: E402
from vga_measure.spice import Corner, run_deck, write_init  # noqa: E402

CONTROL = [round(0.1 + 0.1 * k, 3) for k in range(9)]


def top_and_model_deck(corner, params):
    lines = [
        "Gain against control, transistors and model",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT}/cells/vga_top.spice",
        "",
        "* supplies and pins, shared",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vfast fast 0 0",
        "Vratio ratio 0 0.75",
        "Bctl vctrl 0 V = v(vdd) * v(ratio)",
        "",
        "* transistors, 50 ohm source and 200 fF sampler",
        "Vsp sp 0 0.65 ac 0.5",
        "Vsn sn 0 0.65 ac -0.5",
        "Rsp sp inp 50",
        "Rsn sn inn 50",
        "XDUT inp inn outp outn vctrl en fast bias_ok vdd 0 vga_top",
        f".include {ROOT}/benches/nodesets.inc",
        "Cop outp 0 200f",
        "Con outn 0 200f",
        "",
        "* model, the same source and load",
        "Vmp mp 0 0.65 ac 0.5",
        "Vmn mn 0 0.65 ac -0.5",
        "Rmp mp minp 50",
        "Rmn mn minn 50",
        instance_line("MODEL", "minp minn moutp moutn vctrl en fast mbias_ok vdd 0", params),
        "Cmp moutp 0 200f",
        "Cmn moutn 0 200f",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save outp outn moutp moutn",
        f"let control = vector({len(CONTROL)}) * 0.1 + 0.1",
        f"let transistors = vector({len(CONTROL)})",
        f"let model = vector({len(CONTROL)})",
        "let k = 0",
        f"while k < {len(CONTROL)}",
        "  let ratio = control[k] / 1.2",
        "  alter Vratio dc = $&ratio",
        "  ac lin 1 50e6 50e6",
        "  let transistors[k] = db(v(outp) - v(outn))",
        "  let model[k] = db(v(moutp) - v(moutn))",
        "  destroy",
        "  let k = k + 1",
        "end",
        "setplot new",
        "let vctrl = const.control",
        "let top_db = const.transistors",
        "let model_db = const.model",
        "setscale vctrl",
        "wrdata model_gain.dat top_db model_db",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    try:
        corner = Corner()
        write_init(corner.folder, with_model=True)
        params = characterise(corner)

        # Compare the curves
        print("model: whole top and model, AC at 50 MHz", flush=True)
        run_deck(corner.folder, "model_gain", top_and_model_deck(corner, params), ["model_gain.dat"])
        table = read_table(corner.folder / "model_gain.dat")
    except (RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    control = table["vctrl"]
    if len(control) != len(CONTROL) or not np.allclose(control, CONTROL, atol=1e-6):
        print("model: model_gain.dat does not hold the nine control points", file=sys.stderr)
        return 1
    for level, top, model in zip(control, table["top_db"], table["model_db"]):
        print(f"model: vctrl {level:.1f} V at 1.2 V, transistors {top:.3f} dB, model {model:.3f} dB, "
              f"difference {model - top:+.3f} dB")
    worst, where = largest_difference(control, table["top_db"], table["model_db"])
    print(f"model: largest difference at vctrl {where:.1f} V at 1.2 V")
    print(f"error_db = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
