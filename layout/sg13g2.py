# ----------------------------------------------------------------------------
# sg13g2.py  SG13G2 layer numbers and kit PCell placement
# ----------------------------------------------------------------------------
import os
import sys

import pya

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
ACTIV          = (1, 0)
GATPOLY        = (5, 0)
CONT           = (6, 0)
NSD            = (7, 0)
PSD            = (14, 0)
SALBLOCK       = (28, 0)
NWELL          = (31, 0)
MIM            = (36, 0)
THICKGATEOX    = (44, 0)
EXTBLOCK       = (111, 0)
POLYRES        = (128, 0)
VMIM           = (129, 0)

METAL1         = (8, 0)
METAL1_PIN     = (8, 2)
METAL1_TEXT    = (8, 25)
VIA1           = (19, 0)
METAL2         = (10, 0)
METAL2_PIN     = (10, 2)
METAL2_TEXT    = (10, 25)
VIA2           = (29, 0)
METAL3         = (30, 0)
METAL3_PIN     = (30, 2)
METAL3_TEXT    = (30, 25)
VIA3           = (49, 0)
METAL4         = (50, 0)
METAL4_PIN     = (50, 2)
METAL4_TEXT    = (50, 25)
VIA4           = (66, 0)
METAL5         = (67, 0)
METAL5_PIN     = (67, 2)
METAL5_TEXT    = (67, 25)
TOPVIA1        = (125, 0)
TOPMETAL1      = (126, 0)
TOPMETAL1_PIN  = (126, 2)
TOPMETAL1_TEXT = (126, 25)

# pin and text purposes of each drawn metal
PIN  = {METAL1: METAL1_PIN, METAL2: METAL2_PIN, METAL3: METAL3_PIN,
        METAL4: METAL4_PIN, METAL5: METAL5_PIN, TOPMETAL1: TOPMETAL1_PIN}
TEXT = {METAL1: METAL1_TEXT, METAL2: METAL2_TEXT, METAL3: METAL3_TEXT,
        METAL4: METAL4_TEXT, METAL5: METAL5_TEXT, TOPMETAL1: TOPMETAL1_TEXT}

DBU = 0.001


# ----------------------------------------------------------------------------
# Kit PCell library
# ----------------------------------------------------------------------------
def library():
    """SG13_dev, imported from the kit when KLayout has not loaded it."""
    found = pya.Library.library_by_name("SG13_dev")
    if found is None:
        python = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path.append(python)
        sys.path.append(os.path.join(python, "pycell4klayout-api", "source", "python"))
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        found = pya.Library.library_by_name("SG13_dev")
    if found is None:
        raise RuntimeError("SG13_dev PCell library not found under PDK_ROOT")
    return found


def place(cell, pcell, x, y, rotation=0, mirror=False, **params):
    """Place a variant of kit PCell pcell in cell at (x, y) um.

    rotation is in degrees (0, 90, 180, 270), mirror flips about the x axis
    before rotating, and params are the PCell's own (w="6u", ng=2, ...).
    Returns the instance.
    """
    library()
    variant = cell.layout().create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise RuntimeError("SG13_dev has no PCell " + pcell)
    trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    return cell.insert(pya.DCellInstArray(variant.cell_index(), trans))


# ----------------------------------------------------------------------------
# Shapes on the 5 nm grid (um)
# ----------------------------------------------------------------------------
def um(value):
    return int(round(value * 200)) * 5


def rect(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                      um(max(x1, x2)), um(max(y1, y2))))


METALS = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
LAYERS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4}


def via(cell, bottom, top, x, y, columns=1, rows=1, grow=True):
    """Kit via stack, with each metal of it grown to the minimum area."""
    place(cell, "via_stack", x, y, b_layer=bottom, t_layer=top,
              vn_columns=columns, vn_rows=rows)
    for name in METALS[METALS.index(bottom):METALS.index(top) + 1] if grow else []:
        if name == "Metal1" and bottom == "GatPoly":
            rect(cell, METAL1, x - 0.25, y - 0.105, x + 0.25, y + 0.105)
        elif name in ("Metal2", "Metal3", "Metal4"):
            rect(cell, LAYERS[name], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def wire(cell, layer, x1, y1, x2, y2, width=0.2):
    half = width / 2
    rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half,
         max(x1, x2) + half, max(y1, y2) + half)


# ----------------------------------------------------------------------------
# Stand-alone GDS with port labels
# ----------------------------------------------------------------------------
def labelled(cell, ports):
    for name, (layer, datatype, box) in ports.items():
        text = TEXT[(layer, datatype)]
        cell.shapes(cell.layout().layer(*text)).insert(pya.Text(name, box.center().x, box.center().y))


def write(draw, target):
    """Stand-alone GDS of one block, its ports labelled, for checking the block alone."""
    layout = pya.Layout()
    layout.dbu = DBU
    cell, ports = draw(layout)
    labelled(cell, ports)
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    layout.write(target)
