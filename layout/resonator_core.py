# ============================================================================
# resonator_core.py   drawn resonator core, written as GDS by klayout.db
# ============================================================================
# Run by `make layout` as klayout -zz -r with KLAYOUT_PATH on the kit's
# klayout folder, so that IHP's PCells (library SG13_dev) are loaded.
import math
import os

import pya

OUT = os.environ.get("LAYOUT_OUT", "build/gds/resonator_core.gds")

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "m4pin": (50, 2), "m4text": (50, 25),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("resonator_core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def via(cut, x, y):
    """One cut with its two metals, 0.4 um pads (TopVia1: 0.62 and 1.64)."""
    below, above = {"v1": ("m1", "m2"), "v2": ("m2", "m3"), "v3": ("m3", "m4"),
                    "v4": ("m4", "m5"), "tv1": ("m5", "tm1")}[cut]
    if cut == "tv1":
        square("tv1", x, y, 0.21)
        square("m5", x, y, 0.31)
        square("tm1", x, y, 0.82)
        return
    square(cut, x, y, 0.095)
    square(below, x, y, 0.2)
    square(above, x, y, 0.2)


def stack(x, y, first, last):
    cuts = ["v1", "v2", "v3", "v4", "tv1"]
    for cut in cuts[cuts.index(first):cuts.index(last) + 1]:
        via(cut, x, y)


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise RuntimeError(f"PCell {name} not found: run with KLAYOUT_PATH on the kit's klayout folder")
    return cell


# ---------------------------------------------------------------------------
# Channel: one Metal4 track for every net
# ---------------------------------------------------------------------------
PORTS = ["vgp", "vgn", "ap", "an", "outp", "outn", "code0", "code1", "code2", "code3", "code4",
         "vcm", "ibn", "pd", "vdd", "vss"]
BANKS = {"c2p": ("ap", "vgp"), "c2n": ("an", "vgn"), "c1p": ("outn", "ap"), "c1n": ("outp", "an")}

# Every differential pair lies between two vss shields, and the bank tracks
# of each bit are mirrored about their middle, so that both halves of the
# circuit see the same coupling.
SHIELD = "vss"
TRACKS = [SHIELD, "vgp", "vgn", SHIELD, "ap", "an", SHIELD, "outp", "outn", SHIELD, "o1p", "o1n", SHIELD,
          "o2p", "o2n", SHIELD, "mid1", "mid2", "tail1", "tail2", "nbias", "cmc", "sense", "cmtail", "sns",
          "ref", "ibn", "vcm", "pd", "pdb", "vdd"]
TRACKS += [f"code{bit}" for bit in range(5)] + [f"gate{bit}" for bit in range(5)]
TRACKS += [f"gateb{bit}" for bit in range(5)]
for bit in range(5):
    TRACKS += [SHIELD, f"c1p_bot{bit}", f"c2p_bot{bit}", f"c2n_bot{bit}", f"c1n_bot{bit}"]
TRACKS += [SHIELD]
PITCH = 0.8
CHANNEL_BOTTOM = 0.0
CHANNEL_TOP = len(TRACKS) * PITCH + 0.4
spans = {}


def track(net):
    return CHANNEL_BOTTOM + 0.8 + TRACKS.index(net) * PITCH


def land(cut, net, x):
    """A via onto the net's track; the track is drawn later over the span of its vias."""
    spans.setdefault(net, []).append(x)
    via(cut, x, track(net))


# Jumpers: Metal3 from the NMOS row below, Metal5 from the PMOS row and
# the resistors above, so that the two sides never cross in the channel.
used = {"m3": [], "m5": []}


def jumper(layer, net, x, y):
    low, high = sorted((y, track(net)))
    for other, start, end in used[layer]:
        if abs(other - x) < 0.79 and start < high + 0.4 and low - 0.4 < end:
            raise RuntimeError(f"{layer} jumper to {net} at x={x:.2f} meets another at x={other:.2f}")
    used[layer].append((x, low, high))
    rect(layer, x - 0.2, low - 0.2, x + 0.2, high + 0.2)
    land("v3" if layer == "m3" else "v4", net, x)


# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------
# Each device hangs from the channel: NMOS below it, PMOS above it, mirrored.
# Source stripes go to a Metal2 strap next to the active, drain stripes to
# one beyond it, and the gate fingers are joined by a poly bar on the far
# side. Jumpers: gate 1.4 um and source 0.6 um left of the device, drain
# 0.6 um right of it.
GAP = 2.2
LEFT = 1.8
RIGHT = 1.0
SPACE = 0.6


def device(kind, w, l, ng):
    finger = round(w / ng / 0.01) * 0.01
    cell = pcell("nmos" if kind == "n" else "pmos", w=f"{finger * ng:.4f}u", l=f"{l:.4g}u", ng=ng)
    return cell, cell.dbbox(layout.layer(1, 0)).right, finger


def mos(kind, x, w, l, ng, drain, gate, source, bulk):
    cell, width, finger = device(kind, w, l, ng)
    stripes = sorted({round((shape.dbbox().left + shape.dbbox().right) / 2, 3)
                      for shape in cell.shapes(layout.layer(8, 0)).each()
                      if abs(shape.dbbox().height() - finger) < 0.01})
    polys = [shape.dbbox() for shape in cell.shapes(layout.layer(5, 0)).each()]
    origin = x + LEFT
    if kind == "n":
        base, sign = CHANNEL_BOTTOM - GAP - finger, 1
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(origin, base)))
        layer = "m3"
    else:
        base, sign = CHANNEL_TOP + GAP + finger, -1
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(origin, base))))
        layer = "m5"

    def y(local):
        return base + sign * local

    def box(name, x1, local1, x2, local2):
        rect(name, origin + x1, y(local1), origin + x2, y(local2))

    # source and drain straps
    sources, drains = stripes[0::2], stripes[1::2]
    for centre in sources:
        box("m1", centre - 0.08, finger, centre + 0.08, finger + 0.9)
        box("m1", centre - 0.145, finger + 0.505, centre + 0.145, finger + 0.9)
        square("v1", origin + centre, y(finger + 0.7), 0.095)
    for centre in drains:
        box("m1", centre - 0.08, finger, centre + 0.08, finger + 1.7)
        box("m1", centre - 0.145, finger + 1.305, centre + 0.145, finger + 1.7)
        square("v1", origin + centre, y(finger + 1.5), 0.095)
    box("m2", -0.8, finger + 0.5, sources[-1] + 0.2, finger + 0.9)
    box("m2", drains[0] - 0.2, finger + 1.3, width + 0.8, finger + 1.7)

    # gate bar
    right = max(poly.right for poly in polys)
    box("poly", -1.7, -0.62, right + 0.3, -0.18)
    box("m1", -1.7, -0.62, right + 0.3, -0.2)
    for poly in polys:
        square("cont", origin + (poly.left + poly.right) / 2, y(-0.4), 0.08)
    square("cont", origin - 1.0, y(-0.4), 0.08)
    via("v1", origin - 1.4, y(-0.41))

    # jumpers
    last = "v2" if kind == "n" else "v4"
    stack(origin - 1.4, y(-0.41), "v2", last)
    stack(origin - 0.6, y(finger + 0.7), "v2", last)
    stack(origin + width + 0.6, y(finger + 1.5), "v2", last)
    jumper(layer, gate, origin - 1.4, y(-0.41))
    jumper(layer, source, origin - 0.6, y(finger + 0.7))
    jumper(layer, drain, origin + width + 0.6, y(finger + 1.5))
    devices.append((kind, bulk, origin, origin + width, finger))
    return origin + width + RIGHT + SPACE


devices = []


class Row:
    def __init__(self, kind, x, zones=()):
        self.kind, self.x, self.zones = kind, x, zones

    def add(self, w, l, ng, drain, gate, source, bulk):
        width = LEFT + device(self.kind, w, l, ng)[1] + RIGHT
        for start, end in self.zones:
            if self.x < end and start < self.x + width:
                self.x = end + SPACE
        self.x = mos(self.kind, self.x, w, l, ng, drain, gate, source, bulk)


# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
UNIT = 14.79                     # LSB unit side for 1.1 x 0.30 pF, as the bank's schematic rounds it
UNIT_PITCH_X = 17.0
UNIT_PITCH_Y = 22.5
GRID = 11
ARRAY_W = GRID * UNIT_PITCH_X
ARRAY_H = GRID * UNIT_PITCH_Y
ZONE = 32.0                      # bank wiring column beside each array column
ROW_START = 8.0
ARRAY_X = [ZONE, 2 * ZONE + ARRAY_W]
ZONES = [(0.0, ZONE - 2.0), (ZONE + ARRAY_W + 2.0, 2 * ZONE + ARRAY_W - 2.0)]

# ---------------------------------------------------------------------------
# NMOS row
# ---------------------------------------------------------------------------
nrow = Row("n", ROW_START)

# second-stage loads and CMFB first, next to the resistors, so that the
# high-impedance mid2 and sense nets stay short
nrow.add(3.0, 0.3, 1, "o2p", "mid2", "vss", "vss")
nrow.add(3.0, 0.3, 1, "o2n", "mid2", "vss", "vss")
nrow.add(4.0, 0.5, 2, "o2p", "cmc", "vss", "vss")
nrow.add(4.0, 0.5, 2, "o2n", "cmc", "vss", "vss")
nrow.add(4.0, 0.5, 2, "cmc", "cmc", "vss", "vss")
nrow.add(1.0, 0.13, 1, "cmc", "pd", "vss", "vss")
nrow.add(40.0, 0.2, 8, "sns", "sense", "cmtail", "vss")
nrow.add(16.0, 0.5, 8, "cmtail", "nbias", "vss", "vss")
nrow.add(40.0, 0.2, 8, "ref", "vcm", "cmtail", "vss")
nrow.add(105.0, 0.3, 21, "outp", "o2n", "vss", "vss")
nrow.add(105.0, 0.3, 21, "outn", "o2p", "vss", "vss")

# input pair, 1-D common centroid with dummies
dummy = dict(w=20.0, l=0.3, ng=2, drain="vss", gate="vss", source="vss", bulk="vss")
nrow.add(**dummy)
for unit in "ABBAABBAABBAABBA":
    if unit == "A":
        nrow.add(40.0, 0.3, 4, "o1n", "vgp", "tail1", "vss")
    else:
        nrow.add(40.0, 0.3, 4, "o1p", "vgn", "tail1", "vss")
nrow.add(**dummy)

# first-stage tail and bias
nrow.add(384.0, 0.5, 96, "tail1", "nbias", "vss", "vss")
nrow.add(8.0, 0.5, 4, "nbias", "nbias", "vss", "vss")

# power-down
nrow.add(0.5, 0.13, 1, "pdb", "pd", "vss", "vss")
nrow.add(1.0, 0.13, 1, "nbias", "pd", "vss", "vss")

# bank driver, units=4
for bit in range(5):
    size = 4 * 2 ** bit
    nrow.add(1.0 * size, 0.13, size, f"gateb{bit}", f"code{bit}", "vss", "vss")
    nrow.add(1.0 * size, 0.13, size, f"gate{bit}", f"gateb{bit}", "vss", "vss")

# bank switches
for bank, (plus, minus) in BANKS.items():
    for bit in range(5):
        nrow.add(44.0 * 1.1 * 2 ** bit, 0.13, math.floor(8 * 1.1 * 2 ** bit + 0.5),
                 f"{bank}_bot{bit}", f"gate{bit}", minus, "vss")

# ---------------------------------------------------------------------------
# PMOS row
# ---------------------------------------------------------------------------
# The second-stage pair sits first, in its own n-well on tail2.
ISLAND_START = ZONES[0][1] + 2.0
prow = Row("p", ISLAND_START, ZONES)
prow.add(32.0, 0.2, 8, "o2n", "o1p", "tail2", "tail2")
prow.add(32.0, 0.2, 8, "o2p", "o1n", "tail2", "tail2")
ISLAND_END = prow.x - SPACE
MAIN_WELL = ISLAND_END + 3.0
prow.x = MAIN_WELL + 2.0

prow.add(4.0, 0.5, 2, "sns", "sns", "vdd", "vdd")
prow.add(4.0, 0.5, 2, "ref", "ref", "vdd", "vdd")
prow.add(4.0, 0.5, 2, "cmc", "ref", "vdd", "vdd")
prow.add(48.0, 0.5, 24, "tail2", "ibn", "vdd", "vdd")
prow.add(16.0, 0.5, 8, "ibn", "ibn", "vdd", "vdd")
prow.add(16.0, 0.5, 8, "nbias", "ibn", "vdd", "vdd")
prow.add(60.0, 0.3, 12, "o1p", "mid1", "vdd", "vdd")
prow.add(60.0, 0.3, 12, "o1n", "mid1", "vdd", "vdd")
prow.add(90.0, 0.3, 18, "outp", "o1n", "vdd", "vdd")
prow.add(90.0, 0.3, 18, "outn", "o1p", "vdd", "vdd")
prow.add(1.0, 0.13, 1, "pdb", "pd", "vdd", "vdd")
prow.add(1.0, 0.13, 1, "ibn", "pdb", "vdd", "vdd")
prow.add(1.0, 0.13, 1, "o1p", "pdb", "vdd", "vdd")
prow.add(1.0, 0.13, 1, "o1n", "pdb", "vdd", "vdd")
for bit in range(5):
    size = 4 * 2 ** bit
    prow.add(2.0 * size, 0.13, size, f"gateb{bit}", f"code{bit}", "vdd", "vdd")
    prow.add(2.0 * size, 0.13, size, f"gate{bit}", f"gateb{bit}", "vdd", "vdd")
for bank, (plus, minus) in BANKS.items():
    for bit in range(5):
        prow.add(44.0 * 1.1 * 2 ** bit, 0.13, math.floor(8 * 1.1 * 2 ** bit + 0.5),
                 f"{bank}_bot{bit}", f"gateb{bit}", minus, "vdd")

# ---------------------------------------------------------------------------
# Taps, rails and wells
# ---------------------------------------------------------------------------
NFINGER = max(finger for kind, bulk, left, right, finger in devices if kind == "n")
PFINGER = max(finger for kind, bulk, left, right, finger in devices if kind == "p")
NRAIL = CHANNEL_BOTTOM - GAP - NFINGER - 2.0
PRAIL = CHANNEL_TOP + GAP + PFINGER + 2.0
ptap = pcell("ptap1", w="1u", l="1u")
ntap = pcell("ntap1", w="1u", l="1u")


def rail(cell, y, start, end, net, x, layer):
    rect("m1", start, y - 0.5, end, y + 0.5)
    place = start + 0.5
    while place + 1.0 < end:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(place, y - 0.5)))
        place += 4.0
    via("v1", x, y)
    stack(x, y, "v2", "v2" if layer == "m3" else "v3")
    if layer == "m5":
        via("v4", x, y)
    jumper(layer, net, x, y)


rail(ptap, NRAIL, ROW_START - 6.0, nrow.x, "vss", ROW_START - 4.0, "m3")
rail(ntap, PRAIL, ISLAND_START - 1.2, ISLAND_END, "tail2", ISLAND_START - 0.8, "m5")
rail(ntap, PRAIL, MAIN_WELL + 0.8, prow.x, "vdd", MAIN_WELL + 1.4, "m5")
for kind, bulk, left, right, finger in devices:
    inside = ISLAND_START <= left and right <= ISLAND_END
    if bulk != {"n": "vss", "p": "tail2" if inside else "vdd"}[kind]:
        raise RuntimeError(f"{kind}MOS at x={left:.2f} with bulk {bulk} is not in a well or substrate of that net")
rect("nwell", ISLAND_START - 1.6, CHANNEL_TOP + GAP - 0.6, ISLAND_END, PRAIL + 1.0)
rect("nwell", MAIN_WELL + 0.4, CHANNEL_TOP + GAP - 0.6, prow.x, PRAIL + 1.0)

# ---------------------------------------------------------------------------
# Resistors, above the channel left of the rows
# ---------------------------------------------------------------------------
RESISTORS = [("o1p", "mid1", 19), ("o1n", "mid1", 19), ("outp", "sense", 38), ("outn", "sense", 38),
             ("o2p", "mid2", 154), ("o2n", "mid2", 154)]
for number, (first, second, length) in enumerate(RESISTORS):
    x = -4.0 - 2.6 * (len(RESISTORS) - number)
    y = CHANNEL_TOP + 3.0
    top.insert(pya.DCellInstArray(pcell("rppd", w="0.5u", l=f"{length}u").cell_index(), pya.DTrans(x, y)))
    stack(x + 0.25, y - 0.28, "v1", "v4")
    jumper("m5", first, x + 0.25, y - 0.28)
    rect("m2", x + 0.05, y + length + 0.08, x + 1.5, y + length + 0.48)
    via("v1", x + 0.25, y + length + 0.28)
    stack(x + 1.3, y + length + 0.28, "v2", "v4")
    jumper("m5", second, x + 1.3, y + length + 0.28)

# ---------------------------------------------------------------------------
# Compensation and CMFB capacitors over the channel
# ---------------------------------------------------------------------------
# The bottom plate reaches its track through a Metal5 tab on the right, the
# top plate through TopMetal1 and a Metal5 island on the left.


def mim(x, y, side, plus, minus):
    top.insert(pya.DCellInstArray(pcell("cmim", w=f"{side}u", l=f"{side}u").cell_index(), pya.DTrans(x, y)))
    rect("m5", x + side + 0.6, min(y - 0.6, track(minus) - 0.3), x + side + 1.6, max(y + side + 0.6, track(minus) + 0.3))
    land("v4", minus, x + side + 1.1)
    rect("tm1", x - 4.5, min(y + 0.5, track(plus)), x + 2.0, max(y + side - 0.5, track(plus) + 2.0))
    rect("m5", x - 3.4, track(plus) - 0.3, x - 2.6, track(plus) + 1.6)
    land("v4", plus, x - 3.0)
    via("tv1", x - 3.0, track(plus) + 1.2)


CC_X = -48.0
mim(CC_X, CHANNEL_BOTTOM + 8.0, 19.1, "o2p", "o2n")
mim(CC_X - 26.0, CHANNEL_BOTTOM + 8.0, 16.3, "outp", "sense")
mim(CC_X - 50.0, CHANNEL_BOTTOM + 8.0, 16.3, "outn", "sense")

# ---------------------------------------------------------------------------
# Capacitor banks below the NMOS row
# ---------------------------------------------------------------------------
# Each bank is a 9 x 9 common-centroid core of 77 units and two dummy
# pairs, in a ring of dummy units. Every
# group is point-symmetric about the centre unit, which is bit 0. Dummies
# are shorted to the top plate. Bottom plates drop to six Metal4 tracks in
# the gap below their row, which join Metal5 columns beside the array.
unit_cell = pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
GROUPS = ["minus", "bot0", "bot1", "bot2", "bot3", "bot4"]


def centroid_order():
    half = [(row, column) for row in range(1, GRID - 1) for column in range(1, GRID - 1)
            if (row, column) < (GRID - 1 - row, GRID - 1 - column)]
    centre = (GRID - 1) / 2
    half.sort(key=lambda place: ((place[0] - centre) ** 2 + (place[1] - centre) ** 2, place))
    corners = [(1, 1), (1, GRID - 2)]
    order = {(int(centre), int(centre)): "bot0"}
    targets = {"bot1": 1, "bot2": 2, "bot3": 4, "bot4": 8, "minus": 23}
    given = {group: 0 for group in targets}
    rest = [place for place in half if place not in corners]
    for count, place in enumerate(rest, start=1):
        group = max(targets, key=lambda name: (targets[name] * count / len(rest) - given[name], targets[name]))
        given[group] += 1
        order[place] = order[(GRID - 1 - place[0], GRID - 1 - place[1])] = group
    for place in corners:
        order[place] = order[(GRID - 1 - place[0], GRID - 1 - place[1])] = "dummy"
    if given != targets:
        raise RuntimeError(f"bank order holds {given} pairs, not {targets}")
    return order


ORDER = centroid_order()
BANK_PLACES = {"c2p": (0, 0), "c2n": (1, 0), "c1p": (0, 1), "c1n": (1, 1)}
ARRAY_TOP = NRAIL - 8.0

for bank, (column, level) in BANK_PLACES.items():
    plus, minus = BANKS[bank]
    nets = {"minus": minus, **{f"bot{bit}": f"{bank}_bot{bit}" for bit in range(5)}}
    left = ARRAY_X[column]
    bottom = ARRAY_TOP - (level + 1) * ARRAY_H - level * 12.0
    wiring = ZONES[column][0] + (15.0 if level == 0 else 1.0)
    columns = {group: wiring + 0.3 + 1.4 * number for number, group in enumerate(GROUPS)}
    lowest = {}
    for row in range(GRID):
        for place in range(GRID):
            group = ORDER.get((row, place), "dummy")
            x = left + place * UNIT_PITCH_X + 1.1
            y = bottom + row * UNIT_PITCH_Y + 7.0
            top.insert(pya.DCellInstArray(unit_cell.cell_index(), pya.DTrans(x, y)))
            centre = x + UNIT / 2
            if group == "dummy":
                rect("m5", centre - 0.4, y - 1.5, centre + 0.4, y - 0.6)
                via("tv1", centre, y - 1.1)
            else:
                level_y = y - 1.6 - 0.9 * GROUPS.index(group)
                rect("m5", centre - 0.3, level_y - 0.3, centre + 0.3, y - 0.6)
                via("v4", centre, level_y)

        # Each group's line runs only through a row that holds its units, and
        # ends at the last of them, because a line beside another group's
        # adds to the off bits and shrinks the bank's step.
        for number, group in enumerate(GROUPS):
            places = [place for place in range(GRID) if ORDER.get((row, place), "dummy") == group]
            if not places:
                continue
            level_y = bottom + row * UNIT_PITCH_Y + 7.0 - 1.6 - 0.9 * number
            end = left + max(places) * UNIT_PITCH_X + 1.1 + UNIT / 2 + 0.3
            rect("m4", columns[group] - 0.3, level_y - 0.2, end, level_y + 0.2)
            via("v4", columns[group], level_y)
            lowest[group] = min(lowest.get(group, level_y), level_y)
    for group, x in columns.items():
        rect("m5", x - 0.3, lowest[group] - 0.3, x + 0.3, track(nets[group]) + 0.3)
        land("v4", nets[group], x)

    # top plate and its strap to the channel
    strap = wiring + 9.0
    rect("tm1", strap, bottom, left + ARRAY_W, bottom + ARRAY_H)
    rect("tm1", strap, bottom + ARRAY_H - 2.0, strap + 2.0, track(plus) + 1.8)
    rect("m5", strap + 0.7, track(plus) - 0.3, strap + 1.3, track(plus) + 1.3)
    land("v4", plus, strap + 1.0)
    via("tv1", strap + 1.0, track(plus) + 1.0)

# ---------------------------------------------------------------------------
# Tracks and ports
# ---------------------------------------------------------------------------
CHANNEL_LEFT = CC_X - 58.0
CHANNEL_RIGHT = max(nrow.x, prow.x) + 2.0
for net, places in spans.items():
    start = CHANNEL_LEFT if net in PORTS else min(places) - 0.5
    rect("m4", start, track(net) - 0.2, max(places) + 0.5, track(net) + 0.2)
shields = [CHANNEL_BOTTOM + 0.8 + number * PITCH for number, net in enumerate(TRACKS) if net == SHIELD]
for level in shields:
    rect("m4", CHANNEL_LEFT, level - 0.2, CHANNEL_RIGHT, level + 0.2)
    via("v3", CHANNEL_LEFT + 2.0, level)
rect("m3", CHANNEL_LEFT + 1.8, shields[0] - 0.2, CHANNEL_LEFT + 2.2, shields[-1] + 0.2)
for net in PORTS:
    rect("m4pin", CHANNEL_LEFT, track(net) - 0.2, CHANNEL_LEFT + 1.0, track(net) + 0.2)
    for layer in ("m4pin", "m4text"):
        top.shapes(index[layer]).insert(pya.DText(net, pya.DTrans(CHANNEL_LEFT + 0.5, track(net))))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
box = top.dbbox()
print(f"resonator_core: {box.width():.1f} x {box.height():.1f} um, {len(devices)} transistors, written to {OUT}")
