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
rhigh = layout.create_cell("rhigh", "SG13_dev", {"w": "2u", "l": "28.6u", "b": 0})
cmim_hold = layout.create_cell("cmim", "SG13_dev", {"w": "58u", "l": "58u"})
cmim_decouple = layout.create_cell("cmim", "SG13_dev", {"w": "60u", "l": "60u"})
cmim_input = layout.create_cell("cmim", "SG13_dev", {"w": "50u", "l": "50u"})
cmim_lead = layout.create_cell("cmim", "SG13_dev", {"w": "13.5u", "l": "13.5u"})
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
# Row 1: C_b1, C_hd | C_hr, C_b2, mirrored about x = 0 with R_f between the
# hold pair, and C_b2 raised to leave room for C_f under it. Row 2: C_in on
# the RFIN side left of the HBT array, C_b3 on the right. Coordinates are the
# lower left corners of the MIM.

ROW1, ROW2 = 52.0, 122.0
place(cmim_decouple, -154.0, ROW1)   # C_b1
place(cmim_hold, -82.0, ROW1)        # C_hd
place(cmim_hold, 24.0, ROW1)         # C_hr
place(cmim_decouple, 94.0, ROW1 + 8.0)  # C_b2
place(cmim_input, -90.0, ROW2)       # C_in
place(cmim_decouple, 94.0, ROW2)     # C_b3

# bottom plates on VSS: row 1 joined on Metal5, C_b3 down to C_b2
rect("Metal5", -154.6, ROW1 - 0.6, 99.0, ROW1 + 2.0)
rect("Metal5", 96.0, ROW1, 99.0, ROW1 + 8.0)
rect("Metal5", 96.0, ROW1 + 60.0, 99.0, ROW2)
rect("Metal5", -160.0, 48.0, -152.0, ROW1)
via(VSS_LEFT, 48.5, "Metal2", "Metal5")


# RECTIFIER AND REFERENCE ARRAYS
# 24 Q_rect (A) and 24 Q_ref (B) units in a 6 x 8 checkerboard. The pattern
# is unchanged by a turn of 180 degrees about (0, ARRAY_Y), so both arrays
# share that centroid and a linear gradient in any direction cancels in
# V_DET - V_REF. Every row, every column and every edge of the block holds
# equal numbers of A and B, so the edge units match without dummy HBTs.
# Every unit has the same orientation and the same wiring.

PATTERN = ["ABABABAB", "BABABABA"] * 3   # bottom row first
ARRAY_ROWS, ARRAY_COLUMNS = len(PATTERN), len(PATTERN[0])
COLUMN_PITCH, ROW_PITCH = 7.5, 8.0
ARRAY_Y = 142.0
TRACK = 2.4           # emitter tracks above (er) and below (ef) each unit
ER_X, EF_X = -32.5, 32.5
JOG_Y = 115.0


def unit_xy(row, column):
    return ((column - (ARRAY_COLUMNS - 1) / 2) * COLUMN_PITCH,
            ARRAY_Y + (row - (ARRAY_ROWS - 1) / 2) * ROW_PITCH)


# active units: base and collector on a Metal1 bar, VB up a Metal2 column
for row, letters in enumerate(PATTERN):
    for column, letter in enumerate(letters):
        x, y = unit_xy(row, column)
        place(npn, x, y)
        bar = x + 1.6
        vwire("Metal1", bar, y - 1.14, y + 1.13, 0.4)
        hwire("Metal1", bar, x + 0.8, y - 1.14, 0.24)   # base
        hwire("Metal1", bar, x + 0.8, y + 1.13, 0.24)   # collector
        via(bar, y, "Metal1", "Metal2")

        track = y + TRACK if letter == "A" else y - TRACK
        via(x, y, "Metal2", "Metal3")
        vwire("Metal3", x, y, track)
        via(x, track, "Metal3", "Metal4")

# Emitter tracks on Metal4. er leaves every row to the left, where C_in is,
# and ef to the right, so the RF wiring stays on the left of the block.
for row, letters in enumerate(PATTERN):
    y = unit_xy(row, 0)[1]
    last_a = max(column for column, letter in enumerate(letters) if letter == "A")
    first_b = min(column for column, letter in enumerate(letters) if letter == "B")
    hwire("Metal4", ER_X, unit_xy(row, last_a)[0], y + TRACK)
    hwire("Metal4", unit_xy(row, first_b)[0], EF_X, y - TRACK)
vwire("Metal4", ER_X, JOG_Y, unit_xy(ARRAY_ROWS - 1, 0)[1] + TRACK, 1.0)
vwire("Metal4", EF_X, JOG_Y, unit_xy(ARRAY_ROWS - 1, 0)[1] - TRACK, 1.0)

# er to the bottom plate of C_in
rect("Metal5", -40.0, 139.5, ER_X + 0.5, 141.5)
via(ER_X, 140.5, "Metal4", "Metal5")

# VB column lines and the bus above the block
VB_BUS_Y = unit_xy(ARRAY_ROWS - 1, 0)[1] + 6.3
for column in range(ARRAY_COLUMNS):
    vwire("Metal2", unit_xy(0, column)[0] + 1.6, unit_xy(0, 0)[1], VB_BUS_Y)
hwire("Metal2", unit_xy(0, 0)[0] + 1.6, unit_xy(0, ARRAY_COLUMNS - 1)[0] + 1.6, VB_BUS_Y)

# Substrate ring: Metal1 on VSS just outside the block, with taps at every
# row and column, and down to the bottom plates of C_hd and C_hr
RING_LEFT, RING_RIGHT = unit_xy(0, 0)[0] - 4.3, unit_xy(0, ARRAY_COLUMNS - 1)[0] + 4.3
RING_BOTTOM, RING_TOP = unit_xy(0, 0)[1] - 4.5, unit_xy(ARRAY_ROWS - 1, 0)[1] + 4.8
hwire("Metal1", RING_LEFT, RING_RIGHT, RING_BOTTOM)
hwire("Metal1", RING_LEFT, RING_RIGHT, RING_TOP)
vwire("Metal1", RING_LEFT, RING_BOTTOM, RING_TOP)
vwire("Metal1", RING_RIGHT, RING_BOTTOM, RING_TOP)
for column in range(ARRAY_COLUMNS):
    x = unit_xy(0, column)[0]
    substrate_tap(x, RING_BOTTOM)
    substrate_tap(x, RING_TOP)
for row in range(ARRAY_ROWS):
    y = unit_xy(row, 0)[1]
    substrate_tap(RING_LEFT, y)
    substrate_tap(RING_RIGHT, y)

for x in (unit_xy(0, 0)[0], unit_xy(0, ARRAY_COLUMNS - 1)[0]):
    via(x, RING_BOTTOM, "Metal1", "Metal5")
    rect("Metal5", x - 0.75, ROW1 + 60.0, x + 0.75, RING_BOTTOM + 0.4)


# HOLD FILTERS
# R_f units in one row as d r r d between two rhigh dummies on VSS, so both
# pairs share one centre and see the same gradient and the same neighbours.
# Emitter ends up. C_hd and C_hr mirror each other about x = 0.

RF_Y = 66.0
RF_ROW = ["dummy", "d", "r", "r", "d", "dummy"]
RF_X = [(index - 2.5) * 3.0 for index in range(len(RF_ROW))]   # body centres
for x in RF_X:
    place(rhigh, x - 1.0, RF_Y)

LOW_HEAD, HIGH_HEAD = RF_Y - 0.28, RF_Y + 28.88
R_TOP, D_TOP = HIGH_HEAD + 1.3, HIGH_HEAD + 2.8
R_BOTTOM, D_BOTTOM = LOW_HEAD - 1.3, LOW_HEAD - 2.8
VREF_Y = LOW_HEAD - 4.3
D_X, R_X = RF_X[4], RF_X[3]

# r pair joined on Metal1, d pair bridged over it on Metal2
for x in (-R_X, R_X):
    vwire("Metal1", x, HIGH_HEAD, R_TOP, 0.8)
    vwire("Metal1", x, LOW_HEAD, R_BOTTOM, 0.8)
hwire("Metal1", -R_X, R_X, R_TOP, 0.6)
hwire("Metal1", -R_X, R_X, R_BOTTOM, 0.6)
for x in (-D_X, D_X):
    vwire("Metal1", x, HIGH_HEAD, D_TOP, 0.8)
    vwire("Metal1", x, LOW_HEAD, D_BOTTOM, 0.8)
    via(x, D_TOP, "Metal1", "Metal2")
    via(x, D_BOTTOM, "Metal1", "Metal2")
hwire("Metal2", -D_X, D_X, D_TOP)

# er and ef down from the array
via(-D_X, D_TOP, "Metal2", "Metal4")
hwire("Metal4", ER_X, -D_X, JOG_Y)
vwire("Metal4", -D_X, D_TOP, JOG_Y)
via(0.0, R_TOP, "Metal1", "Metal4")
hwire("Metal4", 0.0, EF_X, JOG_Y)
vwire("Metal4", 0.0, R_TOP, JOG_Y)

# dummies: both heads to the VSS strip under row 1
for x, side in ((RF_X[0], -1), (RF_X[-1], 1)):
    outer = x + 2.0 * side
    for head in (LOW_HEAD, HIGH_HEAD):
        hwire("Metal1", x, outer, head, 0.26)
    vwire("Metal1", outer, ROW1 + 1.0, HIGH_HEAD)
    via(outer, ROW1 + 1.0, "Metal1", "Metal5")

# lower heads to the C_hold top plates and the adder inputs
via(0.0, R_BOTTOM, "Metal1", "Metal3")
vwire("Metal3", 0.0, R_BOTTOM, VREF_Y)
hwire("Metal3", 0.0, 17.0, VREF_Y)
hwire("Metal2", -17.0, D_X, D_BOTTOM)
for landing, hold_y, bottom, track_y, exit_x in ((-17.0, D_BOTTOM, "Metal2", 44.5, VDET_X),
                                                 (17.0, VREF_Y, "Metal3", 43.0, VREF_X)):
    via(landing, hold_y, bottom, "TopMetal1")
    hwire("TopMetal1", landing, 25.0 if landing > 0 else -25.0, hold_y, 1.64)
    vwire("Metal3", landing, hold_y, track_y)
    via(landing, track_y, "Metal3", "Metal4")
    hwire("Metal4", landing, exit_x, track_y)
    via(exit_x, track_y, "Metal3", "Metal4")
    vwire("Metal3", exit_x, track_y, row_y("id" if landing < 0 else "ir"))


# VB DECOUPLING
# VB rises from the bus to a TopMetal1 track above the block and C_in, which
# reaches the top plates of C_b3 and C_b1. C_b3 passes it down to C_b2.

VB_TRACK_Y = 176.0
via(0.0, VB_BUS_Y, "Metal2", "TopMetal1")
vwire("TopMetal1", 0.0, VB_BUS_Y, VB_TRACK_Y, 3.0)
hwire("TopMetal1", -124.0, 124.0, VB_TRACK_Y, 3.0)
vwire("TopMetal1", -124.0, ROW1 + 59.0, VB_TRACK_Y, 3.0)
rect("TopMetal1", 119.0, ROW1 + 59.0, 129.0, ROW2 + 1.0)


# FEEDBACK LEAD
# C_f sits just above the right end of the adder, where inn leaves the array,
# so the op-amp's high-impedance input gains only a short riser. va is driven
# and can take the long run from the left end to the bottom plate.

CF_X, CF_Y = 145.5, 43.6
place(cmim_lead, CF_X, CF_Y)

# inn from the gr1 end of its jump up to the top plate
INN_TURN_Y = 42.0
via(R_RIGHT, row_y("gr1"), "Metal2", "Metal3")
vwire("Metal3", R_RIGHT, row_y("gr1"), INN_TURN_Y)
via(R_RIGHT, INN_TURN_Y, "Metal3", "TopMetal1")
vwire("TopMetal1", R_RIGHT, INN_TURN_Y, CF_Y + 2.0, 1.64)

# va across on Metal2 between the adder and row 1, below the Metal4 tracks of
# vdet and vref rather than beside them
VA_Y = 50.0
vwire("Metal3", VA_X, row_y("gr5"), VA_Y)
via(VA_X, VA_Y, "Metal2", "Metal3")
hwire("Metal2", VA_X, CF_X - 1.5, VA_Y)
via(CF_X - 1.5, VA_Y, "Metal2", "Metal5")
hwire("Metal5", CF_X - 1.5, CF_X, VA_Y)


# PORTS

label("TopMetal1", "rfin", -65.0, ROW2 + 25.0)
label("Metal2", "vb", 10.0, VB_BUS_Y)
label("Metal4", "er", ER_X, ARRAY_Y)
label("Metal4", "ef", EF_X, ARRAY_Y)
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
