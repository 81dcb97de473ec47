#!/usr/bin/env python3
"""Wake-up of the whole macro with the sequencer"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from vga_measure.spice import Corner, run_deck, standard_cell_text, write_init  # noqa: E402
from wake_post import report  # noqa: E402

SEQUENCER_IMAGE = ROOT / "build" / "vga_seq.vvp"
ENABLE_S = 100e-9
EDGE_S = 200e-12
RECORD_AFTER_ENABLE_S = 3.9e-6
TONE_HZ = 12.5e6
# deck parameters and their defaults, which a row's at values override
PARAMETERS = {"vctrl": None, "offset_mv": 10.0, "enable_us": 0.3, "low_ns": 100.0}


def parameters(environ=None):
    """Return the deck's parameters from the values that signoff hands over."""
    environ = os.environ if environ is None else environ
    values = {}
    for name, default in PARAMETERS.items():
        text = environ.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            if default is None:
                raise RuntimeError(f"SIGNOFF_{name.upper()} unset, the row must give {name}")
            values[name] = default
        else:
            values[name] = float(text)
    return values


def enable_source(mode, values):
    """Return en's source and the time of its last rising edge."""
    rise = ENABLE_S
    points = [(0, "0"), (rise, "0"), (rise + EDGE_S, "{vdd}")]
    if mode == "restart":
        fall = rise + values["enable_us"] * 1e-6
        rise = fall + values["low_ns"] * 1e-9
        if values["low_ns"] <= 1e3 * EDGE_S or values["enable_us"] <= 1e6 * EDGE_S:
            raise RuntimeError("the en-low pulse and the first enable must outlast en's edges")
        points += [(fall, "{vdd}"), (fall + EDGE_S, "0"), (rise, "0"), (rise + EDGE_S, "{vdd}")]
    pwl = " ".join(f"{time:.6g} {level}" for time, level in points)
    return f"PWL({pwl})", rise


def circuit(values, enable, fast_resistance):
    """Return the macro with its sources and loads, the same in the record and the settled point."""
    macro = (ROOT / "cells" / "vga_macro.spice").read_text().replace("$ROOT", str(ROOT))
    return [
        f".param vctrl={values['vctrl']:g} offset_mv={values['offset_mv']:g}",
        f".include {ROOT / 'cells' / 'vga_top.spice'}",
        macro.rstrip(),
        standard_cell_text("sg13g2_buf_1").rstrip(),
        "",
        "* supply and enable with real edges",
        "Vdd vdd 0 {vdd}",
        f"Ven en_src 0 {enable}",
        "Ren en_src en 50",
        "",
        "* 50 MHz clock, rising at 5 ns, with edges of about 1.5 ns",
        "* A smooth source sets no breakpoints, where a pulse's four corners a period cut the time step",
        "* and cost half of the record's steps. clk drives only the sequencer's input bridge.",
        "Bclk clk_src 0 V = {vdd/2} * (1 + tanh(3 * sin(2 * pi * 50e6 * (time - 5e-9))))",
        "Rclk clk_src clk 50",
        "",
        "Vctl vctrl 0 {vctrl*vdd/1.2}",
        "",
        "* 10 mVppd differential 12.5 MHz tone on the input offset, through 50 ohm per side",
        "Bsp tonep 0 V = 0.65 + {offset_mv/2000} + 2.5m * sin(2 * pi * 12.5e6 * time)",
        "Bsn tonen 0 V = 0.65 - {offset_mv/2000} - 2.5m * sin(2 * pi * 12.5e6 * time)",
        "Vacp tonep sp 0 ac 0.5",
        "Vacn tonen sn 0 ac 0.5 180",
        "Rsp sp inp 50",
        "Rsn sn inn 50",
        "",
        "* macro with the sampler load",
        "XMACRO inp inn outp outn vctrl en clk ready vdd 0 vga_macro",
        "Cop outp 0 200f",
        "Con outn 0 200f",
        "Cready ready 0 5f",
        "",
        "* fast held low at the settled point and open in the record",
        f"Rfast xmacro.fast 0 {fast_resistance}",
    ]


def record_deck(corner, mode, values):
    """Return the transient deck and the length of its record."""
    enable, last_enable = enable_source(mode, values)
    stop = last_enable + RECORD_AFTER_ENABLE_S
    lines = [f"Wake-up of the whole macro, {mode} record", f".include {corner.header}",
             f".include {corner.netlist}", *circuit(values, enable, "1e15")]
    # The tone's half period, 40 ns, sets the resolution of the wake time. Steps of at most 4 ns
    # keep 20 points a period of the tone and 2 or more in each half period of the clock, which
    # the sequencer's input bridge must see.
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save inp inn outp outn ready vdd en",
        f"tran 100p {stop * 1e6:.6g}u 0 4n",
        "let vin_diff = v(inp) - v(inn)",
        "let vout_diff = v(outp) - v(outn)",
        "let ready_level = v(ready)",
        "let supply = v(vdd)",
        "let enable = v(en)",
        f"wrdata {mode}.dat vin_diff vout_diff ready_level supply enable",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def macro_node_sets():
    """Return the enabled analog top's node sets, renamed from XDUT to the macro's analog top."""
    text = (ROOT / "benches" / "nodesets.inc").read_text()
    lines = [line.replace("v(xdut.", "v(xmacro.xtop.") for line in text.splitlines()
             if line.startswith(".nodeset")]
    if not lines:
        raise RuntimeError("benches/nodesets.inc holds no node sets")
    return lines


def settled_deck(corner, mode, values):
    """Return the deck of the settled amplifier's gain at the tone, en high and fast low.

    Its circuit differs from the record's only in two element values, so a mismatch sample draws
    the same devices in both. The sequencer holds fast high at every operating point, because it
    has not counted yet, so a 1 mohm resistor overrides the macro's fast net here.
    """
    lines = [f"Settled gain of the whole macro, {mode} point", f".include {corner.header}",
             f".include {corner.netlist}", *circuit(values, "{vdd}", "1m")]
    lines += ["", "* node sets of the enabled analog top", *macro_node_sets()]
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save inp inn outp outn en xmacro.fast",
        "op",
        "let fast_level = v(xmacro.fast)",
        "let enable_level = v(en)",
        "let offset_level = v(outp) - v(outn)",
        f"ac lin 1 {TONE_HZ:g} {TONE_HZ:g}",
        "let settled_gain = (v(outp) - v(outn)) / (v(inp) - v(inn))",
        "let fast_level = op1.fast_level",
        "let enable_level = op1.enable_level",
        "let offset_level = op1.offset_level",
        f"wrdata {mode}_settled.dat settled_gain fast_level enable_level offset_level",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("wake", "restart"):
        print("usage: wake.py wake|restart", file=sys.stderr)
        return 2
    mode = sys.argv[1]
    try:
        corner = Corner()
        values = parameters()
        if not SEQUENCER_IMAGE.is_file():
            raise RuntimeError(f"{SEQUENCER_IMAGE}: missing, run make seq")
        write_init(corner.folder)
        print(f"wake: {mode} at {corner.name}, "
              + ", ".join(f"{name} {value:g}" for name, value in values.items()), flush=True)
        run_deck(corner.folder, f"{mode}_settled", settled_deck(corner, mode, values),
                 [f"{mode}_settled.dat"])
        run_deck(corner.folder, mode, record_deck(corner, mode, values), [f"{mode}.dat"])
        report(corner.folder, f"{mode}.dat")
    except (RuntimeError, ValueError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
