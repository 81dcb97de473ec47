"""Threshold-mismatch sensitivity of the gain law"""

import re

import numpy as np

from .checks import series, same_length

# Threshold mismatch coefficients of sg13_lv devices, V um, from the kit's mismatch library
AVT = {"n": 3.9e-3, "p": 2.2e-3}

DEVICE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) sg13_lv_([np])mos (.*)$")


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b[^\n]*", text, re.M | re.S)
    if match is None:
        raise ValueError(f"no subcircuit {name}")
    return match.group(0)


def devices(text, name):
    """MOS devices of one subcircuit as (name, kind, w_um, l_um)."""
    found = []
    for line in subcircuit(text, name).splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        sizes = dict(re.findall(r"\b([wl])=([\d.]+)u\b", match.group(7)))
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"{match.group(1)}: no w or l in microns")
        found.append((match.group(1), match.group(6), float(sizes["w"]), float(sizes["l"])))
    return found


def sigma_vt(kind, w_um, l_um):
    """One sigma of threshold mismatch of a device, in V."""
    if w_um <= 0 or l_um <= 0:
        raise ValueError("device sizes must be positive")
    return AVT[kind] / np.sqrt(w_um * l_um)


def shift_gate(text, name, device, volts):
    """Put a DC source of volts in series with one device's gate inside one subcircuit."""
    block = subcircuit(text, name)
    lines, hits = [], 0
    for line in block.splitlines():
        match = re.match(rf"^({re.escape(device)}) (\S+) (\S+) (.*)$", line)
        if match:
            hits += 1
            node = f"gshift_{device}"
            lines.append(f"{device} {match.group(2)} {node} {match.group(4)}")
            lines.append(f"Vshift_{device} {node} {match.group(3)} DC {volts:.6g}")
        else:
            lines.append(line)
    if hits != 1:
        raise ValueError(f"{device}: found {hits} times in {name}")
    return text.replace(block, "\n".join(lines))


def law_residual(vctrl, gain_db, nominal_db):
    """Change of the best-fit residual of a gain law against its nominal, at each control point."""
    vctrl = series("vctrl", vctrl, min_length=3)
    gain_db = series("gain_db", gain_db, min_length=3)
    nominal_db = series("nominal_db", nominal_db, min_length=3)
    same_length(vctrl=vctrl, gain_db=gain_db, nominal_db=nominal_db)
    basis = np.vstack([np.ones_like(vctrl), vctrl]).T
    change = gain_db - nominal_db
    return change - basis @ np.linalg.lstsq(basis, change, rcond=None)[0]


def combine(residuals):
    """Root-sum-square of independent residual changes, at each control point."""
    if not residuals:
        raise ValueError("no residuals to combine")
    stacked = np.vstack([np.asarray(r, dtype=float) for r in residuals])
    return np.sqrt(np.sum(stacked ** 2, axis=0))
