import sys

import klayout.db as db

# tiles of each bit, placed from the left; a tile is one unit a side, its switch and its pass pair
TILES = {4: 16, 3: 8, 2: 4, 1: 2, 0: 1}
UNIT = 3.12
# switch finger width and fingers, and pass width
SWITCH = (1.61, 3)
PASS = 0.42
# inverter nfet width of each bit, its pfet twice as wide
INVERTERS = {0: 0.42, 1: 0.42, 2: 0.42, 3: 0.84, 4: 1.68}
GATE = 0.15

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

PITCH = 0.48
LICON, LICON_PITCH = 0.17, 0.34
MCON, MCON_PITCH = 0.17, 0.36
VIA_SIZE = {"via": 0.15, "via2": 0.2, "via3": 0.2}

# code lines across the band, top to bottom: the inverted bits over the x half, vdd on the axis
# and the bits over the y half
LINES = ["d4b", "d3b", "d2b", "d1b", "d0b", "vdd", "d0", "d1", "d2", "d3", "d4"]
LINE_WIDTH, LINE_PITCH = 0.14, 0.34
LINE_PAD = 0.26

# band columns from the tile's left edge: gate riser, switch, vdd contact of the pass gates,
# pass pair, d_kb riser and substrate tap
SWITCH_X = 0.81
GATE_PAD = 0.65
PASS_GATE = 2.01
PASS_X = 2.5
KB_COLUMN = 3.1
TAP = (3.34, 3.76)
BAND_WIDTH = 4.6

# node bar above the band (core and link widths), the stack's island and the plates
BAR = (0.32, 0.14)
ISLAND = 0.6
PLATE_GAP = 0.45
BOTTOM_PLATE_SPACE = 1.4
INSET = 0.075
FENCE_GAP = 0.4
FENCE = 0.35
UNIT_SPACE = 1.4
END = 1.4
INVERTER_GAP = 1.5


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
        # the centre is snapped first, so that a cut keeps its exact size wherever it lands
        point = self.frames[-1] * db.DPoint(x, y)
        x, y = snap(point.x), snap(point.y)
        shape = db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def label(self, layer, text, x, y):
        point = self.frames[-1] * db.DPoint(x, y)
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, snap(point.x), snap(point.y)))


def area(x1, y1, x2, y2):
    return db.Region(db.Box(*(round(value * 1000) for value in (x1, y1, x2, y2))))


def spread(start, end, size, pitch):
    """Centers of as many cuts of size as fit between start and end."""
    count = max(1, int((end - start - size) / pitch + 1e-6) + 1)
    first = snap((start + end - (count - 1) * pitch) / 2)
    return [first + n * pitch for n in range(count)]


def stack(canvas, x, y, low, high):
    """Pads and cuts from metal low up to metal high, centered on (x, y)."""
    names = ["li", "met1", "met2", "met3", "met4"]
    cuts = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
    # met2 takes 0.085 of via2 on one pair of sides
    sizes = {"li": (0.33, 0.33), "met1": (0.32, 0.32), "met2": (0.4, 0.32), "met3": (ISLAND, ISLAND),
             "met4": (ISLAND, ISLAND)}
    for name in names[names.index(low):names.index(high) + 1]:
        width, height = sizes[name]
        canvas.box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        if name != high:
            cut = cuts[name]
            canvas.square(cut, x, y, MCON if cut == "mcon" else VIA_SIZE[cut])


def line_y(name):
    return (len(LINES) - 1) / 2 * LINE_PITCH - LINES.index(name) * LINE_PITCH


TOP_LINE = line_y(LINES[0])
BAND = TOP_LINE + LINE_PAD / 2
BAR_Y = TOP_LINE + 0.6 + BAR[0] / 2
ISLAND_TOP = BAR_Y + ISLAND / 2
PLATE_BOTTOM = ISLAND_TOP + PLATE_GAP
CAPM_Y = ISLAND_TOP + BOTTOM_PLATE_SPACE
HALF = CAPM_Y + UNIT - INSET + FENCE_GAP + FENCE
PERIOD = max(BAND_WIDTH, UNIT + UNIT_SPACE)


# devices

def mos(canvas, kind, width, fingers, bars=("top",), reach=None, pad=-0.45):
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
    for side in bars:
        y = width + 0.475 if side == "top" else -0.475
        canvas.box("poly", pad - 0.175, y - 0.175, gates[-1] + GATE / 2, y + 0.175)
        canvas.square("licon", pad, y, LICON)
        canvas.box("li", pad - 0.165, y - 0.165, pad + 0.165, y + 0.165)
        canvas.box("npc", pad - 0.185, y - 0.185, pad + 0.185, y + 0.185)
        canvas.square("mcon", pad, y, MCON)
        canvas.square("met1", pad, y, 0.32)
    return strips


def unit(canvas, x, y):
    """One MIM cell with its lower left corner at (x, y): top plate, its via3 field and its met4."""
    canvas.box("capm", x, y, x + UNIT, y + UNIT)
    cuts = spread(0.2, UNIT - 0.2, 0.2, 0.4)
    for cx in cuts:
        for cy in cuts:
            canvas.square("via3", x + cx, y + cy, 0.2)
    canvas.box("met4", x + INSET, y + INSET, x + UNIT - INSET, y + UNIT - INSET)


def via_on_line(canvas, x, line):
    y = line_y(line)
    canvas.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    canvas.box("met2", x - 0.16, y - LINE_PAD / 2, x + 0.16, y + LINE_PAD / 2)
    canvas.square("via", x, y, VIA_SIZE["via"])


def riser(canvas, x, low, high, line):
    """A met1 column from low to high, the same in every tile, with its via on its own line."""
    canvas.box("met1", x - 0.16, low, x + 0.16, high)
    via_on_line(canvas, x, line)


# one tile

def half(canvas, link_left, link_right):
    """The tp half of a tile above the band: node bar, stack, unit, plate and fence."""
    middle = PERIOD / 2

    # node bar, thin towards the tile's edges so that a link to the next tile of the bit stays small
    low, high = BAR_Y - BAR[0] / 2, BAR_Y + BAR[0] / 2
    canvas.box("met1", 0.3, low, PERIOD - 0.3, high)
    for x1, x2, drawn in ((0.07, 0.3, True), (PERIOD - 0.3, PERIOD - 0.07, True),
                          (-0.07, 0.07, link_left), (PERIOD - 0.07, PERIOD + 0.07, link_right)):
        if drawn:
            canvas.box("met1", x1, BAR_Y - BAR[1] / 2, x2, BAR_Y + BAR[1] / 2)
    stack(canvas, middle, BAR_Y, "met1", "met4")

    # unit and its neck down to the stack
    left = (PERIOD - UNIT) / 2
    unit(canvas, left, CAPM_Y)
    neck = (middle - ISLAND / 2, BAR_Y - ISLAND / 2, middle + ISLAND / 2, CAPM_Y + 0.2)
    canvas.box("met4", *neck)

    # tp plate under the unit and the neck, and a met4 fence around both
    canvas.box("met3", 0, PLATE_BOTTOM, PERIOD, HALF)
    fence = area(0, PLATE_BOTTOM, PERIOD, HALF)
    fence -= area(left + INSET - FENCE_GAP, CAPM_Y + INSET - FENCE_GAP,
                  left + UNIT - INSET + FENCE_GAP, CAPM_Y + UNIT - INSET + FENCE_GAP)
    fence -= area(neck[0] - FENCE_GAP, neck[1] - FENCE_GAP, neck[2] + FENCE_GAP, neck[3])
    canvas.region("met4", fence)
    fence_vias(canvas, 0)


def fence_vias(canvas, x):
    for y in spread(CAPM_Y, CAPM_Y + UNIT, 0.2, 0.8):
        canvas.square("via3", x, y, 0.2)


def band(canvas, bit):
    """The switch, the pass pair and the tap, with their risers to the code lines."""
    finger, fingers = SWITCH
    middle = finger / 2
    bottom_line, top_line = line_y(LINES[-1]), line_y(LINES[0])

    # switch: x strips take met1 up from the upper half, y strips down from the lower half
    def reach(n, low, high):
        return (middle + 0.2, high) if n % 2 == 0 else (low, middle - 0.2)

    canvas.push(db.DCplxTrans(1, 0, False, db.DVector(SWITCH_X, -middle)))
    strips = mos(canvas, "n", finger, fingers, bars=("top", "bottom"), reach=reach, pad=-GATE_PAD)
    for n, x in enumerate(strips):
        if n % 2 == 0:
            canvas.box("met1", x - 0.115, middle + 0.2, x + 0.115, BAR_Y + BAR[0] / 2 + middle)
        else:
            canvas.box("met1", x - 0.115, -BAR_Y - BAR[0] / 2 + middle, x + 0.115, middle - 0.2)
    canvas.pop()
    riser(canvas, SWITCH_X - GATE_PAD, bottom_line - 0.16, middle + 0.475 + 0.16, f"d{bit}")

    # pass pair: drains shared on the centre strip, sources to x above and y below
    x = SWITCH_X + PASS_X
    canvas.box("diff", x - PASS / 2, -0.625, x + PASS / 2, 0.625)
    canvas.box("nsdm", SWITCH_X - 0.125, -middle - 0.125, x + PASS / 2 + 0.125, middle + 0.125)
    contact = SWITCH_X + PASS_GATE
    for y in (0.24, -0.24):
        canvas.box("poly", contact - 0.165, y - GATE / 2, x + PASS / 2 + 0.13, y + GATE / 2)
    canvas.box("poly", contact - 0.165, -0.315, x - PASS / 2 - 0.075, 0.315)
    canvas.square("licon", contact, 0, LICON)
    canvas.box("npc", contact - 0.185, -0.185, contact + 0.185, 0.185)
    canvas.box("li", contact - 0.085, -0.165, contact + 0.085, 0.165)
    canvas.square("mcon", contact, 0, MCON)
    via_on_line(canvas, contact, "vdd")
    for y in (0.48, 0, -0.48):
        canvas.square("licon", x, y, LICON)
    for sign in (1, -1):
        y = 0.48 * sign
        canvas.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        canvas.square("mcon", x, y, MCON)
        top = BAR_Y + BAR[0] / 2
        canvas.box("met1", x - 0.115, min(y - 0.145, sign * top), x + 0.115, max(y + 0.145, sign * top))
    column = SWITCH_X + KB_COLUMN
    canvas.box("li", x - 0.165, -0.085, column + 0.085, 0.085)
    canvas.square("mcon", column, 0, MCON)
    riser(canvas, column, -0.16, top_line + 0.16, f"d{bit}b")

    # substrate tap, with li only, as the substrate is vss
    left, right = SWITCH_X + TAP[0], SWITCH_X + TAP[1]
    centre = (left + right) / 2
    canvas.box("tap", left, -0.6, right, 0.6)
    canvas.box("psdm", left - 0.125, -0.725, right + 0.125, 0.725)
    licons = spread(-0.54, 0.54, LICON, LICON_PITCH)
    for y in licons:
        canvas.square("licon", centre, y, LICON)
    canvas.box("li", centre - 0.085, licons[0] - 0.165, centre + 0.085, licons[-1] + 0.165)


def tile(canvas, bit, link_left, link_right):
    band(canvas, bit)
    half(canvas, link_left, link_right)
    canvas.push(db.DCplxTrans(1, 0, True, db.DVector(0, 0)))
    half(canvas, link_left, link_right)
    canvas.pop()


# inverters at the left end

def tap_row(canvas, kind, x1, x2, y):
    canvas.box("tap", x1, y - 0.21, x2, y + 0.21)
    canvas.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.335, x2 + 0.125, y + 0.335)
    canvas.box("li", x1, y - 0.085, x2, y + 0.085)
    for x in spread(x1 + 0.12, x2 - 0.12, LICON, LICON_PITCH):
        canvas.square("licon", x, y, LICON)
    canvas.box("met1", x1, y - 0.145, x2, y + 0.145)
    for x in spread(x1 + 0.12, x2 - 0.12, MCON, MCON_PITCH):
        canvas.square("mcon", x, y, MCON)


def inverters(canvas):
    """One inverter a bit, each a column left of the tiles: nfet under the band, pfet over it,
    gate and drain through the band. Returns the block's left edge."""
    columns = sorted(INVERTERS, reverse=True)
    widest = max(INVERTERS.values())
    nfet_top, pfet_bottom = -BAND - 0.9, BAND + 0.9
    ptap = nfet_top - widest - 0.9
    ntap = pfet_bottom + 2 * widest + 0.9
    right = -END - INVERTER_GAP
    for bit in columns:
        nfet = INVERTERS[bit]
        pfet = 2 * nfet
        x = right - 0.77
        canvas.push(db.DCplxTrans(1, 0, False, db.DVector(x, nfet_top - nfet)))
        source, drain = mos(canvas, "n", nfet, 1, bars=())
        canvas.pop()
        canvas.box("met1", x + source - 0.115, ptap, x + source + 0.115, nfet_top - nfet / 2)
        canvas.push(db.DCplxTrans(1, 0, False, db.DVector(x, pfet_bottom)))
        mos(canvas, "p", pfet, 1, bars=())
        canvas.pop()
        canvas.box("met1", x + source - 0.115, line_y("vdd"), x + source + 0.115, ntap)
        via_on_line(canvas, x + source, "vdd")

        # gate through the band, contacted left of its column on the line of its bit
        gate = x + 0.385
        canvas.box("poly", gate - GATE / 2, nfet_top, gate + GATE / 2, pfet_bottom)
        y = line_y(f"d{bit}")
        contact = x - 0.35
        canvas.box("poly", contact - 0.165, y - 0.135, gate + GATE / 2, y + 0.135)
        canvas.square("licon", contact, y, LICON)
        canvas.box("npc", contact - 0.185, y - 0.185, contact + 0.185, y + 0.185)
        canvas.box("li", contact - 0.085, y - 0.165, contact + 0.085, y + 0.165)
        canvas.square("mcon", contact, y, MCON)
        via_on_line(canvas, contact, f"d{bit}")

        # drains joined through the band, on the line of the inverted bit
        canvas.box("met1", x + drain - 0.115, nfet_top - nfet / 2, x + drain + 0.115, pfet_bottom + pfet / 2)
        via_on_line(canvas, x + drain, f"d{bit}b")
        right = x - 1.0
    left = right + 0.4
    tap_row(canvas, "p", left, -END - INVERTER_GAP, ptap)
    canvas.label("met1", "vss", left + 0.2, ptap)
    tap_row(canvas, "n", left, -END - INVERTER_GAP, ntap)
    canvas.box("nwell", left - 0.4, pfet_bottom - 0.4, -END - INVERTER_GAP + 0.4, ntap + 0.4)
    return left


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("brudiv_trim")
    canvas = Canvas(layout, cell)

    bits = [bit for bit in sorted(TILES, reverse=True) for _ in range(TILES[bit])]
    for index, bit in enumerate(bits):
        canvas.push(db.DCplxTrans(1, 0, False, db.DVector(index * PERIOD, 0)))
        left = index > 0 and bits[index - 1] == bit
        right = index + 1 < len(bits) and bits[index + 1] == bit
        tile(canvas, bit, left, right)
        canvas.pop()
    end = len(bits) * PERIOD

    # plates and fences run on past both end tiles, so that those see the same surroundings
    for sign in (1, -1):
        for x1, x2 in ((-END, 0), (end, end + END)):
            for layer in ("met3", "met4"):
                low, high = sorted((sign * PLATE_BOTTOM, sign * HALF))
                canvas.box(layer, x1, low, x2, high)
        canvas.push(db.DCplxTrans(1, 0, sign < 0, db.DVector(0, 0)))
        fence_vias(canvas, end)
        canvas.pop()

    start = inverters(canvas)
    for name in LINES:
        y = line_y(name)
        canvas.box("met2", start, y - LINE_WIDTH / 2, end + END, y + LINE_WIDTH / 2)
        canvas.label("met2", name, start + 0.2, y)
    canvas.label("met3", "tp", end / 2, (PLATE_BOTTOM + HALF) / 2)
    canvas.label("met3", "tn", end / 2, -(PLATE_BOTTOM + HALF) / 2)

    cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
