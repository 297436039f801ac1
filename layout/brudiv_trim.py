import sys

import klayout.db as db

from kit import COVER_INSET, CUTS, Canvas, mim_unit, mos, spread

# tiles of each bit, placed from the left; a tile is one unit a side, its switch and its pass pair
TILES = {4: 16, 3: 8, 2: 4, 1: 2, 0: 1}
UNIT = 3.12
# switch finger width and fingers, and pass width
SWITCH = (1.61, 3)
PASS = 0.42
# inverter nfet width of each bit, its pfet twice as wide
INVERTERS = {0: 0.42, 1: 0.42, 2: 0.42, 3: 0.84, 4: 1.68}
GATE = 0.15

LICON, MCON, VIA = CUTS["licon"][0], CUTS["mcon"][0], CUTS["via1"][0]
LICON_PITCH = LICON + CUTS["licon"][1]
MCON_PITCH = MCON + CUTS["mcon"][1]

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
FENCE_GAP = 0.4
FENCE = 0.35
UNIT_SPACE = 1.4
END = 1.4
INVERTER_GAP = 1.5


def area(x1, y1, x2, y2):
    return db.Region(db.Box(*(round(value * 1000) for value in (x1, y1, x2, y2))))


def stack(canvas, x, y, low, high):
    """Pads and cuts from metal low up to metal high, centered on (x, y)."""
    # met2 takes 0.085 of via2 on one pair of sides
    pads = {"met2": (0.4, 0.32), "met3": (ISLAND, ISLAND), "met4": (ISLAND, ISLAND)}
    canvas.stack(x - 0.16, y - 0.16, x + 0.16, y + 0.16, low, high, pads)


def line_y(name):
    return (len(LINES) - 1) / 2 * LINE_PITCH - LINES.index(name) * LINE_PITCH


TOP_LINE = line_y(LINES[0])
BAND = TOP_LINE + LINE_PAD / 2
BAR_Y = TOP_LINE + 0.6 + BAR[0] / 2
ISLAND_TOP = BAR_Y + ISLAND / 2
PLATE_BOTTOM = ISLAND_TOP + PLATE_GAP
CAPM_Y = ISLAND_TOP + BOTTOM_PLATE_SPACE
HALF = CAPM_Y + UNIT - COVER_INSET + FENCE_GAP + FENCE
PERIOD = max(BAND_WIDTH, UNIT + UNIT_SPACE)


def via_on_line(canvas, x, line):
    y = line_y(line)
    canvas.rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    canvas.rect("met2", x - 0.16, y - LINE_PAD / 2, x + 0.16, y + LINE_PAD / 2)
    canvas.square("via1", x, y, VIA)


def riser(canvas, x, low, high, line):
    """A met1 column from low to high, the same in every tile, with its via on its own line."""
    canvas.rect("met1", x - 0.16, low, x + 0.16, high)
    via_on_line(canvas, x, line)


# one tile

def half(canvas, link_left, link_right):
    """The tp half of a tile above the band: node bar, stack, unit, plate and fence."""
    middle = PERIOD / 2

    # node bar, thin towards the tile's edges so that a link to the next tile of the bit stays small
    low, high = BAR_Y - BAR[0] / 2, BAR_Y + BAR[0] / 2
    canvas.rect("met1", 0.3, low, PERIOD - 0.3, high)
    for x1, x2, drawn in ((0.07, 0.3, True), (PERIOD - 0.3, PERIOD - 0.07, True),
                          (-0.07, 0.07, link_left), (PERIOD - 0.07, PERIOD + 0.07, link_right)):
        if drawn:
            canvas.rect("met1", x1, BAR_Y - BAR[1] / 2, x2, BAR_Y + BAR[1] / 2)
    stack(canvas, middle, BAR_Y, "met1", "met4")

    # unit and its neck down to the stack
    left = (PERIOD - UNIT) / 2
    mim_unit(canvas, left, CAPM_Y, UNIT)
    neck = (middle - ISLAND / 2, BAR_Y - ISLAND / 2, middle + ISLAND / 2, CAPM_Y + 0.2)
    canvas.rect("met4", *neck)

    # tp plate under the unit and the neck, and a met4 fence around both
    canvas.rect("met3", 0, PLATE_BOTTOM, PERIOD, HALF)
    fence = area(0, PLATE_BOTTOM, PERIOD, HALF)
    fence -= area(left + COVER_INSET - FENCE_GAP, CAPM_Y + COVER_INSET - FENCE_GAP,
                  left + UNIT - COVER_INSET + FENCE_GAP, CAPM_Y + UNIT - COVER_INSET + FENCE_GAP)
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
            canvas.rect("met1", x - 0.115, middle + 0.2, x + 0.115, BAR_Y + BAR[0] / 2 + middle)
        else:
            canvas.rect("met1", x - 0.115, -BAR_Y - BAR[0] / 2 + middle, x + 0.115, middle - 0.2)
    canvas.pop()
    riser(canvas, SWITCH_X - GATE_PAD, bottom_line - 0.16, middle + 0.475 + 0.16, f"d{bit}")

    # pass pair: drains shared on the centre strip, sources to x above and y below
    x = SWITCH_X + PASS_X
    canvas.rect("diff", x - PASS / 2, -0.625, x + PASS / 2, 0.625)
    canvas.rect("nsdm", SWITCH_X - 0.125, -middle - 0.125, x + PASS / 2 + 0.125, middle + 0.125)
    contact = SWITCH_X + PASS_GATE
    for y in (0.24, -0.24):
        canvas.rect("poly", contact - 0.165, y - GATE / 2, x + PASS / 2 + 0.13, y + GATE / 2)
    canvas.rect("poly", contact - 0.165, -0.315, x - PASS / 2 - 0.075, 0.315)
    canvas.square("licon", contact, 0, LICON)
    canvas.rect("npc", contact - 0.185, -0.185, contact + 0.185, 0.185)
    canvas.rect("li", contact - 0.085, -0.165, contact + 0.085, 0.165)
    canvas.square("mcon", contact, 0, MCON)
    via_on_line(canvas, contact, "vdd")
    for y in (0.48, 0, -0.48):
        canvas.square("licon", x, y, LICON)
    for sign in (1, -1):
        y = 0.48 * sign
        canvas.rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        canvas.square("mcon", x, y, MCON)
        top = BAR_Y + BAR[0] / 2
        canvas.rect("met1", x - 0.115, min(y - 0.145, sign * top), x + 0.115, max(y + 0.145, sign * top))
    column = SWITCH_X + KB_COLUMN
    canvas.rect("li", x - 0.165, -0.085, column + 0.085, 0.085)
    canvas.square("mcon", column, 0, MCON)
    riser(canvas, column, -0.16, top_line + 0.16, f"d{bit}b")

    # substrate tap, with li only, as the substrate is vss
    left, right = SWITCH_X + TAP[0], SWITCH_X + TAP[1]
    centre = (left + right) / 2
    canvas.rect("tap", left, -0.6, right, 0.6)
    canvas.rect("psdm", left - 0.125, -0.725, right + 0.125, 0.725)
    licons = spread(-0.54, 0.54, LICON, LICON_PITCH)
    for y in licons:
        canvas.square("licon", centre, y, LICON)
    canvas.rect("li", centre - 0.085, licons[0] - 0.165, centre + 0.085, licons[-1] + 0.165)


def tile(canvas, bit, link_left, link_right):
    band(canvas, bit)
    half(canvas, link_left, link_right)
    canvas.push(db.DCplxTrans(1, 0, True, db.DVector(0, 0)))
    half(canvas, link_left, link_right)
    canvas.pop()


# inverters at the left end

def tap_row(canvas, kind, x1, x2, y):
    canvas.rect("tap", x1, y - 0.21, x2, y + 0.21)
    canvas.rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.335, x2 + 0.125, y + 0.335)
    canvas.rect("li", x1, y - 0.085, x2, y + 0.085)
    for x in spread(x1 + 0.12, x2 - 0.12, LICON, LICON_PITCH):
        canvas.square("licon", x, y, LICON)
    canvas.rect("met1", x1, y - 0.145, x2, y + 0.145)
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
        canvas.rect("met1", x + source - 0.115, ptap, x + source + 0.115, nfet_top - nfet / 2)
        canvas.push(db.DCplxTrans(1, 0, False, db.DVector(x, pfet_bottom)))
        mos(canvas, "p", pfet, 1, bars=())
        canvas.pop()
        canvas.rect("met1", x + source - 0.115, line_y("vdd"), x + source + 0.115, ntap)
        via_on_line(canvas, x + source, "vdd")

        # gate through the band, contacted left of its column on the line of its bit
        gate = x + 0.385
        canvas.rect("poly", gate - GATE / 2, nfet_top, gate + GATE / 2, pfet_bottom)
        y = line_y(f"d{bit}")
        contact = x - 0.35
        canvas.rect("poly", contact - 0.165, y - 0.135, gate + GATE / 2, y + 0.135)
        canvas.square("licon", contact, y, LICON)
        canvas.rect("npc", contact - 0.185, y - 0.185, contact + 0.185, y + 0.185)
        canvas.rect("li", contact - 0.085, y - 0.165, contact + 0.085, y + 0.165)
        canvas.square("mcon", contact, y, MCON)
        via_on_line(canvas, contact, f"d{bit}")

        # drains joined through the band, on the line of the inverted bit
        canvas.rect("met1", x + drain - 0.115, nfet_top - nfet / 2, x + drain + 0.115, pfet_bottom + pfet / 2)
        via_on_line(canvas, x + drain, f"d{bit}b")
        right = x - 1.0
    left = right + 0.4
    tap_row(canvas, "p", left, -END - INVERTER_GAP, ptap)
    canvas.label("met1", "vss", left + 0.2, ptap)
    tap_row(canvas, "n", left, -END - INVERTER_GAP, ntap)
    canvas.rect("nwell", left - 0.4, pfet_bottom - 0.4, -END - INVERTER_GAP + 0.4, ntap + 0.4)
    return left


def build(path):
    canvas = Canvas("brudiv_trim")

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
                canvas.rect(layer, x1, low, x2, high)
        canvas.push(db.DCplxTrans(1, 0, sign < 0, db.DVector(0, 0)))
        fence_vias(canvas, end)
        canvas.pop()

    start = inverters(canvas)
    for name in LINES:
        y = line_y(name)
        canvas.rect("met2", start, y - LINE_WIDTH / 2, end + END, y + LINE_WIDTH / 2)
        canvas.label("met2", name, start + 0.2, y)
    canvas.label("met3", "tp", end / 2, (PLATE_BOTTOM + HALF) / 2)
    canvas.label("met3", "tn", end / 2, -(PLATE_BOTTOM + HALF) / 2)

    canvas.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
