"""ngspice runs for command benches"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OSDI_MODEL = ROOT / "build" / "vga.osdi"
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
UNIT_CELL = "vga_cell"


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise RuntimeError("not run by signoff: " + ", ".join(missing) + " unset")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.name = environ.get("SIGNOFF_CORNER", "unknown")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ.get("SIGNOFF_TEMP", "27"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RuntimeError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)


def write_init(folder, with_model=False):
    """Write the run folder's .spiceinit: one thread, the kit's compact models and the model's OSDI.

    A zero optran step turns off the transient fallback of the operating point, as in the
    configurations, so an operating point that fails fails the run.
    """
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", "optran 1 1 1 0 10u 0"]
    for name in KIT_OSDI:
        path = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / name
        if not path.is_file():
            raise RuntimeError(f"{path}: kit model missing")
        lines.append(f"osdi {path}")
    if with_model:
        if not OSDI_MODEL.is_file():
            raise RuntimeError(f"{OSDI_MODEL}: missing, run make model")
        lines.append(f"osdi {OSDI_MODEL}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def unit_cell_text():
    """Return the unit cell's schematic subcircuit from the core's netlist."""
    text = (ROOT / "cells" / "vga_core.spice").read_text()
    match = re.search(rf"^\.subckt {UNIT_CELL} .*?^\.ends {UNIT_CELL}\b[^\n]*", text, re.M | re.S)
    if match is None:
        raise RuntimeError(f"cells/vga_core.spice holds no subcircuit {UNIT_CELL}")
    return match.group(0) + "\n"


def standard_cell_text(name):
    """Return one of the kit's standard cells as its schematic subcircuit."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise RuntimeError(f"{path}: kit standard cells missing")
    match = re.search(rf"^\.subckt {name} .*?^\.ends\b[^\n]*", path.read_text(), re.M | re.S)
    if match is None:
        raise RuntimeError(f"{path} holds no subcircuit {name}")
    return match.group(0) + "\n"


def run_deck(folder, name, text, outputs=()):
    """Run one deck in folder and return its log; raise when ngspice fails or an output is missing."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    print(f"running: ngspice -b {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"{deck.name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if re.match(r"\s*Error\b", line) or "simulation(s) aborted" in line or "doAnalyses:" in line:
            raise RuntimeError(f"{deck.name}: {line.strip()}")
    for output in outputs:
        if not (folder / output).is_file():
            raise RuntimeError(f"{deck.name}: wrote no {output}")
    return log
