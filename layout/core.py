# ------------------------------------------------------------------------------
# core.py  layout of the copy, integrator switches and capacitor bank
# ------------------------------------------------------------------------------

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


# ==============================================================================
# Kit
# ==============================================================================

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
THICKOX   = (44, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2   = (133, 0)
TOPMETAL2 = (134, 0)


def device(layout, name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def rect(cell, layer, x1, y1, x2, y2, trans=db.DCplxTrans()):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(cell.layout().layer(*layer)).insert(box.transformed(trans))


def place(cell, child, x, y, trans=db.DCplxTrans(), rotation=0):
    at = trans * db.DCplxTrans(1, rotation, False, x, y)
    cell.insert(db.DCellInstArray(child.cell_index(), at))


def label(cell, layer, text, x, y):
    pin = cell.layout().layer(layer[0], 25)
    cell.shapes(pin).insert(db.DText(text, db.DTrans(x, y)))


# ==============================================================================
# Copy
# ==============================================================================

# Top Metal2 tracks, one a net, and the two gate lines below the devices
TRACK = {"VXC": 11.0, "ICPY": 11.6, "VREFX": 12.2, "VXS": 12.8,
         "GC": 13.4, "GCC": 14.0, "VSS": 14.6, "VDD": 15.2,
         "PARKB": -1.3, "PARK": -1.9}
PORTS = ["ICPY", "SNKG", "VXS", "VXC", "GCC", "VREFX", "PARK", "PARKB", "VDD", "VSS"]


def via_stack(cell, x, y, bottom="Metal1", top="Metal2"):
    stack = device(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                   vn_columns=1, vn_rows=1)
    place(cell, stack, x, y)

    # The PCell's own Metal3 and Metal4 pads are under the minimum area (M3.d, M4.d)
    if bottom == "Metal2":
        for layer in (METAL3, METAL4):
            rect(cell, layer, x - 0.15, y - 0.3, x + 0.15, y + 0.3)


def gate_contact(cell, x1, x2, edge, down):
    """Poly pad, contact and Metal1 on one end of a gate; returns the pad centre."""
    sign = -1 if down else 1
    middle = (x1 + x2) / 2
    rect(cell, GATPOLY, x1, edge, x2, edge + sign * 0.37)
    rect(cell, CONT, middle - 0.08, edge + sign * 0.14, middle + 0.08, edge + sign * 0.30)
    rect(cell, METAL1, middle - 0.13, edge + sign * 0.09, middle + 0.13, edge + sign * 0.35)
    return middle, edge + sign * 0.22


def tap(cell, x, y, width, height, kind):
    """Well or substrate tie: Activ, a column of contacts and Metal1."""
    rect(cell, ACTIV, x, y, x + width, y + height)
    if kind == "p":
        rect(cell, PSD, x - 0.03, y - 0.03, x + width + 0.03, y + height + 0.03)
    else:
        rect(cell, NWELL, x - 0.24, y - 0.24, x + width + 0.24, y + height + 0.24)
    middle = x + width / 2
    contacts = int((height - 0.14 + 0.18) / 0.34)
    bottom = y + (height - (contacts * 0.34 - 0.18)) / 2
    for index in range(contacts):
        rect(cell, CONT, middle - 0.08, bottom + index * 0.34, middle + 0.08, bottom + index * 0.34 + 0.16)
    rect(cell, METAL1, x + 0.05, y + 0.05, x + width - 0.05, y + height - 0.05)
    return middle


UNIT_LENGTH = 4.0             # sink unit gate length (um), as cells/sink.sp


def draw_copy(layout):
    cell = layout.create_cell("copy")
    drops = {}
    shift = UNIT_LENGTH - 1.0

    def column(net, x, y, width=0.16):
        """Metal1 from (x, y) up or down to the net's track, and its via."""
        track = TRACK[net]
        rect(cell, METAL1, x - width / 2, y, x + width / 2, track)
        via_stack(cell, x, track)
        drops.setdefault(net, []).append(x)

    # Ties are drawn by hand, because the kit's LVS extracts its ptap1 and
    # ntap1 PCells as devices that no schematic holds.

    # MCPY, one sink unit, next to the SNKG entry
    place(cell, device(layout, "nmosHV", w="10u", l=f"{UNIT_LENGTH:g}u", ng=1), 0, 0)
    x = tap(cell, -1.6, 0, 1.0, 1.0, "p")
    rect(cell, METAL1, -0.7, 0.2, 0.23, 0.8)
    column("VSS", x, 0.5, 0.3)
    column("VXC", UNIT_LENGTH + 0.53, 10.0)
    x, y = gate_contact(cell, 0.34, UNIT_LENGTH + 0.34, 0, down=True)
    rect(cell, METAL1, -2.2, -1.1, x + 0.13, -0.8)
    rect(cell, METAL1, x - 0.13, -1.1, x + 0.13, y)
    label(cell, METAL1, "SNKG", -2.0, -0.95)

    # MCC in its isolated p-well, bulk tied to VXC
    well_x, well_y = 3.65 + shift, -0.62
    place(cell, device(layout, "isolbox", l="7u", w="8u", cont_ring="nil"), well_x, well_y)
    tap(cell, well_x + 0.62, 0, 1.0, 1.0, "p")
    mcc_x = well_x + 2.2
    place(cell, device(layout, "nmosHV", w="4u", l="1u", ng=1), mcc_x, 0)
    rect(cell, METAL1, well_x + 1.5, 0.2, mcc_x + 0.23, 0.8)
    column("VXC", mcc_x + 0.15, 4.0)
    column("ICPY", mcc_x + 1.53, 4.0)
    x, y = gate_contact(cell, mcc_x + 0.34, mcc_x + 1.34, 4.0, down=False)
    column("GC", x, y, 0.26)

    # Ring tie on a NWell tab outside the diode marker, so that the kit's LVS
    # sees the ring as a net.
    ring_x = well_x + 5.95
    rect(cell, NWELL, ring_x - 0.5, 1.76, ring_x + 1.2, 3.49)
    x = tap(cell, ring_x + 0.25, 2.0, 0.7, 1.25, "n")
    column("VDD", x, 3.0, 0.3)

    # Clamps, a matched pair side by side in the same orientation
    switch = device(layout, "nmosHV", w="1u", l="0.5u", ng=1)
    for x0, drain in ((12.0 + shift, "VXS"), (14.0 + shift, "VXC")):
        place(cell, switch, x0, 0)
        column("VREFX", x0 + 0.15, 1.0)
        column(drain, x0 + 1.03, 1.0)
        x, y = gate_contact(cell, x0 + 0.34, x0 + 0.84, 0, down=True)
        column("PARK", x, y, 0.26)
    rect(cell, THICKOX, 11.73 + shift, -0.52, 15.45 + shift, 1.52)

    x = tap(cell, 16.0 + shift, 0, 1.0, 1.0, "p")
    column("VSS", x, 0.5, 0.3)

    # Cascode gate switch and park device
    for x0, kind, source, drain, gate in ((17.6 + shift, "nmosHV", "VSS", "GC", "PARK"),
                                          (19.6 + shift, "nmosHV", "GC", "GCC", "PARKB"),
                                          (22.2 + shift, "pmosHV", "GC", "GCC", "PARK")):
        place(cell, device(layout, kind, w="1u", l="0.5u", ng=1), x0, 0)
        column(source, x0 + 0.15, 1.0)
        column(drain, x0 + 1.03, 1.0)
        x, y = gate_contact(cell, x0 + 0.34, x0 + 0.84, 0, down=True)
        column(gate, x, y, 0.26)
    rect(cell, THICKOX, 17.33 + shift, -0.62, 24.0 + shift, 1.62)

    # The well tie stays out of the thick oxide, where NW.e1 would ask for
    # 0.62 um of NWell around it.
    rect(cell, NWELL, 23.5 + shift, -0.62, 24.5 + shift, 1.62)
    x = tap(cell, 24.4 + shift, 0, 1.0, 1.0, "n")
    column("VDD", x, 0.5, 0.3)

    # Compensation capacitor, top plate GC, bottom plate VSS
    plate_x, plate_y = 29.0 + shift, 1.0
    place(cell, device(layout, "cmim", w="14u", l="14u"), plate_x, plate_y)
    stack_x = plate_x - 1.8
    via_stack(cell, stack_x, TRACK["GC"], "Metal2", "TopMetal1")
    rect(cell, TOPMETAL1, stack_x - 0.82, TRACK["GC"] - 0.82, plate_x + 1.0, TRACK["GC"] + 0.82)
    via_stack(cell, stack_x, TRACK["VSS"], "Metal2", "Metal5")
    rect(cell, METAL5, stack_x - 0.15, TRACK["VSS"] - 0.25, plate_x, TRACK["VSS"] + 0.25)
    drops["GC"].append(stack_x)
    drops["VSS"].append(stack_x)

    # Tracks and port labels
    for net, places in drops.items():
        track = TRACK[net]
        left = min(places) - 0.15
        right = max(max(places) + 0.15, left + 0.6)
        rect(cell, METAL2, left, track - 0.15, right, track + 0.15)
        if net in PORTS:
            label(cell, METAL2, net, left + 0.15, track)
    return cell


# ==============================================================================
# Integrator switches
# ==============================================================================

# Route A is drawn on the left of the axis x = 0, route B is its mirror image.
# Device origins are at the lower left of their active area.
COLUMN = -4.0     # route and reset devices of one side
Y_NMOS = 0.0
Y_PMOS = 3.2
Y_RST  = 6.8


def via1(cell, x, y, trans=db.DCplxTrans()):
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095, trans)
    rect(cell, METAL1, x - 0.145, y - 0.15, x + 0.145, y + 0.15, trans)
    rect(cell, METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15, trans)


def gate_pad(cell, x, y, up, trans):
    """Poly, contact and Metal1 above or below a gate at x, with Via1 at the end."""
    s = 1 if up else -1
    rect(cell, GATPOLY, x - 0.25, y, x + 0.25, y + s * 0.72, trans)
    rect(cell, CONT, x - 0.08, y + s * 0.28, x + 0.08, y + s * 0.44, trans)
    rect(cell, METAL1, x - 0.18, y + s * 0.22, x + 0.18, y + s * 1.12, trans)
    via1(cell, x, y + s * 0.925, trans)


def route_side(cell, nmos, pmos, reset, trans):
    left, right = COLUMN + 0.15, COLUMN + 1.03          # terminal centres
    gate = COLUMN + 0.59

    place(cell, nmos, COLUMN, Y_NMOS, trans)
    place(cell, pmos, COLUMN, Y_PMOS, trans)
    place(cell, reset, COLUMN, Y_RST, trans)

    # capacitor node: route NMOS, route PMOS and reset to VRST
    rect(cell, METAL1, left - 0.08, Y_NMOS, left + 0.08, Y_RST + 2.0, trans)
    via1(cell, left, 7.8, trans)
    rect(cell, METAL2, left - 0.15, 7.65, -0.3, 7.95, trans)

    # ICPY side of the route
    rect(cell, METAL1, right - 0.08, Y_NMOS, right + 0.08, Y_PMOS + 1.0, trans)
    via1(cell, right, 2.1, trans)

    # VRST side of the reset
    rect(cell, METAL1, right - 0.08, 5.85, right + 0.08, Y_RST + 2.0, trans)
    via1(cell, right, 6.0, trans)

    # gates
    gate_pad(cell, gate, Y_NMOS - 0.18, False, trans)
    rect(cell, METAL2, -6.5, -1.255, gate + 0.15, -0.955, trans)
    gate_pad(cell, gate, Y_PMOS + 1.18, True, trans)
    rect(cell, METAL2, -6.5, 5.155, gate + 0.15, 5.455, trans)
    gate_pad(cell, gate, Y_RST + 2.18, True, trans)


def draw_integrator(layout):
    cell = layout.create_cell("integrator")
    nmos = device(layout, "nmosHV", w="1u", l="0.5u", ng="1")
    pmos = device(layout, "pmosHV", w="1u", l="0.5u", ng="1")
    reset = device(layout, "pmosHV", w="2u", l="0.5u", ng="1")
    mirror = db.DCplxTrans(1, 180, True, 0, 0)

    for trans in (db.DCplxTrans(), mirror):
        route_side(cell, nmos, pmos, reset, trans)

    # park switch on the axis, turned so that ICPY is below and VRST above
    place(cell, pmos, 0.5, Y_PMOS, rotation=90)
    rect(cell, METAL1, -0.08, 2.1, 0.08, Y_PMOS + 0.23)
    via1(cell, 0, 2.1)
    rect(cell, METAL1, -0.08, Y_PMOS + 1.0, 0.08, 6.0)
    via1(cell, 0, 6.0)
    for trans in (db.DCplxTrans(), mirror):
        rect(cell, GATPOLY, 0.6, Y_PMOS + 0.34, 1.45, Y_PMOS + 0.84, trans)
        rect(cell, CONT, 1.2, Y_PMOS + 0.51, 1.36, Y_PMOS + 0.67, trans)
        rect(cell, METAL1, 1.1, Y_PMOS + 0.42, 2.05, Y_PMOS + 0.76, trans)
        via1(cell, 1.85, Y_PMOS + 0.59, trans)
    rect(cell, METAL2, -2.0, Y_PMOS + 0.44, 2.0, Y_PMOS + 0.74)

    # equalizing reset between CA and CB on the axis
    place(cell, reset, -0.59, Y_RST)
    gate_pad(cell, 0, Y_RST + 2.18, True, db.DCplxTrans())
    for trans in (db.DCplxTrans(), mirror):
        via1(cell, -0.44, 7.8, trans)

    # buses across the axis
    rect(cell, METAL2, COLUMN + 0.88, 1.95, -COLUMN - 0.88, 2.25)              # ICPY
    rect(cell, METAL2, COLUMN + 0.88, 5.85, -COLUMN - 0.88, 6.15)              # VRST
    rect(cell, METAL2, COLUMN + 0.44, Y_RST + 3.0, -COLUMN - 0.44, Y_RST + 3.3)  # RSTB

    # wells, ties and thick oxide
    rect(cell, NWELL, -5.4, 2.5, 5.4, 13.4)
    place(cell, device(layout, "ntap1", w="9u", l="1u"), -4.5, 11.6)
    place(cell, device(layout, "ptap1", w="9u", l="1u"), -4.5, -3.5)
    rect(cell, THICKOX, -5.6, -4.0, 5.6, 13.6)

    # ports
    for name, x, y, layer in (("ICPY", 0, 2.1, METAL2), ("VRST", 0, 6.0, METAL2),
                              ("CA", COLUMN + 0.15, 4.0, METAL1),
                              ("CB", -COLUMN - 0.15, 4.0, METAL1),
                              ("RTA", -6.2, -1.105, METAL2), ("RTB", 6.2, -1.105, METAL2),
                              ("RTAB", -6.2, 5.305, METAL2), ("RTBB", 6.2, 5.305, METAL2),
                              ("PARKB", 0, Y_PMOS + 0.59, METAL2),
                              ("RSTB", 0, Y_RST + 3.15, METAL2),
                              ("VDD", 0, 12.1, METAL1), ("VSS", 0, -3.0, METAL1)):
        label(cell, layer, name, x, y)

    # PARK and RST have no device here; they stay ports of the cell
    for name, x in (("PARK", -6.2), ("RST", 6.2)):
        rect(cell, METAL2, x - 0.3, 9.0, x + 0.3, 9.6)
        label(cell, METAL2, name, x, 9.3)
    return cell


# ==============================================================================
# Capacitor bank
# ==============================================================================

# Unit map of cells/capbank.sp, row 1 on top.  D is a dummy.
UNITS = ["DDDDDDDDDD",
         "DABBAABBAD",
         "DBAABBAABD",
         "DABBAABBAD",
         "DBAABBAABD",
         "DABBAABBAD",
         "DBAABBAABD",
         "DDDDDDDDDD"]

UNIT   = 37.2     # MIM side
PITCH  = 39.0     # TM1.b needs 38.4
OFFSET = 6.0      # strap line from the row centre
STRAP  = 4.0      # strap line width
SPINE  = 6.0      # spine width
MARGIN = 12.0     # Metal5 beyond the array


def unit_origin(row, column):
    return column * PITCH, (len(UNITS) - 1 - row) * PITCH


def draw_capbank(layout):
    cell = layout.create_cell("capbank")
    unit = device(layout, "cmim", w="37.2u", l="37.2u")
    rows, columns = len(UNITS), len(UNITS[0])
    width = (columns - 1) * PITCH + UNIT
    height = (rows - 1) * PITCH + UNIT

    # units and the VSS plane under them
    for row in range(rows):
        for column in range(columns):
            place(cell, unit, *unit_origin(row, column))
    rect(cell, METAL5, -MARGIN, -MARGIN, width + MARGIN, height + MARGIN)

    # dummy top plates tied down to the plane outside the array
    # The tab crosses the MIM edge, which both decks accept, and its TopVia1
    # lands on the plane 3.4 um out.
    for row in range(rows):
        for column in range(columns):
            if UNITS[row][column] != "D":
                continue
            x, y = unit_origin(row, column)
            if row in (0, rows - 1):
                side = 1 if row == 0 else -1
                edge = y + UNIT if side > 0 else y
                rect(cell, TOPMETAL1, x + 16.6, edge - side * 0.33, x + 20.6, edge + side * 5.0)
                for step in (0, 1):
                    cx = x + 17.8 + 1.2 * step
                    rect(cell, TOPVIA1, cx, edge + side * 3.4, cx + 0.42, edge + side * 3.82)
            else:
                side = -1 if column == 0 else 1
                edge = x if side < 0 else x + UNIT
                rect(cell, TOPMETAL1, edge - side * 0.33, y + 16.6, edge + side * 5.0, y + 20.6)
                for step in (0, 1):
                    cy = y + 17.8 + 1.2 * step
                    rect(cell, TOPVIA1, edge + side * 3.4, cy, edge + side * 3.82, cy + 0.42)

    # CA straps; CB gets the same structure turned by 180 degrees, which maps
    # every A unit onto a B unit, so both see the same wiring capacitance.
    centre = db.DCplxTrans(1, 180, False, width, height)
    for trans in (db.DCplxTrans(), centre):
        spine_left, spine_right = -MARGIN + 1.0, -MARGIN + 1.0 + SPINE
        line_end = unit_origin(0, columns - 2)[0] + UNIT - 0.33
        lows, highs = [], []
        for row in range(1, rows - 1):
            y = unit_origin(row, 0)[1] + UNIT / 2 + OFFSET
            rect(cell, TOPMETAL2, spine_left, y - STRAP / 2, line_end, y + STRAP / 2, trans)
            lows.append(y - STRAP / 2)
            highs.append(y + STRAP / 2)
            for column in range(columns):
                if UNITS[row][column] != "A":
                    continue
                x = unit_origin(row, column)[0] + UNIT / 2
                for step in range(-3, 3):
                    for dy in (-1.43, 0.53):
                        vx = x + 1.96 * step + 0.53
                        rect(cell, TOPVIA2, vx, y + dy, vx + 0.9, y + dy + 0.9, trans)
        rect(cell, TOPMETAL2, spine_left, min(lows), spine_right, max(highs), trans)

    # substrate ties at two opposite corners
    tie = device(layout, "ptap1", w="3u", l="3u")
    stack = device(layout, "via_stack", b_layer="Metal1", t_layer="Metal5",
                   vn_columns=4, vn_rows=4)
    for trans in (db.DCplxTrans(), centre):
        place(cell, tie, -10.0, -10.0, trans)
        place(cell, stack, -8.5, -8.5, trans)

    # ports
    middle = height / 2
    label(cell, TOPMETAL2, "CA", -MARGIN + 1.0 + SPINE / 2, middle + OFFSET)
    label(cell, TOPMETAL2, "CB", width + MARGIN - 1.0 - SPINE / 2, middle - OFFSET)
    label(cell, METAL5, "VSS", -MARGIN / 2, -MARGIN / 2)
    return cell


# ==============================================================================
# Main
# ==============================================================================

def main():
    if len(sys.argv) != 2:
        sys.exit("usage: core.py OUTDIR")
    out = sys.argv[1]
    os.makedirs(out, exist_ok=True)
    for draw, name in ((draw_copy, "copy"), (draw_integrator, "integrator"),
                       (draw_capbank, "capbank")):
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        layout.write(os.path.join(out, name + ".gds"))


if __name__ == "__main__":
    main()
