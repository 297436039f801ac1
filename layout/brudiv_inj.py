import math
import sys

import klayout.db as db

from kit import CAPM_PLATE, CAPM_SPACE, COVER_INSET, END_STRIP, STRIP, WELL, Canvas, mim_unit, mos

# every size of cells/brudiv_inj.spice: widths and lengths in um, MIM arrays by unit count and columns
SIZES = {
    "xmi": {"w": 72, "nf": 16},
    "xml": {"w": 54, "nf": 12},
    "xsn": {"w": 40, "nf": 8},
    "xsp": {"w": 40, "nf": 8},
    "xcc": {"units": 36, "columns": 6},
    "xcp": {"units": 16, "columns": 4},
    "xrf": {"w": 0.35, "l": 1},
    "xrp": {"w": 0.35, "l": 1},
}
UNIT = 3.2

# the nmos half lies below the axis; the pmos half is its mirror image with these devices
HALVES = {
    "n": {"row": "xmi", "switch": "xsn", "array": "xcc", "resistor": "xrf", "rail": "vss",
          "off": "injb", "far": "cm"},
    "p": {"row": "xml", "switch": "xsp", "array": "xcp", "resistor": "xrp", "rail": "vdd",
          "off": "injon", "far": "vbi"},
}

PITCH = UNIT + CAPM_SPACE
AXIS_GAP = 0.8      # axis to the nearest capm, so each array's plate clears the other's capm
ROW_GAP = 0.7       # axis to the nearest diffusion of a row
SPINE = 1.4         # met3 beside each array that carries its plate to the gates
COLUMN_GAP = 1.0    # spine to the gate contacts of the rows
EDGE_GAP = 1.2      # row end to the right edge
CM_LINE = 0.6
PIN_LINE = 0.4

# res_high_po heads and marker layers, as the kit draws them
HEAD = 2.1
RPM_END, RPM_WIDTH = 2.3, 1.27
PSDM_END, PSDM_SIDE = 2.21, 0.11
NPC_END, NPC_SIDE = 2.195, 0.095
SLOT_PITCH = 0.71


def rpm_half(width):
    return max(RPM_WIDTH, width + 0.4) / 2


def resistor(canvas, x, y, width, length):
    """A res_high_po along x, its body from x to x + length about y."""
    half = width / 2
    canvas.rect("polyres", x, y - half, x + length, y + half)
    canvas.rect("poly", x - HEAD, y - half, x + length + HEAD, y + half)
    canvas.rect("rpm", x - RPM_END, y - rpm_half(width), x + length + RPM_END, y + rpm_half(width))
    canvas.rect("psdm", x - PSDM_END, y - half - PSDM_SIDE, x + length + PSDM_END, y + half + PSDM_SIDE)
    canvas.rect("npc", x - NPC_END, y - half - NPC_SIDE, x + length + NPC_END, y + half + NPC_SIDE)

    # 0.19 by 2.0 contacts across each head
    slots = max(1, int((width + 0.1) / SLOT_PITCH))
    metal = max(0.145, half - 0.05)
    for start, end in ((x - HEAD, x), (x + length, x + length + HEAD)):
        for n in range(slots):
            centre = y + (n - (slots - 1) / 2) * SLOT_PITCH
            canvas.rect("licon", start + 0.08, centre - 0.095, end - 0.08, centre + 0.095)
        canvas.rect("li", start, y - half, end, y + half)
        canvas.cuts("mcon", start + 0.03, y - metal, end - 0.03, y + metal)
        canvas.rect("met1", start + 0.03, y - metal, end - 0.03, y + metal)


def tap(canvas, kind, x1, y1, x2, y2):
    canvas.rect("tap", x1, y1, x2, y2)
    canvas.rect(kind, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    canvas.cuts("licon", x1, y1, x2, y2)
    canvas.rect("li", x1, y1, x2, y2)
    canvas.cuts("mcon", x1, y1, x2, y2)
    canvas.rect("met1", x1, y1 - 0.1, x2, y2 + 0.1)


def via1_on_strip(canvas, x, y1, y2):
    canvas.rect("met1", x - 0.13, y1, x + 0.13, y2)
    canvas.cuts("via1", x - 0.13, y1, x + 0.13, y2)


def row_length(name):
    return SIZES[name]["nf"] * (STRIP + 0.15) + END_STRIP


def array_width():
    return max(SIZES[name]["columns"] for name in ("xcc", "xcp")) * PITCH - CAPM_SPACE


def half(canvas, kind, edge):
    """One half below the axis: array, spine, row, rail, switch and resistor. Returns the row's finger width."""
    nets = HALVES[kind]
    width = array_width()
    spine = (width, width + CAPM_PLATE + SPINE)
    stack_x = (spine[0] + 0.4, spine[1] - 0.2)
    x0 = spine[1] + COLUMN_GAP + 0.625

    # array, one met4 cover a row reaching the axis
    size = SIZES[nets["array"]]
    columns = size["columns"]
    rows = math.ceil(size["units"] / columns)
    top = -AXIS_GAP
    for row in range(rows):
        count = min(columns, size["units"] - row * columns)
        y = top - UNIT - row * PITCH
        for column in range(count):
            mim_unit(canvas, column * PITCH, y, UNIT)
        upper = 0 if row == 0 else y + UNIT + CAPM_SPACE + COVER_INSET
        canvas.rect("met4", COVER_INSET, y + COVER_INSET, (count - 1) * PITCH + UNIT - COVER_INSET, upper)
    bottom = top - rows * PITCH + CAPM_SPACE
    plate = (bottom - CAPM_PLATE, top + CAPM_PLATE)
    canvas.rect("met3", -CAPM_PLATE, plate[0], width + CAPM_PLATE, plate[1])

    # row, its gate bar on the outer side and contacted along its length
    row = SIZES[nets["row"]]
    finger = round(row["w"] / row["nf"], 3)
    y_row = -ROW_GAP - finger
    length = row_length(nets["row"])
    canvas.push(db.DCplxTrans(1, 0, False, db.DVector(x0, y_row)))
    strips = mos(canvas, kind, finger, row["nf"], bars=("bottom",), strap=True)
    canvas.pop()
    bar = y_row - 0.475
    split = y_row + 0.45 * finger
    for n, x in enumerate(strips):
        if n % 2:
            via1_on_strip(canvas, x0 + x, split + 0.1 * finger + 0.1, y_row + finger - 0.1)
        else:
            via1_on_strip(canvas, x0 + x, y_row + 0.1, split - 0.1)
    canvas.rect("met1", stack_x[0], bar - 0.16, x0 - 0.45, bar + 0.16)
    canvas.stack(stack_x[0], bar - 0.25, stack_x[1], bar + 0.25, "met1", "met3")

    # rail under the gate bar, and the supply bus over the sources down to it
    rail = (y_row - 1.55, y_row - 1.13)
    tap(canvas, "psdm" if kind == "n" else "nsdm", x0 - 0.3, rail[0], x0 + length, rail[1])
    canvas.rect("met1", x0 - 0.3, rail[0] - 0.1, edge, rail[1] + 0.1)
    canvas.rect("met2", x0, rail[0] - 0.1, x0 + length, split)
    canvas.cuts("via1", x0, rail[0] - 0.1, x0 + length, rail[1] + 0.1)
    canvas.label("met1", nets["rail"], edge - 0.3, sum(rail) / 2)

    # off switch: drains through met2 to the spine, sources up into the rail
    switch = SIZES[nets["switch"]]
    switch_w = round(switch["w"] / switch["nf"], 3)
    y_switch = rail[0] - 0.6 - switch_w
    canvas.push(db.DCplxTrans(1, 0, False, db.DVector(x0, y_switch)))
    strips = mos(canvas, kind, switch_w, switch["nf"], bars=("bottom",))
    canvas.pop()
    middle = y_switch + switch_w / 2
    for n, x in enumerate(strips):
        if n % 2:
            canvas.rect("met1", x0 + x - 0.115, y_switch + switch_w - 0.2, x0 + x + 0.115, rail[0])
        else:
            via1_on_strip(canvas, x0 + x, middle - 0.2, middle + 0.2)
    drains = [x0 + x for n, x in enumerate(strips) if n % 2 == 0]
    canvas.rect("met2", stack_x[0], middle - 0.2, drains[-1] + 0.13, middle + 0.2)
    canvas.stack(stack_x[0], middle - 0.25, stack_x[1], middle + 0.25, "met2", "met3")

    # resistor: gate head to the spine, far head to cm or vbi
    res = SIZES[nets["resistor"]]
    y_res = y_switch - 1.065 - rpm_half(res["w"])
    x_res = x0 - 0.6 + HEAD
    resistor(canvas, x_res, y_res, res["w"], res["l"])
    canvas.rect("met1", stack_x[0], y_res - 0.145, x_res - 0.5, y_res + 0.145)
    canvas.stack(stack_x[0], y_res - 0.25, stack_x[1], y_res + 0.25, "met1", "met3")
    far = x_res + res["l"] + HEAD
    outer = min(plate[0], y_res - rpm_half(res["w"]) - 0.5)
    if nets["far"] == "cm":
        canvas.rect("met1", far - 1.0, y_res - 0.145, edge - 0.1, y_res + 0.145)
        canvas.stack(edge - CM_LINE, y_res - 0.25, edge, y_res + 0.25, "met1", "met2")
        canvas.rect("met2", edge - CM_LINE, y_res - 0.25, edge, 0)
    else:
        canvas.stack(far - 0.6, y_res - 0.25, far, y_res + 0.25, "met1", "met2")
        canvas.rect("met2", far - 0.6, outer, far, y_res + 0.25)
        canvas.label("met2", nets["far"], far - 0.3, outer + 0.2)

    # switch gate out to the edge
    pad = x0 - 0.45
    canvas.stack(pad - 0.16, y_switch - 0.635, pad + 0.16, y_switch - 0.315, "met1", "met2")
    canvas.rect("met2", pad - PIN_LINE / 2, outer, pad + PIN_LINE / 2, y_switch - 0.315)
    canvas.label("met2", nets["off"], pad, outer + 0.2)

    # gate spine beside the array
    low = min(plate[0], y_res - 0.25)
    canvas.rect("met3", spine[0], low, spine[1], plate[1])

    if kind == "p":
        right = x0 + max(length, row_length(nets["switch"]))
        canvas.rect("nwell", x0 - 0.3 - WELL, y_switch - WELL, right + WELL, -ROW_GAP + WELL)
    return finger


def main(path):
    canvas = Canvas("brudiv_inj")
    spine_end = array_width() + CAPM_PLATE + SPINE
    x0 = spine_end + COLUMN_GAP + 0.625
    reach = max(max(row_length(HALVES[kind]["row"]) for kind in HALVES),
                max(0.6 + SIZES[HALVES[kind]["resistor"]]["l"] + HEAD + 0.6 for kind in HALVES))
    edge = x0 + reach + EDGE_GAP

    finger = {"n": half(canvas, "n", edge)}
    canvas.push(db.DCplxTrans(1, 0, True, db.DVector(0, 0)))
    finger["p"] = half(canvas, "p", edge)
    canvas.pop()

    # cm: both rows' drains and the line down the right edge
    low = -(ROW_GAP + 0.45 * finger["n"])
    high = ROW_GAP + 0.45 * finger["p"]
    canvas.rect("met2", x0 + 0.4, low, edge, high)
    canvas.label("met2", "cm", edge - 0.3, 0)

    # inj: the arrays' met4 out to the left edge
    canvas.rect("met4", -CAPM_PLATE - 0.8, -1.0, COVER_INSET + 0.5, 1.0)
    canvas.label("met4", "inj", -CAPM_PLATE - 0.4, 0)

    canvas.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
