# PTAT core layout

import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ptat_core.gds")

# GDS layers
LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
         "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
         "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
         "topvia1": (125, 0), "topmetal1": (126, 0), "thickox": (44, 0)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
PAD = 0.145      # half of a via landing pad
TRACK = 0.6      # routing pitch on Metal2 to Metal4
WIRE = 0.3       # routing width

layout = db.Layout()
layout.dbu = 0.001


def snap(value):
    return round(value / 0.005) * 0.005


class Block:
    """One cell with its drawing helpers, in um."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(layout.layer(*LAYER[layer])).insert(box)

    def wire(self, metal, x1, y1, x2, y2, width=WIRE):
        half = width / 2
        self.rect(metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, low, high):
        """A via stack. Pads between its ends are larger, for the minimum area."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            pad = PAD if level in (first, last) else 0.2
            self.rect(METALS[level], x - pad, y - pad, x + pad, y + pad)
            if level < last:
                self.rect(f"via{level + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def region(self, layer, region):
        self.cell.shapes(layout.layer(*LAYER[layer])).insert(region)

    def contacts(self, x1, y1, x2, y2):
        """A row of contacts along the longer side of a box."""
        along = x2 - x1 >= y2 - y1
        length = (x2 - x1) if along else (y2 - y1)
        count = int((length - 0.16) / 0.36) + 1
        for i in range(count):
            offset = snap((length - (count - 1) * 0.36) / 2 + i * 0.36)
            x, y = (x1 + offset, (y1 + y2) / 2) if along else ((x1 + x2) / 2, y1 + offset)
            x, y = snap(x), snap(y)
            self.rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def label(self, metal, text, x, y):
        self.cell.shapes(layout.layer(LAYER[metal][0], 25)).insert(db.DText(text, snap(x), snap(y)))

    def pcell(self, name, x, y, rotation=0, **params):
        """A kit PCell at (x, y), turned by rotation quarters; returns its shapes by layer,
        in this block's coordinates, for an unturned one."""
        device = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))
        shapes = {}
        for key in ("activ", "poly", "metal1", "topmetal1"):
            region = db.Region(device.begin_shapes_rec(layout.layer(*LAYER[key]))).merged()
            shapes[key] = sorted((box.to_dtype(layout.dbu).moved(snap(x), snap(y)) for box in (p.bbox() for p in region.each())),
                                 key=lambda box: (box.left, box.bottom))
        return shapes

    def place(self, block, x, y):
        self.cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(snap(x), snap(y))))


# Bipolar array: 7 x 7 units, Q1 in the centre, 24 units around it, a ring of dummies
ARRAY = {"pitch_x": 7.0, "pitch_y": 7.2, "size": 7}
ROLE = ["DDDDDDD",
        "DUUUUUD",
        "DUUUUUD",
        "DUUQUUD",
        "DUUUUUD",
        "DUUUUUD",
        "DDDDDDD"]


def draw_array():
    """Each unit's ring is its substrate tie. Rails run along every row, vss on Metal1,
    b on Metal2 and e24 on Metal3, and a leaves Q1 on Metal4 through the top of the array."""
    block = Block("ptat_array")
    size, px, py = ARRAY["size"], ARRAY["pitch_x"], ARRAY["pitch_y"]
    left, right = -px / 2 - 1.6, (size - 0.5) * px + 1.6
    for row in range(size):
        y = row * py
        # Draw the vss rail on the ring's lower side
        block.rect("metal1", left + 0.6, y - 3.03, right - 0.6, y - 2.73)
        for column in range(size):
            x, role = column * px, ROLE[size - 1 - row][column]
            block.pcell("npn13G2", x, y, Nx=1)
            block.contacts(x - 3.0, y - 2.96, x + 3.0, y - 2.80)
            # Join collector and base on the right
            block.rect("metal1", x + 0.9, y + 1.01, x + 1.55, y + 1.25)
            block.rect("metal1", x + 0.9, y - 1.26, x + 1.55, y - 1.02)
            block.rect("metal1", x + 1.25, y - 1.26, x + 1.55, y + 1.25)
            # Wire the unit by its role
            if role == "U":
                block.rect("metal1", x + 1.25, y + 1.25, x + 1.55, y + 2.25)
                block.via(x + 1.4, y + 2.1, "metal1", "metal2")
                block.via(x, y, "metal2", "metal3")
            elif role == "D":
                # Dummy: emitter, base and collector all on the vss rail
                block.rect("metal1", x + 0.3, y - 0.2, x + 1.3, y + 0.2)
                block.rect("metal1", x + 1.25, y - 2.8, x + 1.55, y - 1.2)
            else:
                # Q1: emitter to the rail on the left, collector and base up to a on Metal4
                block.rect("metal1", x - 1.55, y - 0.2, x - 0.3, y + 0.2)
                block.rect("metal1", x - 1.55, y - 2.8, x - 1.25, y + 0.2)
                block.via(x + 1.4, y - 1.0, "metal1", "metal4")
                block.wire("metal4", x + 1.4, y - 1.0, x + 1.4, (size - 0.5) * py)
                block.label("metal4", "a", x + 1.4, (size - 0.5) * py - 0.2)
        # Draw the b and e24 rails out to their trunks
        if 0 < row < size - 1:
            block.rect("metal2", left, y + 1.91, right - 1.0, y + 2.29)
            block.rect("metal3", left + 1.0, y - 0.19, right, y + 0.19)
            block.via(left + 0.15, y + 2.1, "metal2", "metal4")
            block.via(right - 0.15, y, "metal3", "metal4")
    # Fill pSD between the units, since their own rings leave notches
    fill = db.Region(db.DBox(-3.35, -3.33, (size - 1) * px + 3.35, (size - 1) * py + 3.78).to_itype(layout.dbu))
    for row in range(size):
        for column in range(size):
            fill -= db.Region(db.DBox(column * px - 2.45, row * py - 2.43, column * px + 2.45, row * py + 2.88).to_itype(layout.dbu))
    block.region("psd", fill)
    # Join the rails: vss on Metal1 at both sides, b and e24 on Metal4
    top, bottom = (size - 1) * py, 0
    for x in (left + 0.6, right - 0.9):
        block.rect("metal1", x, bottom - 3.03, x + 0.3, top - 2.73)
    block.wire("metal4", left + 0.15, py + 2.1, left + 0.15, (size - 2) * py + 2.1)
    block.wire("metal4", right - 0.15, py, right - 0.15, (size - 2) * py)
    block.label("metal4", "b", left + 0.15, py + 2.1)
    block.label("metal4", "e24", right - 0.15, py)
    block.label("metal1", "vss", left + 0.75, bottom - 2.88)
    return block


# Device rows
GAP = 1.2        # between neighbouring transistors, past the gate via
TAP = (-1.1, -0.7)


class Row:
    """Devices left to right on one baseline, a tap strip under transistors and a channel above.
    Every terminal rises on Metal2 to its net's track on Metal3."""

    def __init__(self, block, x, y, kind):
        self.block, self.x, self.y, self.kind = block, x, y, kind
        self.end, self.top, self.points = x + 0.9, 0.0, []

    def add(self, model, w, l, fingers, drain, gate, source):
        """A kit transistor; its stripes alternate source and drain from the left."""
        device = {"n": "nmos", "p": "pmos", "hv": "nmosHV"}[model]
        shapes = self.block.pcell(device, self.end, self.y, w=f"{w}u", l=f"{l}u", ng=fingers)
        stripes, fingers_poly = shapes["metal1"], shapes["poly"]
        top = max(box.top for box in shapes["activ"]) - self.y
        # Join the gates with a poly bar above the channel
        last = stripes[-1].center().x
        bar = self.y + top
        self.block.rect("poly", fingers_poly[0].left, bar + 0.10, last + 0.8, bar + 0.56)
        self.block.rect("metal1", fingers_poly[0].left, bar + 0.19, last + 0.8, bar + 0.45)
        self.block.contacts(fingers_poly[0].left + 0.075, bar + 0.24, last + 0.725, bar + 0.40)
        self.points.append((last + 0.55, bar + 0.32, gate))
        for index, stripe in enumerate(stripes):
            self.block.rect("metal1", stripe.center().x - PAD, stripe.top - 0.4, stripe.center().x + PAD, stripe.top)
            self.points.append((stripe.center().x, stripe.top - PAD, source if index % 2 == 0 else drain))
        self.top = max(self.top, top + 0.56)
        self.end = last + GAP + 0.15
        return self

    def add_strips(self, strips, width, pitch):
        """rppd resistors lying along x, stacked upwards and aligned on the left, one for each
        (start, end, length). Each head jogs out on Metal1 to a stub of its own, so that the
        stubs of the lower strips can rise past the upper ones."""
        x, longest = self.end + 1.0 + len(strips) * TRACK, max(length for _, _, length in strips)
        for index, (start, end, length) in enumerate(strips):
            y = self.y + index * pitch
            self.block.pcell("rppd", x + length, y, rotation=1, w=f"{width}u", l=f"{length}u")
            middle = y + width / 2
            left = x - 1.0 - index * TRACK
            right = x + longest + 1.0 + index * TRACK
            self.block.rect("metal1", left - PAD, middle - 0.15, x - 0.13, middle + 0.15)
            self.block.rect("metal1", x + length + 0.13, middle - 0.15, right + PAD, middle + 0.15)
            self.points += [(left, middle, start), (right, middle, end)]
        self.top = max(self.top, len(strips) * pitch)
        self.end = x + longest + 1.0 + len(strips) * TRACK
        return self

    def channel(self, nets):
        """Draw the taps, the stubs and the tracks; nets gives the track order from the bottom."""
        block, y = self.block, self.y
        if self.kind != "r":
            block.rect("activ", self.x, y + TAP[0], self.end, y + TAP[1])
            block.contacts(self.x + 0.1, y + TAP[0] + 0.12, self.end - 0.1, y + TAP[1] - 0.12)
            block.rect("metal1", self.x, y + TAP[0] + 0.05, self.end, y + TAP[1] - 0.05)
            self.points.append((self.x + 0.3, y + (TAP[0] + TAP[1]) / 2, "vdd" if self.kind == "p" else "vss"))
        if self.kind == "p":
            block.rect("nwell", self.x - 0.3, y + TAP[0] - 0.3, self.end + 0.3, y + self.top - 0.2)
        if self.kind in "nh":
            block.rect("psd", self.x - 0.03, y + TAP[0] - 0.03, self.end + 0.03, y + TAP[1] + 0.03)
        if self.kind == "h":
            block.rect("thickox", self.x - 0.4, y + TAP[0] - 0.4, self.end + 0.4, y + self.top + 0.3)
        base = y + self.top + 0.8
        self.tracks = {net: base + i * TRACK for i, net in enumerate(nets)}
        self.spans = {}
        for x, y_point, net in self.points:
            block.via(x, y_point, "metal1", "metal2")
            block.wire("metal2", x, y_point, x, self.tracks[net], 0.29)
            block.via(x, self.tracks[net], "metal2", "metal3")
            self.spans.setdefault(net, []).append(x)
        self.height = base + len(nets) * TRACK + 0.6 - TAP[0] - y
        return self

    def reach(self, net, x):
        self.spans.setdefault(net, []).append(x)

    def draw_tracks(self):
        for net, xs in self.spans.items():
            self.block.wire("metal3", min(xs) - 0.3, self.tracks[net], max(xs) + 0.3, self.tracks[net])


# Op-amp, mirror and start-up devices: model, w, l, fingers, drain, gate, source.
# A device listed several times in the rows below is split into equal parts; dummies (D) are not.
DEVICES = {
    # op-amp
    "MB": ("n", 2, 4, 1, "nbias", "nbias", "vss"),
    "MT": ("n", 4, 4, 2, "tail", "nbias", "vss"),
    "M1": ("n", 80, 10, 8, "f1", "a", "tail"),
    "M2": ("n", 80, 10, 8, "f2", "b", "tail"),
    "MBF": ("n", 4, 4, 2, "pbias", "nbias", "vss"),
    "PB": ("p", 10, 16, 2, "pbias", "pbias", "vdd"),
    "P1": ("p", 10, 16, 2, "f1", "pbias", "vdd"),
    "P2": ("p", 10, 16, 2, "f2", "pbias", "vdd"),
    "MBP": ("p", 0.5, 4, 1, "vpc", "vpc", "vdd"),
    "MBN": ("n", 2, 4, 1, "vpc", "nbias", "vss"),
    "C1": ("p", 4, 1, 1, "o1", "vpc", "f1"),
    "C2": ("p", 4, 1, 1, "x", "vpc", "f2"),
    "N1": ("n", 4, 40, 1, "n1", "o1", "vss"),
    "N2": ("n", 4, 40, 1, "n2", "o1", "vss"),
    "N1C": ("n", 4, 1, 1, "o1", "vnc", "n1"),
    "N2C": ("n", 4, 1, 1, "x", "vnc", "n2"),
    "NCB": ("n", 0.3, 4, 1, "vnc", "vnc", "vss"),
    "NCP": ("p", 5, 16, 1, "vnc", "pbias", "vdd"),
    "M5": ("n", 8, 40, 2, "amp_out", "x", "vss"),
    "M6": ("p", 16, 8, 4, "amp_out", "amp_out", "vdd"),
    "M7": ("n", 0.15, 40, 1, "amp_out", "vdd", "vss"),
    # mirror
    "MA": ("p", 32, 16, 4, "a", "pgate", "vdd"),
    "MBM": ("p", 32, 16, 4, "b", "pgate", "vdd"),
    "MO": ("p", 64, 16, 8, "drain", "pgate", "vdd"),
    "MC": ("p", 16, 1, 4, "iosc", "follow", "drain"),
    "MF": ("n", 0.5, 4, 1, "vdd", "a", "follow"),
    "MS": ("n", 2, 4, 1, "follow", "nbias", "vss"),
    "MI": ("p", 16, 8, 4, "ibias", "pgate", "vdd"),
    "MN": ("p", 4, 8, 1, "nbias", "pgate", "vdd"),
    # start-up
    "SC": ("p", 16, 8, 4, "sense", "pgate", "vdd"),
    "W1": ("n", 0.15, 40, 1, "sense", "vdd", "mw1"),
    "W2": ("n", 0.15, 40, 1, "mw1", "vdd", "mw2"),
    "W3": ("n", 0.15, 40, 1, "mw2", "vdd", "vss"),
    "IP": ("p", 0.3, 4, 1, "kick", "sense", "vdd"),
    "IN": ("n", 0.3, 4, 1, "kick", "sense", "vss"),
    "K": ("n", 0.3, 10, 1, "pgate", "kick", "vss"),
    "RP": ("p", 1, 0.13, 1, "rdy", "kick", "vdd"),
    "RN": ("n", 0.5, 0.13, 1, "rdy", "kick", "vss"),
    # shorted dummies
    "DN": ("n", 10, 10, 1, "vss", "vss", "vss"),
    "DP": ("p", 8, 16, 1, "vdd", "vdd", "vdd"),
    "DQ": ("p", 4, 8, 1, "vdd", "vdd", "vdd"),
}

# Rows from the bottom: P for PMOS, N for NMOS, then the parts from left to right.
# The input pair is a two-row common centroid. The mirror's 8/16 um units sit in the two outer
# PMOS rows, mirrored about the middle row, with its 4/8 um units, and dummies end every row.
ROWS = [
    "N DN M1 M2 M2 M1 DN MB MBN NCB MT MBF N1C N2C",
    "N DN M2 M1 M1 M2 DN IN K RN MF MS",
    "N N1 N2 M5",
    "N W1 W2 W3 M7",
    "P P1 PB P2",
    "P DP MO MA MBM MO MI M6 MO MBM MA MO DP",
    "P DQ MI M6 SC MN SC M6 MI DQ MBP NCP C1 C2 MC IP RP",
    "P DP MO MBM MA MO MI M6 MO MA MBM MO DP",
]

# Nets that join rows, in the order of their trunks from the rows leftwards; the labelled ones
TRUNKS = ["a", "b", "vss", "vdd", "pgate", "amp_out", "nbias", "iosc", "ibias", "rdy",
          "x", "f1", "f2", "o1", "vpc", "vnc", "pbias", "tail", "n1", "n2", "sense", "kick", "follow", "drain", "mw1", "mw2"]
LABELS = ["a", "b", "vss", "vdd", "pgate", "amp_out", "iosc", "ibias", "rdy"]


def draw_rows(block, x, y):
    """Place the rows and join each net's tracks with a Metal4 trunk left of the rows."""
    parts = {}
    for text in ROWS:
        for name in text.split()[1:]:
            parts[name] = parts.get(name, 0) + 1
    rows = []
    for text in ROWS:
        kind, *names = text.split()
        row = Row(block, x, y, kind.lower())
        nets = []
        for name in names:
            model, w, l, fingers, drain, gate, source = DEVICES[name]
            share = 1 if name.startswith("D") else parts[name]
            if fingers % share:
                raise SystemExit(f"{name} has {fingers} fingers, which {share} parts can't share")
            row.add(model, w / share, l, fingers // share, drain, gate, source)
            nets += [net for net in (source, drain, gate) if net not in nets]
        supply = "vdd" if kind == "P" else "vss"
        row.channel([supply] + [net for net in nets if net != supply])
        rows.append(row)
        y += row.height
    shared = {net for row in rows for net in row.tracks if sum(net in other.tracks for other in rows) > 1}
    if shared - set(TRUNKS):
        raise SystemExit(f"no trunk for {sorted(shared - set(TRUNKS))}")
    trunks = {}
    for index, net in enumerate(TRUNKS):
        trunk_x = x - 1.0 - index * TRACK
        ys = [row.tracks[net] for row in rows if net in row.spans]
        if len(ys) > 1 or net in LABELS:
            for row in rows:
                if net in row.spans:
                    row.reach(net, trunk_x)
                    block.via(trunk_x, row.tracks[net], "metal3", "metal4")
            trunks[net] = [trunk_x, min(ys), max(ys)]
    return rows, trunks


# Trim ladder: one rppd a segment or branch, start, end and length in um, stacked from the bottom
STRIP = {"w": 2, "pitch": 2.9}
LADDER = {
    "R7": ("top", "n6", 131.97),
    "B7": ("top", "s7", 131.97),
    "R6": ("n6", "n5", 65.85),
    "B6": ("n6", "s6", 65.85),
    "R5": ("n5", "n4", 32.79),
    "B5": ("n5", "s5", 32.79),
    "R4": ("n4", "n3", 16.26),
    "B4": ("n4", "s4", 16.26),
    "R3": ("n3", "n2", 16.26),
    "B3": ("n3", "s3", 49.32),
    "R2": ("n2", "n1", 8.0),
    "B2": ("n2", "s2", 24.52),
    "R1": ("n1", "n0", 8.0),
    "B1": ("n1", "s1", 57.59),
    "R0": ("n0", "nf", 8.0),
    "B0": ("n0", "s0", 123.71),
    "F": ("nf", "vss", 98.91),
    "D": ("vss", "vss", 131.97),
}
# The long strips sit in the middle, segments beside their branches, dummies outside
LADDER_ORDER = "D R2 R1 R0 R4 B4 R5 B5 B0 R7 B7 F R6 B6 B1 B3 R3 B2 D"
# Switches: model, w, l, fingers, drain, gate, source; rows of switches above the units
SWITCHES = {
    "S7": ("hv", 600, 0.6, 60, "s7", "trim7", "n6"),
    "S6": ("hv", 800, 0.6, 80, "s6", "trim6", "n5"),
    "S5": ("hv", 800, 0.6, 80, "s5", "trim5", "n4"),
    "S4": ("hv", 800, 0.6, 80, "s4", "trim4", "n3"),
    "S3": ("hv", 300, 0.6, 30, "s3", "trim3", "n2"),
    "S2": ("hv", 300, 0.6, 30, "s2", "trim2", "n1"),
    "S1": ("hv", 120, 0.6, 12, "s1", "trim1", "n0"),
    "S0": ("hv", 60, 0.6, 6, "s0", "trim0", "nf"),
}
SWITCH_ROWS = ["S7 S6 S3 S1 S0", "S5 S4 S2"]


def draw_ladder(block, x, y):
    """Resistors at the bottom, switches above; a net on several channels joins on Metal4 at the right."""
    strips = [LADDER[name] for name in LADDER_ORDER.split()]
    units = Row(block, x, y, "r").add_strips(strips, STRIP["w"], STRIP["pitch"])
    nets = ["vss"]
    for start, end, _ in strips:
        nets += [net for net in (start, end) if net not in nets]
    rows = [units.channel(nets)]
    for text in SWITCH_ROWS:
        row = Row(block, x, rows[-1].y + rows[-1].height - TAP[0] + 0.5, "h")
        nets = ["vss"]
        for name in text.split():
            model, w, l, fingers, drain, gate, source = SWITCHES[name]
            row.add(model, w, l, fingers, drain, gate, source)
            nets += [net for net in (drain, source, gate) if net not in nets]
        rows.append(row.channel(nets))
    right = max(row.end for row in rows) + 1.0
    shared = [net for net in rows[0].tracks if sum(net in row.tracks for row in rows) > 1]
    shared += [net for net in rows[1].tracks if net not in shared and sum(net in row.tracks for row in rows) > 1]
    for index, net in enumerate(shared):
        trunk_x = right + index * TRACK
        ys = []
        for row in rows:
            if net in row.tracks:
                row.reach(net, trunk_x)
                block.via(trunk_x, row.tracks[net], "metal3", "metal4")
                ys.append(row.tracks[net])
        block.wire("metal4", trunk_x, min(ys), trunk_x, max(ys))
    return rows


# Miller compensation: the capacitor, then the zero resistor in series units to amp_out
# The capacitor is two plates in parallel, since one MIM may hold at most 5625 um2 (MIM.g).
COMPENSATION = {"units": 10, "unit_l": 75, "unit_w": 1, "pitch": 2.0, "cap_w": 39, "cap_l": 78, "plates": 2}


def draw_compensation(block, x, y):
    """Returns where the x plates and the amp_out end of the resistor are met on Metal4."""
    units, length, width, pitch = (COMPENSATION[key] for key in ("units", "unit_l", "unit_w", "pitch"))
    for i in range(units):
        block.pcell("rppd", x + i * pitch, y, w=f"{width}u", l=f"{length}u")
    # Link the units alternately at the top and at the bottom
    for i in range(units - 1):
        head = y + length + 0.13 if i % 2 == 0 else y - 0.43
        block.rect("metal1", x + i * pitch + 0.02, head, x + (i + 1) * pitch + width - 0.02, head + 0.3)
    out_end = (x + 0.5 * width, y - 0.28)
    xz_end = (x + (units - 1) * pitch + 0.5 * width, y - 0.28)
    # Capacitor right of the resistor, top plates x on TopMetal1, bottom plates xz on Metal5
    cap_w, cap_l, plates = (COMPENSATION[key] for key in ("cap_w", "cap_l", "plates"))
    cap_x = x + units * pitch + 8.0
    tops = [block.pcell("cmim", cap_x + plate * (cap_w + 1.2), y, w=f"{cap_w}u", l=f"{cap_l}u")["topmetal1"][0]
            for plate in range(plates)]
    # Join the top plates and tap them out to a Metal5 island left of the capacitor
    block.rect("topmetal1", tops[0].left, tops[0].bottom, tops[-1].right, tops[-1].top)
    block.rect("topmetal1", cap_x - 6.0, tops[0].bottom, cap_x + 2.0, tops[0].bottom + 3.0)
    block.rect("metal5", cap_x - 5.6, y + 0.81, cap_x - 3.6, y + 2.01)
    block.rect("topvia1", cap_x - 4.81, y + 1.2, cap_x - 4.39, y + 1.62)
    block.via(cap_x - 4.6, y + 1.41, "metal4", "metal5")
    # Tap the bottom plate below the capacitor and join it to the resistor's xz end
    block.rect("metal5", cap_x + 20.0, y - 3.0, cap_x + 22.0, y - 0.6)
    block.via(cap_x + 21.0, y - 2.0, "metal4", "metal5")
    block.wire("metal4", xz_end[0], xz_end[1], xz_end[0], y - 2.0)
    block.wire("metal4", xz_end[0], y - 2.0, cap_x + 21.0, y - 2.0)
    block.via(xz_end[0], xz_end[1], "metal1", "metal4")
    block.via(out_end[0], out_end[1], "metal1", "metal4")
    return (cap_x - 4.6, y + 1.41), out_end


def draw_core():
    core = Block("ptat_core")
    size, px, py = ARRAY["size"], ARRAY["pitch_x"], ARRAY["pitch_y"]
    left, right, array_top = -px / 2 - 1.6, (size - 0.5) * px + 1.6, (size - 0.5) * py
    # Place the array at the origin, the ladder right of it, the rows above both
    core.place(draw_array(), 0, 0)
    ladder = draw_ladder(core, right + 3.0, 0.0)
    rows_y = max(ladder[-1].y + ladder[-1].height, array_top + 3.0) + 2.0
    rows, trunks = draw_rows(core, 0.0, rows_y)
    # Bring a, b and vss up from the array to their trunks
    joins = {"a": (3 * px + 1.4, array_top, array_top + 1.0), "b": (left + 0.15, (size - 2) * py + 2.1, array_top + 1.6)}
    for net, (x, y_from, y_jog) in joins.items():
        core.wire("metal4", x, y_from, x, y_jog)
        core.via(x, y_jog, "metal3", "metal4")
        core.wire("metal3", x, y_jog, trunks[net][0], y_jog)
        core.via(trunks[net][0], y_jog, "metal3", "metal4")
        trunks[net][1] = y_jog
    vss_y = array_top + 2.2
    core.rect("metal1", left + 0.6, (size - 1) * py - 2.9, left + 0.9, vss_y + 0.3)
    core.via(left + 0.75, vss_y, "metal1", "metal3")
    core.wire("metal3", left + 0.75, vss_y, trunks["vss"][0], vss_y)
    core.via(trunks["vss"][0], vss_y, "metal3", "metal4")
    trunks["vss"][1] = vss_y
    # Join the ladder to the array's e24 trunk and to the vss trunk
    ladder[0].reach("top", right - 0.15)
    core.via(right - 0.15, ladder[0].tracks["top"], "metal3", "metal4")
    core.wire("metal4", right - 0.15, (size - 2) * py, right - 0.15, ladder[0].tracks["top"])
    ladder[-1].reach("vss", trunks["vss"][0])
    core.via(trunks["vss"][0], ladder[-1].tracks["vss"], "metal3", "metal4")
    for row in ladder[1:]:
        for net in row.tracks:
            if net.startswith("trim"):
                core.label("metal3", net, min(row.spans[net]), row.tracks[net])
    # Reach the compensation from the x and amp_out tracks of the output row
    output_row = next(row for row in rows if "x" in row.tracks and "amp_out" in row.tracks)
    x_plates, out_end = draw_compensation(core, max(row.end for row in rows) + 4.0, output_row.y)
    for net, (x, y) in (("x", x_plates), ("amp_out", out_end)):
        track = output_row.tracks[net]
        output_row.reach(net, x)
        core.via(x, track, "metal3", "metal4")
        core.wire("metal4", x, track, x, y)
    for row in ladder + rows:
        row.draw_tracks()
    for net, (x, low, high) in trunks.items():
        core.wire("metal4", x, low - 0.2, x, high + 0.2)
        if net in LABELS:
            core.label("metal4", net, x, high)
    return core


if __name__ == "__main__":
    core = draw_core()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    core.cell.flatten(True)
    layout.write(str(OUT))
    print(f"wrote {OUT}")
