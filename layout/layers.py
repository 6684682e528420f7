# ==============================================================================
# layers.py      SG13G2 layer numbers and GDS writer
# ==============================================================================

import os

import klayout.db as db

# ------------------------------------------------------------------------------
# Drawing layers (layer, datatype)
# ------------------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2   = (133, 0)
TOPMETAL2 = (134, 0)
BOUNDARY  = (189, 4)

# pin and label datatypes on every metal
PIN  = 2
TEXT = 25

METAL = [None, METAL1, METAL2, METAL3, METAL4, METAL5]
VIA   = [None, VIA1, VIA2, VIA3, VIA4]

METAL_STACK = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
METAL_NAME  = dict(zip(METAL_STACK, ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                                     "TopMetal1", "TopMetal2"]))


def pin_of(layer):
    return (layer[0], PIN)


def text_of(layer):
    return (layer[0], TEXT)


# ------------------------------------------------------------------------------
# Layout and GDS
# ------------------------------------------------------------------------------

def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def write_gds(layout, name):
    """Writes build/gds/NAME.gds under the project root and returns its path."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    path = os.path.join(root, "build", "gds", f"{name}.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    return path
