#!/usr/bin/env python3
# vga_core layout

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

KIT_PYTHON = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, KIT_PYTHON + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402

# Give the kit's PCell library a temporary folder of its own. It writes and deletes fixed file
# names in the temporary folder at import, so two layout builds at once (the planted faults) collide.
tempfile.tempdir = tempfile.mkdtemp(prefix="vga_core_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401

# device sizes as in cells/vga_core.spice: kind, total width, length, fingers (um)
SIZES = {
    "pair": ("nmos", 22, 0.35, 4),
    "tail": ("nmos", 110, 1, 10),
    "tail_switch": ("nmos", 66, 0.13, 12),
    "follower": ("nmos", 48, 0.26, 8),
    "load": ("pmos", 24, 0.5, 4),
    "load_switch": ("pmos", 36, 0.13, 6),
    "switch": ("pmos", 10, 0.13, 2),
    "os_load": ("pmos", 14.4, 0.5, 3),
    "os_trim": ("pmos", 9.6, 0.5, 2),
    "os_load_switch": ("pmos", 21.6, 0.13, 4),
    "os_trim_switch": ("pmos", 14.4, 0.13, 3),
    "servo_pair": ("nmos", 16, 4, 2),
    "servo_mirror": ("pmos", 8, 2, 2),
    "servo_tail": ("nmos", 3, 1, 1),
    "servo_enable": ("nmos", 1, 0.13, 1),
    "servo_hold": ("pmos", 0.5, 0.13, 1),
    "feedback_pair": ("nmos", 17, 0.5, 2),
    "feedback_tail": ("nmos", 33, 1, 3),
    "feedback_switch": ("nmos", 22, 0.13, 2),
    "feedback_source": ("pmos", 33, 1, 4),
    "feedback_source_switch": ("pmos", 8, 0.13, 2),
    "inverter_p": ("pmos", 4, 0.13, 1),
    "inverter_n": ("nmos", 2, 0.13, 1),
    "rail_switch": ("pmos", 60, 0.13, 12),
    "clamp": ("nmos", 1, 0.13, 1),
}
RESISTORS = {"degeneration": (2, 2.84), "first_degeneration": (2, 1.3), "load": (1, 54.2),
             "divider": (1, 8.9)}
CAPACITORS = {"degeneration": (26, 30.5), "neutralisation": (5.5, 5.5), "servo": (26, 26)}

ACTIV, POLY, CONT, M1, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)
M2, M3, M4, M5, TM1 = (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
METALS = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5}
TOPVIA = (125, 0)
LABEL = 25

GAP = 0.6
ALONG_X, ALONG_Y = (0.29, 0.2), (0.2, 0.29)
GRID = 0.005

KIT = pya.Layout()
KIT.dbu = 0.001
DEVICES = {}


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL))


def device(name, **params):
    """One kit PCell, drawn by KLayout and copied into a gdstk cell."""
    key = (name, tuple(sorted(params.items())))
    if key in DEVICES:
        return DEVICES[key]
    source = KIT.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    target = gdstk.Cell(f"{name}_{len(DEVICES)}")
    boxes = {}
    for index in KIT.layer_indexes():
        info = KIT.get_info(index)
        shapes = source.begin_shapes_rec(index)
        while not shapes.at_end():
            shape, trans = shapes.shape(), shapes.trans()
            if shape.is_text():
                text = shape.text.transformed(trans)
                target.add(gdstk.Label(text.string, (text.x * KIT.dbu, text.y * KIT.dbu), layer=info.layer, texttype=info.datatype))
            elif shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.polygon.transformed(trans)
                points = [(p.x * KIT.dbu, p.y * KIT.dbu) for p in polygon.each_point_hull()]
                target.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                if shape.is_box():
                    box = shape.box.transformed(trans)
                    boxes.setdefault((info.layer, info.datatype), set()).add(
                        (box.left * KIT.dbu, box.bottom * KIT.dbu, box.right * KIT.dbu, box.top * KIT.dbu))
            shapes.next()
    DEVICES[key] = (target, boxes)
    return DEVICES[key]


def transistor(kind, length, finger, ng):
    """A MOS PCell with its strips (M1 over source and drain) and its gate fingers."""
    cell, boxes = device(kind, w=f"{snap(finger * ng):.3f}u", l=f"{length}u", ng=ng)
    height = max(box[3] for box in boxes[ACTIV])
    width = max(box[2] for box in boxes[ACTIV])
    strips = sorted({box[:3:2] for box in boxes[M1] if box[1] <= 0 and box[3] >= height - 1e-6})
    fingers = sorted({box[:3:2] for box in boxes[POLY]})
    return cell, width, height, strips, fingers


# vias and stacks

def via(cell, level, x, y, wide=0.4, lower=None, upper=None):
    """One cut from Metal<level> to Metal<level+1>, with square pads unless sizes are given."""
    rect(cell, VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal, (width, height) in ((level, lower or (wide, wide)), (level + 1, upper or (wide, wide))):
        rect(cell, METALS[metal], x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def stack(cell, bottom, top, x, y):
    for level in range(bottom, top):
        via(cell, level, x, y)


def topvia(cell, x, y):
    rect(cell, TOPVIA, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect(cell, M5, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    rect(cell, TM1, x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def hline(cell, layer, y, x0, x1, width=0.2):
    rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vline(cell, layer, x, y0, y1, width=0.3):
    rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


class Nets:
    """Horizontal Metal2 lines, each spanning the points that reach it."""

    def __init__(self):
        self.lines = {}
        self.reach = {}

    def line(self, net, y, via=True):
        self.lines[net] = (y, via)
        self.reach.setdefault(net, [])

    def touch(self, net, x):
        self.reach[net].append(x)

    def draw(self, cell, extend=()):
        for net, (y, via) in self.lines.items():
            points = self.reach[net] + [x for name, x in extend if name == net]
            if via and points:
                hline(cell, M2, y, min(points) - 0.25, max(points) + 0.25)


def mos_row(cell, nets, x, bottom, pieces):
    """Place MOS pieces left to right from x, and wire their strips and gates to their lines.

    Each piece is (size, fingers, gate, strip nets). A gate strap sits on the side of its
    line, with its contact in the gap to the left of the piece.
    """
    placed = []
    for size, ng, gate, strip_nets, *options in pieces:
        kind, width, length, fingers = SIZES[size]
        finger = width / fingers
        x += GAP
        device_cell, span, height, strips, polys = transistor(kind, length, finger, ng)
        cell.add(gdstk.Reference(device_cell, (snap(x), snap(bottom))))
        top = bottom + height
        lines = dict(nets.lines, **(options[0] if options else {}))

        # strips to their lines
        for (left, right), net in zip(strips, strip_nets):
            y, through = lines[net]
            centre = x + (left + right) / 2
            edge = top if y > top else bottom
            rect(cell, M1, x + left, edge, x + right, y)
            if through:
                via(cell, 1, centre, y, lower=(0.21, 0.29), upper=ALONG_X)
                nets.touch(net, centre)

        # gate strap, contact and riser
        y, through = lines[gate]
        contact = x - GAP / 2
        sign = 1 if y > top else -1
        middle = top + 0.32 if sign > 0 else bottom - 0.32
        rect(cell, POLY, contact - 0.15, middle - 0.18, x + polys[-1][1], middle + 0.18)
        rect(cell, CONT, contact - 0.08, middle - 0.08, contact + 0.08, middle + 0.08)
        rect(cell, M1, contact - 0.13, middle - 0.13 * sign, contact + 0.13, y)
        if through:
            via(cell, 1, contact, y, lower=(0.26, 0.29), upper=ALONG_X)
            nets.touch(gate, contact)
        placed.append((x, span, strips))
        x += span
    return x, placed


def dummy(size):
    """A one-finger piece with its gate and strips on the row's bulk."""
    return (size, 1, "bulk", ["bulk", "bulk"])


def interleave(first, second, count):
    """ABBA order for two matched devices of count pieces each."""
    order = []
    for n in range(count):
        order += [first, second] if n % 2 == 0 else [second, first]
    return order


# floorplan

def finger(size):
    kind, width, length, fingers = SIZES[size]
    return width / fingers


def row_width(pieces):
    """The span that mos_row gives pieces."""
    total = 0
    for size, ng, *_ in pieces:
        kind, width, length, fingers = SIZES[size]
        total += GAP + transistor(kind, length, width / fingers, ng)[1]
    return total


def stacked(start, steps):
    """Names placed upwards from start, each step above the previous one."""
    places, y = {}, start
    for name, step in steps:
        y = snap(y + step)
        places[name] = y
    return places


# Rows and lines stack up from the tails, so a taller device moves everything above it.
TAIL_ROW = 2.4
Y = stacked(TAIL_ROW + finger("tail"), [
    ("nbias", 1.1), ("tp.1", 0.7), ("tn.1", 0.7), ("sp.2", 0.7), ("sn.2", 0.7), ("pair_bulk", 0.3),
    ("pair_row", 0.9), ("pair_top", finger("pair")),
    ("inp", 1.1), ("inn", 1.0), ("outn.1", 1.0), ("outp.1", 1.0), ("outp.2", 1.0), ("outn.2", 1.0),
    ("vcn", 0.8), ("follower_bulk", 0.2), ("follower_row", 0.8), ("follower_top", finger("follower")),
    ("vdd_rail", 1.6), ("pmos_row", 1.6),
    ("pmos_top", max(finger(size) for size in ("load", "switch", "os_load", "os_trim", "load_switch",
                                               "os_load_switch", "os_trim_switch"))),
    ("ls_p", 0.8), ("ls_n", 0.7), ("lt_p", 0.7), ("lt_n", 0.7),
    ("vcp", 0.8), ("enb", 0.7), ("trim_rcv", 0.7), ("outp.3", 0.7), ("outn.3", 1.2)])
VDD_RAIL, PMOS_ROW = Y["vdd_rail"], Y["pmos_row"]

# The tail switches sit in the pair row right of the output divider, where the row is empty, so
# the cell keeps the tail row's width. Their lines lie above that part of the row only.
SWITCH_X = 29.9
SWITCH_LINES = stacked(Y["pair_top"], [("en", 0.8), ("tp.2", 0.7), ("tn.2", 0.7), ("sp.3", 0.7),
                                       ("sn.3", 0.7)])
TRACK_BASE = Y["follower_row"] + 1.1
# The input columns carry the neutralisation capacitors on their left, spaced so that each
# capacitor's TopMetal1 keeps the 1.64 um TM1.b space from its neighbour's top-plate via.
COLUMNS = {"out_n": 2.8, "out_p": 5.0, "in_p": 7.0, "in_n": 16.4}

# The switched follower rail is a Metal2 band between the followers and the vdd rail, wide
# enough for the followers' 0.55 mA. It stays below the out_p track to keep the stage outputs'
# wiring capacitance down.
VDDN = Y["follower_top"] + 0.35
VDDN_BAND = (VDDN - 0.45, VDDN + 0.3)
TAIL_PIECES = [dummy("tail")] + [
    {"sp": ("tail", 2, "nbias", ["vss.rail", "tp.1", "vss.rail"]),
     "sn": ("tail", 2, "nbias", ["vss.rail", "tn.1", "vss.rail"])}[n]
    for n in interleave("sp", "sn", SIZES["tail"][3] // 2)] + [dummy("tail")]
WIDTH = snap(5.0 + row_width(TAIL_PIECES) + 0.85)

# Signal tracks alternate with static ones, so that no stage sees its own output or the other
# side of its signal on the next track.
SLOTS = ["in_p", "nbias", "in_n", "vcn", "out_p", "vcp", "out_n", "enb",
         "thru1_p", "cm", "thru1_n", "trim_rcv", "thru2_p", "en", "thru2_n"]


def track(slot):
    return TRACK_BASE + 1.6 * SLOTS.index(slot)


# taps and columns

def ptap(cell, x, y, width, length):
    tap = device("ptap1", w=f"{snap(width):.3f}u", l=f"{snap(length):.3f}u")[0]
    cell.add(gdstk.Reference(tap, (snap(x), snap(y))))


def ntap(cell, x0, x1, y):
    tap = device("ntap1", w="1u", l=f"{snap(x1 - x0):.3f}u")[0]
    cell.add(gdstk.Reference(tap, (snap(x1), snap(y)), rotation=1.5707963267948966))


def riser(cell, nets, x, points, slot=None):
    """A Metal3 column at x joining Metal2 lines, and a Metal4 track if given."""
    ys = [nets.lines[net][0] for net in points]
    for net, y in zip(points, ys):
        via(cell, 2, x, y, lower=ALONG_X, upper=ALONG_Y)
        nets.touch(net, x)
    if slot:
        ys.append(track(slot))
        via(cell, 3, x, track(slot), lower=ALONG_Y, upper=ALONG_X)
    vline(cell, M3, x, min(ys) - 0.145, max(ys) + 0.145, width=0.2)


# unit cell and first-stage half

TAIL_TAPS = {}


def stage_cell(name, first_stage=False):
    cell = gdstk.Cell(name)
    nets = Nets()
    right = WIDTH

    # rails and ties
    rect(cell, M1, 0, 0, right, 1.4)
    ptap(cell, 5.0, 0.4, right - 6.2, 0.6)
    rect(cell, M1, 0, 0, 0.6, VDD_RAIL - 1.4)
    rect(cell, M1, right - 0.6, 0, right, VDD_RAIL - 1.4)
    rect(cell, M1, 0, VDD_RAIL - 0.8, right, VDD_RAIL + 0.8)
    rect(cell, M2, 0, VDDN_BAND[0], right, VDDN_BAND[1])
    ntap(cell, 5.2, right - 1.2, VDD_RAIL - 0.5)
    rect(cell, NWELL, 4.9, VDD_RAIL - 1.0, right - 0.9, Y["pmos_top"] + 0.8)

    # load resistors at the left edge, from the outputs up to the switches
    load_width, load_length = RESISTORS["load"]
    load = device("rppd", w=f"{load_width}u", l=f"{load_length}u", b=0)[0]
    heads = {}
    for side, x, low in (("n", 1.2, 2.6), ("p", 3.4, 1.9)):
        cell.add(gdstk.Reference(load, (x, low + 0.28)))
        heads[side] = (x + load_width / 2, low, snap(low + load_length + 0.56))
        for y in heads[side][1:]:
            via(cell, 1, heads[side][0], y, wide=0.3)
    if min(heads["p"][2], heads["n"][2]) < Y["outn.3"] + 0.7:
        raise SystemExit("layout: the load resistors end below the PMOS lines")

    nets.line("vss.rail", 0.7, via=False)
    nets.line("vdd.rail", VDD_RAIL, via=False)
    nets.line("vddn", VDDN)
    for net in ("nbias", "tp.1", "tn.1", "sp.2", "sn.2", "inp", "inn", "outn.1", "outp.1", "outp.2", "outn.2",
                "vcn", "ls_p", "ls_n", "lt_p", "lt_n", "vcp", "enb", "trim_rcv", "outp.3", "outn.3"):
        nets.line(net, Y[net])
    for net, y in SWITCH_LINES.items():
        nets.line(net, y)
    for net, y in (("outp.0", 1.9), ("outn.0", 2.6), ("rlp", heads["p"][2]), ("rln", heads["n"][2])):
        nets.line(net, y)
    nets.touch("outp.0", heads["p"][0])
    nets.touch("outn.0", heads["n"][0])
    nets.touch("rlp", heads["p"][0])
    nets.touch("rln", heads["n"][0])

    # split tails
    bulk = {"bulk": (0.7, False)}
    mos_row(cell, nets, 5.0, TAIL_ROW, [piece + (bulk,) if piece[2] == "bulk" else piece for piece in TAIL_PIECES])

    # input pair
    pair_fingers = SIZES["pair"][3]
    pair = {"a": ("pair", 2, "inp", ["sp.2", "outn.1", "sp.2"]),
            "b": ("pair", 2, "inn", ["sn.2", "outp.1", "sn.2"])}
    bulk = {"bulk": (Y["pair_bulk"], False)}
    row = [dummy("pair") + (bulk,)] + [pair[n] for n in interleave("a", "b", pair_fingers // 2)]
    row += [dummy("pair") + (bulk,)]
    end, placed = mos_row(cell, nets, 6.6, Y["pair_row"], row)
    tie_row(cell, placed, 5.2, end, Y["pair_row"], Y["pair_top"], Y["pair_bulk"], right)
    pair_end = end

    # tail switches, drains on sp and sn, sources on the tails' drains
    fingers = SIZES["tail_switch"][3]
    strips = {side: ([f"t{side}.2", f"s{side}.3"] * fingers)[:fingers + 1] for side in "pn"}
    end, _ = mos_row(cell, nets, SWITCH_X, Y["pair_row"],
                     [("tail_switch", fingers, "en", strips["p"]), ("tail_switch", fingers, "en", strips["n"])])
    if end > right - 2.9:
        raise SystemExit("layout: the tail switches reach their columns")
    riser(cell, nets, right - 2.5, ["tp.1", "tp.2"])
    riser(cell, nets, right - 1.9, ["tn.1", "tn.2"])

    # NMOS follower loads
    # Their sources share the middle diffusion of each piece, so the outputs carry half the junction area.
    follower_fingers = SIZES["follower"][3]
    follower = {"p": ("follower", 2, "vcn", ["vddn", "outp.2", "vddn"]),
                "n": ("follower", 2, "vcn", ["vddn", "outn.2", "vddn"])}
    bulk = {"bulk": (Y["follower_bulk"], False)}
    row = [dummy("follower") + (bulk,)] + [follower[n] for n in interleave("p", "n", follower_fingers // 2)]
    row += [dummy("follower") + (bulk,)]
    end, placed = mos_row(cell, nets, 6.6, Y["follower_row"], row)
    tie_row(cell, placed, 5.2, end, Y["follower_row"], Y["follower_top"], Y["follower_bulk"], right)

    # PMOS loads, their enable switches and the R_L switches
    if first_stage:
        loads = [("os_load", 3, "vcp", ["ls_p", "outp.3", "ls_p", "outp.3"]),
                 ("os_trim", 2, "trim_rcv", ["lt_p", "outp.3", "lt_p"]),
                 ("os_trim", 2, "trim_rcv", ["lt_n", "outn.3", "lt_n"]),
                 ("os_load", 3, "vcp", ["ls_n", "outn.3", "ls_n", "outn.3"])]
        switches = {side: [switch(size, source) for size, source in (("os_load_switch", f"ls_{side}"),
                                                                     ("os_trim_switch", f"lt_{side}"))]
                    for side in "pn"}
    else:
        load_pieces = {"p": ("load", 2, "vcp", ["ls_p", "outp.3", "ls_p"]),
                       "n": ("load", 2, "vcp", ["ls_n", "outn.3", "ls_n"])}
        loads = [load_pieces[n] for n in interleave("p", "n", SIZES["load"][3] // 2)]
        switches = {side: [switch("load_switch", f"ls_{side}")] for side in "pn"}
        del nets.lines["lt_p"], nets.lines["lt_n"]
    bulk = {"bulk": (VDD_RAIL, False)}
    row = [dummy("switch") + (bulk,), ("switch", 2, "enb", ["vdd.rail", "rlp", "vdd.rail"])]
    row += switches["p"] + loads + switches["n"][::-1]
    row += [("switch", 2, "enb", ["vdd.rail", "rln", "vdd.rail"]), dummy("switch") + (bulk,)]
    end, _ = mos_row(cell, nets, 5.2, PMOS_ROW, row)
    rect(cell, PSD, 5.2 + GAP - 0.18, PMOS_ROW - 0.3, end + 0.18, Y["pmos_top"] + 0.3)

    # degeneration resistor between the sp and sn columns, right of the pair
    # The sp column and the divider right of it stay where the unit cell's resistor puts them,
    # so the first stage's shorter resistor moves only the sn column. A divider moved left put
    # its outp.2 via within the Via1 space of a follower strip's via.
    degeneration_width, degeneration_length = RESISTORS["first_degeneration" if first_stage else "degeneration"]
    x_sp = max(21.9, pair_end + 2.6) + RESISTORS["degeneration"][1] + 0.56
    x_sn = x_sp - degeneration_length - 0.56
    y_rs = Y["pair_row"] + 1.5
    degeneration = device("rppd", w=f"{degeneration_width}u", l=f"{degeneration_length}u", b=0)[0]
    cell.add(gdstk.Reference(degeneration, (x_sn + 0.28, y_rs + degeneration_width / 2),
                             rotation=-1.5707963267948966))
    for x in (x_sn, x_sp):
        via(cell, 1, x, y_rs)
        via(cell, 2, x, y_rs)
    riser(cell, nets, x_sn, ["sn.2", "sn.3"])
    riser(cell, nets, x_sp, ["sp.2", "sp.3"])
    vline(cell, M3, x_sn, Y["sn.2"] - 0.2, y_rs + 0.2)
    vline(cell, M3, x_sp, Y["sp.2"] - 0.2, y_rs + 0.2)

    # degeneration capacitor right of the neutralisation pair, bottom plate on sn
    # Both columns lie under the bottom plate, so the sp column climbs past its top edge and
    # reaches the top plate through TopMetal1 from there. The plate starts 3.4 um right of the
    # in_n column for the TM1.b space to that column's top-plate via. Its length sets where the
    # sp column's Metal4 pad lands, which must fall between two tracks.
    width, length = CAPACITORS["degeneration"]
    x_cs = COLUMNS["in_n"] + 3.4
    if x_cs + width + 0.9 > right:
        raise SystemExit("layout: the degeneration capacitor overruns the cell")
    cell.add(gdstk.Reference(device("cmim", w=f"{width}u", l=f"{length}u")[0], (x_cs, 1.5)))
    stack(cell, 2, 5, x_sn, Y["sn.2"])
    y_top = 1.5 + length + 1.8
    if any(abs(y_top - track(slot)) < 0.55 for slot in SLOTS):
        raise SystemExit("layout: the degeneration capacitor's top-plate via lands on a track")
    vline(cell, M3, x_sp, y_rs, y_top + 0.2)
    stack(cell, 3, 5, x_sp, y_top)
    topvia(cell, x_sp, y_top)
    rect(cell, TM1, x_sp - 0.82, 1.5 + length - 1.0, x_sp + 0.82, y_top)

    # output divider, tap on cm
    divider_width, divider_length = RESISTORS["divider"]
    divider = device("rppd", w=f"{divider_width}u", l=f"{divider_length}u", b=0)[0]
    x_rdp = x_sp + 0.9
    x_rdn = x_rdp + divider_width + 1.2
    top_head = Y["outp.2"] - 1.2
    y_rd = top_head - divider_length - 0.28
    if y_rd - 0.43 < Y["pair_bulk"] + 0.4:
        raise SystemExit("layout: the output divider reaches the pair's tie bar")
    if x_rdn + divider_width + 0.4 > SWITCH_X:
        raise SystemExit("layout: the output divider reaches the tail switches")
    for x in (x_rdp, x_rdn):
        cell.add(gdstk.Reference(divider, (x, y_rd)))
    rect(cell, M1, x_rdp + 0.02, y_rd - 0.43, x_rdn + divider_width - 0.02, y_rd - 0.13)
    for x, net in ((x_rdp + divider_width / 2, "outp.2"), (x_rdn + divider_width / 2, "outn.2")):
        y = nets.lines[net][0]
        rect(cell, M1, x - 0.15, top_head - 0.3, x + 0.15, y + 0.15)
        via(cell, 1, x, y, wide=0.3)
        nets.touch(net, x)

    # neutralisation capacitors left of the input columns, top plates on the outputs
    width, length = CAPACITORS["neutralisation"]
    neutralisation = device("cmim", w=f"{width}u", l=f"{length}u")[0]
    y_cn = Y["inp"] - 1.6
    for x, bottom, top in ((COLUMNS["in_p"] - width - 0.3, "inp", "outp.1"),
                           (COLUMNS["in_n"] - width - 0.3, "inn", "outn.1")):
        cell.add(gdstk.Reference(neutralisation, (x, y_cn)))
        x_bottom, x_top = x + width + 0.3, x + width + 1.6
        stack(cell, 2, 5, x_bottom, nets.lines[bottom][0])
        stack(cell, 2, 5, x_top, nets.lines[top][0])
        nets.touch(bottom, x_bottom)
        nets.touch(top, x_top)
        topvia(cell, x_top, nets.lines[top][0])
        rect(cell, TM1, x + 1.0, min(nets.lines[top][0] - 0.82, y_cn + 1.0), x_top, nets.lines[top][0] + 0.82)

    # columns to the tracks
    riser(cell, nets, COLUMNS["out_n"], ["outn.0", "outn.1", "outn.2", "outn.3"], "out_n")
    riser(cell, nets, COLUMNS["out_p"], ["outp.0", "outp.1", "outp.2", "outp.3"], "out_p")
    riser(cell, nets, COLUMNS["in_p"], ["inp"], "in_p")
    riser(cell, nets, COLUMNS["in_n"], ["inn"], "in_n")
    statics = x_rdn + divider_width + 1.1
    riser(cell, nets, statics, ["vcn"], "vcn")
    riser(cell, nets, statics + 0.8, ["nbias"], "nbias")
    riser(cell, nets, statics + 1.6, ["vcp"], "vcp")
    riser(cell, nets, statics + 2.4, ["enb"], "enb")
    riser(cell, nets, statics + 4.0, ["en"], "en")
    slots = ["nbias", "vcn", "vcp", "enb", "en"]
    if first_stage:
        riser(cell, nets, statics + 3.2, ["trim_rcv"], "trim_rcv")
        x_cm, y_cm = x_rdn - 0.6, y_rd - 0.28
        via(cell, 1, x_cm, y_cm)
        via(cell, 2, x_cm, y_cm)
        via(cell, 3, x_cm, track("cm"))
        vline(cell, M3, x_cm, y_cm - 0.2, track("cm") + 0.2)
        slots += ["cm", "trim_rcv"]
    else:
        del nets.lines["trim_rcv"]
    for slot in slots:
        hline(cell, M4, track(slot), 0, right)
    nets.draw(cell)
    TAIL_TAPS[name] = {net: (sum(nets.reach[net]) / len(nets.reach[net]), nets.lines[net][0])
                       for net in ("sp.2", "sn.2")}
    return cell


def switch(size, source):
    """An enable switch piece from the vdd rail to a load's source line, gate on enb."""
    fingers = SIZES[size][3]
    return (size, fingers, "enb", (["vdd.rail", source] * fingers)[:fingers + 1])


def tie_row(cell, placed, island, end, bottom, top, bar, right):
    """Ptap islands at both ends of an NMOS row, joined to its dummies and to the edge straps."""
    first_x, _, first_strips = placed[0]
    last_x, _, last_strips = placed[-1]
    ptap(cell, island, bottom, 1.0, top - bottom)
    ptap(cell, end + GAP, bottom, 1.0, top - bottom)
    rect(cell, M1, 0, bar - 0.15, first_x + first_strips[-1][1], bar + 0.15)
    rect(cell, M1, last_x - GAP / 2 - 0.13, bar - 0.15, right, bar + 0.15)
    for x in (island, end + GAP):
        rect(cell, M1, x + 0.08, bar, x + 0.92, top - 0.2)


def servo_cell(name):
    """The first stage's own devices: feedback pair, common-mode servo, enable inverter and rail switch."""
    cell = gdstk.Cell(name)
    nets = Nets()

    # NMOS row: feedback tail, its switch and pair, servo pair and tail, inverter, clamps
    bulk = {"bulk": (0.7, False)}
    feedback_tail = SIZES["feedback_tail"][3]
    feedback = {"p": ("feedback_pair", 1, "fbp", ["sf", "outp.1"]),
                "n": ("feedback_pair", 1, "fbn", ["sf", "outn.1"])}
    servo = {"sd": ("servo_pair", 1, "cm", ["ts", "sd.1"]),
             "trim": ("servo_pair", 1, "vcm", ["ts", "trim.1"])}
    nmos = [dummy("feedback_tail") + (bulk,),
            ("feedback_tail", feedback_tail, "nbias", (["vss.rail", "tf"] * feedback_tail)[:feedback_tail + 1]),
            ("feedback_switch", SIZES["feedback_switch"][3], "en", ["tf", "sf", "tf"])]
    nmos += [feedback[n] for n in interleave("p", "n", SIZES["feedback_pair"][3])]
    nmos += [servo[n] for n in interleave("sd", "trim", SIZES["servo_pair"][3])]
    nmos += [("servo_tail", 1, "nbias", ["tse", "ts"]), ("servo_enable", 1, "en", ["vss.rail", "tse"]),
             ("inverter_n", 1, "en", ["vss.rail", "enb"]),
             ("clamp", 1, "enb", ["vss.rail", "outp.1"]), ("clamp", 1, "enb", ["vss.rail", "outn.1"]),
             dummy("clamp") + (bulk,)]

    # PMOS row: feedback sources and their switches, servo mirror, trim hold, inverter and rail switch
    bulk = {"bulk": (VDD_RAIL, False)}
    sources = {"p": ("feedback_source", 2, "pbias", ["fsp", "outp.2", "fsp"]),
               "n": ("feedback_source", 2, "pbias", ["fsn", "outn.2", "fsn"])}
    mirror = {"sd": ("servo_mirror", 1, "sd.2", ["vdd.rail", "sd.2"]),
              "trim": ("servo_mirror", 1, "sd.2", ["vdd.rail", "trim.2"])}
    pmos = [dummy("feedback_source") + (bulk,)]
    pmos += [sources[n] for n in interleave("p", "n", SIZES["feedback_source"][3] // 2)]
    pmos += [("feedback_source_switch", 2, "enb.2", ["vdd.rail", source, "vdd.rail"])
             for source in ("fsp", "fsn")]
    pmos += [mirror[n] for n in interleave("sd", "trim", SIZES["servo_mirror"][3])]
    pmos += [("servo_hold", 1, "en.2", ["vdd.rail", "trim.2"]), ("inverter_p", 1, "en.2", ["vdd.rail", "enb.2"]),
             ("rail_switch", SIZES["rail_switch"][3], "enb.2", ["vdd.rail", "vddn.2"] * 6 + ["vdd.rail"]),
             dummy("inverter_p") + (bulk,)]

    # lines above each row, and the width that the rows and columns need
    nmos_top = TAIL_ROW + max(finger(piece[0]) for piece in nmos)
    pmos_top = PMOS_ROW + max(finger(piece[0]) for piece in pmos)
    lines = stacked(nmos_top + 0.4, [(net, 0.7) for net in ("nbias", "en", "enb", "fbp", "fbn", "cm", "vcm", "tse",
                                                            "ts", "sf", "tf", "sd.1", "trim.1", "outp.1", "outn.1")])
    lines |= stacked(pmos_top + 0.3, [("fsp", 0.7), ("fsn", 0.7), ("pbias", 0.7), ("sd.2", 0.7), ("en.2", 0.7),
                                      ("outp.2", 0.7), ("outn.2", 1.2), ("trim.2", 0.7), ("enb.2", 0.7)])
    lines["vddn.2"] = snap(PMOS_ROW + finger("rail_switch") + 0.5)
    width, length = CAPACITORS["servo"]
    x_trim = 1.5 + width + 1.4
    right = snap(max(1.0 + row_width(nmos), 1.2 + row_width(pmos), x_trim + 7.0) + 1.0)

    # rails
    rect(cell, M1, 0, 0, right, 1.4)
    ptap(cell, 1.2, 0.4, right - 2.4, 0.6)
    rect(cell, M1, 0, VDD_RAIL - 0.8, right, VDD_RAIL + 0.8)
    rect(cell, M2, 0, VDDN_BAND[0], right, VDDN_BAND[1])
    ntap(cell, 1.2, right - 1.2, VDD_RAIL - 0.5)
    rect(cell, NWELL, 0.9, VDD_RAIL - 1.0, right - 0.9, pmos_top + 1.15)

    nets.line("vss.rail", 0.7, via=False)
    nets.line("vdd.rail", VDD_RAIL, via=False)
    for net, y in lines.items():
        nets.line(net, y)
    mos_row(cell, nets, 1.0, TAIL_ROW, nmos)
    end, placed = mos_row(cell, nets, 1.2, PMOS_ROW, pmos)
    rect(cell, PSD, 1.2 + GAP - 0.18, PMOS_ROW - 0.3, end + 0.18, pmos_top + 0.3)

    # rail switch connections for the followers' current
    # Every strip gets a wider Metal1 leg and every drain a second via, and a wide Metal3
    # column takes the drains down to the vddn band below the vdd rail.
    x_switch, _, strips = placed[-2]
    y = lines["vddn.2"]
    top = PMOS_ROW + finger("rail_switch")
    centres = [x_switch + (left + right_edge) / 2 for left, right_edge in strips]
    for n, centre in enumerate(centres):
        if n % 2:
            rect(cell, M1, centre - 0.13, top, centre + 0.13, y + 0.585)
            via(cell, 1, centre, y + 0.44, lower=(0.21, 0.29), upper=ALONG_X)
        else:
            rect(cell, M1, centre - 0.13, VDD_RAIL, centre + 0.13, PMOS_ROW)
    rect(cell, M2, centres[1] - 0.25, y - 0.145, centres[-2] + 0.25, y + 0.585)
    x_column = centres[len(centres) // 2]
    vline(cell, M3, x_column, VDDN_BAND[0], y + 0.585, width=0.8)
    for dx in (-0.21, 0.21):
        for y_cut in (y, y + 0.44, VDDN - 0.25, VDDN + 0.17):
            rect(cell, VIAS[2], x_column + dx - 0.095, y_cut - 0.095, x_column + dx + 0.095, y_cut + 0.095)

    # servo capacitor, top plate on trim, bottom plate on the vcp track
    cell.add(gdstk.Reference(device("cmim", w=f"{width}u", l=f"{length}u")[0], (1.5, 1.5)))
    rect(cell, M5, 9.7, 1.5 + length, 10.3, track("vcp") + 0.3)
    via(cell, 4, 10.0, track("vcp"))
    stack(cell, 2, 5, x_trim, lines["trim.1"])
    topvia(cell, x_trim, lines["trim.1"])
    rect(cell, TM1, 1.5 + width - 1.0, lines["trim.1"] - 0.82, x_trim, lines["trim.1"] + 0.82)

    # columns between the rows and to the tracks
    riser(cell, nets, x_trim, ["trim.1", "trim.2"])
    riser(cell, nets, x_trim + 1.0, ["sd.1", "sd.2"])
    riser(cell, nets, x_trim + 2.0, ["en", "en.2"], "en")
    riser(cell, nets, x_trim + 3.0, ["enb", "enb.2"], "enb")
    riser(cell, nets, x_trim + 4.0, ["outp.1", "outp.2"], "out_p")
    riser(cell, nets, x_trim + 5.0, ["outn.1", "outn.2"], "out_n")
    riser(cell, nets, x_trim + 6.0, ["nbias"], "nbias")
    riser(cell, nets, x_trim + 7.0, ["cm"], "cm")
    for slot in ("nbias", "vcn", "vcp", "enb", "en", "out_p", "out_n", "cm"):
        hline(cell, M4, track(slot), 0, right)
    nets.draw(cell, extend=[(net, 0.5) for net in PORT_LINES])
    return cell, nets, right


PORT_LINES = ("fbp", "fbn", "vcm", "pbias", "en", "trim.1")
CHANNEL_START = 2.4
CHANNEL_MIDDLE = 5.6
CHANNEL_END = 4.8


def core():
    """S1, then S3A and S3B, S2A and S2B, and S3C and S3D, with channels for the stage jumpers."""
    unit = stage_cell("vga_cell")
    half = stage_cell("vga_cell_os_half", first_stage=True)
    servo, servo_nets, servo_width = servo_cell("vga_cell_os_servo")
    first = gdstk.Cell("vga_cell_os")
    first.add(gdstk.Reference(half, (0, 0)), gdstk.Reference(half, (WIDTH, 0)),
              gdstk.Reference(servo, (2 * WIDTH, 0)))
    top = gdstk.Cell("vga_core")
    top.add(gdstk.Reference(first, (0, 0)))

    # stage placement, with channels for the jumpers
    start = 2 * WIDTH + servo_width
    places, x = {}, start + CHANNEL_START
    for name, channel in (("S3A", 0), ("S3B", 0), ("middle", CHANNEL_MIDDLE), ("S2A", 0), ("S2B", 0),
                          ("end", CHANNEL_END), ("S3C", 0), ("S3D", 0)):
        places[name] = x
        if channel:
            x += channel
        else:
            top.add(gdstk.Reference(unit, (x, 0)))
            x += WIDTH

    # rails and shared tracks through the channels
    for x0, x1 in ((start, places["S3A"]), (places["middle"], places["S2A"]), (places["end"], places["S3C"])):
        rect(top, M1, x0, 0, x1, 1.4)
        rect(top, M1, x0, VDD_RAIL - 0.8, x1, VDD_RAIL + 0.8)
        rect(top, M2, x0, VDDN_BAND[0], x1, VDDN_BAND[1])
        for slot in ("nbias", "vcn", "vcp", "enb", "en"):
            hline(top, M4, track(slot), x0, x1)

    def jumper(x, low, high):
        via(top, 3, x, track(low), lower=ALONG_Y, upper=ALONG_X)
        via(top, 3, x, track(high), lower=ALONG_Y, upper=ALONG_X)
        vline(top, M3, x, min(track(low), track(high)) - 0.145, max(track(low), track(high)) + 0.145, width=0.2)

    # stage tracks, each from the first column it joins to the last
    for side in "pn":
        inputs, outputs = f"in_{side}", f"out_{side}"
        for slot, x0, x1 in ((inputs, COLUMNS[inputs], WIDTH + COLUMNS[inputs]),
                             (outputs, COLUMNS[outputs], 2 * WIDTH),
                             (inputs, places["S3A"] + COLUMNS[inputs], places["middle"]),
                             (outputs, places["S3A"] + COLUMNS[outputs], places["middle"]),
                             (inputs, places["S2A"], places["S2B"] + COLUMNS[inputs]),
                             (outputs, places["S2A"], places["end"]),
                             (inputs, places["S3C"], places["S3D"] + COLUMNS[inputs]),
                             (outputs, places["S3C"], places["S3D"] + COLUMNS[outputs])):
            hline(top, M4, track(slot), x0 - 0.145, x1 + 0.145)

    # S1 outputs up to the first through tracks
    for n, side in enumerate("pn"):
        x = start + 0.8 * (n + 1)
        jumper(x, f"out_{side}", f"thru1_{side}")
        hline(top, M4, track(f"out_{side}"), start, x + 0.2)
        hline(top, M4, track(f"thru1_{side}"), x - 0.2, places["middle"] + 4.0 + 0.8 * n + 0.2)

    # S2 between the S3 pairs: outputs to thru2, S2 outputs to the S3 inputs, S1 to the S2 inputs
    middle = places["middle"]
    for n, side in enumerate("pn"):
        x_out, x_s2, x_s1 = middle + 0.8 + 0.8 * n, middle + 2.4 + 0.8 * n, middle + 4.0 + 0.8 * n
        jumper(x_out, f"out_{side}", f"thru2_{side}")
        jumper(x_s2, f"in_{side}", f"out_{side}")
        jumper(x_s1, f"in_{side}", f"thru1_{side}")
        hline(top, M4, track(f"out_{side}"), middle, x_out + 0.2)
        hline(top, M4, track(f"out_{side}"), x_s2 - 0.2, places["S2A"])
        hline(top, M4, track(f"in_{side}"), middle, x_s2 + 0.2)
        hline(top, M4, track(f"in_{side}"), x_s1 - 0.2, places["S2A"])
        hline(top, M4, track(f"thru2_{side}"), x_out - 0.2, places["end"] + 2.4 + 0.8 * n + 0.2)

    # S2 outputs to S3C and S3D, their outputs back to thru2, and the S2 output clamps
    end = places["end"]
    nets = Nets()
    nets.line("vss.rail", 0.7, via=False)
    nets.line("enb", 4.3)
    nets.line("s2p", 5.0)
    nets.line("s2n", 5.7)
    row = [("clamp", 1, "enb", ["vss.rail", "s2p"]), ("clamp", 1, "enb", ["vss.rail", "s2n"])]
    mos_row(top, nets, end + 0.1, 2.4, row)
    for n, side in enumerate("pn"):
        x_s2, x_out = end + 0.8 + 0.8 * n, end + 2.4 + 0.8 * n
        jumper(x_s2, f"in_{side}", f"out_{side}")
        jumper(x_out, f"out_{side}", f"thru2_{side}")
        hline(top, M4, track(f"out_{side}"), end, x_s2 + 0.2)
        hline(top, M4, track(f"out_{side}"), x_out - 0.2, places["S3C"])
        hline(top, M4, track(f"in_{side}"), x_s2 - 0.2, places["S3C"])
        riser(top, nets, x_s2, [f"s2{side}"])
        vline(top, M3, x_s2, nets.lines[f"s2{side}"][0], track(f"out_{side}"))
    riser(top, nets, end + 4.2, ["enb"], "enb")
    nets.draw(top)

    # tail-node labels, so the extraction keeps the schematic's names for the benches' probes
    for prefix, cell, x0 in (("xs1_", "vga_cell_os_half", 0), ("xs1_", "vga_cell_os_half", WIDTH),
                             ("xs3a_", "vga_cell", places["S3A"]), ("xs3b_", "vga_cell", places["S3B"]),
                             ("xs2a_", "vga_cell", places["S2A"]), ("xs2b_", "vga_cell", places["S2B"]),
                             ("xs3c_", "vga_cell", places["S3C"]), ("xs3d_", "vga_cell", places["S3D"])):
        half = "" if cell == "vga_cell" else ("a" if x0 == 0 else "b")
        for net, (x, y) in TAIL_TAPS[cell].items():
            label(top, M2, f"{prefix}{net.split('.')[0]}{half}", x0 + x, y)

    # port labels
    label(top, M1, "vss", 10, 0.7)
    label(top, M1, "vdd", 10, VDD_RAIL)
    for port, slot in (("inp", "in_p"), ("inn", "in_n"), ("trim_rcv", "trim_rcv"),
                       ("vcn", "vcn"), ("vcp", "vcp"), ("nbias", "nbias")):
        label(top, M4, port, 20, track(slot))
    centre = (places["S2A"] + places["S2B"] + WIDTH) / 2
    label(top, M4, "outp", centre, track("thru2_p"))
    label(top, M4, "outn", centre, track("thru2_n"))
    for port in PORT_LINES:
        label(top, M2, port.split(".")[0], 2 * WIDTH + 0.5, servo_nets.lines[port][0])
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout: vga_core is {x1 - x0:.1f} x {y1 - y0:.1f} um")
    return top


def main():
    top = core()
    library = gdstk.Library("vga_core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/vga_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print(f"layout: wrote {out}")


if __name__ == "__main__":
    main()
