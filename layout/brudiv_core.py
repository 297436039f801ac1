import math
import sys

from kit import (CAPM_CLEAR, CAPM_PLATE, CAPM_SPACE, GATE_END, IMPLANT, PLATE_SPACE, WELL, Canvas, mim_unit,
                 snap)

# device table, widths in um, MIM arrays by unit count and columns
MOS = {
    "mp": {"w": 120, "nf": 24, "l": 0.15},
    "mn": {"w": 80, "nf": 16, "l": 0.15},
    "mt": {"w": 56, "nf": 8, "l": 0.5},
}
MIM = {
    "c1": {"units": 16, "columns": 4},
    "c2": {"units": 24, "columns": 4},
    "cf": {"units": 18, "columns": 5},
}
UNIT = 3.12

# drain units of each half row from the axis outwards: a is the device whose drain is on the half's own
# side (tp or sp on the left), b the other one; the right half is the mirror image with a and b swapped
PATTERN = {"mp": "abbaabbaabba", "mn": "aabbbbaa", "mt": "abba"}
NETS = {
    "mp": ({"drain": "tp", "gate": "tn", "source": "vdd"}, {"drain": "tn", "gate": "tp", "source": "vdd"}),
    "mn": ({"drain": "tp", "gate": "vg", "source": "sp"}, {"drain": "tn", "gate": "vg", "source": "sn"}),
    "mt": ({"drain": "sp", "gate": "vbn", "source": "vss"}, {"drain": "sn", "gate": "vbn", "source": "vss"}),
}

SD = 0.29          # source and drain strip, one contact wide
GATE_GAP = 0.16    # diffusion to gate contact bar, set by poly contact to pdiff
BAR = 0.33         # gate contact bar and the met1 line over it
FAR_GAP = 0.34     # diffusion to a bar that passes the other fingers' end caps
ISLAND_GAP = 0.4   # diffusion break between colpitts units of different devices
BAR_SPACE = 0.9    # vg bar to vbn bar, wider than the rule to cut their coupling
TRACK = 0.5        # met2 track over a row
RISER = 1.0        # width of a tank riser
MIM_PITCH = UNIT + CAPM_SPACE
CORNER = 0.24      # capm corner to the centre of its via3
LINK = 0.3         # met4 link between blocks of four units
ROW_GAP = CAPM_CLEAR + CAPM_PLATE + 0.2  # 0.2 um over the rule to cut plate to plate coupling
SPINE = 0.5        # met3 joining the rows of one tank array
STUB = 0.33        # met4 around one via3
ARRAY_GAP = 1.6    # strap to the capm of a side array
JUNCTION = 2.6     # capm to capm between a C1 and a C2 array

canvas = Canvas("brudiv_core")
rect, cuts, stack, label = canvas.rect, canvas.cuts, canvas.stack, canvas.label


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


def placement(name, u0):
    """Strips (centre, source or drain, role), fingers (left edge, role) and diffusion islands of a half row."""
    shared = name != "mn"
    pattern, l = PATTERN[name], MOS[name]["l"]
    strips, fingers, islands = [], [], []
    u = start = u0
    for k, role in enumerate(pattern):
        if k and role != pattern[k - 1] and not shared:
            islands.append((start, u + SD))
            u = start = u + SD + ISLAND_GAP
        if k == 0 or (role != pattern[k - 1] and not shared):
            strips.append((u + SD / 2, "source", role))
        fingers.append((u + SD, role))
        strips.append((u + 1.5 * SD + l, "drain", role))
        fingers.append((u + 2 * SD + l, role))
        strips.append((u + 2.5 * SD + 2 * l, "source", role))
        u += 2 * (SD + l)
    islands.append((start, u + SD))
    return strips, fingers, islands


def island_drains(strips, island):
    return [(c, role) for c, what, role in strips if what == "drain" and island[0] < c < island[1]]


class Row:
    """One half of an interdigitated pair, its drain units in PATTERN order from the axis outwards.

    Every unit is two fingers about one drain strip. The pmos and tail pairs share their source strips
    along the whole half; a colpitts unit shares its sources only with units of its own device, so the
    diffusion breaks where the device changes. Each strip carries licon and li over the whole finger width, and
    mcon and met1 only where metal asks for them, so that a met2 track crosses other nets on li alone.
    """

    def __init__(self, side, name, u0, y0, gates, metal):
        size = MOS[name]
        self.side, self.name, self.l = side, name, size["l"]
        self.w = snap(size["w"] / size["nf"])
        self.y0, self.y1 = y0, y0 + self.w
        nets = NETS[name] if side.s < 0 else NETS[name][::-1]
        self.nets = {"a": nets[0], "b": nets[1]}
        pattern = PATTERN[name]
        assert len(pattern) * 2 == size["nf"]
        # a and b share one centroid on each half
        assert sum(k for k, role in enumerate(pattern) if role == "a") * 2 == sum(range(len(pattern)))
        self.strips, self.fingers, self.islands = placement(name, u0)
        self.u0, self.u1 = u0, self.islands[-1][1]

        kind = "psdm" if name == "mp" else "nsdm"
        for a, b in self.islands:
            side.rect("diff", a, y0, b, self.y1)
        side.rect(kind, u0 - IMPLANT, y0 - IMPLANT, self.u1 + IMPLANT, self.y1 + IMPLANT)

        # gate fingers and contact bars, one bar for each run of fingers that share a gate net and a side
        sides = set(gates.values())
        gap = FAR_GAP if len(sides) == 2 else GATE_GAP
        self.bars = {"top": (self.y1 + gap, self.y1 + gap + BAR), "bottom": (y0 - gap - BAR, y0 - gap)}
        runs = []
        for u, role in self.fingers:
            where = gates[role]
            finger = (y0 - GATE_END, self.bars["top"][1]) if where == "top" else (self.bars["bottom"][0], self.y1 + GATE_END)
            side.rect("poly", u, finger[0], u + self.l, finger[1])
            key = (where, self.nets[role]["gate"])
            if runs and runs[-1][0] == key:
                runs[-1][2] = u + self.l
            else:
                runs.append([key, u, u + self.l])
        for (where, net), a, b in runs:
            bar = self.bars[where]
            side.rect("poly", a, bar[0], b, bar[1])
            side.cuts("licon", a, bar[0], b, bar[1])
            side.rect("li", a, bar[0], b, bar[1])
            side.cuts("mcon", a, bar[0], b, bar[1])
            side.rect("met1", a, bar[0], b, bar[1])
        for where in sides:
            bar = self.bars[where]
            side.rect("npc", u0 + SD - 0.1, bar[0] - 0.02, self.u1 - SD + 0.1, bar[1] + 0.02)

        # source and drain strips
        n = int((self.w - 0.2 - 0.17) / 0.34 + 1e-6) + 1
        self.low = snap(y0 + (self.w - (n - 1) * 0.34 - 0.17) / 2) - 0.08
        self.high = self.low + (n - 1) * 0.34 + 0.17 + 0.16
        for c, what, role in self.strips:
            side.cuts("licon", c - 0.165, self.low, c + 0.165, self.high)
            side.rect("li", c - 0.085, self.low, c + 0.085, self.high)
            contact, wire = metal(self, what, self.nets[role][what])
            side.cuts("mcon", c - 0.145, contact[0], c + 0.145, contact[1])
            side.rect("met1", c - 0.13, wire[0], c + 0.13, wire[1])

    def centres(self, what, net):
        return [c for c, kind, role in self.strips if kind == what and self.nets[role][what] == net]


def tap(kind, x1, y1, x2, y2):
    """A tap strip with its contacts up to a met1 rail."""
    rect("tap", x1, y1, x2, y2)
    rect(kind, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    cuts("licon", x1, y1 + 0.12 - 0.08, x2, y2 - 0.12 + 0.08)
    rect("li", x1, y1, x2, y2)
    cuts("mcon", x1, y1, x2, y2)


class Mim:
    """Unit MIM cells on one met3 bottom plate, each its own device.

    Every unit has a single via3 in the corner that faces the centre of its block of four, and a met4
    square over those four vias joins the block; short met4 links along the gaps join the blocks. Magic
    counts every um of met4 edge over the bottom plate as coupling to it, so the top plates are joined
    with as little met4 over the plate as this allows.
    """

    def __init__(self, name, x0, y0, spine):
        units, self.columns = MIM[name]["units"], MIM[name]["columns"]
        self.rows = math.ceil(units / self.columns)
        assert units == self.rows * self.columns and self.rows % 2 == 0 and self.columns % 2 == 0
        self.x0, self.y0 = x0, y0
        self.x1 = x0 + self.columns * MIM_PITCH - CAPM_SPACE
        self.y1 = y0 + self.rows * MIM_PITCH - CAPM_SPACE
        self.spine = spine
        rect("met3", x0 - CAPM_PLATE, y0 - CAPM_PLATE, self.x1 + CAPM_PLATE, self.y1 + CAPM_PLATE)
        for column in range(self.columns):
            for row in range(self.rows):
                x, y = x0 + column * MIM_PITCH, y0 + row * MIM_PITCH
                vx = x + UNIT - CORNER if column % 2 == 0 else x + CORNER
                vy = y + UNIT - CORNER if row % 2 == 0 else y + CORNER
                mim_unit(canvas, x, y, UNIT, vias=[(vx, vy)])
        half = CAPM_SPACE / 2 + CORNER + 0.165
        for i in range(self.columns // 2):
            for j in range(self.rows // 2):
                x, y = self.quad(i, j)
                rect("met4", x - half, y - half, x + half, y + half)
                if i != spine:
                    rect("met4", x, y - LINK / 2, self.quad(spine, j)[0], y + LINK / 2)
        x = self.quad(spine, 0)[0]
        rect("met4", x - LINK / 2, self.quad(spine, 0)[1], x + LINK / 2, self.quad(spine, self.rows // 2 - 1)[1])

    def quad(self, i, j):
        """Centre of block (i, j), where four units meet."""
        return (self.x0 + (2 * i + 1) * MIM_PITCH - CAPM_SPACE / 2, self.y0 + (2 * j + 1) * MIM_PITCH - CAPM_SPACE / 2)


class Tank:
    """The fixed tank capacitor, its two arrays in alternating rows.

    cfp has its top plates on tp and its bottom plate on tn, cfn the reverse. Each row is shifted by half a pitch from
    the next, so a short met4 stub takes every top plate to the bottom plate of its own net in the next row, landing
    between that row's units. Met4 then crosses a plate of the other net only where it lands on a unit, and never lies
    over a capm of the other net. A met3 spine joins the rows of each array, cfn's on the tp side.
    """

    NETS = {"cfp": ("tp", "tn"), "cfn": ("tn", "tp")}

    def __init__(self, x0, y0, targets):
        assert MIM["cf"]["units"] % 2 == 0
        counts = {name: MIM["cf"]["units"] // 2 for name in self.NETS}
        self.columns = MIM["cf"]["columns"]
        rows = {name: math.ceil(counts[name] / self.columns) for name in self.NETS}
        first, second = sorted(self.NETS, key=lambda name: -rows[name])
        assert rows[first] - rows[second] <= 1
        self.order = [first if i % 2 == 0 else second for i in range(rows[first] + rows[second])]
        self.x0, self.y0 = x0, y0
        self.left = x0 - CAPM_PLATE
        self.right = x0 + (self.columns - 1) * MIM_PITCH + UNIT + MIM_PITCH / 2 + CAPM_PLATE
        self.y1 = self.row_y(len(self.order) - 1) + UNIT
        self.spine = {"tp": (self.left - PLATE_SPACE - SPINE, self.left - PLATE_SPACE),
                      "tn": (self.right + PLATE_SPACE, self.right + PLATE_SPACE + SPINE)}

        # units, a short last row in the columns nearest the risers that land on its units
        remaining = dict(counts)
        self.units = []
        for row, name in enumerate(self.order):
            n = min(self.columns, remaining[name])
            remaining[name] -= n
            columns = range(n)
            if row == len(self.order) - 1:
                centres = [self.offset(row) + k * MIM_PITCH + UNIT / 2 for k in range(self.columns)]
                wanted = [centres.index(nearest(centres, x)) for x in targets[self.NETS[name][0]]]
                spare = sorted(set(range(self.columns)) - set(wanted))
                columns = sorted((list(dict.fromkeys(wanted)) + spare)[:n])
            self.units.append([self.offset(row) + k * MIM_PITCH for k in columns])
            for x in self.units[row]:
                mim_unit(canvas, x, self.row_y(row), UNIT, vias=())

        # bottom plates, each reaching the spine of its net
        for row, name in enumerate(self.order):
            plate = self.NETS[name][1]
            ends = (self.spine["tp"][0], self.right) if plate == "tp" else (self.left, self.spine["tn"][1])
            rect("met3", ends[0], self.row_y(row) - CAPM_PLATE, ends[1], self.row_y(row) + UNIT + CAPM_PLATE)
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
            via, land = top - CAPM_PLATE - 0.2, self.row_y(target) - 0.05
            span = (via - 0.065, land + 0.2 + 0.065)
        else:
            via, land = bottom + CAPM_PLATE, self.row_y(target) + UNIT - 0.15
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
        margin = UNIT / 2 - CAPM_PLATE - width / 2
        if abs((x1 + x2) / 2 - centre) > margin:
            # jog along the row, clear of its plate
            jog = edge - CAPM_PLATE - PLATE_SPACE if below else edge + CAPM_PLATE + PLATE_SPACE
            rect("met4", x1, y, x2, jog)
            rect("met4", min(x1, centre - width / 2), jog - 0.2, max(x2, centre + width / 2), jog + 0.2)
            x1, x2, y = centre - width / 2, centre + width / 2, jog
        via = (edge + CAPM_PLATE, edge + CAPM_PLATE + 0.2) if below else (edge - CAPM_PLATE - 0.2, edge - CAPM_PLATE)
        cuts("via3", x1 + CAPM_PLATE - 0.1, via[0], x2 - CAPM_PLATE + 0.1, via[1])
        rect("met4", x1, y, x2, via[1] + 0.065 if below else via[0] - 0.065)

    def spine_rows(self, net):
        rows = [row for row, name in enumerate(self.order) if self.NETS[name][1] == net]
        return self.row_y(rows[0]) - CAPM_PLATE, self.row_y(rows[-1]) + UNIT + CAPM_PLATE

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
    sides = (Side(-1), Side(1))
    inner = 1.0

    def rise(side, net, u, pad, low, row, width=RISER):
        """From a pad on layer low into a tank row, on met3 to a plate of the same net or on met4 to a unit."""
        x1, x2 = sorted((side.s * (u - width / 2), side.s * (u + width / 2)))
        start = pad[0] if pad[1] < tank.row_y(row) else pad[1]
        if tank.net(row, "met3") == net:
            stack(x1, pad[0], x2, pad[1], low, "met3")
            tank.plate(x1, x2, start, row)
        else:
            stack(x1, pad[0], x2, pad[1], low, "met4")
            tank.reach(x1, x2, start, row)

    # pmos pair: gates of a on top and of b below, so each met1 line joins one net's gates and drains
    vdd_tap = 0.4
    y_mp = vdd_tap + 0.51 + 0.5 + FAR_GAP + BAR
    middle = y_mp + snap(MOS["mp"]["w"] / MOS["mp"]["nf"]) / 2
    vdd_bus = (middle - 0.35, middle + 0.35)

    def mp_metal(row, what, net):
        if what == "source":
            return vdd_bus, vdd_bus
        if row.nets["a"]["drain"] == net:
            return (row.low, vdd_bus[0] - 0.2), (row.bars["bottom"][0], vdd_bus[0] - 0.2)
        return (vdd_bus[1] + 0.2, row.high), (vdd_bus[1] + 0.2, row.bars["top"][1])

    mp = [Row(side, "mp", inner, y_mp, {"a": "top", "b": "bottom"}, mp_metal) for side in sides]
    drop = (mp[0].u1 + 0.3, mp[0].u1 + 0.7)
    gap_line = (0.2, 0.7)
    for row in mp:
        side = row.side
        for where in ("top", "bottom"):
            bar = row.bars[where]
            start = gap_line[0] if where == "bottom" else inner
            side.rect("met1", start, bar[0], row.u1 - SD / 2 + 0.13, bar[1])
        side.rect("met2", inner, vdd_bus[0], drop[1], vdd_bus[1])
        for c in row.centres("source", "vdd"):
            side.cuts("via1", c - 0.13, vdd_bus[0], c + 0.13, vdd_bus[1])
        side.rect("met2", drop[0], vdd_tap - 0.1, drop[1], vdd_bus[1])
        side.cuts("via1", drop[0], vdd_tap - 0.1, drop[1], vdd_tap + 0.51)

    span = (MIM["cf"]["columns"] - 0.5) * MIM_PITCH + UNIT + 2 * (CAPM_PLATE + PLATE_SPACE + SPINE)
    strips, _, islands = placement("mn", inner)
    targets = {"tp": [], "tn": []}
    for side in sides:
        nets = NETS["mn"] if side.s < 0 else NETS["mn"][::-1]
        for island in islands:
            drains = island_drains(strips, island)
            net = nets[0 if drains[0][1] == "a" else 1]["drain"]
            targets[net].append(side.s * (drains[0][0] + drains[-1][0]) / 2)
    tank = Tank(-span / 2 + SPINE + PLATE_SPACE + CAPM_PLATE, mp[0].bars["top"][1] + 1.67, targets)

    # colpitts pair: drains down to one met1 line an island, sources up to two met2 tracks
    y_mn = tank.y1 + CAPM_CLEAR + 0.1 + 1.0
    mn_middle = y_mn + snap(MOS["mn"]["w"] / MOS["mn"]["nf"]) / 2
    mn_tracks = {"sp": (mn_middle + 0.05, mn_middle + 0.05 + TRACK), "sn": (mn_middle + 0.95, mn_middle + 0.95 + TRACK)}
    mn_line = (y_mn - 0.6, y_mn - 0.27)

    def mn_metal(row, what, net):
        if what == "source":
            return mn_tracks[net], mn_tracks[net]
        return (row.low, mn_middle - 0.3), (mn_line[0], mn_middle - 0.3)

    mn = [Row(side, "mn", inner, y_mn, {"a": "top", "b": "top"}, mn_metal) for side in sides]

    # tails: gates below, sources up to the vss rail, drains to two met2 tracks
    y_mt = mn[0].bars["top"][1] + BAR_SPACE + GATE_GAP + BAR
    mt_w = snap(MOS["mt"]["w"] / MOS["mt"]["nf"])
    vss_tap = y_mt + mt_w + 0.35
    mt_tracks = {"sp": (y_mt + 0.6, y_mt + 0.6 + TRACK), "sn": (y_mt + 1.5, y_mt + 1.5 + TRACK)}

    def mt_metal(row, what, net):
        if what == "drain":
            return mt_tracks[net], mt_tracks[net]
        return (mt_tracks["sn"][1] + 0.4, row.high), (mt_tracks["sn"][1] + 0.4, vss_tap + 0.2)

    mt = [Row(side, "mt", inner, y_mt, {"a": "bottom", "b": "bottom"}, mt_metal) for side in sides]

    # side arrays: c1 beside the tank capacitor, c2 above it
    outer = max(mn[0].u1, mt[0].u1)
    strap = (outer + 0.4, outer + 1.2)
    c1_u = max(span / 2, mp[0].u1 + 0.18, drop[1] + 0.3, strap[1]) + ARRAY_GAP
    c1_width = MIM["c1"]["columns"] * MIM_PITCH - CAPM_SPACE
    rows = sum(math.ceil(MIM[name]["units"] / MIM[name]["columns"]) for name in ("c1", "c2"))
    stack_height = rows * MIM_PITCH - 2 * CAPM_SPACE + JUNCTION + CAPM_PLATE + 1.0
    c1_y = max(CAPM_PLATE, vss_tap + 0.41 + 0.125 + 0.1 - stack_height)
    spines = [MIM["c1"]["columns"] // 2 - 1, 0]
    c1 = [Mim("c1", -c1_u - c1_width, c1_y, spines[0]), Mim("c1", c1_u, c1_y, spines[1])]
    c2_y = c1[0].y1 + JUNCTION
    c2 = [Mim("c2", -c1_u - c1_width, c2_y, spines[0]), Mim("c2", c1_u, c2_y, spines[1])]
    edge = c1_u + c1_width + CAPM_PLATE
    height = c2[0].y1 + CAPM_PLATE + 1.0

    # wells, taps and rails
    rect("nwell", -mp[0].u1 - WELL, vdd_tap - WELL, mp[1].u1 + WELL, mp[0].y1 + WELL)
    tap("nsdm", -mp[0].u1, vdd_tap, mp[1].u1, vdd_tap + 0.41)
    rect("met1", -drop[1], vdd_tap - 0.1, drop[1], vdd_tap + 0.51)
    tap("psdm", -mt[0].u1, vss_tap, mt[1].u1, vss_tap + 0.41)
    rect("met1", -mt[0].u1, vss_tap - 0.1, mt[1].u1, vss_tap + 0.51)

    # pmos lines into the tank: the top line straight up, the bottom line up the axis gap
    nets = {-1: ("tn", "tp"), 1: ("tp", "tn")}
    top_bar = mp[0].bars["top"]
    bottom_bar = mp[0].bars["bottom"]
    pad = (top_bar[0] - 0.2, top_bar[1])
    units = [abs(x + UNIT / 2) for x in tank.units[0] if x + UNIT / 2 > 0]
    rise_u = nearest(units, (mp[1].u0 + mp[1].u1) / 2)
    for row in mp:
        side = row.side
        upper, lower = nets[side.s]
        rise(side, upper, rise_u, pad, "met1", 0)
        side.rect("met2", gap_line[0], bottom_bar[0], gap_line[1], pad[1])
        side.cuts("via1", gap_line[0], bottom_bar[0], gap_line[1], bottom_bar[1])
        rise(side, lower, sum(gap_line) / 2, pad, "met2", 0, width=gap_line[1] - gap_line[0])

    # colpitts drains: one line and one riser an island
    last = len(tank.order) - 1
    for row in mn:
        side = row.side
        for island in row.islands:
            drains = [c for c, _ in island_drains(row.strips, island)]
            role = island_drains(row.strips, island)[0][1]
            side.rect("met1", drains[0] - 0.13, mn_line[0], drains[-1] + 0.13, mn_line[1])
            net = row.nets[role]["drain"]
            centre = (drains[0] + drains[-1]) / 2
            if tank.net(last, "met4") == net:
                units = [side.s * (x + UNIT / 2) for x in tank.units[last]]
                centre = min(max(nearest(units, centre), drains[0]), drains[-1])
            pad = (mn_line[0] - 0.45, mn_line[1])
            side.rect("met1", centre - 0.4, pad[0], centre + 0.4, pad[1])
            rise(side, net, centre, pad, "met1", last, width=0.8)

    # sp and sn tracks across both halves, a strap at each outer end down to the node of c1 and c2
    node = nearest([c2[1].quad(0, j)[1] for j in range(c2[1].rows // 2)], mn_tracks["sp"][0])
    for net, side in (("sp", sides[0]), ("sn", sides[1])):
        for rows, tracks, what in ((mn, mn_tracks, "source"), (mt, mt_tracks, "drain")):
            far = next(row for row in rows if row.side is not side)
            rect("met2", side.s * strap[1], tracks[net][0], -side.s * (far.centres(what, net)[-1] + 0.13), tracks[net][1])
            for row in rows:
                for c in row.centres(what, net):
                    row.side.cuts("via1", c - 0.13, tracks[net][0], c + 0.13, tracks[net][1])
            side.cuts("via2", strap[0], tracks[net][0], strap[1], tracks[net][1])
        side.rect("met3", strap[0], node - 0.4, strap[1], mt_tracks[net][1])
        side.cuts("via3", strap[0], node - 0.4, strap[1], node + 0.4)
        side.rect("met4", strap[0], node - 0.4, strap[1], node + 0.4)
        array = c2[0] if side.s < 0 else c2[1]
        side.rect("met4", strap[0], node - LINK / 2, abs(array.quad(array.spine, 0)[0]), node + LINK / 2)

    # c1 top plates to the tank spines
    y = nearest([c1[1].quad(0, j)[1] for j in range(c1[1].rows // 2)], tank.middle())
    for net, array in (("tp", c1[0]), ("tn", c1[1])):
        x = sum(tank.spine[net]) / 2
        low, high = tank.spine_rows(net)
        rect("met3", tank.spine[net][0], min(low, y - 0.4), tank.spine[net][1], max(high, y + 0.4))
        tank.pad(net, y)
        rect("met4", array.quad(array.spine, 0)[0], y - LINK / 2, x, y + LINK / 2)

    # c1 bottom plates to c2 top plates
    for lower, upper in zip(c1, c2):
        x, y = upper.quad(upper.spine, 0)
        rect("met3", x - 0.4, lower.y1, x + 0.4, lower.y1 + CAPM_PLATE + 0.5)
        cuts("via3", x - 0.4, lower.y1 + CAPM_PLATE + 0.1, x + 0.4, lower.y1 + CAPM_PLATE + 0.5)
        rect("met4", x - 0.4, lower.y1 + CAPM_PLATE + 0.035, x + 0.4, lower.y1 + CAPM_PLATE + 0.565)
        rect("met4", x - LINK / 2, lower.y1 + CAPM_PLATE + 0.035, x + LINK / 2, y)

    # cm along the top edge
    rect("met3", -edge, c2[0].y1 + CAPM_PLATE, edge, height)

    # vg and vbn: bars joined across the axis, met3 past the tracks, met2 under cm to the top edge
    mn_bar = mn[0].bars["top"]
    mt_bar = mt[0].bars["bottom"]
    rect("met1", -inner - SD, mn_bar[0], inner + SD, mn_bar[1])
    rect("met1", -inner - SD, mt_bar[0], inner + SD, mt_bar[1])
    turn = mt_tracks["sn"][1] + 0.6
    for (x1, x2), bar in (((-0.85, -0.5), mn_bar), ((0.5, 0.85), mt_bar)):
        cuts("via1", x1, bar[0], x2, bar[1])
        rect("met2", x1 - 0.05, bar[0] - 0.05, x2 + 0.05, bar[1] + 0.05)
        cuts("via2", x1 - 0.05, bar[0] - 0.05, x2 + 0.05, bar[1] + 0.05)
        rect("met3", x1 - 0.05, bar[0] - 0.05, x2 + 0.05, turn + 0.45)
        cuts("via2", x1 - 0.05, turn, x2 + 0.05, turn + 0.45)
        rect("met2", x1 - 0.05, turn, x2 + 0.05, height)

    # ports
    label("met2", "tp", -sum(gap_line) / 2, bottom_bar[0] + 0.1)
    label("met2", "tn", sum(gap_line) / 2, bottom_bar[0] + 0.1)
    label("met3", "cm", 0, height - 0.5)
    label("met2", "vg", -0.675, height - 0.2)
    label("met2", "vbn", 0.675, height - 0.2)
    label("met1", "vdd", 0, vdd_tap + 0.2)
    label("met1", "vss", 0, vss_tap + 0.2)

    canvas.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
