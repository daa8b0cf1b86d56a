import os
import sys
from pathlib import Path

import klayout.db as db

# IHP's PCells import pya, which klayout.db stands in for outside the GUI
sys.modules["pya"] = db
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path += [str(KIT / "libs.tech/klayout/python"),
             str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "detector_core.gds"

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("detector_core")


# DRAWING

def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(layer, x1, x2, y, width=0.5):
    rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width=0.5):
    rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def via(x, y, bottom, upper):
    """Via stack from metal bottom to metal upper, centred on (x, y)."""
    first, last = METALS.index(bottom), METALS.index(upper)
    for level in range(first, last + 1):
        pad = 1.64 if METALS[level] == "TopMetal1" else 0.8
        rect(METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for level in range(first, last):
        cut = CUTS[level]
        if cut == "TopVia1":
            rect(cut, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            continue
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                rect(cut, x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    pin = layout.layer(number, 2)
    top.shapes(pin).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def place(cell, x, y, angle=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, angle, False, x, y)))


# DEVICES
# The kit's npn generators give GDS that the DRC deck refuses, so the fixed
# npn13G2 cell is copied from sg13g2_pr.gds. Each PCell size is made once.

kit_cells = db.Layout()
kit_cells.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit_cells.cell("npn13G2"))

rppd = layout.create_cell("rppd", "SG13_dev", {"w": "2u", "l": "309.1u", "b": 0})
rhigh = layout.create_cell("rhigh", "SG13_dev", {"w": "2u", "l": "14.3u", "b": 0})
cmim_hold = layout.create_cell("cmim", "SG13_dev", {"w": "58u", "l": "58u"})
cmim_decouple = layout.create_cell("cmim", "SG13_dev", {"w": "60u", "l": "60u"})
cmim_input = layout.create_cell("cmim", "SG13_dev", {"w": "50u", "l": "50u"})
ptap = layout.create_cell("ptap1", "SG13_dev", {})


def substrate_tap(x, y):
    place(ptap, x - 0.39, y - 0.39)
    rect("Metal1", x - 0.4, y - 0.4, x + 0.4, y + 0.4)


# ADDER RESISTORS
# Fourteen equal rppd rows, pitch 3 um, bodies from x = -154.55 to +154.55.
# The _d and _r chains alternate row by row, so a gradient across the array
# moves both gains alike, and a dummy on VSS at each end gives the outer rows
# the same neighbours as the inner ones. Rows are rotated so that the PCell's
# first head is on the left.

LENGTH = 309.1
PITCH = 3.0
LEFT, RIGHT = -LENGTH / 2, LENGTH / 2
ROWS = ["dummy", "id", "ir", "gd1", "gr1", "gd2", "gr2", "gd3", "gr3", "gd4", "gr4", "gd5", "gr5", "dummy"]


def row_y(name, occurrence=0):
    index = [i for i, row in enumerate(ROWS) if row == name][occurrence]
    return index * PITCH + 1.0


for index in range(len(ROWS)):
    place(rppd, LEFT, index * PITCH + 2.0, 270)

# Left ends: d jumps on the inner Metal2 track, r jumps on the outer one,
# then the VSS bar and the exits of vdet, vref and va
D_LEFT, R_LEFT, VSS_LEFT = LEFT - 2.0, LEFT - 3.5, LEFT - 5.0
VDET_X, VREF_X, VA_X = LEFT - 7.0, LEFT - 8.5, LEFT - 10.0
D_RIGHT, R_RIGHT, VSS_RIGHT = RIGHT + 2.0, RIGHT + 3.5, RIGHT + 5.0


def left_stub(y, x):
    hwire("Metal1", LEFT - 0.5, x, y, 0.6)


def right_stub(y, x):
    hwire("Metal1", RIGHT + 0.5, x, y, 0.6)


def jump(x, y1, y2):
    via(x, y1, "Metal1", "Metal2")
    via(x, y2, "Metal1", "Metal2")
    vwire("Metal2", x, y1, y2)


# left-end nets: gd1, gr1, gd3, gr3 join pairs of rows
for first, second, x in (("gd1", "gd2", D_LEFT), ("gr1", "gr2", R_LEFT),
                         ("gd3", "gd4", D_LEFT), ("gr3", "gr4", R_LEFT)):
    y1, y2 = row_y(first), row_y(second)
    left_stub(y1, x)
    left_stub(y2, x)
    jump(x, y1, y2)

# right-end nets: inp, inn, gd2, gr2, gd4, gr4
for first, second, x in (("id", "gd1", D_RIGHT), ("ir", "gr1", R_RIGHT),
                         ("gd2", "gd3", D_RIGHT), ("gr2", "gr3", R_RIGHT),
                         ("gd4", "gd5", D_RIGHT), ("gr4", "gr5", R_RIGHT)):
    y1, y2 = row_y(first), row_y(second)
    right_stub(y1, x)
    right_stub(y2, x)
    jump(x, y1, y2)

# VSS rows: both dummies, and the far end of R_gd5
for y in (row_y("dummy", 0), row_y("dummy", 1), row_y("gd5")):
    left_stub(y, VSS_LEFT)
    via(VSS_LEFT, y, "Metal1", "Metal2")
for y in (row_y("dummy", 0), row_y("dummy", 1)):
    right_stub(y, VSS_RIGHT)
    via(VSS_RIGHT, y, "Metal1", "Metal2")

# vdet, vref and va leave on Metal3
for name, x in (("id", VDET_X), ("ir", VREF_X), ("gr5", VA_X)):
    left_stub(row_y(name), x)
    via(x, row_y(name), "Metal1", "Metal3")

# VSS rail under the array, with substrate taps
RAIL_Y = -3.0
hwire("Metal2", VSS_LEFT, VSS_RIGHT, RAIL_Y, 1.5)
vwire("Metal2", VSS_LEFT, RAIL_Y, 48.5, 1.0)
vwire("Metal2", VSS_RIGHT, RAIL_Y, row_y("dummy", 1), 1.0)
for x in range(-150, 151, 50):
    substrate_tap(x, RAIL_Y)
    via(x, RAIL_Y, "Metal1", "Metal2")


# CAPACITORS
# Row 1: C_br2, C_hd | C_hr, C_bf. Row 2 on the RFIN side: C_br1, and C_in
# just above Q_rect. The RF parts stay left of the axis, away from Q_ref's
# C_bf. Coordinates are the lower left corners of the MIM.

ROW1, ROW2 = 52.0, 122.0
place(cmim_decouple, -154.0, ROW1)   # C_br2
place(cmim_hold, -82.0, ROW1)        # C_hd
place(cmim_hold, 24.0, ROW1)         # C_hr
place(cmim_decouple, 94.0, ROW1)     # C_bf
place(cmim_decouple, -122.0, ROW2)   # C_br1
place(cmim_input, -56.0, ROW2)       # C_in

# bottom plates on VSS: row 1 joined on Metal5, C_br1 down to C_br2
rect("Metal5", -154.6, ROW1 - 0.6, 154.6, ROW1 + 2.0)
rect("Metal5", -122.6, ROW1 + 60.0, -120.0, ROW2)
rect("Metal5", -160.0, 48.0, -152.0, ROW1)
via(VSS_LEFT, 48.5, "Metal2", "Metal5")


# RECTIFIER AND REFERENCE
# Q_rect and Q_ref in one orientation, 7.5 um apart about the axis x = 0,
# between two dummies, so that their V_BE cancel in V_DET - V_REF. Each
# device's base and collector meet on a Metal1 bar on its outer side.

HBT_Y = 90.0
Q_RECT, Q_REF = -3.75, 3.75
DUMMIES = (-11.25, 11.25)
for x in (DUMMIES[0], Q_RECT, Q_REF, DUMMIES[1]):
    place(npn, x, HBT_Y)


def diode_bar(x, side, top_y):
    bar = x + 1.6 * side
    vwire("Metal1", bar, HBT_Y - 1.14, top_y, 0.4)
    hwire("Metal1", bar, x + 0.8 * side, HBT_Y - 1.14, 0.24)   # base
    hwire("Metal1", bar, x + 0.8 * side, HBT_Y + 1.13, 0.24)   # collector
    return bar


for x, side in ((Q_RECT, -1), (Q_REF, 1)):
    bar = diode_bar(x, side, HBT_Y + 6.0)
    via(bar, HBT_Y + 6.0, "Metal1", "Metal4")

# dummies: emitter joined to base and collector, all on VSS
for x in DUMMIES:
    side = 1 if x > 0 else -1
    bar = diode_bar(x, side, HBT_Y + 1.13)
    rect("Metal1", x - 0.35, HBT_Y - 1.1, x + 0.35, HBT_Y + 1.1)
    vwire("Metal1", bar, HBT_Y - 5.4, HBT_Y - 1.14, 0.4)
    substrate_tap(x, HBT_Y - 5.4)
    hwire("Metal1", bar, x, HBT_Y - 5.4, 0.5)
    via(bar, HBT_Y - 5.4, "Metal1", "Metal3")
    vwire("Metal3", bar, HBT_Y - 5.4, ROW1 + 1.0)
    via(bar, ROW1 + 1.0, "Metal3", "Metal5")


# HOLD FILTERS
# R_f and C_hold mirrored about the axis, so that both R_f C_hold poles and
# tempcos match. Emitter ends up.

RF_Y = 62.0
R_FD, R_FR = -6.0, 6.0
place(rhigh, R_FD - 1.0, RF_Y)
place(rhigh, R_FR - 1.0, RF_Y)

# emitters down to the upper heads of R_f
for emitter, resistor in ((Q_RECT, R_FD), (Q_REF, R_FR)):
    via(emitter, HBT_Y, "Metal2", "Metal3")
    vwire("Metal3", emitter, HBT_Y, 78.5)
    hwire("Metal3", emitter, resistor, 78.5)
    vwire("Metal1", resistor, RF_Y + 14.5, 78.5, 0.8)
    via(resistor, 78.5, "Metal1", "Metal3")

# lower heads to the C_hold top plates and the adder inputs
HOLD_Y = 59.0
for resistor, landing, track_y, exit_x in ((R_FD, -17.0, 44.5, VDET_X), (R_FR, 17.0, 43.0, VREF_X)):
    vwire("Metal1", resistor, RF_Y - 0.3, HOLD_Y, 0.8)
    via(resistor, HOLD_Y, "Metal1", "Metal2")
    hwire("Metal2", resistor, landing, HOLD_Y)
    via(landing, HOLD_Y, "Metal2", "TopMetal1")
    hwire("TopMetal1", landing, 25.0 if landing > 0 else -25.0, HOLD_Y, 1.64)
    vwire("Metal3", landing, HOLD_Y, track_y)
    via(landing, track_y, "Metal3", "Metal4")
    hwire("Metal4", landing, exit_x, track_y)
    via(exit_x, track_y, "Metal3", "Metal4")
    vwire("Metal3", exit_x, track_y, row_y("id" if landing < 0 else "ir"))


# VB AND RF INPUT
# VB leaves each diode bar on Metal4 at y = 96 for the top plates of its
# decoupling capacitors, and the rectifier's emitter runs up to C_in.

VB_Y = HBT_Y + 6.0
for bar, landing_x, landing_y in ((Q_RECT - 1.6, -59.0, 128.0), (Q_REF + 1.6, 124.0, 117.0)):
    hwire("Metal4", bar, landing_x, VB_Y, 3.0)
    vwire("Metal4", landing_x, VB_Y, landing_y, 3.0)
    via(landing_x, landing_y, "Metal4", "TopMetal1")
hwire("TopMetal1", -63.0, -59.0, 128.0, 3.0)      # C_br1
rect("TopMetal1", -118.0, 111.0, -108.0, 123.0)   # C_br2 to C_br1
rect("TopMetal1", 119.0, 111.0, 129.0, 118.0)     # C_bf

vwire("Metal3", Q_RECT, HBT_Y, 117.0, 1.0)
via(Q_RECT, 117.0, "Metal3", "Metal4")
hwire("Metal4", Q_RECT, -10.0, 117.0, 2.0)
via(-10.0, 117.0, "Metal4", "Metal5")
rect("Metal5", -11.0, 116.6, -9.0, ROW2)


# PORTS

label("TopMetal1", "rfin", -31.0, 147.0)
label("Metal4", "vbr", -40.0, VB_Y)
label("Metal4", "vbf", 40.0, VB_Y)
label("Metal3", "er", Q_RECT, 100.0)
label("Metal3", "ef", Q_REF, 80.0)
label("Metal2", "inp", D_RIGHT, row_y("id") + 1.5)
label("Metal2", "inn", R_RIGHT, row_y("ir") + 1.5)
vwire("Metal3", VA_X, row_y("gr5"), -6.0)
label("Metal3", "va", VA_X, -5.5)
label("Metal2", "vss", 0.0, RAIL_Y)

# no timestamps, so that equal scripts give equal files
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT), options)
