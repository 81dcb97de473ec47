"""Capacitor sizes of the core and the sweep's figures"""

import re

STAGE_NODES = {"inp", "inn", "s1p", "s1n", "s2p", "s2n", "outp", "outn"}
DEGENERATION_NODE = re.compile(r"xs\w+_s[pn]\w*")


def _square(name, size):
    try:
        size = float(size)
    except (TypeError, ValueError):
        raise ValueError(f"{name} size is not a number: {size!r}") from None
    if not 1 <= size <= 100:
        raise ValueError(f"{name} size {size} um is outside 1 to 100 um")
    return f"{size:g}"


def substitute_extracted(text, neutralisation, degeneration, counts=(16, 8)):
    """Return the extracted core with the squares of both capacitor groups replaced.

    The extraction renumbers the devices, so each capacitor is told by its nets: a
    neutralisation capacitor joins two stage nodes, a degeneration capacitor a stage's
    two source nodes. Every other capacitor is kept.
    """
    sizes = (_square("neutralisation", neutralisation), _square("degeneration", degeneration))
    found = [0, 0]
    lines = []
    for line in text.splitlines(keepends=True):
        fields = line.split()
        if len(fields) > 3 and fields[0].upper().startswith("X") and fields[3] == "cap_cmim":
            nets = fields[1:3]
            group = None
            if all(net in STAGE_NODES for net in nets):
                group = 0
            elif all(DEGENERATION_NODE.fullmatch(net) for net in nets):
                group = 1
            if group is not None:
                size = sizes[group]
                line, count = re.subn(r"\bl=[0-9.]+u\s+w=[0-9.]+u|\bw=[0-9.]+u\s+l=[0-9.]+u",
                                      f"w={size}u l={size}u", line)
                if count != 1:
                    raise ValueError(f"{fields[0]}: no w= l= pair to replace")
                found[group] += 1
        lines.append(line)
    for name, number, expected in zip(("neutralisation", "degeneration"), found, counts):
        if number != expected:
            raise ValueError(f"{number} {name} capacitors in the extraction, {expected} expected")
    return "".join(lines)


def parse_sim_lines(text, bench, corners, names):
    """Return {corner: {name: value}} from the summary lines of `signoff sim`."""
    if not isinstance(text, str):
        raise ValueError("signoff output must be text")
    result = {}
    for line in text.splitlines():
        match = re.match(rf"{re.escape(bench)} (\S+): (.*)$", line)
        if match is None or match.group(1) not in corners:
            continue
        corner = match.group(1)
        if corner in result:
            raise ValueError(f"{bench} at {corner} appears twice")
        figures = {}
        for item in match.group(2).split(", "):
            pair = re.fullmatch(r"(\w+)=(-?[0-9.]+(?:e[-+]?\d+)?)", item.strip())
            if pair is None:
                continue
            figures[pair.group(1)] = float(pair.group(2))
        absent = [name for name in names if name not in figures]
        if absent:
            raise ValueError(f"{bench} at {corner}: no " + ", ".join(absent) + f" in {line.strip()!r}")
        result[corner] = {name: figures[name] for name in names}
    missing = [corner for corner in corners if corner not in result]
    if missing:
        raise ValueError(f"{bench}: no figures at " + ", ".join(missing))
    return result
