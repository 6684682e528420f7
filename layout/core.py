# ==============================================================================
# core.py      top cell npf_core of the filter core
# ==============================================================================

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import cbb as npf_cbb          # noqa: E402
import section as npf_section  # noqa: E402

from layers import (BOUNDARY, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4,  # noqa: E402
                    METAL5, METAL_NAME, METAL_STACK, NWELL, TOPMETAL1, TOPMETAL2,
                    new_layout, text_of, write_gds)


def nm(value):
    return int(round(value * 1000))


class Drawer:
    """Boxes in um on one cell, with kit PCells cached by their parameters."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.pcells = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layer(spec)).insert(box)
        return box

    def label(self, spec, text, x, y):
        self.cell.shapes(self.layer(text_of(spec))).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", dict(params))
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = db.Trans(rotation, mirror, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))

    def via(self, bottom, top, x, y, columns=2, rows=2, top_cuts=1):
        """Via stack centred at (x, y) from one metal to another."""
        cell = self.pcell("via_stack", b_layer=METAL_NAME[bottom], t_layer=METAL_NAME[top],
                          vn_columns=columns, vn_rows=rows,
                          vt1_columns=top_cuts, vt1_rows=top_cuts,
                          vt2_columns=top_cuts, vt2_rows=top_cuts)
        self.place(cell, x, y)


# ------------------------------------------------------------------------------
# VDDG replica
# ------------------------------------------------------------------------------
# Four rows of eight units, nMOS, pMOS, pMOS and nMOS from the top, mirrored
# about the shared well tap, with a dummy at both ends of every row. Each
# unit ties its gate to its drain on the side facing the other type, so every
# unit sees the same neighbours up to a mirror.

REP_COLUMNS = 10      # eight units and two dummies a row
REP_PITCH   = 3.6     # um between unit columns
REP_X0      = 2.5     # first column, right of the VSS strap
REP_Y0      = 15.1    # well tap centre above the cell origin


def draw_unit(layout, name, width, fingers):
    """One diode-connected unit: gate bar and drain bar on top, source bar below."""
    cell = layout.create_cell(name)
    pen = Drawer(layout, cell)
    device = "pmos" if name.endswith("p") else "nmos"
    pen.place(pen.pcell(device, w=f"{width}u", l="0.13u", ng=fingers), 0, 0)
    length = 5.0
    stripes = [0.07 + 0.51 * i for i in range(fingers + 1)]
    gates = [0.405 + 0.51 * i for i in range(fingers)]
    right = stripes[-1] + 0.16

    pen.box(GATPOLY, 0.25, length + 0.18, gates[-1] + 0.195, length + 0.54)
    for x in gates:
        pen.box(CONT, x - 0.08, length + 0.28, x + 0.08, length + 0.44)
    pen.box(METAL1, 0.07, length + 0.21, right, length + 0.51)
    pen.box(METAL1, 0.07, -0.51, right, -0.21)
    for index, x in enumerate(stripes):
        if index % 2:
            pen.box(METAL1, x, length, x + 0.16, length + 0.21)
        else:
            pen.box(METAL1, x, -0.21, x + 0.16, 0)
    return cell


def draw_dummy(layout, name, width, fingers):
    """End unit with gate, source and drain on the source bar, dropped by LVS."""
    cell = layout.create_cell(name)
    pen = Drawer(layout, cell)
    device = "pmos" if name.endswith("p") else "nmos"
    pen.place(pen.pcell(device, w=f"{width}u", l="0.13u", ng=fingers), 0, 0)
    stripes = [0.07 + 0.51 * i for i in range(fingers + 1)]
    gates = [0.405 + 0.51 * i for i in range(fingers)]
    pen.box(GATPOLY, 0.25, -0.54, gates[-1] + 0.195, -0.18)
    for x in gates:
        pen.box(CONT, x - 0.08, -0.44, x + 0.08, -0.28)
    pen.box(METAL1, 0.07, -0.51, stripes[-1] + 0.16, -0.21)
    for x in stripes:
        pen.box(METAL1, x, -0.21, x + 0.16, 0)
    return cell


def draw_replica(layout):
    cell = layout.create_cell("npf_replica")
    pen = Drawer(layout, cell)
    punit = draw_unit(layout, "npf_replica_unitp", 25, 5)
    nunit = draw_unit(layout, "npf_replica_unitn", 10, 2)
    y0 = REP_Y0
    left = REP_X0
    last = REP_X0 + (REP_COLUMNS - 1) * REP_PITCH
    nshift = (2.85 - 1.32) / 2

    # units, with a dummy at either end of every row
    pdummy = draw_dummy(layout, "npf_replica_dummyp", 25, 5)
    ndummy = draw_dummy(layout, "npf_replica_dummyn", 10, 2)
    for column in range(REP_COLUMNS):
        x = REP_X0 + column * REP_PITCH
        end = column in (0, REP_COLUMNS - 1)
        p, n = (pdummy, ndummy) if end else (punit, nunit)
        pen.place(p, x, y0 + 1.5)
        pen.place(p, x, y0 - 1.5, rotation=0, mirror=True)
        pen.place(n, x + nshift, y0 + 13.0, rotation=0, mirror=True)
        pen.place(n, x + nshift, y0 - 13.0)

    # clamp, drain on the upper gate band, source on the upper VSS band
    xc = last + REP_PITCH + 0.2
    pen.place(pen.pcell("nmos", w="0.5u", l="0.13u", ng=1), xc, y0 + 10.25)
    pen.box(METAL1, xc + 0.07, y0 + 10.75, xc + 0.23, y0 + 13.3)
    pen.box(METAL1, xc + 0.58, y0 + 7.7, xc + 0.74, y0 + 10.25)
    pen.box(GATPOLY, xc + 0.34, y0 + 10.93, xc + 0.47, y0 + 11.6)
    pen.box(GATPOLY, xc + 0.34, y0 + 11.2, xc + 1.1, y0 + 11.6)
    pen.box(CONT, xc + 0.77, y0 + 11.32, xc + 0.93, y0 + 11.48)
    right = xc + 2.4
    pen.box(METAL1, xc + 0.7, y0 + 11.25, right, y0 + 11.55)

    # bands
    band_right = xc + 0.81
    for sign in (1, -1):
        pen.box(METAL1, left, y0 + sign * 6.71, band_right, y0 + sign * 7.79)
        pen.box(METAL1, left - 2.0, y0 + sign * 13.21, band_right, y0 + sign * 14.97)
    pen.box(METAL1, left, y0 - 1.29, last + 2.78, y0 + 1.29)
    pen.box(METAL1, left - 2.0, y0 - 14.97, left - 1.0, y0 + 14.97)

    # well and taps
    span = last + 2.85 - left
    pen.box(NWELL, left - 0.31, y0 - 6.81, last + 2.85 + 0.31, y0 + 6.81)
    pen.place(pen.pcell("ntap1", w="1u", l=f"{span:.3f}u"), left + span, y0 - 0.5, rotation=1)
    tap = band_right + 2.0 - left
    for y in (y0 + 14.0, y0 - 15.0):
        pen.place(pen.pcell("ptap1", w="1u", l=f"{tap:.3f}u"), left - 2.0 + tap, y, rotation=1)

    # gate bands joined on Metal2 beyond the clamp
    xr = band_right + 0.9
    for sign in (1, -1):
        pen.box(METAL1, band_right, y0 + sign * 6.71, xr + 0.4, y0 + sign * 7.79)
        pen.via(METAL1, METAL2, xr, y0 + sign * 7.25)
    pen.box(METAL2, xr - 0.35, y0 - 7.55, xr + 0.35, y0 + 7.55)

    # REPS down to the bottom edge on Metal2
    xs = left + 0.9
    pen.via(METAL1, METAL2, xs, y0, columns=2, rows=4)
    pen.box(METAL2, xs - 0.35, 0, xs + 0.35, y0 + 0.6)

    width = right
    ports = {
        "REPS": [(METAL2, db.Box(nm(xs - 0.35), 0, nm(xs + 0.35), nm(1.0)))],
        "VSS":  [(METAL1, db.Box(nm(left - 2.0), nm(y0 - 14.97), nm(band_right), nm(y0 - 13.21)))],
        "ENB":  [(METAL1, db.Box(nm(right - 0.6), nm(y0 + 11.25), nm(right), nm(y0 + 11.55)))],
    }
    return cell, ports, (width, 2 * y0)


# ------------------------------------------------------------------------------
# Gate charge compensation
# ------------------------------------------------------------------------------
# Three C_c units a side, bottom plates CP1 on the left and CP2 on the right,
# top plates all on LOC. The two resistors sit in the gap between the halves
# and meet at VGB.

COMP_UNIT = 37.7      # cmim of 36.5 um with its Metal5 rim, units abut
COMP_GAP  = 16.0


def draw_compensation(layout):
    cell = layout.create_cell("npf_gatecomp")
    pen = Drawer(layout, cell)
    cap = pen.pcell("cmim", w="36.5u", l="36.5u")
    half = 3 * COMP_UNIT
    gap_left = half
    gap_right = half + COMP_GAP
    centre = half + COMP_GAP / 2
    width = 2 * half + COMP_GAP
    height = COMP_UNIT

    # capacitors
    for i in range(3):
        pen.place(cap, i * COMP_UNIT + 0.6, 0.6)
        pen.place(cap, gap_right + i * COMP_UNIT + 0.6, 0.6)
    for i in range(5):
        x = i * COMP_UNIT if i < 3 else gap_right + (i - 3) * COMP_UNIT
        if i == 2:
            continue
        pen.box(TOPMETAL1, x + COMP_UNIT - 0.6, 0.58, x + COMP_UNIT + 0.6, 37.12)
    pen.box(TOPMETAL1, gap_left - 0.6, 0.58, gap_right + 0.6, 37.12)
    pen.box(TOPMETAL1, centre - 1.0, 37.12, centre + 1.0, height)

    # resistors
    resistor = pen.pcell("rppd", w="2u", l="10.1u")
    rx = (gap_left + 2.5, gap_right - 4.5)
    ry = 14.0
    for x in rx:
        pen.place(resistor, x, ry)
    for side, x in enumerate(rx):
        edge = gap_left if side == 0 else gap_right
        inner = 1 if side == 0 else -1
        tab_far = edge + inner * 2.2
        pen.box(METAL5, edge, 10.0, tab_far, 13.0)
        xv = edge + inner * 1.4
        pen.via(METAL1, METAL5, xv, 11.5)
        pen.box(METAL1, xv - 0.35, 11.2, xv + 0.35, ry - 0.13)
        pen.box(METAL1, xv - 0.35, ry - 0.43, x + 1.98 if side == 0 else x + 0.02, ry - 0.13)
    pen.box(METAL1, rx[0] + 0.02, ry + 10.23, rx[1] + 1.98, ry + 10.53)
    pen.via(METAL1, METAL2, centre, ry + 10.38, columns=2, rows=1)
    pen.box(METAL2, centre - 0.35, ry + 10.1, centre + 0.35, height)

    # substrate tie of the resistor bodies
    pen.place(pen.pcell("ptap1", w="1u", l="1u"), centre - 0.5, 3.0)

    ports = {
        "LOC": [(TOPMETAL1, db.Box(nm(centre - 1.0), nm(height - 1.0), nm(centre + 1.0), nm(height)))],
        "VGB": [(METAL2, db.Box(nm(centre - 0.35), nm(height - 1.0), nm(centre + 0.35), nm(height)))],
        "VSS": [(METAL1, db.Box(nm(centre - 0.42), nm(3.08), nm(centre + 0.42), nm(3.92)))],
    }
    return cell, ports, (width, height)


# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

MARGIN        = 3.0     # core edge to section
SECTION_GAP   = 4.0     # section to array rails
CENTRE_GAP    = 2.0     # between replica, array and compensation
GM_CENTRE     = 29.75   # middle of a section's two transconductors above its bottom edge
TRACK_GAP     = 2.0     # between channel tracks, room for a jog
LO_WIDTH      = 3.0
SIGNAL_WIDTH  = 2.0
SUPPLY_WIDTH  = 4.0
DROP_WIDTH    = 1.0
LO_DROP_WIDTH = 2.0

# Entries on the centre line, offsets of the feed before its jog
# LO1 and LO4 enter clear of the LO2 and LO4 splits, which sit 8 um off the
# centre line because section 2 exchanges those two pins.
LO_ENTRY  = {"LO1": -13.5, "LO2": -4.5, "LO3": 4.5, "LO4": 13.5}
IN_ENTRY  = {"IN_P": -4.5, "IN_N": 4.5}
# Control pins come down on Metal4 to the lower tracks, and the LO pins on
# TopMetal2 pass over them to the upper ones.
TOP_TRACKS = [("ENB", SIGNAL_WIDTH), ("VGB", SIGNAL_WIDTH), ("PREB", SIGNAL_WIDTH),
              ("PRE", SIGNAL_WIDTH), ("VCM", SIGNAL_WIDTH), ("LO4", LO_WIDTH),
              ("LO3", LO_WIDTH), ("LO2", LO_WIDTH), ("LO1", LO_WIDTH)]
BOTTOM_NETS = ("IN_P", "IN_N", "VSS", "VDDG")
BOTTOM_TRACKS = [("IN_P", SIGNAL_WIDTH), ("IN_N", SIGNAL_WIDTH),
                 ("VSS", SUPPLY_WIDTH), ("VDDG", SUPPLY_WIDTH)]

# Section 2 runs its phases the other way round: the same cell with its Q pair
# and the LO lines of that pair exchanged at its pins.
SECTION_NETS = [
    {"IP": "S1IP", "IM": "S1IM", "QP": "S1QP", "QM": "S1QM", "OP": "O1P", "OM": "O1M"},
    {"IP": "S2IP", "IM": "S2IM", "QP": "S2QM", "QM": "S2QP", "OP": "O2P", "OM": "O2M",
     "LO2": "LO4", "LO4": "LO2"},
]


class Router(Drawer):
    """Hand wiring on the top cell, metal to metal through kit via stacks."""

    def stack(self, first, second, x, y, size=2):
        low, high = sorted((first, second), key=METAL_STACK.index)
        if low != high:
            self.via(low, high, x, y, columns=size, rows=size)

    def hwire(self, spec, x1, x2, y, width):
        self.box(spec, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, spec, x, y1, y2, width):
        self.box(spec, x - width / 2, y1, x + width / 2, y2)


def edge_of(box, bbox):
    if box.top >= bbox.top:
        return "top"
    if box.bottom <= bbox.bottom:
        return "bottom"
    return "inner"


def draw(layout):
    top = layout.create_cell("npf_core")
    pen = Router(layout, top)

    section, section_ports = npf_section.draw(layout)
    array, array_ports = npf_cbb.draw(layout)
    replica, replica_ports, replica_size = draw_replica(layout)
    comp, comp_ports, comp_size = draw_compensation(layout)

    sw, sh = section.bbox().width() / 1000, section.bbox().height() / 1000
    aw, ah = array.bbox().width() / 1000, array.bbox().height() / 1000
    rw, rh = replica_size
    cw, ch = comp_size

    # vertical plan
    bottom_tracks = {}
    y = TRACK_GAP
    for net, width in BOTTOM_TRACKS:
        bottom_tracks[net] = (y + width / 2, width)
        y += width + TRACK_GAP
    base = y
    x1 = MARGIN
    xa = x1 + sw + SECTION_GAP
    xc = xa + aw / 2
    core_width = 2 * xc
    y_replica = base + GM_CENTRE - rh / 2
    y_array = y_replica + rh + CENTRE_GAP
    y_comp = y_array + ah + CENTRE_GAP
    content_top = max(base + sh, y_comp + ch)
    top_tracks = {}
    y = content_top + TRACK_GAP
    for net, width in TOP_TRACKS:
        top_tracks[net] = (y + width / 2, width)
        y += width + TRACK_GAP
    core_height = y

    # placement
    placed = []
    pen.place(array, xa, y_array)
    pen.place(replica, xc - rw / 2, y_replica)
    pen.place(comp, xc - cw / 2, y_comp)
    first = db.Trans(nm(x1), nm(base))
    second = db.Trans(nm(2 * xc - x1), nm(base)) * db.Trans.M90
    for trans in (first, second):
        top.insert(db.CellInstArray(section.cell_index(), trans))
        placed.append(trans)

    def moved(ports, dx, dy):
        shifted = {}
        for net, rects in ports.items():
            shifted[net] = [(spec, db.Box(box.left + nm(dx), box.bottom + nm(dy),
                                          box.right + nm(dx), box.top + nm(dy)))
                            for spec, box in rects]
        return shifted

    def as_spec(ports):
        return {net: [((l, d), box) for l, d, box in rects] for net, rects in ports.items()}

    rails = moved(as_spec(array_ports), xa, y_array)
    replica_pins = moved(replica_ports, xc - rw / 2, y_replica)
    comp_pins = moved(comp_ports, xc - cw / 2, y_comp)
    sbox = section.bbox()

    # tracks, spans widened as pins are reached
    spans = {}

    def reach(net, x):
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    def track_layer(net):
        return METAL3 if net.startswith("LO") or net in BOTTOM_NETS else METAL2

    def drop_to_track(net, spec, box, track_y):
        # The pin's own layer runs straight to the track, so no via lands
        # inside the section.
        x = (box.left + box.right) / 2000
        width = box.width() / 1000
        y = box.top / 1000 if track_y > box.top / 1000 else box.bottom / 1000
        pen.vwire(spec, x, min(y, track_y), max(y, track_y), width)
        cuts = 3 if width >= 2.5 else 2
        low, high = sorted((spec, track_layer(net)), key=METAL_STACK.index)
        pen.via(low, high, x, track_y, columns=cuts, rows=cuts, top_cuts=cuts - 1)
        reach(net, x)

    for index, trans in enumerate(placed):
        names = SECTION_NETS[index]
        for port, rects in section_ports.items():
            net = names.get(port, port)
            for layer, datatype, local in rects:
                box = local.transformed(trans)
                spec = (layer, 0)
                edge = edge_of(local, sbox)
                if edge == "inner":
                    rail = rails[net][0][1]
                    rx = (rail.left + rail.right) / 2000
                    yy = (box.bottom + box.top) / 2000
                    height = box.height() / 1000
                    xs = box.left / 1000 if index == 0 else box.right / 1000
                    pen.stack(spec, METAL3, xs, yy, 2)
                    pen.hwire(METAL3, xs, rx, yy, height)
                    pen.via(METAL3, METAL4, rx, yy, columns=3, rows=max(1, int((height - 0.1) / 0.41)))
                    if yy - height < rail.bottom / 1000 or yy + height > rail.top / 1000:
                        pen.box(METAL4, rail.left / 1000, min(yy - height, rail.bottom / 1000),
                                rail.right / 1000, max(yy + height, rail.top / 1000))
                elif edge == "top":
                    drop_to_track(net, spec, box, top_tracks[net][0])
                elif net in bottom_tracks:
                    drop_to_track(net, spec, box, bottom_tracks[net][0])
                else:
                    x = (box.left + box.right) / 2000
                    pen.vwire(spec, x, 0, box.bottom / 1000, box.width() / 1000)
                    pen.label(spec, net, x, 0.5)

    # LO lines. Section 2 takes LO2 on the pin where section 1 takes LO4, so
    # each feed jogs to the midpoint of its two pins and meets its track
    # there: both branches are then of equal length, and mirror images for
    # LO1 and LO3.
    for net, offset in LO_ENTRY.items():
        track_y, width = top_tracks[net]
        low, high = spans[net] if net in spans else (xc - 20.0, xc + 20.0)
        split = (low + high) / 2
        jog = track_y + width / 2 + TRACK_GAP / 2
        xe = xc + offset
        pen.vwire(METAL2, xe, jog, core_height, LO_DROP_WIDTH)
        pen.via(METAL2, METAL4, xe, jog, columns=3, rows=3)
        pen.hwire(METAL4, min(xe, split) - 1.0, max(xe, split) + 1.0, jog, LO_DROP_WIDTH)
        pen.via(METAL3, METAL4, split, jog, columns=3, rows=3)
        pen.vwire(METAL3, split, track_y, jog, LO_DROP_WIDTH)
        pen.hwire(METAL3, low - width / 2, high + width / 2, track_y, width)
        pen.label(METAL2, net, xe, core_height - 0.5)

    # inputs: the same from the bottom edge, both tracks as long as the
    # outer one, so IN_P and IN_N carry the same wire load
    reach_in = max([abs(x - xc) for net in IN_ENTRY for x in spans.get(net, ())] + [10.0])
    for net, offset in IN_ENTRY.items():
        track_y, width = bottom_tracks[net]
        jog = track_y - width / 2 - TRACK_GAP / 2
        xe = xc + offset
        pen.vwire(METAL2, xe, 0, jog, DROP_WIDTH * 2)
        pen.via(METAL2, METAL4, xe, jog, columns=3, rows=3)
        pen.hwire(METAL4, min(xe, xc), max(xe, xc), jog, DROP_WIDTH * 2)
        pen.via(METAL3, METAL4, xc, jog, columns=3, rows=3)
        pen.vwire(METAL3, xc, jog, track_y, DROP_WIDTH * 2)
        pen.hwire(METAL3, xc - reach_in - width, xc + reach_in + width, track_y, width)
        pen.label(METAL2, net, xe, 0.5)

    # LOC straight down the centre line to the compensation
    loc = comp_pins["LOC"][0][1]
    pen.vwire(TOPMETAL1, xc, loc.bottom / 1000, core_height, 2.0)
    pen.label(TOPMETAL1, "LOC", xc, core_height - 1.0)

    # VGB from the compensation to its track
    vgb = comp_pins["VGB"][0][1]
    track_y, width = top_tracks["VGB"]
    yv = vgb.bottom / 1000 + 0.5
    pen.via(METAL2, METAL3, xc, yv, columns=1, rows=2)
    pen.vwire(METAL3, xc, yv, track_y, 0.7)
    pen.via(METAL2, METAL3, xc, track_y, columns=1, rows=2)
    reach("VGB", xc)

    # ENB over the array on TopMetal2 to the replica clamp
    enb = replica_pins["ENB"][0][1]
    xe = xc + rw / 2 + 4.0
    ye = (enb.bottom + enb.top) / 2000
    track_y, width = top_tracks["ENB"]
    pen.via(METAL2, TOPMETAL2, xe, track_y, columns=2, rows=2)
    pen.vwire(TOPMETAL2, xe, ye - 1.5, track_y + 1.5, 3.0)
    pen.via(METAL1, TOPMETAL2, xe, ye, columns=2, rows=2)
    pen.hwire(METAL1, enb.left / 1000, xe, ye, 0.6)
    reach("ENB", xe)

    # control tracks on Metal2, pins at the top edge on Metal4
    for index, net in enumerate(["VGB", "VCM", "PRE", "PREB", "ENB"]):
        track_y, width = top_tracks[net]
        xp = xc + 60.0 + 4.0 * index
        reach(net, xp)
        low, high = spans[net]
        pen.hwire(METAL2, low - width / 2, high + width / 2, track_y, width)
        pen.via(METAL2, METAL4, xp, track_y)
        pen.vwire(METAL4, xp, track_y, core_height, DROP_WIDTH)
        pen.label(METAL4, net, xp, core_height - 0.5)

    # replica to the supplies and its pin
    reps = replica_pins["REPS"][0][1]
    xr = (reps.left + reps.right) / 2000
    pen.vwire(METAL2, xr, 0, reps.top / 1000, 0.7)
    pen.label(METAL2, "REPS", xr, 0.5)
    vss = replica_pins["VSS"][0][1]
    track_y, width = bottom_tracks["VSS"]
    for xv in (vss.left / 1000 + 1.5, vss.right / 1000 - 1.5):
        yv = (vss.bottom + vss.top) / 2000
        pen.via(METAL1, METAL2, xv, yv)
        pen.vwire(METAL2, xv, track_y, yv, 1.0)
        pen.via(METAL2, METAL3, xv, track_y)
        reach("VSS", xv)

    # dummy ring of the array to VSS, rails run down to the track
    for _, rail in rails["VSS"]:
        left, right = rail.left / 1000, rail.right / 1000
        pen.box(METAL4, left, track_y - width / 2, right, rail.bottom / 1000)
        pen.via(METAL3, METAL4, (left + right) / 2, track_y, columns=3, rows=3)
        reach("VSS", (left + right) / 2)

    # supplies across the whole core, pins at the left edge
    for net in ("VSS", "VDDG"):
        track_y, width = bottom_tracks[net]
        pen.hwire(METAL3, 0, core_width, track_y, width)
        pen.label(METAL3, net, 1.0, track_y)

    # baseband pins on the array rails
    for net in ["S1IP", "S1IM", "S1QP", "S1QM", "S2IP", "S2IM", "S2QP", "S2QM"]:
        rail = rails[net][0][1]
        xl, yl = (rail.left + rail.right) / 2000, rail.bottom / 1000 + 2.0
        pen.box(METAL4, rail.left / 1000, yl - 1.0, rail.right / 1000, yl + 1.0)
        pen.label(METAL4, net, xl, yl)

    pen.box(BOUNDARY, 0, 0, core_width, core_height)
    return top, (core_width, core_height)


def main():
    layout = new_layout()
    cell, size = draw(layout)
    write_gds(layout, "npf_core")
    print(f"npf_core: {size[0]:.2f} x {size[1]:.2f} um, {size[0] * size[1]:.0f} um2")


if __name__ == "__main__":
    main()
