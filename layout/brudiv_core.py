import math
import sys

import klayout.db as db

# device table, widths in um, MIM arrays by unit count and columns
MOS = {
    "mp": {"w": 120, "nf": 24, "l": 0.15},
    "mn": {"w": 80, "nf": 16, "l": 0.15},
    "mt": {"w": 56, "nf": 7, "l": 0.5},
}
MIM = {
    "c1": {"units": 16, "columns": 4},
    "c2": {"units": 24, "columns": 4},
    "cfp": {"units": 8, "columns": 5},
    "cfn": {"units": 8, "columns": 5},
}
UNIT = 3.2

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, spacing and enclosure on every side
CUTS = {
    "licon": (0.17, 0.17, 0.08), "mcon": (0.17, 0.19, 0.06), "via1": (0.15, 0.17, 0.085),
    "via2": (0.2, 0.2, 0.1), "via3": (0.2, 0.2, 0.1),
}
STACK = ["li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]

SD = 0.29          # source and drain strip, one contact wide
GATE_GAP = 0.16    # diffusion to gate contact bar, set by poly contact to pdiff
BUS = 1.2          # height of a met2 source or drain bus
RISER = 1.0        # width of a tank riser
MIM_SPACE = 0.84
MIM_PITCH = UNIT + MIM_SPACE
PLATE = 0.14       # met3 bottom plate beyond capm
LINE = 0.33        # met4 line joining the top plates of a row
CLEAR = 1.34       # unrelated met3 to capm in Magic's capm.11
ROW_GAP = CLEAR + PLATE + 0.2  # 0.2 um over the rule to cut plate to plate coupling, free while C2 sets the height
PLATES = 1.2       # bottom plate to bottom plate, capm.2b
SPINE = 0.5        # met3 joining the rows of one tank array
STUB = 0.33        # met4 around one via3
ARRAY_GAP = 1.6    # tank spine to the capm of a C1 array
JUNCTION = 2.6     # capm to capm between a C1 and a C2 array

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("brudiv_core")


def grid(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, grid(x), grid(y)))


def cuts(layer, x1, y1, x2, y2):
    """Fill a rectangle with an array of cuts, centred, keeping the enclosure on every side."""
    size, space, margin = CUTS[layer]
    x1, y1, x2, y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    x0 = grid((x1 + x2 - (nx - 1) * pitch - size) / 2)
    y0 = grid((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(x1, y1, x2, y2, low, high):
    """Metal pads and cuts from layer low up to layer high over one rectangle."""
    for layer in STACK[STACK.index(low):STACK.index(high) + 1]:
        (cuts if layer in CUTS else rect)(layer, x1, y1, x2, y2)


class Side:
    """Draws in u, the distance from the axis of symmetry, on the left (s = -1) or right (s = +1) half."""

    def __init__(self, s):
        self.s = s

    def rect(self, layer, u1, y1, u2, y2):
        rect(layer, self.s * u1, y1, self.s * u2, y2)

    def cuts(self, layer, u1, y1, u2, y2):
        cuts(layer, self.s * u1, y1, self.s * u2, y2)

    def stack(self, u1, y1, u2, y2, low, high):
        stack(self.s * u1, y1, self.s * u2, y2, low, high)


class Mos:
    """A multi-finger transistor, strips along u, sources on even strips and at both ends."""

    def __init__(self, side, name, u0, y0, gate, metal, rail=None):
        size = MOS[name]
        self.side, self.u0, self.y0, self.nf, self.l = side, u0, y0, size["nf"], size["l"]
        self.w = grid(size["w"] / size["nf"])
        self.pitch = SD + self.l
        self.u1 = u0 + (self.nf + 1) * SD + self.nf * self.l
        y1 = y0 + self.w
        kind = "psdm" if name == "mp" else "nsdm"

        side.rect("diff", u0, y0, self.u1, y1)
        side.rect(kind, u0 - 0.125, y0 - 0.125, self.u1 + 0.125, y1 + 0.125)

        # gate fingers and contact bar
        if gate == "top":
            bar = (y1 + GATE_GAP, y1 + GATE_GAP + 0.33)
            finger = (y0 - 0.13, bar[1])
        else:
            bar = (y0 - GATE_GAP - 0.33, y0 - GATE_GAP)
            finger = (bar[0], y1 + 0.13)
        self.bar = bar
        self.gate_u = (u0 + SD, self.u1 - SD)
        for j in range(self.nf):
            a = u0 + SD + j * self.pitch
            side.rect("poly", a, finger[0], a + self.l, finger[1])
        side.rect("poly", self.gate_u[0], bar[0], self.gate_u[1], bar[1])
        side.rect("npc", self.gate_u[0] - 0.02, bar[0] - 0.02, self.gate_u[1] + 0.02, bar[1] + 0.02)
        side.cuts("licon", self.gate_u[0], bar[0], self.gate_u[1], bar[1])
        side.rect("li", self.gate_u[0], bar[0], self.gate_u[1], bar[1])
        side.cuts("mcon", self.gate_u[0], bar[0], self.gate_u[1], bar[1])

        # source and drain strips
        n = int((self.w - 0.2 - 0.17) / 0.34 + 1e-6) + 1
        low = grid(y0 + (self.w - (n - 1) * 0.34 - 0.17) / 2) - 0.08
        high = low + (n - 1) * 0.34 + 0.17 + 0.16
        # met1 only on the half of each strip that faces its bus or rail, so drain and source metal never run side by side
        middle = grid(y0 + self.w / 2)
        for i in range(self.nf + 1):
            c = self.strip(i)
            side.cuts("licon", c - 0.165, low, c + 0.165, high)
            side.rect("li", c - 0.085, low, c + 0.085, high)
            span = (low, middle) if metal[i % 2] == "low" else (middle, high)
            side.cuts("mcon", c - 0.145, span[0], c + 0.145, span[1])
            if rail is not None and i % 2 == 0:
                span = (min(span[0], rail), max(span[1], rail))
            side.rect("met1", c - 0.13, span[0], c + 0.13, span[1])

    def strip(self, i):
        return self.u0 + i * self.pitch + SD / 2

    def gate(self, u_from, u_to):
        """Gate bar in met1, stretched to reach u_from and u_to."""
        self.side.rect("met1", min(u_from, self.gate_u[0]), self.bar[0], max(u_to, self.gate_u[1]), self.bar[1])

    def bus(self, parity, y1, y2, u_to=None):
        """A met2 bus over the strips of one parity (0 source, 1 drain), with a via column on each."""
        strips = [self.strip(i) for i in range(parity, self.nf + 1, 2)]
        u1, u2 = strips[0] - 0.13, strips[-1] + 0.13
        if u_to is not None:
            u1, u2 = min(u1, u_to), max(u2, u_to)
        self.side.rect("met2", u1, y1, u2, y2)
        for c in strips:
            self.side.cuts("via1", c - 0.13, y1, c + 0.13, y2)


def tap(kind, x1, y1, x2, y2):
    """A tap strip with its contacts up to a met1 rail."""
    rect("tap", x1, y1, x2, y2)
    rect(kind, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts("licon", x1, y1 + 0.12 - 0.08, x2, y2 - 0.12 + 0.08)
    rect("li", x1, y1, x2, y2)
    cuts("mcon", x1, y1, x2, y2)


class Mim:
    """Unit MIM cells on one met3 bottom plate, each its own device.

    Narrow met4 lines join the top plates along each row and up one spine. Magic counts met4 over capm as
    coupling to the bottom plate, so the lines are kept as narrow as their via3 row allows.
    """

    def __init__(self, name, x0, y0, spine):
        units, self.columns = MIM[name]["units"], MIM[name]["columns"]
        self.rows = math.ceil(units / self.columns)
        self.x0, self.y0 = x0, y0
        self.x1 = x0 + self.columns * MIM_PITCH - MIM_SPACE
        self.y1 = y0 + self.rows * MIM_PITCH - MIM_SPACE
        self.spine = self.column_x(spine)
        rect("met3", x0 - PLATE, y0 - PLATE, self.x1 + PLATE, self.y1 + PLATE)
        for k in range(units):
            x, y = self.unit(k % self.columns, k // self.columns)
            rect("capm", x, y, x + UNIT, y + UNIT)
            cuts("via3", x + PLATE - 0.1, y + UNIT / 2 - LINE / 2, x + UNIT - PLATE + 0.1, y + UNIT / 2 + LINE / 2)
        for row in range(self.rows):
            y = self.row_y(row)
            rect("met4", x0 + PLATE, y - LINE / 2, self.x1 - PLATE, y + LINE / 2)
        rect("met4", self.spine - LINE / 2, self.row_y(0) - LINE / 2, self.spine + LINE / 2, self.row_y(self.rows - 1) + LINE / 2)

    def unit(self, column, row):
        return self.x0 + column * MIM_PITCH, self.y0 + row * MIM_PITCH

    def row_y(self, row):
        return self.y0 + row * MIM_PITCH + UNIT / 2

    def column_x(self, column):
        return self.x0 + column * MIM_PITCH + UNIT / 2


class Tank:
    """The fixed tank capacitor, its two arrays in alternating rows.

    cfp has its top plates on tp and its bottom plate on tn, cfn the reverse. Each row is shifted by half a pitch from
    the next, so a short met4 stub takes every top plate to the bottom plate of its own net in the next row, landing
    between that row's units. Met4 then crosses a plate of the other net only where it lands on a unit, and never lies
    over a capm of the other net. A met3 spine joins the rows of each array, cfn's on the tp side.
    """

    NETS = {"cfp": ("tp", "tn"), "cfn": ("tn", "tp")}

    def __init__(self, x0, y0):
        counts = {name: MIM[name]["units"] for name in self.NETS}
        self.columns = MIM["cfp"]["columns"]
        assert MIM["cfn"]["columns"] == self.columns
        rows = {name: math.ceil(counts[name] / self.columns) for name in self.NETS}
        first, second = sorted(self.NETS, key=lambda name: -rows[name])
        assert rows[first] - rows[second] <= 1
        self.order = [first if i % 2 == 0 else second for i in range(rows[first] + rows[second])]
        self.x0, self.y0 = x0, y0
        self.left = x0 - PLATE
        self.right = x0 + (self.columns - 1) * MIM_PITCH + UNIT + MIM_PITCH / 2 + PLATE
        self.y1 = self.row_y(len(self.order) - 1) + UNIT
        self.spine = {"tp": (self.left - PLATES - SPINE, self.left - PLATES),
                      "tn": (self.right + PLATES, self.right + PLATES + SPINE)}

        # units, with a short top row pushed to the side of the riser that lands on it
        remaining = dict(counts)
        self.units = []
        for row, name in enumerate(self.order):
            n = min(self.columns, remaining[name])
            remaining[name] -= n
            start = self.columns - n if row == len(self.order) - 1 and self.NETS[name][0] == "tn" else 0
            self.units.append([self.offset(row) + k * MIM_PITCH for k in range(start, start + n)])
            for x in self.units[row]:
                rect("capm", x, self.row_y(row), x + UNIT, self.row_y(row) + UNIT)

        # bottom plates, each reaching the spine of its net
        for row, name in enumerate(self.order):
            plate = self.NETS[name][1]
            ends = (self.spine["tp"][0], self.right) if plate == "tp" else (self.left, self.spine["tn"][1])
            rect("met3", ends[0], self.row_y(row) - PLATE, ends[1], self.row_y(row) + UNIT + PLATE)
        for net in ("tp", "tn"):
            rect("met3", self.spine[net][0], self.spine_rows(net)[0], self.spine[net][1], self.spine_rows(net)[1])

        # top plate stubs, every row up but the last
        for row in range(len(self.order)):
            target = row + 1 if row + 1 < len(self.order) else row - 1
            for x in self.units[row]:
                self.stub(x + UNIT / 2, row, target)

    def offset(self, row):
        return self.x0 + (row % 2) * MIM_PITCH / 2

    def row_y(self, row):
        return self.y0 + row * (UNIT + ROW_GAP)

    def net(self, row, layer):
        return self.NETS[self.order[row]][0 if layer == "met4" else 1]

    def stub(self, x, row, target):
        """One via3 on the unit and one on the plate of the target row, 0.09 inside its edge."""
        bottom, top = self.row_y(row), self.row_y(row) + UNIT
        if target > row:
            via, land = top - PLATE - 0.2, self.row_y(target) - 0.05
            span = (via - 0.065, land + 0.2 + 0.065)
        else:
            via, land = bottom + PLATE, self.row_y(target) + UNIT - 0.15
            span = (land - 0.065, via + 0.2 + 0.065)
        rect("via3", x - 0.1, via, x + 0.1, via + 0.2)
        rect("via3", x - 0.1, land, x + 0.1, land + 0.2)
        rect("met4", x - STUB / 2, span[0], x + STUB / 2, span[1])

    def reach(self, x1, x2, y, row):
        """Carry a riser of either layer from y into a row, as met3 onto its plate or met4 onto its nearest unit."""
        below = y < self.row_y(row)
        edge = self.row_y(row) if below else self.row_y(row) + UNIT
        centre = min((x + UNIT / 2 for x in self.units[row]), key=lambda c: abs(c - (x1 + x2) / 2))
        width = x2 - x1
        margin = UNIT / 2 - PLATE - width / 2
        if abs((x1 + x2) / 2 - centre) > margin:
            # jog along the row, clear of its plate
            jog = edge - PLATE - PLATES if below else edge + PLATE + PLATES
            rect("met4", x1, y, x2, jog)
            rect("met4", min(x1, centre - width / 2), jog - 0.2, max(x2, centre + width / 2), jog + 0.2)
            x1, x2, y = centre - width / 2, centre + width / 2, jog
        via = (edge + PLATE, edge + PLATE + 0.2) if below else (edge - PLATE - 0.2, edge - PLATE)
        cuts("via3", x1 + PLATE - 0.1, via[0], x2 - PLATE + 0.1, via[1])
        rect("met4", x1, y, x2, via[1] + 0.065 if below else via[0] - 0.065)

    def spine_rows(self, net):
        rows = [row for row, name in enumerate(self.order) if self.NETS[name][1] == net]
        return self.row_y(rows[0]) - PLATE, self.row_y(rows[-1]) + UNIT + PLATE

    def middle(self):
        """Middle of the height that both spines share."""
        low = max(self.spine_rows(net)[0] for net in ("tp", "tn"))
        high = min(self.spine_rows(net)[1] for net in ("tp", "tn"))
        return (low + high) / 2

    def pad(self, net, y):
        x = sum(self.spine[net]) / 2
        rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        rect("met4", x - SPINE / 2, y - SPINE / 2, x + SPINE / 2, y + SPINE / 2)

    def plate(self, x1, x2, y, row):
        edge = self.row_y(row) if y < self.row_y(row) else self.row_y(row) + UNIT
        rect("met3", x1, y, x2, edge)


def nearest(centres, value):
    return min(centres, key=lambda centre: abs(centre - value))


def main(path):
    left, right = Side(-1), Side(1)
    sides = (left, right)
    inner = 1.0

    # placement from the vdd rail up to the vss rail
    vdd_tap = 0.4
    y_mp = vdd_tap + 0.41 + 0.34
    mp = [Mos(side, "mp", inner, y_mp, "top", ("low", "high"), rail=vdd_tap) for side in sides]
    span = (MIM["cfp"]["columns"] - 0.5) * MIM_PITCH + UNIT + 2 * (PLATE + PLATES + SPINE)
    tank = Tank(-span / 2 + SPINE + PLATES + PLATE, mp[0].bar[1] + 1.67)
    y_mn = tank.y1 + CLEAR + 0.1 - 0.3
    mn = [Mos(side, "mn", inner, y_mn, "top", ("high", "low")) for side in sides]
    y_mt = mn[0].bar[1] + 0.3 + 0.04 + GATE_GAP + 0.33
    vss_tap = y_mt + grid(MOS["mt"]["w"] / MOS["mt"]["nf"]) + 0.35
    mt = [Mos(side, "mt", inner, y_mt, "bottom", ("high", "low"), rail=vss_tap + 0.2) for side in sides]

    # c1 beside the tank capacitor, c2 above it
    strap = (max(mn[0].u1, mt[0].u1) + 0.3, max(mn[0].u1, mt[0].u1) + 1.1)
    c1_u = max(span / 2, mp[0].u1 + 0.18, strap[1]) + ARRAY_GAP
    c1_width = MIM["c1"]["columns"] * MIM_PITCH - MIM_SPACE
    # the side arrays rise when the middle column outgrows them, so that cm stays along the top edge
    rows = sum(math.ceil(MIM[name]["units"] / MIM[name]["columns"]) for name in ("c1", "c2"))
    stack_height = rows * MIM_PITCH - 2 * MIM_SPACE + JUNCTION + PLATE + 1.0
    c1_y = max(PLATE, vss_tap + 0.41 + 0.125 + 0.1 - stack_height)
    spines = [MIM["c1"]["columns"] - 1 - MIM["c1"]["columns"] // 2, MIM["c1"]["columns"] // 2]
    c1 = [Mim("c1", -c1_u - c1_width, c1_y, spines[0]), Mim("c1", c1_u, c1_y, spines[1])]
    c2_y = c1[0].y1 + JUNCTION
    c2 = [Mim("c2", -c1_u - c1_width, c2_y, spines[0]), Mim("c2", c1_u, c2_y, spines[1])]
    edge = c1_u + c1_width + PLATE
    height = c2[0].y1 + PLATE + 1.0

    # wells, taps and rails
    for transistor in mp:
        side = transistor.side
        side.rect("nwell", inner - 0.18, vdd_tap - 0.18, transistor.u1 + 0.18, y_mp + transistor.w + 0.18)
    for transistor in mp:
        ends = sorted(transistor.side.s * u for u in (inner, transistor.u1))
        tap("nsdm", ends[0], vdd_tap, ends[1], vdd_tap + 0.41)
    rect("met1", -mp[0].u1, vdd_tap - 0.1, mp[1].u1, vdd_tap + 0.51)
    tap("psdm", -mt[0].u1, vss_tap, mt[1].u1, vss_tap + 0.41)
    rect("met1", -mt[0].u1, vss_tap - 0.1, mt[1].u1, vss_tap + 0.51)

    # vg and vbn gate bars, joined across the axis
    for transistor in mn + mt:
        transistor.gate(0, 0)
    # pmos drains and the tp and tn ports
    mp_bus = (y_mp + mp[0].w - 0.3 - BUS, y_mp + mp[0].w - 0.3)
    for transistor in mp:
        transistor.bus(1, *mp_bus)
    nets = {-1: "tp", 1: "tn"}

    def rise(side, net, u, pad, low, row, high="met3"):
        """From a pad on layer low into a tank row, on met3 to a plate of the same net or on met4 to a unit."""
        x1, x2 = sorted((side.s * (u - RISER / 2), side.s * (u + RISER / 2)))
        start = pad[0] if pad[1] < tank.row_y(row) else pad[1]
        if tank.net(row, "met3") == net:
            stack(x1, pad[0], x2, pad[1], low, high)
            tank.plate(x1, x2, start, row)
        else:
            stack(x1, pad[0], x2, pad[1], low, "met4")
            tank.reach(x1, x2, start, row)

    def place(transistor, row):
        """Riser offset over a drain bus, under a unit of the row on the side whose riser is met4."""
        side = next(side for side in sides if tank.net(row, "met4") == nets[side.s])
        units = [abs(x + UNIT / 2) for x in tank.units[row] if (x + UNIT / 2) * side.s > 0]
        ends = (transistor.strip(1) - 0.13 + RISER / 2, transistor.strip(transistor.nf - 1) + 0.13 - RISER / 2)
        u = nearest(units, sum(ends) / 2) if units else sum(ends) / 2
        return min(max(u, ends[0]), ends[1])

    u = place(mp[0], 0)
    port = (u - RISER / 2, u + RISER / 2)
    for side in sides:
        side.rect("met4", port[0], 0, port[1], mp_bus[1])
        rise(side, nets[side.s], u, mp_bus, "met2", 0, high="met4")

    # cross-coupled gates
    # the risers stand under the unit of row 0 nearest the pmos edge that clears the drain riser, inside the tank,
    # because a riser beyond the tank misses the plate it lands on and comes too close to the c1 array
    side = next(side for side in sides if tank.net(0, "met4") == nets[-side.s])
    units = [abs(x + UNIT / 2) for x in tank.units[0] if (x + UNIT / 2) * side.s > 0]
    clear = [c for c in units if abs(c - u) >= RISER + 0.3 and c - RISER / 2 >= inner]
    gate_u = nearest(clear, mp[0].u1)
    gate_pad = (mp[0].bar[0] - 0.085, mp[0].bar[1] + 0.085)
    for transistor in mp:
        transistor.gate(inner, gate_u + RISER / 2)
    for side in sides:
        rise(side, nets[-side.s], gate_u, gate_pad, "met1", 0)

    # colpitts drains
    mn_bus = (y_mn + 0.3, y_mn + 0.3 + BUS)
    for transistor in mn:
        transistor.bus(1, *mn_bus)
    last = len(tank.order) - 1
    u = place(mn[0], last)
    for side in sides:
        rise(side, nets[side.s], u, mn_bus, "met2", last)

    # sp and sn
    mn_source = (y_mn + mn[0].w - 0.3 - BUS, y_mn + mn[0].w - 0.3)
    mt_drain = (y_mt + 0.3, y_mt + 0.3 + BUS)
    row = nearest([c2[1].row_y(r) for r in range(c2[1].rows)], (mn_source[0] + mt_drain[1]) / 2)
    node = (row - 0.5, row + 0.5)
    for n, side in enumerate(sides):
        mn[n].bus(0, *mn_source, u_to=strap[1])
        mt[n].bus(1, *mt_drain, u_to=strap[1])
        side.rect("met2", strap[0], min(mn_source[0], node[0]), strap[1], max(mt_drain[1], node[1]))
        side.stack(strap[0], node[0], strap[1], node[1], "met2", "met4")
        side.rect("met4", strap[0], node[0], c1_u + 0.5, node[1])

    # c1 top plates to the tank spines, one met4 line each
    y = nearest([c1[0].row_y(r) for r in range(c1[0].rows)], tank.middle())
    for net in ("tp", "tn"):
        tank.pad(net, y)
    rect("met4", c1[0].x1 - PLATE - LINE, y - LINE / 2, sum(tank.spine["tp"]) / 2, y + LINE / 2)
    rect("met4", sum(tank.spine["tn"]) / 2, y - LINE / 2, c1[1].x0 + PLATE + LINE, y + LINE / 2)

    # c1 bottom plates to c2 top plates
    for lower, upper in zip(c1, c2):
        x, y = upper.spine, lower.y1 + PLATE
        rect("met3", x - 1.2, y - PLATE, x + 1.2, y + 0.94)
        cuts("via3", x - 1.0, y + 0.3, x + 1.0, y + 0.94)
        rect("met4", x - 1.0, y + 0.3, x + 1.0, y + 1.3)
        rect("met4", x - LINE / 2, y + 1.3, x + LINE / 2, upper.row_y(0))

    # cm along the top edge
    rect("met3", -edge, c2[0].y1 + PLATE, edge, height)

    # vg and vbn to the top edge
    vg = (-0.45, -0.15)
    vbn = (0.15, 0.45)
    rect("met2", vg[0], mn[0].bar[0], vg[1], height)
    cuts("via1", vg[0] - 0.085, mn[0].bar[0], vg[1] + 0.085, mn[0].bar[1])
    rect("met2", vbn[0], mt[0].bar[0], vbn[1], height)
    cuts("via1", vbn[0] - 0.085, mt[0].bar[0], vbn[1] + 0.085, mt[0].bar[1])

    # ports
    label("met4", "tp", -sum(port) / 2, 0.25)
    label("met4", "tn", sum(port) / 2, 0.25)
    label("met3", "cm", 0, height - 0.5)
    label("met2", "vg", (vg[0] + vg[1]) / 2, height - 0.2)
    label("met2", "vbn", (vbn[0] + vbn[1]) / 2, height - 0.2)
    label("met1", "vdd", 0, vdd_tap + 0.2)
    label("met1", "vss", 0, vss_tap + 0.2)

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
