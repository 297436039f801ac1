import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
GRID = 0.005

# cut size, spacing and enclosure on every side
CUTS = {
    "licon": (0.17, 0.17, 0.08), "mcon": (0.17, 0.19, 0.06), "via1": (0.15, 0.17, 0.085),
    "via2": (0.2, 0.2, 0.1), "via3": (0.2, 0.2, 0.1),
}
STACK = ["li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]

# devices
GATE_END = 0.13     # poly past diffusion
IMPLANT = 0.125     # nsdm and psdm beyond diffusion or tap
WELL = 0.18         # nwell beyond pdiff and ntap
STRIP = 0.33        # source or drain strip between two gates
END_STRIP = 0.29    # source or drain strip at a row end
NPC = 0.1           # npc beyond a poly contact

# MIM
CAPM_SPACE = 0.84   # capm to capm
CAPM_PLATE = 0.14   # met3 bottom plate beyond capm
PLATE_SPACE = 1.2   # bottom plate to bottom plate
CAPM_CLEAR = 1.34   # unrelated met3 to capm, in Magic's capm.11
VIA3_PITCH = 0.4    # via3 field on a top plate
VIA3_EDGE = 0.2     # via3 field inset from the capm edge
COVER_INSET = 0.075  # met4 cover inside capm


def snap(value):
    return round(value / GRID) * GRID


def spread(start, end, size, pitch):
    """Centres of as many cuts of size as fit between start and end."""
    count = max(1, int((end - start - size) / pitch + 1e-6) + 1)
    first = snap((start + end - (count - 1) * pitch) / 2)
    return [first + n * pitch for n in range(count)]


class Canvas:
    """One top cell, drawn through a stack of transformations."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.frames = [db.DCplxTrans()]

    def push(self, trans):
        self.frames.append(self.frames[-1] * trans)

    def pop(self):
        self.frames.pop()

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*LAYERS[layer]))

    def rect(self, layer, x1, y1, x2, y2):
        shape = self.frames[-1] * db.DBox(x1, y1, x2, y2)
        self.shapes(layer).insert(db.DBox(snap(shape.left), snap(shape.bottom), snap(shape.right), snap(shape.top)))

    def square(self, layer, x, y, size):
        # the centre is snapped first, so that a cut keeps its exact size wherever it lands
        point = self.frames[-1] * db.DPoint(x, y)
        x, y = snap(point.x), snap(point.y)
        self.shapes(layer).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))

    def region(self, layer, region):
        for polygon in region.each():
            self.shapes(layer).insert(self.frames[-1] * polygon.to_dtype(self.layout.dbu))

    def label(self, layer, text, x, y):
        point = self.frames[-1] * db.DPoint(x, y)
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, snap(point.x), snap(point.y)))

    def cuts(self, layer, x1, y1, x2, y2):
        """Fill a rectangle with an array of cuts, centred, keeping the enclosure on every side."""
        size, space, margin = CUTS[layer]
        x1, y1, x2, y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)
        pitch = size + space
        nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
        x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
        y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    def stack(self, x1, y1, x2, y2, low, high, pads=None):
        """Metal and cuts from layer low up to layer high over one rectangle.

        A metal named in pads is drawn at that width and height about the rectangle's centre instead.
        """
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        for layer in STACK[STACK.index(low):STACK.index(high) + 1]:
            if layer in CUTS:
                self.cuts(layer, x1, y1, x2, y2)
            elif pads and layer in pads:
                width, height = pads[layer]
                self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
            else:
                self.rect(layer, x1, y1, x2, y2)

    def write(self, path):
        self.layout.write(path)


def mos(canvas, kind, width, fingers, l=0.15, bars=("top",), reach=None, pad=-0.45, strap=False):
    """A row of fingers with vertical gates, its diffusion from (0, 0). Returns the strip centres.

    Each gate bar has its contact at x = pad, left of the row; a strapped bar is contacted up to met1
    along its whole length. reach(n, low, high) may narrow the met1 of strip n.
    """
    pitch = round(STRIP + l, 3)
    length = fingers * pitch + END_STRIP
    strips = [END_STRIP / 2 + n * pitch for n in range(fingers + 1)]
    licon, _, _ = CUTS["licon"]
    mcon = CUTS["mcon"][0]
    canvas.rect("diff", 0, 0, length, width)
    canvas.rect("nsdm" if kind == "n" else "psdm", -IMPLANT, -IMPLANT, length + IMPLANT, width + IMPLANT)
    licons = spread(0.06, width - 0.06, licon, licon + CUTS["licon"][1])
    for n, x in enumerate(strips):
        for y in licons:
            canvas.square("licon", x, y, licon)
        low, high = licons[0] - licon / 2 - 0.08, licons[-1] + licon / 2 + 0.08
        canvas.rect("li", x - 0.085, low, x + 0.085, high)
        if reach:
            low, high = reach(n, low, high)
        mcons = spread(low, high, mcon, mcon + CUTS["mcon"][1])
        for y in mcons:
            canvas.square("mcon", x, y, mcon)
        canvas.rect("met1", x - 0.115, mcons[0] - 0.145, x + 0.115, mcons[-1] + 0.145)

    gates = [END_STRIP / 2 + (n + 0.5) * pitch for n in range(fingers)]
    bottom = -0.65 if "bottom" in bars else -GATE_END
    top = width + 0.65 if "top" in bars else width + GATE_END
    for x in gates:
        canvas.rect("poly", x - l / 2, bottom, x + l / 2, top)
    for side in bars:
        y = width + 0.475 if side == "top" else -0.475
        canvas.rect("poly", pad - 0.175, y - 0.175, gates[-1] + l / 2, y + 0.175)
        if strap:
            right = gates[-1] + l / 2
            canvas.cuts("licon", pad - 0.175, y - 0.165, right, y + 0.165)
            canvas.rect("li", pad - 0.165, y - 0.165, right, y + 0.165)
            canvas.rect("npc", pad - 0.185, y - 0.185, right + 0.01, y + 0.185)
            canvas.cuts("mcon", pad - 0.165, y - 0.145, right, y + 0.145)
            canvas.rect("met1", pad - 0.165, y - 0.16, right, y + 0.16)
            continue
        canvas.square("licon", pad, y, licon)
        canvas.rect("li", pad - 0.165, y - 0.165, pad + 0.165, y + 0.165)
        canvas.rect("npc", pad - 0.185, y - 0.185, pad + 0.185, y + 0.185)
        canvas.square("mcon", pad, y, mcon)
        canvas.square("met1", pad, y, 0.32)
    return strips


def mim_unit(canvas, x, y, size, vias=None):
    """One cap_mim_m3_1 top plate with its lower left corner at (x, y).

    By default its top is a via3 field under a met4 cover; vias gives single via3 centres instead,
    and leaves the met4 to the caller.
    """
    canvas.rect("capm", x, y, x + size, y + size)
    if vias is not None:
        for vx, vy in vias:
            canvas.rect("via3", vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)
        return
    field = spread(VIA3_EDGE, size - VIA3_EDGE, CUTS["via3"][0], VIA3_PITCH)
    for cx in field:
        for cy in field:
            canvas.square("via3", x + cx, y + cy, CUTS["via3"][0])
    canvas.rect("met4", x + COVER_INSET, y + COVER_INSET, x + size - COVER_INSET, y + size - COVER_INSET)
