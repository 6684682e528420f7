# ==============================================================================
# cbb.py      common-centroid baseband capacitor array
# ==============================================================================

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from layers import METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA4, new_layout, pin_of, write_gds  # noqa: E402

CELL = "npf_cbb_array"
METAL4PIN = pin_of(METAL4)

# ------------------------------------------------------------------------------
# Kit rules (nm)
# ------------------------------------------------------------------------------

UNIT        = "26.3u"
MIM_SIZE    = 26300
PLATE_RIM   = 600      # Metal5 around the MIM (MIM.c)
TOP_INSET   = 550      # TopMetal1 of the PCell inside the MIM
VIA4_SIZE   = 190
VIA4_SPACE  = 220
TV1_SIZE    = 420
TV1_SPACE   = 420
TV1_ENCLOSE = 420      # TopMetal1 around TopVia1 (TV1.d)

# ------------------------------------------------------------------------------
# Floorplan (nm)
# ------------------------------------------------------------------------------

ACTIVE_ROWS    = 8
ACTIVE_COLUMNS = 12
ROWS           = ACTIVE_ROWS + 2
COLUMNS        = ACTIVE_COLUMNS + 2

# Left rails from the edge inwards. VSS flanks each pair so that P and M see
# the same neighbours, and the innermost VSS rail lies under the dummy column.
LEFT_RAILS = ["VSS", "S1IP", "S1IM", "VSS", "S1QP", "S1QM", "VSS"]
RAIL_WIDTH = 2000
RAIL_PITCH = 3000
VSS_RAIL   = (18000, 22000)
FIRST_MIM  = 20600               # x of the dummy column's MIM
COLUMN_PITCH = 28500

TRACK_WIDTH = 800
TRACK_PITCH = 1200
SHIELD      = 1200               # VSS track above the MIM of the row below
FIRST_TRACK = 2400
ROW_PITCH   = MIM_SIZE + FIRST_TRACK + 3 * TRACK_PITCH + TRACK_WIDTH + 2 * PLATE_RIM

TAB_DEPTH   = 1600               # dummy tie of TopMetal1 to Metal5, beyond the MIM
TAB_WIDTH   = 3000
STRAP_WIDTH = 2600               # TopMetal1 from a plate to its track
FINGER_WIDTH = 1200              # Metal4 from a bottom plate to its track

WIDTH  = 2 * FIRST_MIM + (COLUMNS - 1) * COLUMN_PITCH + MIM_SIZE
HEIGHT = 2 * TAB_DEPTH + (ROWS - 1) * ROW_PITCH + MIM_SIZE

# signal tracks of the four rows of one path
TRACK_ORDERS = [
    ["1P", "1M", "2M", "2P"],
    ["1M", "1P", "2P", "2M"],
    ["2P", "2M", "1P", "1M"],
    ["2M", "2P", "1M", "1P"],
]

LEFT_NETS  = ["S1IP", "S1IM", "S1QP", "S1QM"]
RIGHT_NETS = ["S2IP", "S2IM", "S2QP", "S2QM"]


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def role(row, column):
    """Top and bottom net of the unit at an active row and column.

    Rows 0 to 3 are drawn directly and rows 4 to 7 are their point images, so
    every half-capacitor is point-symmetric about the array's centre. In the
    base rows section 1 takes the even columns and section 2 their mirror
    images, so the array is mirror-symmetric with the sections exchanged.
    """
    if row >= ACTIVE_ROWS // 2:
        row, column = ACTIVE_ROWS - 1 - row, ACTIVE_COLUMNS - 1 - column
    if column % 2 == 0:
        section, slot = 1, column // 2
    else:
        section, slot = 2, (ACTIVE_COLUMNS - 1 - column) // 2
    path = "I" if row in (0, 2) else "Q"
    top_on_p = (slot % 2 == 0) != (row in (2, 3))
    p, m = f"S{section}{path}P", f"S{section}{path}M"
    return (p, m) if top_on_p else (m, p)


def channel_nets(row):
    """Signal tracks below an active row, from the row beneath upwards.

    Over the four rows of one path every net takes each track once, and each
    pairing of a section-1 net with a section-2 net is adjacent once, so the
    coupling between the sections cancels differentially.
    """
    path = "I" if row in (0, 2, 5, 7) else "Q"
    order = TRACK_ORDERS[(0, 2, 5, 7).index(row) if path == "I" else (1, 3, 4, 6).index(row)]
    return [f"S{name[0]}{path}{name[1]}" for name in order]


def mim_origin(row, column):
    return (FIRST_MIM + column * COLUMN_PITCH, TAB_DEPTH + row * ROW_PITCH)


def rail_spans():
    """Every rail as (net, left, right), both edges of the array."""
    spans = []
    for index, net in enumerate(LEFT_RAILS):
        left = index * RAIL_PITCH
        right = VSS_RAIL[1] if index == len(LEFT_RAILS) - 1 else left + RAIL_WIDTH
        spans.append((net, left, right))
        mirror = RIGHT_NETS[LEFT_NETS.index(net)] if net in LEFT_NETS else net
        spans.append((mirror, WIDTH - right, WIDTH - left))
    return spans


def rail_span(net):
    return next((left, right) for name, left, right in rail_spans() if name == net)


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def via_array(shapes, box, size, space):
    """Fill a box with square cuts, centred."""
    count_x = max(1, (box.width() + space) // (size + space))
    count_y = max(1, (box.height() + space) // (size + space))
    span_x = count_x * size + (count_x - 1) * space
    span_y = count_y * size + (count_y - 1) * space
    x0 = box.left + (box.width() - span_x) // 2
    y0 = box.bottom + (box.height() - span_y) // 2
    for i in range(count_x):
        for j in range(count_y):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            shapes.insert(db.Box(x, y, x + size, y + size))


def draw(layout):
    layer = {key: layout.layer(*key) for key in
             (METAL4, METAL4PIN, VIA4, METAL5, TOPVIA1, TOPMETAL1)}
    cell = layout.create_cell(CELL)
    # unit as a plain cell of this module, so no PCell variant name is shared
    variant = layout.create_cell("cmim", "SG13_dev", {"w": UNIT, "l": UNIT})
    unit = layout.create_cell("npf_cbb_unit")
    unit.copy_tree(variant)
    layout.delete_cell(variant.cell_index())

    def shapes(key):
        return cell.shapes(layer[key])

    def track_span(row, slot):
        bottom = mim_origin(row + 1, 0)[1] - ROW_PITCH + MIM_SIZE + FIRST_TRACK + slot * TRACK_PITCH
        return bottom, bottom + TRACK_WIDTH

    # units
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = mim_origin(row, column)
            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, y)))

    # active units: TopMetal1 strap and Metal4 finger at the column centre
    for row in range(ACTIVE_ROWS):
        nets = channel_nets(row)
        for column in range(ACTIVE_COLUMNS):
            top, bottom = role(row, column)
            x, y = mim_origin(row + 1, column + 1)
            centre = x + MIM_SIZE // 2

            low, high = track_span(row, nets.index(top))
            margin = (TRACK_WIDTH - TV1_SIZE) // 2
            via_row = db.Box(centre - STRAP_WIDTH // 2 + TV1_ENCLOSE, low + margin,
                             centre + STRAP_WIDTH // 2 - TV1_ENCLOSE, high - margin)
            via_array(shapes(TOPVIA1), via_row, TV1_SIZE, TV1_SPACE)
            shapes(TOPMETAL1).insert(db.Box(centre - STRAP_WIDTH // 2, via_row.bottom - TV1_ENCLOSE,
                                            centre + STRAP_WIDTH // 2, y + TOP_INSET + 1000))

            low, high = track_span(row, nets.index(bottom))
            finger = db.Box(centre - FINGER_WIDTH // 2, low, centre + FINGER_WIDTH // 2, y - 100)
            shapes(METAL4).insert(finger)
            via_array(shapes(VIA4), db.Box(finger.left, low, finger.right, high), VIA4_SIZE, VIA4_SPACE)
            via_array(shapes(VIA4), db.Box(finger.left, y - PLATE_RIM + 100, finger.right, y - 100),
                      VIA4_SIZE, VIA4_SPACE)

    # tracks, each from its rail to the far end of the active columns
    active_left = mim_origin(0, 1)[0]
    active_right = mim_origin(0, ACTIVE_COLUMNS)[0] + MIM_SIZE
    for row in range(ACTIVE_ROWS):
        for slot, net in enumerate(channel_nets(row)):
            low, high = track_span(row, slot)
            rail_left, rail_right = rail_span(net)
            if net in LEFT_NETS:
                track = db.Box(rail_left, low, active_right, high)
            else:
                track = db.Box(active_left, low, rail_right, high)
            shapes(METAL5).insert(track)
            via_array(shapes(VIA4), db.Box(rail_left + 200, low, rail_right - 200, high),
                      VIA4_SIZE, VIA4_SPACE)

    # VSS shield between each channel and the plates beneath it
    for row in range(ACTIVE_ROWS):
        low = track_span(row, 0)[0] - FIRST_TRACK + SHIELD
        high = low + TRACK_WIDTH
        shapes(METAL5).insert(db.Box(0, low, WIDTH, high))
        for net, left, right in rail_spans():
            if net == "VSS":
                via_array(shapes(VIA4), db.Box(left + 200, low, right - 200, high), VIA4_SIZE, VIA4_SPACE)

    # rails
    ports = {}
    for net, left, right in rail_spans():
        ports.setdefault(net, []).append((METAL4[0], METAL4[1], db.Box(left, 0, right, HEIGHT)))
    for net, boxes in ports.items():
        for _, _, box in boxes:
            shapes(METAL4).insert(box)
            shapes(METAL4PIN).insert(box)
            centre = box.center()
            shapes(METAL4PIN).insert(db.Text(net, db.Trans(centre.x, centre.y)))

    # dummies: both plates on VSS
    for row in range(ROWS):
        for column in range(COLUMNS):
            if 0 < row < ROWS - 1 and 0 < column < COLUMNS - 1:
                continue
            x, y = mim_origin(row, column)
            middle_x, middle_y = x + MIM_SIZE // 2, y + MIM_SIZE // 2
            if row == 0:
                tab = db.Box(middle_x - TAB_WIDTH // 2, y - TAB_DEPTH, middle_x + TAB_WIDTH // 2, y + 2000)
                cut = db.Box(tab.left, tab.bottom + 100, tab.right, tab.bottom + 100 + TV1_SIZE + 2 * TV1_ENCLOSE)
            elif row == ROWS - 1:
                tab = db.Box(middle_x - TAB_WIDTH // 2, y + MIM_SIZE - 2000, middle_x + TAB_WIDTH // 2,
                             y + MIM_SIZE + TAB_DEPTH)
                cut = db.Box(tab.left, tab.top - 100 - TV1_SIZE - 2 * TV1_ENCLOSE, tab.right, tab.top - 100)
            elif column == 0:
                tab = db.Box(x - TAB_DEPTH, middle_y - TAB_WIDTH // 2, x + 2000, middle_y + TAB_WIDTH // 2)
                cut = db.Box(tab.left + 100, tab.bottom, tab.left + 100 + TV1_SIZE + 2 * TV1_ENCLOSE, tab.top)
            else:
                tab = db.Box(x + MIM_SIZE - 2000, middle_y - TAB_WIDTH // 2, x + MIM_SIZE + TAB_DEPTH,
                             middle_y + TAB_WIDTH // 2)
                cut = db.Box(tab.right - 100 - TV1_SIZE - 2 * TV1_ENCLOSE, tab.bottom, tab.right - 100, tab.top)
            shapes(METAL5).insert(tab)
            shapes(TOPMETAL1).insert(tab)
            via_array(shapes(TOPVIA1), cut.enlarged(-TV1_ENCLOSE, -TV1_ENCLOSE), TV1_SIZE, TV1_SPACE)

            # bottom plate to the VSS rail, or to the next dummy of its row
            if column == 0 or column == COLUMNS - 1:
                rim = db.Box(x - PLATE_RIM + 100, y, x - 100, y + MIM_SIZE)
                if column == COLUMNS - 1:
                    rim = db.Box(x + MIM_SIZE + 100, y, x + MIM_SIZE + PLATE_RIM - 100, y + MIM_SIZE)
                via_array(shapes(VIA4), rim, VIA4_SIZE, VIA4_SPACE)
            if column < COLUMNS - 1 and (row == 0 or row == ROWS - 1):
                shapes(METAL5).insert(db.Box(x + MIM_SIZE, y, x + COLUMN_PITCH, y + MIM_SIZE))

    return cell, ports


if __name__ == "__main__":
    layout = new_layout()
    cell, ports = draw(layout)
    write_gds(layout, CELL)
    print(f"{CELL}: {WIDTH / 1000:.2f} x {HEIGHT / 1000:.2f} um")
