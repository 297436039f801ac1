import math
import sys

import klayout.db as db

# bank table, one entry per bit: units a side, switch (w, fingers), pull-down (w, fingers),
# bias resistor (w, l, segments). A resistor is drawn as equal straight segments joined by li,
# which LVS merges back into one device; keep the count even so both ends face the array.
BITS = [
    {"units": 1, "switch": (6, 2), "pulldown": (0.42, 1), "resistor": (0.35, 40, 2)},
    {"units": 2, "switch": (12, 4), "pulldown": (0.84, 1), "resistor": (0.35, 80, 4)},
    {"units": 4, "switch": (24, 8), "pulldown": (1.68, 1), "resistor": (0.69, 80, 4)},
    {"units": 8, "switch": (48, 16), "pulldown": (3.36, 2), "resistor": (0.69, 160, 8)},
    {"units": 16, "switch": (96, 32), "pulldown": (6.72, 4), "resistor": (1.41, 160, 8)},
]
INVERTER = {"nfet": 0.42, "pfet": 0.84}
UNIT = 3.2
UNIT_PITCH = 4.2
COLUMNS = 4
GATE = 0.15

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# finger pitch and contact rules used by the device drawing
PITCH = 0.48
LICON, LICON_PITCH = 0.17, 0.34
MCON, MCON_PITCH = 0.17, 0.36
VIA_SIZE = {"via": 0.15, "via2": 0.2, "via3": 0.2}
VIA_PITCH = {"via": 0.32, "via2": 0.4, "via3": 0.4}

# center column and array
SPINE = (2.6, 3.2)
CAPM_START = 4.6
PULLDOWN_START = 3.3
TAP = (6.5, 6.91)
RESISTOR_GAP = 0.7
HEAD = 2.08
SEGMENT_GAP = 0.4

# switch strips carry met1 only on their own half, which keeps the x and y met1 apart
SWITCH_GAP = 1.2
SWITCH_SPLIT = 0.4

# tp plate margin around the top plate wiring, its spacing as wide met3, and its inner edge
SHIELD = 1.0
WIDE_SPACE = 0.45
COVER = 1.55


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.frames = [db.DCplxTrans()]

    def push(self, trans):
        self.frames.append(self.frames[-1] * trans)

    def pop(self):
        self.frames.pop()

    def box(self, layer, x1, y1, x2, y2):
        shape = self.frames[-1] * db.DBox(x1, y1, x2, y2)
        shape = db.DBox(snap(shape.left), snap(shape.bottom), snap(shape.right), snap(shape.top))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def region(self, layer, region):
        for polygon in region.each():
            shape = self.frames[-1] * polygon.to_dtype(self.layout.dbu)
            self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        point = self.frames[-1] * db.DPoint(x, y)
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, snap(point.x), snap(point.y)))


def spread(start, end, size, pitch):
    """Centers of as many cuts of size as fit between start and end."""
    count = max(1, int((end - start - size) / pitch + 1e-6) + 1)
    first = snap((start + end - (count - 1) * pitch) / 2)
    return [first + n * pitch for n in range(count)]


def via_column(canvas, via, x, y1, y2):
    for y in spread(y1, y2, VIA_SIZE[via], VIA_PITCH[via]):
        canvas.square(via, x, y, VIA_SIZE[via])


def stack(canvas, x, y, low, high):
    """Pads and cuts from metal low up to metal high, centered on (x, y)."""
    names = ["li", "met1", "met2", "met3", "met4"]
    cuts = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
    # met2 takes 0.085 of via2 on one pair of sides
    sizes = {"li": (0.33, 0.33), "met1": (0.32, 0.32), "met2": (0.4, 0.32), "met3": (0.6, 0.6), "met4": (0.6, 0.6)}
    for name in names[names.index(low):names.index(high) + 1]:
        width, height = sizes[name]
        canvas.box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        if name != high:
            cut = cuts[name]
            canvas.square(cut, x, y, MCON if cut == "mcon" else VIA_SIZE[cut])


# devices

def mos(canvas, kind, width, fingers, bars=("top",), reach=None, lead=None):
    """A transistor with vertical gates, its diffusion from (0, 0). Returns the strip centers."""
    length = fingers * PITCH + 0.29
    strips = [0.145 + n * PITCH for n in range(fingers + 1)]
    canvas.box("diff", 0, 0, length, width)
    canvas.box("nsdm" if kind == "n" else "psdm", -0.125, -0.125, length + 0.125, width + 0.125)
    licons = spread(0.06, width - 0.06, LICON, LICON_PITCH)
    for n, x in enumerate(strips):
        for y in licons:
            canvas.square("licon", x, y, LICON)
        low, high = licons[0] - LICON / 2 - 0.08, licons[-1] + LICON / 2 + 0.08
        canvas.box("li", x - 0.085, low, x + 0.085, high)
        if reach:
            low, high = reach(n, low, high)
        mcons = spread(low, high, MCON, MCON_PITCH)
        for y in mcons:
            canvas.square("mcon", x, y, MCON)
        canvas.box("met1", x - 0.115, mcons[0] - 0.145, x + 0.115, mcons[-1] + 0.145)

    gates = [0.145 + (n + 0.5) * PITCH for n in range(fingers)]
    bottom = -0.65 if "bottom" in bars else -0.13
    top = width + 0.65 if "top" in bars else width + 0.13
    for x in gates:
        canvas.box("poly", x - GATE / 2, bottom, x + GATE / 2, top)
    pad = -0.45
    for side in bars:
        y = width + 0.475 if side == "top" else -0.475
        if lead:
            # no pad: the bar runs back into the bar of the device below
            canvas.box("poly", -lead, y - 0.175, gates[-1] + GATE / 2, y + 0.175)
            licons = spread(-lead + 0.9 - 0.085, gates[-1] - 0.005, LICON, LICON_PITCH)
            licons = [x for x in licons if x < gates[-1] - 0.085]
            for x in licons:
                canvas.square("licon", x, y, LICON)
            canvas.box("li", -lead, y - 0.085, licons[-1] + 0.165, y + 0.085)
            canvas.box("npc", -lead, y - 0.185, licons[-1] + 0.185, y + 0.185)
            continue
        canvas.box("poly", pad - 0.175, y - 0.175, gates[-1] + GATE / 2, y + 0.175)
        licons = spread(pad - 0.085, gates[-1] - 0.005, LICON, LICON_PITCH)
        licons = [pad] + [x for x in licons if pad + LICON_PITCH - 1e-6 < x < gates[-1] - 0.085]
        for x in licons:
            canvas.square("licon", x, y, LICON)
        canvas.box("li", pad - 0.165, y - 0.165, pad + 0.165, y + 0.165)
        canvas.box("li", pad, y - 0.085, licons[-1] + 0.165, y + 0.085)
        canvas.box("npc", pad - 0.185, y - 0.185, licons[-1] + 0.185, y + 0.185)
        canvas.square("mcon", pad, y, MCON)
        canvas.square("met1", pad, y, 0.32)
    return strips


def resistor(canvas, width, length, segments):
    """A serpentine of equal segments to the left of x = 0, stacked down from y = 0, both ends at x = 0."""
    part = snap(length / segments)
    slots = [0.0] if width < 1 else [-0.355, 0.355]
    centers = [-n * (width + SEGMENT_GAP) for n in range(segments)]
    far = HEAD * 2 + part
    for n, y in enumerate(centers):
        canvas.box("poly", -far, y - width / 2, 0, y + width / 2)
        canvas.box("polyres", -HEAD - part, y - width / 2, -HEAD, y + width / 2)
        for slot in slots:
            canvas.box("licon", -HEAD, y + slot - 0.095, -0.08, y + slot + 0.095)
            canvas.box("licon", -far + 0.08, y + slot - 0.095, -far + HEAD, y + slot + 0.095)
        canvas.box("li", -HEAD - 0.08, y - width / 2, 0, y + width / 2)
        canvas.box("li", -far, y - width / 2, -far + HEAD + 0.08, y + width / 2)
        if n + 1 < segments:
            left, right = (-far, -far + HEAD + 0.08) if n % 2 == 0 else (-HEAD - 0.08, 0)
            canvas.box("li", left, centers[n + 1] - width / 2, right, y + width / 2)
    low, high = centers[-1] - width / 2, width / 2
    canvas.box("rpm", -far - 0.2, low - 0.2, 0.2, high + 0.2)
    canvas.box("psdm", -far - 0.11, low - 0.11, 0.11, high + 0.11)
    canvas.box("npc", -far - 0.095, low - 0.095, 0.095, high + 0.095)
    return centers


def unit(canvas, x, y):
    """One MIM cell with its lower left corner at (x, y): top plate and its via3 field."""
    canvas.box("capm", x, y, x + UNIT, y + UNIT)
    cuts = spread(0.2, UNIT - 0.2, 0.2, 0.4)
    for cx in cuts:
        for cy in cuts:
            canvas.square("via3", x + cx, y + cy, 0.2)


# one bit

def rows_of(units):
    return math.ceil(units / min(units, COLUMNS))


def array_edge(bit):
    return CAPM_START + min(bit["units"], COLUMNS) * UNIT_PITCH - (UNIT_PITCH - UNIT)


def heights(bit):
    pulldown_width = bit["pulldown"][0] / bit["pulldown"][1]
    fingers = bit["switch"][1]
    top_a = 0.6 + max(pulldown_width, INVERTER["nfet"])
    gate_line = top_a + 0.475
    switch = gate_line + 0.45
    parts = switch_parts(fingers)
    switch_top = switch + fingers * PITCH + len(parts) * 0.29 + (len(parts) - 1) * SWITCH_SPLIT
    pfet = switch_top + 1.0
    return {"top_a": top_a, "gate_line": gate_line, "switch": switch, "switch_top": switch_top,
            "pfet": pfet, "height": pfet + 1.44}


def side(canvas, bit, levels, name):
    """The tp half of a bit, left of the axis: array, wall, pull-down and bias resistor. Returns the gate pad's distance from the axis."""
    units, columns = bit["units"], min(bit["units"], COLUMNS)
    rows = rows_of(units)
    height = levels["height"]
    bottom = snap((height - (rows * UNIT_PITCH - (UNIT_PITCH - UNIT))) / 2)
    for n in range(units):
        unit(canvas, -CAPM_START - (n % columns) * UNIT_PITCH - UNIT, bottom + (n // columns) * UNIT_PITCH)
    outer = array_edge(bit)
    top = bottom + rows * UNIT_PITCH - (UNIT_PITCH - UNIT)
    canvas.box("met3", -outer - 0.2, bottom - 0.2, -CAPM_START + 0.2, top + 0.2)
    canvas.box("met3", -CAPM_START - UNIT - 0.2, 0, -CAPM_START + 0.2, height)

    # bias resistor, x end at the bottom segment, bias end at the top one
    width, length, segments = bit["resistor"]
    start = outer + RESISTOR_GAP
    dkb = levels["pfet"] + 0.42
    canvas.push(db.DCplxTrans(1, 0, False, db.DVector(-start, dkb)))
    centers = resistor(canvas, width, length, segments)
    canvas.pop()
    head = -start - HEAD / 2
    stack(canvas, head, dkb, "li", "met2")
    canvas.box("met2", head, dkb - 0.15, 0, dkb + 0.15)
    tap = dkb + centers[-1]
    stack(canvas, head, tap, "li", "met4")

    # top plate wiring: row strips over the array, narrow links to the spine and the resistor
    strips = [bottom + row * UNIT_PITCH + UNIT / 2 for row in range(rows)]
    for y in strips:
        canvas.box("met4", -outer - 0.1, y - 1.405, -CAPM_START + 0.1, y + 1.405)
        canvas.box("met4", -CAPM_START, y - 0.3, -SPINE[0], y + 0.3)
    near = min(strips, key=lambda y: abs(y - tap))
    canvas.box("met4", head - 0.3, min(tap, near) - 0.3, head + 0.3, max(tap, near) + 0.3)
    canvas.box("met4", head - 0.3, near - 0.3, -outer, near + 0.3)
    low = min(levels["switch"], strips[0] - 1.405)
    high = max(levels["switch_top"], strips[-1] + 1.405)
    canvas.box("met4", -SPINE[1], low, -SPINE[0], high)

    # tp plate under all of the top plate wiring, so that its fringe lands on tp and not on the substrate
    def area(x1, y1, x2, y2):
        return db.Region(db.Box(*(round(v * 1000) for v in (x1, y1, x2, y2))))
    shield = area(min(head - 0.3, -outer) - SHIELD, min(low, tap - 0.3) - SHIELD,
                  -COVER, max(high, tap + 0.3) + SHIELD)
    shield -= area(-SPINE[1] - WIDE_SPACE, levels["switch"] - WIDE_SPACE,
                   -SPINE[0] + WIDE_SPACE, levels["switch_top"] + WIDE_SPACE)
    clearance = 0.3 + WIDE_SPACE
    shield -= area(head - clearance, tap - clearance, head + clearance, tap + clearance)
    shield = shield.sized(-200).sized(200)
    canvas.region("met3", shield)

    # substrate tap beside the switch, within latch-up reach of its far end
    canvas.box("tap", -TAP[1], 0, -TAP[0], levels["switch_top"])
    canvas.box("psdm", -TAP[1] - 0.125, 0, -TAP[0] + 0.125, levels["switch_top"] + 0.125)
    middle = -(TAP[0] + TAP[1]) / 2
    licons = spread(0.3, levels["switch_top"] - 0.06, LICON, LICON_PITCH)
    for y in licons:
        canvas.square("licon", middle, y, LICON)
    canvas.box("li", middle - 0.085, 0, middle + 0.085, licons[-1] + 0.165)

    # wall from the comb up to met4
    middle = -(SPINE[0] + SPINE[1]) / 2
    wall_low, wall_high = levels["switch"], levels["switch_top"]
    canvas.box("met1", -SPINE[1], levels["gate_line"] - 0.15, -SPINE[0], wall_high)
    for metal in ("met2", "met3"):
        canvas.box(metal, -SPINE[1], wall_low, -SPINE[0], wall_high)
    for via in ("via", "via2", "via3"):
        via_column(canvas, via, middle, wall_low + 0.1, wall_high - 0.1)

    # pull-down, drains to the wall, sources to vss
    pull_width, pull_fingers = bit["pulldown"]
    finger = snap(pull_width / pull_fingers)
    size = pull_fingers * PITCH + 0.29
    canvas.push(db.DCplxTrans(1, 0, False, db.DVector(-PULLDOWN_START - size, levels["top_a"] - finger)))
    strips = mos(canvas, "n", finger, pull_fingers)
    gate_line = levels["gate_line"] - (levels["top_a"] - finger)
    for n, x in enumerate(strips):
        if n % 2:
            canvas.box("met1", x - 0.115, -(levels["top_a"] - finger) + 0.2, x + 0.115, finger / 2)
        else:
            canvas.box("met1", x - 0.115, finger / 2, x + 0.115, gate_line + 0.15)
    canvas.box("met1", strips[0] - 0.115, gate_line - 0.15, size + PULLDOWN_START - SPINE[0], gate_line + 0.15)
    canvas.square("via", -0.45, gate_line, VIA_SIZE["via"])
    canvas.pop()
    pad = PULLDOWN_START + size + 0.45
    if name:
        canvas.label("met3", name, -outer, bottom + UNIT / 2)
    return pad


def switch_parts(fingers):
    return [fingers] if fingers % 2 else [fingers // 2, fingers // 2]


def switch(canvas, bit, levels):
    # two halves with their strip order swapped, so that x and y see the same strips
    width, fingers = bit["switch"]
    finger = snap(width / fingers)
    middle = finger / 2
    offset = 0.0
    for part, count in enumerate(switch_parts(fingers)):
        canvas.push(db.DCplxTrans(1, 90, True, db.DVector(-finger / 2, levels["switch"] + offset)))

        def own(n):
            return (n + part) % 2 == 1

        def reach(n, low, high):
            return (low, middle - SWITCH_GAP / 2) if own(n) else (middle + SWITCH_GAP / 2, high)

        strips = mos(canvas, "n", finger, count, bars=("top", "bottom"), reach=reach,
                     lead=SWITCH_SPLIT + 0.9 if part else None)
        for n, x in enumerate(strips):
            if own(n):
                canvas.box("met1", x - 0.115, -SPINE[1] + finger / 2, x + 0.115, middle - SWITCH_GAP / 2 - 0.06)
            else:
                canvas.box("met1", x - 0.115, middle + SWITCH_GAP / 2 + 0.06, x + 0.115, SPINE[1] + finger / 2)
        if not part:
            for y in (-0.475, finger + 0.475):
                canvas.square("via", -0.45, y, VIA_SIZE["via"])
        canvas.pop()
        offset += count * PITCH + 0.29 + SWITCH_SPLIT
    canvas.box("nsdm", -finger / 2 - 0.125, levels["switch"] - 0.125, finger / 2 + 0.125, levels["switch_top"] + 0.125)


def inverter(canvas, levels, height):
    # nfet in band a, pfet under the vdd rail
    top = levels["top_a"]
    nfet = INVERTER["nfet"]
    canvas.push(db.DCplxTrans(1, 0, False, db.DVector(-0.385, top - nfet)))
    strips = mos(canvas, "n", nfet, 1)
    canvas.box("met1", strips[0] - 0.115, -(top - nfet) + 0.2, strips[0] + 0.115, nfet / 2)
    canvas.box("met1", strips[1] - 0.115, nfet / 2 - 0.16, 1.085 + 0.16, nfet / 2 + 0.16)
    canvas.pop()
    drain = top - nfet / 2
    stack(canvas, 0.7, drain, "met1", "met3")
    canvas.square("via", -0.835, levels["gate_line"], VIA_SIZE["via"])
    canvas.square("via2", -0.835, levels["gate_line"], VIA_SIZE["via2"])

    pfet = INVERTER["pfet"]
    bottom = levels["pfet"]
    canvas.push(db.DCplxTrans(1, 0, False, db.DVector(-0.385, bottom)))
    strips = mos(canvas, "p", pfet, 1, bars=("bottom",))
    canvas.box("met1", strips[0] - 0.115, pfet / 2, strips[0] + 0.115, height - bottom)
    canvas.square("met1", strips[1], 0.42, 0.32)
    canvas.square("via", strips[1], 0.42, VIA_SIZE["via"])
    canvas.pop()
    gate = bottom - 0.475
    stack(canvas, -0.835, gate, "met1", "met3")
    canvas.box("met3", -1.035, levels["gate_line"] - 0.2, -0.635, gate + 0.2)
    dkb = bottom + 0.42
    canvas.box("met3", 0.5, drain - 0.3, 0.9, dkb + 0.3)
    canvas.square("via2", 0.7, dkb, VIA_SIZE["via2"])
    canvas.box("nwell", -1.3, bottom - 0.28, 1.3, height + 0.5)


def rails(canvas, height, reach):
    # vss with its substrate tap at y = 0, vdd with its n-well tap at the top
    for y, implant, extent in ((0, "psdm", TAP[1]), (height, "nsdm", 1.0)):
        canvas.box("tap", -extent, y - 0.205, extent, y + 0.205)
        canvas.box(implant, -extent - 0.125, y - 0.33, extent + 0.125, y + 0.33)
        canvas.box("li", -extent, y - 0.165, extent, y + 0.165)
        for x in spread(-extent + 0.05, extent - 0.05, LICON, LICON_PITCH):
            canvas.square("licon", x, y, LICON)
        for x in spread(-extent + 0.05, extent - 0.05, MCON, MCON_PITCH):
            canvas.square("mcon", x, y, MCON)
    canvas.box("met1", -reach["vss"], -0.3, reach["vss"], 0.3)
    canvas.box("met1", -reach["vdd"], height - 0.3, reach["vdd"], height + 0.3)


def bit_row(canvas, index, bit, reach):
    levels = heights(bit)
    height = levels["height"]
    pad = side(canvas, bit, levels, "tp" if index == 0 else None)
    canvas.push(db.DCplxTrans(1, 180, True, db.DVector(0, 0)))
    side(canvas, bit, levels, "tn" if index == 0 else None)
    canvas.pop()
    switch(canvas, bit, levels)
    inverter(canvas, levels, height)
    gate = levels["gate_line"]
    canvas.box("met2", -pad - 0.16, gate - 0.15, pad + 0.16, gate + 0.15)
    canvas.label("met2", f"d{index}", 0, gate)
    rails(canvas, height, reach)


def extent(bit):
    _, length, segments = bit["resistor"]
    return array_edge(bit) + RESISTOR_GAP + HEAD * 2 + snap(length / segments)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("brudiv_trim")
    canvas = Canvas(layout, cell)

    edge = max(extent(bit) for bit in BITS) + 0.8
    reach = {"vss": edge + 1.0, "vdd": edge + 2.6}
    base, boundaries = 0.0, {"vss": [], "vdd": []}
    for index, bit in enumerate(BITS):
        height = heights(bit)["height"]
        flipped = index % 2 == 1
        if flipped:
            canvas.push(db.DCplxTrans(1, 0, True, db.DVector(0, base + height)))
        else:
            canvas.push(db.DCplxTrans(1, 0, False, db.DVector(0, base)))
        bit_row(canvas, index, bit, reach)
        canvas.pop()
        low, high = ("vdd", "vss") if flipped else ("vss", "vdd")
        boundaries[low].append(base)
        boundaries[high].append(base + height)
        base += height

    # supply straps on both edges
    for mirror in (False, True):
        canvas.push(db.DCplxTrans(1, 180 if mirror else 0, mirror, db.DVector(0, 0)))
        for net, x in (("vss", edge), ("vdd", edge + 1.6)):
            canvas.box("met2", -x - 1.0, -0.3, -x, base + 0.3)
            for y in set(boundaries[net]):
                for cx in spread(-x - 1.0 + 0.1, -x - 0.1, 0.15, 0.32):
                    canvas.square("via", cx, y, 0.15)
            if not mirror:
                canvas.label("met2", net, -x - 0.5, base / 2)
        canvas.pop()

    cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
