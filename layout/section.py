# ==============================================================================
# section.py      one filter section: switch bank and transconductors
# ==============================================================================

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from layers import (ACTIV, CONT, GATPOLY, METAL, NWELL, TEXT, TOPMETAL1,  # noqa: E402
                    TOPMETAL2, TOPVIA2, VIA, new_layout, write_gds)

GRID = 0.005


def dbu(value):
    return int(round(value / GRID)) * 5


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        shape = db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)
        return shape

    def cuts(self, layer, x1, y1, x2, y2, size=0.19, space=0.22, margin=0.06):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))

        def layout_axis(space):
            axis = []
            for low, high in ((x1, x2), (y1, y2)):
                count = max(1, int((high - low - 2 * margin + space) / (size + space) + 1e-9))
                total = count * size + (count - 1) * space
                axis.append((snap_down(low + (high - low - total) / 2), count))
            return axis

        # Arrays of more than three by three cuts need the wider spacing.
        starts = layout_axis(space)
        if starts[0][1] > 3 and starts[1][1] > 3:
            space = 0.29
            starts = layout_axis(space)
        pitch = size + space
        (xs, nx), (ys, ny) = starts
        for i in range(nx):
            for j in range(ny):
                x = xs + i * pitch
                y = ys + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, low, high):
        for level in range(low, high + 1):
            self.box(METAL[level], x1, y1, x2, y2)
        for level in range(low, high):
            self.cuts(VIA[level], x1, y1, x2, y2)

    def pcell(self, name, params, trans):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.CellInstArray(variant.cell_index(), trans))
        return variant

    def label(self, layer, text, box):
        info = self.layout.layer(layer[0], TEXT)
        self.cell.shapes(info).insert(db.Text(text, db.Trans(box.center())))

    def line_via(self, level, x, line):
        """Cut between METAL[level] and METAL[level+1] at x, centred on a line."""
        yc = (line[0] + line[1]) / 2
        self.box(VIA[level], x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)


# ------------------------------------------------------------------------------
# Transistor with gate bar and strap pair
# ------------------------------------------------------------------------------

class Mos:
    """A kit transistor at Activ corner (x0, y0) with a contacted poly bar
    along its gate side (above, or below when flipped) and two Metal2 straps
    across the fingers: far from the gate and near it."""

    PITCH = 0.51

    def __init__(self, canvas, kind, x0, y0, finger, ng, flip=False,
                 far_even=True, straps=True, bar_left=0.0):
        self.cv = canvas
        self.x0 = x0
        self.y0 = y0
        self.wf = finger
        self.ng = ng
        self.flip = flip
        self.width = 0.3 + self.PITCH * ng
        params = {"w": f"{finger * ng:g}u", "l": "0.13u", "ng": ng}
        if flip:
            trans = db.Trans(db.Trans.M0, db.Vector(dbu(x0), dbu(y0 + finger)))
        else:
            trans = db.Trans(db.Vector(dbu(x0), dbu(y0)))
        canvas.pcell(kind, params, trans)

        # gate bar
        wf = finger
        last = self.PITCH * (ng - 1)
        bar_l = 0.25 - bar_left
        bar_r = 0.56 + last
        self.local(GATPOLY, bar_l, wf + 0.10, bar_r, wf + 0.48)
        for i in range(ng):
            x = 0.325 + self.PITCH * i
            self.local(CONT, x, wf + 0.25, x + 0.16, wf + 0.41)
        self.gate_bar = self.local(METAL[1], bar_l + 0.025, wf + 0.20, bar_r - 0.025, wf + 0.46)

        # source and drain straps
        if not straps:
            return
        bands = {"far": (0.5, 1.3), "near": (wf - 1.3, wf - 0.5)}
        for i in range(ng + 1):
            centre = 0.15 + self.PITCH * i
            band = bands["far"] if (i % 2 == 0) == far_even else bands["near"]
            self.local(METAL[1], centre - 0.13, band[0], centre + 0.13, band[1])
            for offset in (0.10, 0.51):
                self.local(VIA[1], centre - 0.095, band[0] + offset,
                           centre + 0.095, band[0] + offset + 0.19)
        self.far = self.local(METAL[2], 0.0, bands["far"][0], self.width, bands["far"][1])
        self.near = self.local(METAL[2], 0.0, bands["near"][0], self.width, bands["near"][1])

    def to_global(self, lx, ly):
        y = self.y0 + (self.wf - ly if self.flip else ly)
        return self.x0 + lx, y

    def local(self, layer, x1, y1, x2, y2):
        gx1, gy1 = self.to_global(x1, y1)
        gx2, gy2 = self.to_global(x2, y2)
        return self.cv.box(layer, gx1, gy1, gx2, gy2)

    def mirror_x(self, lx, mirrored):
        return self.width - lx if mirrored else lx

    def gate_to(self, lx, line, level=3):
        """Via on the gate bar at local x, Metal2 stub to a line on Metal3
        (or on Metal2 itself)."""
        wf = self.wf
        self.local(VIA[1], lx - 0.095, wf + 0.235, lx + 0.095, wf + 0.425)
        pad = self.local(METAL[2], lx - 0.2, wf + 0.185, lx + 0.2, wf + 0.475)
        self.stub(self.x0 + lx, pad, line, level)

    def strap_to(self, strap, gx, line):
        self.stub(gx, strap, line)

    def stub(self, gx, start, line, level=3):
        y_low = min(start.bottom * 0.001, line[0])
        y_high = max(start.top * 0.001, line[1])
        self.cv.box(METAL[2], gx - 0.2, y_low, gx + 0.2, y_high)
        if level == 3:
            self.cv.line_via(2, gx, line)


def um(box):
    return [v * 0.001 for v in (box.left, box.bottom, box.right, box.top)]


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The section is one column beside the C_d array: transconductors at the
# bottom, precharge above them, then the two C_s and four phase units, each
# unit a switch row under its own C_c. The units are translated copies, so
# the four gate networks are alike.

WIDTH    = 60.0
HEIGHT   = 365.0
XC       = 28.0      # mirror line of the transconductors and precharge
XS       = 21.25     # mirror line of the switch rows

SPINE_VSS  = (0.0, 2.0)
SPINE_VDDG = (2.6, 4.6)
SPINES = {"IP": (53.6, 54.6), "IM": (55.2, 56.2),
          "QP": (56.8, 57.8), "QM": (58.4, 59.4)}

# vertical buses, the P side ones mirrored about XS on the N side
BUSES = {"XP":  (4.8, 5.8),   "OP":   (6.6, 7.6),
         "OM":  (34.9, 35.9), "XN":   (36.7, 37.7),
         "ENB": (47.0, 47.6), "VGB":  (48.2, 48.8),
         "PRE": (49.4, 50.0), "PREB": (50.6, 51.2), "VCM": (51.8, 52.4)}

GM_BASE    = {"XGM1QI": 1.0, "XGM1IQ": 32.0}
PRE_BASE   = 63.0
JOGS       = {"PRE": (80.6, 81.2), "PREB": (81.8, 82.4), "VCM": (83.0, 83.6)}
CS_X0      = 8.45
CS_Y0      = {"P": 85.6, "N": 113.2}
CS_SIZE    = 25.8
UNIT_Y0    = 143.0
UNIT_PITCH = 56.0
CC_X0      = 3.2
CC_SIZE    = 36.5
RG_X0      = 40.0
LO_X       = [9.0, 17.0, 25.0, 33.0]

W_IN  = 0.3 + Mos.PITCH * 16
W_OUT = 0.3 + Mos.PITCH * 2
BASEBAND = {"P": ["IP", "QP", "IM", "QM"], "N": ["IM", "QM", "IP", "QP"]}


def mirror(x, width=0.0, axis=XC):
    return 2 * axis - x - width


def spine_via(cv, net, line):
    x1, x2 = SPINES[net]
    cv.line_via(3, (x1 + x2) / 2, line)


def bus_via(cv, level, net, y1, y2):
    x1, x2 = BUSES[net]
    cv.cuts(VIA[level], x1, y1, x2, y2)


def tap_bar(cv, x1, x2, y1, y2):
    """Metal2 over a tap's Metal1, joined by a row of Via1 cuts."""
    cv.box(METAL[2], x1, y1, x2, y2)
    cv.cuts(VIA[1], x1, y1, x2, y2, margin=0.055)


def unit_base(k):
    return UNIT_Y0 + (k - 1) * UNIT_PITCH


# ------------------------------------------------------------------------------
# Transconductor
# ------------------------------------------------------------------------------

def draw_gm(cv, base, nets):
    """One npf_gm in three rows: nMOS, the 40-finger pMOS pair and the four
    20-finger pMOS. Each row meets its own set of four Metal3 lines, all tied
    to the baseband spines at the inner edge."""
    row_left = XC - 22.6
    row_right = XC + 22.6
    lower = {"INP": (base + 7.8, base + 8.3), "OUTP": (base + 8.8, base + 9.3),
             "OUTM": (base + 9.8, base + 10.3), "INM": (base + 10.8, base + 11.3)}
    upper = {port: (y1 + 18.5, y2 + 18.5) for port, (y1, y2) in lower.items()}

    # lines
    for lines in (lower, upper):
        for port, line in lines.items():
            net = nets[port]
            cv.box(METAL[3], row_left, line[0], SPINES[net][1], line[1])
            spine_via(cv, net, line)

    partner = {("OUTP", "INP"): ("OUTM", "INM"),
               ("OUTP", "OUTP"): ("OUTM", "OUTM"),
               ("OUTM", "OUTP"): ("OUTP", "OUTM")}

    def both_halves(half):
        for ng, x, drain, gate in half:
            width = 0.3 + Mos.PITCH * ng
            yield ng, x, drain, gate, False
            yield ng, mirror(x, width), *partner[(drain, gate)], True

    # nMOS row
    n_right = 0.0
    n_half = [(16, XC - 19.72, "OUTP", "INP"), (8, XC - 10.26, "OUTP", "OUTP"),
              (8, XC - 4.88, "OUTM", "OUTP")]
    for ng, x, drain, gate, mirrored in both_halves(n_half):
        nmos = Mos(cv, "nmos", x, base + 1.5, 5.0, ng)
        centre = nmos.width / 2
        nmos.strap_to(nmos.near, x + nmos.mirror_x(centre - 0.5, mirrored), lower[drain])
        nmos.gate_to(nmos.mirror_x(centre + 0.5, mirrored), lower[gate])
        n_right = max(n_right, x + nmos.width)

    # pMOS rows, gates facing their lines
    for ng, x, drain, gate, mirrored in both_halves([(40, XC - 21.2, "OUTP", "INP")]):
        pmos = Mos(cv, "pmos", x, base + 12.3, 5.0, ng, flip=True)
        pmos.strap_to(pmos.near, x + pmos.mirror_x(1.0, mirrored), lower[drain])
        pmos.gate_to(pmos.mirror_x(2.0, mirrored), lower[gate])
    p_half = [(20, XC - 22.5, "OUTP", "OUTP"), (20, XC - 11.0, "OUTM", "OUTP")]
    for ng, x, drain, gate, mirrored in both_halves(p_half):
        pmos = Mos(cv, "pmos", x, base + 20.0, 5.0, ng)
        pmos.strap_to(pmos.near, x + pmos.mirror_x(1.0, mirrored), upper[drain])
        pmos.gate_to(pmos.mirror_x(2.0, mirrored), upper[gate])

    # VDDG: pMOS sources, well tie between the rows, n-well
    for y in (base + 16.0, base + 20.5):
        cv.box(METAL[2], SPINE_VDDG[0], y, row_right, y + 0.8)
        cv.stack(SPINE_VDDG[0] + 0.2, y - 0.1, SPINE_VDDG[1] - 0.2, y + 0.9, 2, 4)
    cv.pcell("ntap1", {"w": f"{row_right - row_left:.2f}u", "l": "1u"},
             db.Trans(db.Vector(dbu(row_left), dbu(base + 18.0))))
    tap_bar(cv, row_left + 0.2, row_right - 0.2, base + 18.1, base + 18.9)
    cv.box(METAL[2], SPINE_VDDG[0], base + 18.1, row_left + 0.2, base + 18.9)
    cv.stack(SPINE_VDDG[0] + 0.2, base + 18.0, SPINE_VDDG[1] - 0.2, base + 19.0, 2, 4)
    cv.box(NWELL, row_left - 0.5, base + 11.6, row_right + 0.5, base + 25.6)

    # VSS: nMOS sources and substrate tie
    cv.box(METAL[2], SPINE_VSS[0], base + 2.0, n_right, base + 2.8)
    cv.stack(SPINE_VSS[0] + 0.2, base + 1.9, SPINE_VSS[1] - 0.2, base + 2.9, 2, 4)
    cv.pcell("ptap1", {"w": f"{row_right - row_left:.2f}u", "l": "0.5u"},
             db.Trans(db.Vector(dbu(row_left), dbu(base))))
    tap_bar(cv, row_left + 0.2, row_right - 0.2, base + 0.1, base + 0.4)
    cv.box(METAL[2], SPINE_VSS[0], base + 0.1, row_left + 0.2, base + 0.4)
    cv.stack(SPINE_VSS[0] + 0.2, base - 0.1, SPINE_VSS[1] - 0.2, base + 0.6, 2, 4)


# ------------------------------------------------------------------------------
# Precharge and damping
# ------------------------------------------------------------------------------

def draw_precharge(cv):
    base = PRE_BASE
    lines = {"PRE": (base + 2.5, base + 3.0), "IP": (base + 3.5, base + 4.0),
             "IM": (base + 4.5, base + 5.0), "QP": (base + 5.5, base + 6.0),
             "QM": (base + 6.5, base + 7.0), "PREB": (base + 7.5, base + 8.0)}
    for net in ("IP", "IM", "QP", "QM"):
        cv.box(METAL[3], XC - 13.2, lines[net][0], SPINES[net][1], lines[net][1])
        spine_via(cv, net, lines[net])
    for net in ("PRE", "PREB"):
        cv.box(METAL[3], XC - 14.0, lines[net][0], XC + 14.0, lines[net][1])

    # devices, gates facing the lines
    y0 = base + 9.0
    n_width = 0.3 + Mos.PITCH * 4
    p_width = 0.3 + Mos.PITCH * 2
    nmos_half = [("IP", XC - 13.14), ("QP", XC - 9.3)]
    pmos_half = [("IP", XC - 5.46), ("QP", XC - 2.66)]
    partner = {"IP": "IM", "QP": "QM"}
    for net, x in nmos_half:
        for name, left, mirrored in ((net, x, False), (partner[net], mirror(x, n_width), True)):
            nmos = Mos(cv, "nmos", left, y0, 5.0, 4, flip=True)
            nmos.strap_to(nmos.near, left + nmos.mirror_x(0.66, mirrored), lines[name])
            nmos.gate_to(nmos.mirror_x(1.68, mirrored), lines["PRE"])
    for net, x in pmos_half:
        for name, left, mirrored in ((net, x, False), (partner[net], mirror(x, p_width), True)):
            pmos = Mos(cv, "pmos", left, y0, 5.0, 2, flip=True)
            x_drain = left + pmos.mirror_x(-0.4, mirrored)
            near = um(pmos.near)
            cv.box(METAL[2], min(near[0], x_drain - 0.2), near[1], max(near[2], x_drain + 0.2), near[3])
            pmos.strap_to(pmos.near, x_drain, lines[name])
            pmos.gate_to(pmos.mirror_x(0.66, mirrored), lines["PREB"])

    # VCM: sources, n-well and its tie
    cv.box(METAL[2], XC - 13.14, base + 12.7, XC + 13.14, base + 13.5)
    cv.pcell("ntap1", {"w": "10u", "l": "1u"}, db.Trans(db.Vector(dbu(XC - 5.0), dbu(base + 14.7))))
    tap_bar(cv, XC - 4.8, XC + 4.8, base + 14.8, base + 15.6)
    cv.box(METAL[2], XC - 0.3, base + 12.7, XC + 0.3, base + 15.6)
    cv.stack(XC - 0.3, base + 14.8, XC + 0.3, base + 15.6, 2, 4)
    cv.box(NWELL, XC - 5.96, base + 8.4, XC + 5.96, base + 16.0)

    # substrate ties on VSS
    vss_line = (base + 16.3, base + 16.8)
    cv.box(METAL[3], SPINE_VSS[0], vss_line[0], XC + 13.14, vss_line[1])
    cv.stack(SPINE_VSS[0] + 0.2, vss_line[0] - 0.1, SPINE_VSS[1] - 0.2, vss_line[1] + 0.1, 3, 4)
    for left in (XC - 13.14, XC + 6.96):
        cv.pcell("ptap1", {"w": "6.18u", "l": "0.5u"}, db.Trans(db.Vector(dbu(left), dbu(base + 14.7))))
        for x in (left + 0.3, left + 4.68):
            cv.stack(x, base + 14.7, x + 1.2, base + 15.2, 1, 3)
            cv.box(METAL[3], x, base + 14.7, x + 1.2, vss_line[1])

    # Damping resistors under the lines, mirrored about XC. Their heads sit
    # between the device stubs coming down from above.
    for dx, inner, outer in ((XC - 0.98, "IP", "IM"), (XC + 10.48, "QM", "QP")):
        trans = db.Trans(db.Trans.R90, db.Vector(dbu(dx), dbu(base + 0.2)))
        cv.pcell("rppd", {"w": "1u", "l": "9.5u"}, trans)
        heads = [trans * db.Box(20, -430, 980, -130), trans * db.Box(20, 9630, 980, 9930)]
        for head in heads:
            hx1, hy1, hx2, hy2 = um(head)
            hx = (hx1 + hx2) / 2
            hy = (hy1 + hy2) / 2
            net = inner if abs(hx - XC) < 5 else outer
            cv.box(VIA[1], hx - 0.095, hy - 0.095, hx + 0.095, hy + 0.095)
            cv.box(METAL[2], hx - 0.2, hy1, hx + 0.2, lines[net][1])
            cv.line_via(2, hx, lines[net])

    # control lines up to their buses on the inner side
    verticals = {"PRE": (XC - 1.8, XC - 1.2, base + 2.5), "VCM": (XC - 0.3, XC + 0.3, base + 14.8),
                 "PREB": (XC + 1.2, XC + 1.8, base + 7.5)}
    cv.line_via(3, XC - 1.5, lines["PRE"])
    cv.line_via(3, XC + 1.5, lines["PREB"])
    for net, (x1, x2, y1) in verticals.items():
        jog = JOGS[net]
        cv.box(METAL[4], x1, y1, x2, jog[1])
        cv.box(METAL[3], x1, jog[0], BUSES[net][1], jog[1])
        cv.line_via(3, (x1 + x2) / 2, jog)
        cv.line_via(3, sum(BUSES[net]) / 2, jog)


# ------------------------------------------------------------------------------
# Phase unit: switches, R_g, clamp and C_c
# ------------------------------------------------------------------------------

def draw_unit(cv, k):
    ub = unit_base(k)
    lines = {"P": (ub - 2.0, ub - 1.4), "N": (ub - 0.8, ub - 0.2)}
    y0 = ub + 4.0
    near = (y0 + 2.7, y0 + 3.5)
    shields = [(ub + 8.6, ub + 9.2), (ub + 11.0, ub + 11.6)]
    gate_line = (ub + 9.8, ub + 10.4)
    row_left = XS - 11.6
    d = RG_X0 + 2.5

    # lines
    for side, line in lines.items():
        net = BASEBAND[side][k - 1]
        cv.box(METAL[3], row_left, line[0], SPINES[net][1], line[1])
        spine_via(cv, net, line)
    cv.box(METAL[3], row_left, gate_line[0], d + 0.3, gate_line[1])
    for line in shields:
        cv.box(METAL[3], SPINE_VSS[0], line[0], BUSES["XN"][1] + 0.3, line[1])
        cv.line_via(3, sum(SPINE_VSS) / 2, line)

    # substrate tie under the switches and the clamp
    tap_left, tap_right = row_left, RG_X0 + 6.5
    cv.pcell("ptap1", {"w": f"{tap_right - tap_left:.2f}u", "l": "0.5u"},
             db.Trans(db.Vector(dbu(tap_left), dbu(ub + 2.5))))
    cv.box(METAL[1], SPINE_VSS[0], ub + 2.62, tap_left + 0.2, ub + 2.88)
    cv.stack(SPINE_VSS[0] + 0.2, ub + 2.45, SPINE_VSS[1] - 0.2, ub + 3.05, 1, 4)

    # Output switches at the outer ends, input switches next to the mirror
    # line. X leaves on Metal5 and the outputs on Metal4, so the two cross.
    for side, mirrored in (("P", False), ("N", True)):
        net = BASEBAND[side][k - 1]
        x_out = XS - 11.28
        x_in = XS - 8.96
        if mirrored:
            x_out, x_in = mirror(x_out, W_OUT, XS), mirror(x_in, W_IN, XS)
        switch = Mos(cv, "nmos", x_in, y0, 4.0, 16)
        for lx in (2.2, 6.2):
            local = switch.mirror_x(lx, mirrored)
            switch.strap_to(switch.far, x_in + local, lines[side])
            switch.gate_to(local, gate_line)
        cv.stack(x_in + 0.3, near[0], x_in + W_IN - 0.3, near[1], 2, 5)
        bus = BUSES["XN" if mirrored else "XP"]
        cv.box(METAL[5], min(bus[0], x_in + 0.3), near[0], max(bus[1], x_in + W_IN - 0.3), near[1])
        cv.cuts(VIA[4], bus[0], near[0], bus[1], near[1])

        switch = Mos(cv, "nmos", x_out, y0, 4.0, 2)
        local = switch.mirror_x(0.66, mirrored)
        switch.strap_to(switch.far, x_out + local, lines[side])
        switch.gate_to(local, gate_line)
        cv.stack(x_out + 0.2, near[0], x_out + W_OUT - 0.2, near[1], 2, 4)
        bus = BUSES["OM" if mirrored else "OP"]
        cv.box(METAL[4], min(bus[0], x_out + 0.2), near[0], max(bus[1], x_out + W_OUT - 0.2), near[1])

    # clamp at the middle of R_g
    x0 = RG_X0
    yr = ub + 1.7
    enb_line = (yr, yr + 0.4)
    vgb_line = (yr + 12.3, yr + 12.8)
    cv.box(METAL[2], x0 - 1.5, enb_line[0], BUSES["ENB"][1], enb_line[1])
    cv.stack(BUSES["ENB"][0], enb_line[0] - 0.1, BUSES["ENB"][1], enb_line[1] + 0.1, 2, 4)
    cv.box(METAL[2], d - 1.0, vgb_line[0], BUSES["VGB"][1], vgb_line[1])
    cv.stack(BUSES["VGB"][0], vgb_line[0] - 0.05, BUSES["VGB"][1], vgb_line[1] + 0.05, 2, 4)
    clamp = Mos(cv, "nmos", x0, yr + 1.8, 2.0, 1, straps=False, bar_left=0.85)
    clamp.gate_to(-0.35, enb_line, level=2)
    cv.box(METAL[1], x0 + 0.07, yr + 0.92, x0 + 0.23, yr + 1.8)
    cv.box(METAL[1], x0 + 0.58, yr + 2.37, x0 + 4.98, yr + 2.67)

    # R_g halves
    for offset in (2.0, 4.0):
        cv.pcell("rppd", {"w": "1u", "l": "8.5u"},
                 db.Trans(db.Vector(dbu(x0 + offset), dbu(yr + 2.8))))
    head = (yr + 2.8 + 8.63, yr + 2.8 + 8.93)
    cv.stack(d - 0.48, head[0] - 0.1, d + 0.48, head[1] + 0.1, 1, 5)
    rb = d + 2.0
    cv.box(VIA[1], rb - 0.095, head[0] + 0.055, rb + 0.095, head[1] - 0.055)
    cv.box(METAL[2], rb - 0.2, head[0], rb + 0.2, vgb_line[1])

    # gate line down from the R_g head
    cv.box(METAL[4], d - 0.3, gate_line[0], d + 0.3, head[0])
    cv.line_via(3, d, gate_line)

    # coupling capacitor above, its bottom plate to the R_g head
    cc_y0 = ub + 16.0
    cv.pcell("cmim", {"w": f"{CC_SIZE}u", "l": f"{CC_SIZE}u"},
             db.Trans(db.Vector(dbu(CC_X0), dbu(cc_y0))))
    cv.box(METAL[5], CC_X0 + CC_SIZE + 0.3, head[0] - 0.1, d + 0.48, cc_y0 - 0.1)

    # LO feed up over the units above on TopMetal2
    x = LO_X[k - 1]
    cv.cuts(TOPVIA2, x - 1.5, cc_y0 + 14.0, x + 1.5, cc_y0 + 18.0, size=0.9, space=1.06, margin=0.5)
    cv.box(TOPMETAL2, x - 1.5, cc_y0 + 14.0, x + 1.5, HEIGHT)


# ------------------------------------------------------------------------------
# Section
# ------------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell("npf_section")
    cv = Canvas(layout, cell)
    ports = {}

    def port(net, layer, x1, y1, x2, y2):
        shape = cv.box(layer, x1, y1, x2, y2)
        cv.label(layer, net, shape)
        ports.setdefault(net, []).append((layer[0], layer[1], shape))

    draw_gm(cv, GM_BASE["XGM1QI"], {"INP": "QP", "INM": "QM", "OUTP": "IM", "OUTM": "IP"})
    draw_gm(cv, GM_BASE["XGM1IQ"], {"INP": "IP", "INM": "IM", "OUTP": "QP", "OUTM": "QM"})
    draw_precharge(cv)
    for k in range(1, 5):
        draw_unit(cv, k)

    # series capacitors, X tabs on Metal5
    for side in ("P", "N"):
        cv.pcell("cmim", {"w": f"{CS_SIZE}u", "l": f"{CS_SIZE}u"},
                 db.Trans(db.Vector(dbu(CS_X0), dbu(CS_Y0[side]))))
    tab_p = (CS_Y0["P"] + 11.9, CS_Y0["P"] + 13.9)
    tab_n = (CS_Y0["N"] + 11.9, CS_Y0["N"] + 13.9)
    cv.box(METAL[5], BUSES["XP"][0], tab_p[0], CS_X0 + 1.0, tab_p[1])
    bus_via(cv, 4, "XP", *tab_p)
    cv.box(METAL[5], CS_X0 + CS_SIZE - 1.0, tab_n[0], BUSES["XN"][1], tab_n[1])
    bus_via(cv, 4, "XN", *tab_n)

    # rails, spines and buses
    top_unit = unit_base(4)
    cv.box(METAL[4], SPINE_VSS[0], 0.0, SPINE_VSS[1], top_unit + 11.8)
    cv.box(METAL[4], SPINE_VDDG[0], 0.0, SPINE_VDDG[1], GM_BASE["XGM1IQ"] + 21.4)
    for net, (x1, x2) in SPINES.items():
        cv.box(METAL[4], x1, GM_BASE["XGM1QI"] + 7.6, x2, top_unit)
    # X and output buses run on past the last unit, so every C_c has the
    # same buses under it.
    bus_top = top_unit + 16.0 + CC_SIZE + 0.6
    spans = {"XP": (tab_p[0], bus_top), "XN": (tab_n[0], bus_top),
             "OP": (0.0, bus_top), "OM": (0.0, bus_top),
             "ENB": (unit_base(1) + 1.6, HEIGHT), "VGB": (unit_base(1) + 13.95, HEIGHT)}
    for net in ("PRE", "PREB", "VCM"):
        spans[net] = (JOGS[net][0], HEIGHT)
    for net, (y1, y2) in spans.items():
        cv.box(METAL[4], BUSES[net][0], y1, BUSES[net][1], y2)

    # input feeds from the series capacitors' top plates
    feed_p = CS_X0 + CS_SIZE / 2
    feed_n = 38.1
    cv.box(TOPMETAL1, feed_p - 1.5, 0.0, feed_p + 1.5, CS_Y0["P"] + 1.5)
    cv.box(TOPMETAL1, CS_X0 + CS_SIZE - 4.0, CS_Y0["N"] + 10.0, feed_n + 1.5, CS_Y0["N"] + 14.0)
    cv.box(TOPMETAL1, feed_n - 1.5, 0.0, feed_n + 1.5, CS_Y0["N"] + 14.0)

    # ports: top edge
    for k in range(1, 5):
        x = LO_X[k - 1]
        port(f"LO{k}", TOPMETAL2, x - 1.5, HEIGHT - 1.0, x + 1.5, HEIGHT)
    for net in ("ENB", "VGB", "PRE", "PREB", "VCM"):
        port(net, METAL[4], BUSES[net][0], HEIGHT - 1.0, BUSES[net][1], HEIGHT)

    # ports: bottom edge
    for net, x in (("IN_P", feed_p), ("IN_N", feed_n)):
        port(net, TOPMETAL1, x - 1.5, 0.0, x + 1.5, 2.0)
    for net in ("OP", "OM"):
        port(net, METAL[4], BUSES[net][0], 0.0, BUSES[net][1], 1.0)
    port("VSS", METAL[4], SPINE_VSS[0], 0.0, SPINE_VSS[1], 1.0)
    port("VDDG", METAL[4], SPINE_VDDG[0], 0.0, SPINE_VDDG[1], 1.0)

    # ports: inner edge, on the lines of the first two units
    for k, side in ((1, "P"), (1, "N"), (2, "P"), (2, "N")):
        net = BASEBAND[side][k - 1]
        ub = unit_base(k)
        y1, y2 = {"P": (ub - 2.0, ub - 1.4), "N": (ub - 0.8, ub - 0.2)}[side]
        cv.box(METAL[3], SPINES[net][0], y1, WIDTH, y2)
        port(net, METAL[3], WIDTH - 1.0, y1, WIDTH, y2)

    return cell, ports


# ------------------------------------------------------------------------------
# Standalone run
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    layout = new_layout()
    cell, ports = draw(layout)
    write_gds(layout, "npf_section")
    box = cell.dbbox()
    print(f"npf_section {box.width():.3f} x {box.height():.3f} um at {box.left:.3f},{box.bottom:.3f}")
