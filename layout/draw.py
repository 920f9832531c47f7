# ----------------------------------------------------------------------------
# draw.py    shapes, vias and kit PCells for the layout scripts
# ----------------------------------------------------------------------------
import os
import sys

import pya

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python"))
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

BUILD = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout")

# ============================================================================
# Layers
# ============================================================================

layout = pya.Layout()
layout.dbu = 0.001
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "extb": (111, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "m1.text": (8, 25), "m2.text": (10, 25), "m3.text": (30, 25), "m4.text": (50, 25),
}
L = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pcells = {}

# ============================================================================
# Shapes and PCells
# ============================================================================


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, text, x, y):
    cell.shapes(L[layer + ".text"]).insert(pya.DText(text, x, y))


def pcell(name, size):
    key = (name, tuple(sorted(size.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", dict(size))
        if cell is None or cell.bbox().empty():
            raise RuntimeError(f"SG13_dev gave no {name} for {size}")
        pcells[key] = cell
    return pcells[key]


def place(cell, child, x, y, rotation=0, mirror=False):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, mirror, x, y)))


def mid(span):
    return (span[0] + span[1]) / 2


def finger(size):
    """Finger width of a MOS, or the width of a resistor, in um."""
    return float(size["w"].rstrip("u")) / int(size.get("ng", "1"))


# ============================================================================
# Cuts and contacts
# ============================================================================

def cut(cell, layer, x, y):
    box(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via_array(cell, layer, x1, y1, x2, y2):
    # cuts 0.19 wide at a 0.48 pitch, keeping 0.1 um from the edges given
    nx = max(1, int((x2 - x1 - 0.39) / 0.48) + 1)
    ny = max(1, int((y2 - y1 - 0.39) / 0.48) + 1)
    x0 = (x1 + x2) / 2 - 0.24 * (nx - 1)
    y0 = (y1 + y2) / 2 - 0.24 * (ny - 1)
    for i in range(nx):
        for j in range(ny):
            cut(cell, layer, round(x0 + 0.48 * i, 3), round(y0 + 0.48 * j, 3))


def gate_contact(cell, x, y):
    box(cell, "poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def m1_to_m2(cell, x, y):
    cut(cell, "via1", x, y)
    box(cell, "m2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def m1_to_m4(cell, x, y):
    m1_to_m2(cell, x, y)
    cut(cell, "via2", x, y)
    box(cell, "m3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    cut(cell, "via3", x, y)


def jog(cell, x, y_top, y_bottom):
    box(cell, "m3", x - 0.13, y_bottom - 0.145, x + 0.13, y_top + 0.145)
    cut(cell, "via2", x, y_top)
    cut(cell, "via2", x, y_bottom)


# ============================================================================
# Output
# ============================================================================

def write(top, name):
    path = os.path.join(BUILD, name + ".gds")
    os.makedirs(BUILD, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    size = top.dbbox()
    print(f"wrote {os.path.relpath(path)}: {top.name}, {size.width():.2f} x {size.height():.2f} um, "
          f"{size.width() * size.height():.1f} um2")
