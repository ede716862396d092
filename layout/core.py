#=====================================================================
# core.py  drawn core: npn13G2 array, PMOS units, DEM and sense gates
#=====================================================================
# klayout -zz -r layout/core.py -rd out=build/layout/core.gds
# (KLAYOUT_PATH must hold the kit's klayout folder for the SG13_dev PCells.)

import os

import klayout.db as db

KIT_GDS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
OUT = globals().get("out") or "build/layout/core.gds"

#--- layers ----------------------------------------------------------
ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
CONT, METAL1, VIA1, METAL2 = (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4 = (29, 0), (30, 0), (49, 0), (50, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

#--- array: 6 x 6 npn13G2, rings shared -------------------------------
# A, B: the QA and QB devices of the 4 x 4 centre (ABBA rows, centroid of
# both at the array's centre); D: the dummy ring.
PATTERN = ["DDDDDD",
           "DABBAD",
           "DBAABD",
           "DBAABD",
           "DABBAD",
           "DDDDDD"]
PITCH_X, PITCH_Y = 5.80, 6.21         # kit cell's Activ ring shared with each neighbour
ORIGIN_X, ORIGIN_Y = 3.15, 3.13       # outer ring edge at (0, 0)

# row tracks on Metal2, offsets from the emitter centre of each row; narrow
# and 0.6 um apart, since their capacitance slows the 1-unit side's recovery
FORCE_Y = {"A": 1.75, "B": 2.55}      # to the collector strips
SENSE_Y = {"A": -1.55, "B": -2.35}    # to the base strips
TRACK = 0.2

# collectors beside the array (Metal3, vertical)
FORCE_X = {"A": -2.50, "B": -1.50}
SENSE_X = {"A": 37.40, "B": 38.40}    # clear of unit 8's qb via

#--- rows above the array ---------------------------------------------
CHANNEL_Y = {"A": 40.60, "B": 39.60}  # qa above qb, Metal3
PTAP_Y = (41.55, 46.00)               # substrate ring around the NMOS, lower and upper strip
NMOS_Y = 43.80                        # bottom of the NMOS gates
NWELL_BOTTOM = 46.70
NTAP_Y = (47.25, 55.65)               # n-well ring around the PMOS, lower and upper strip
PMOS_Y = 48.50                        # bottom of the PMOS gates
UNIT_Y = 50.10                        # bottom of the unit sources
TOP = 56.90

COLUMN_PITCH = 4.50                   # a 3 um unit and its neighbour's gate contact
COLUMN_X0 = 17.65 - 5 * COLUMN_PITCH  # units 0..8 centred over the array
GATE_LINE = 1.60                      # dem lines at +-1.6 um from a column's centre

um = 1000


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(
        db.Box(round(min(x1, x2) * um), round(min(y1, y2) * um), round(max(x1, x2) * um), round(max(y1, y2) * um)))


def hwire(cell, layer, x1, x2, y, width):
    box(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width):
    box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, round(x * um), round(y * um)))


def pad(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


# Metal2 and up need 0.39 um pads for their minimum area (M2.d).
def via1(cell, x, y):
    pad(cell, METAL1, x, y, 0.155)
    pad(cell, VIA1, x, y, 0.095)
    pad(cell, METAL2, x, y, 0.195)


def via2(cell, x, y):
    pad(cell, METAL2, x, y, 0.195)
    pad(cell, VIA2, x, y, 0.095)
    pad(cell, METAL3, x, y, 0.195)


def via3(cell, x, y):
    pad(cell, METAL3, x, y, 0.195)
    pad(cell, VIA3, x, y, 0.095)
    pad(cell, METAL4, x, y, 0.195)


def contacts(cell, x1, y1, x2, y2, pitch=0.5):
    """A row or column of contacts centred on a strip."""
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = max(1, int((length - 0.3) / pitch) + 1)
    start = ((x1 + x2) if horizontal else (y1 + y2)) / 2 - (count - 1) * pitch / 2
    for n in range(count):
        at = start + n * pitch
        x, y = (at, (y1 + y2) / 2) if horizontal else ((x1 + x2) / 2, at)
        box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def gate_contact(cell, x, y):
    box(cell, GATPOLY, x - 0.18, y - 0.18, x + 0.18, y + 0.18)
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, METAL1, x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def place(cell, child, x, y, rotation=0):
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, False, round(x * um), round(y * um))))


layout = db.Layout()
layout.dbu = 0.001
core = layout.create_cell("core")

kit = db.Layout()
kit.read(KIT_GDS)
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


def mos(kind, width, length):
    return layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": "1"})


#=====================================================================
# npn13G2 array
#=====================================================================
def center(column, row):
    return ORIGIN_X + column * PITCH_X, ORIGIN_Y + row * PITCH_Y


mesh_x = [ORIGIN_X - 2.90 + k * PITCH_X for k in range(7)]
mesh_y = [ORIGIN_Y - 2.88 + k * PITCH_Y for k in range(7)]

for row, line in enumerate(PATTERN):
    for column, role in enumerate(line):
        x, y = center(column, row)
        place(core, npn, x, y)

        # base tied to collector beside the emitter
        box(core, METAL1, x + 0.90, y + 1.02, x + 1.50, y + 1.26)
        box(core, METAL1, x + 0.90, y - 1.25, x + 1.50, y - 1.01)
        box(core, METAL1, x + 1.20, y - 1.25, x + 1.50, y + 1.26)

        if role == "D":
            vwire(core, METAL1, x, y + 1.02, mesh_y[row + 1], 0.31)
            continue
        # force at the collector strip, sense at the base strip
        vwire(core, METAL1, x, y + 1.02, y + FORCE_Y[role] + 0.155, 0.31)
        via1(core, x, y + FORCE_Y[role])
        vwire(core, METAL1, x, y - 1.01, y + SENSE_Y[role] - 0.155, 0.31)
        via1(core, x, y + SENSE_Y[role])

#--- substrate mesh on the shared rings --------------------------------
left, right, bottom, top = mesh_x[0], mesh_x[-1], mesh_y[0], mesh_y[-1]
for x in mesh_x:
    vwire(core, METAL1, x, bottom - 0.18, top + 0.18, 0.36)
for y in mesh_y:
    hwire(core, METAL1, left - 0.18, right + 0.18, y, 0.36)
for k, x in enumerate(mesh_x):
    for m, y in enumerate(mesh_y):
        box(core, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        if m < 6:
            contacts(core, x - 0.08, y + 0.6, x + 0.08, mesh_y[m + 1] - 0.6, pitch=1.0)
        if k < 6:
            contacts(core, x + 0.6, y - 0.08, mesh_x[k + 1] - 0.6, y + 0.08, pitch=1.0)

#--- emitters: one Metal2 strip a row, tied to the mesh ------------------
for row in range(6):
    _, y = center(0, row)
    hwire(core, METAL2, left - 0.2, right + 0.2, y, 0.8)
    for x in mesh_x:
        via1(core, x, y)

#--- row tracks and collectors -------------------------------------------
active_rows = [row for row, line in enumerate(PATTERN) if set(line) - {"D"}]
for role in "AB":
    for row in active_rows:
        _, y = center(0, row)
        hwire(core, METAL2, FORCE_X[role] - 0.2, right, y + FORCE_Y[role], TRACK)
        via2(core, FORCE_X[role], y + FORCE_Y[role])
        hwire(core, METAL2, left, SENSE_X[role] + 0.2, y + SENSE_Y[role], TRACK)
        via2(core, SENSE_X[role], y + SENSE_Y[role])
    lowest = center(0, active_rows[0])[1]
    vwire(core, METAL3, FORCE_X[role], lowest + FORCE_Y[role] - 0.2, CHANNEL_Y[role] + 0.15, 0.3)
    vwire(core, METAL3, SENSE_X[role], lowest + SENSE_Y[role] - 0.2, CHANNEL_Y[role] + 0.15, 0.3)

#=====================================================================
# PMOS units and gates
#=====================================================================
# Column j: 0 and 10 dummy units, 1..9 units 0..8 with their DEM gates,
# 11 and 12 the sense gates onto vbe0 and vbe1. Each gate column holds a
# left PMOS and NMOS to qa and a right pair to qb around a shared centre
# node; the gate lines sit at -1.6 um (left) and +1.6 um (right).
unit = mos("pmos", 3.0, 4.0)                 # 3 I_u, as spice/core.sp
dem_p, dem_n = mos("pmos", 0.5, 0.13), mos("nmos", 0.5, 0.13)
sense_p, sense_n = mos("pmos", 2.0, 0.13), mos("nmos", 1.0, 0.13)

columns = [("dummy", None)] + [("unit", i) for i in range(9)] + [("dummy", None), ("sense", 0), ("sense", 1)]
column_x = [COLUMN_X0 + j * COLUMN_PITCH for j in range(len(columns))]
west, east = column_x[0] - 4.0, column_x[-1] + 2.8

#--- guard rings ----------------------------------------------------------
# Tie rings around the NMOS (substrate, vss) and in the n-well around the
# PMOS (vdd). Their inner strips keep the Activ whole but leave Metal1 open
# where a column's centre strap crosses.
def tie_ring(bottom, top, p_type, broken, gaps):
    for y in (bottom, top):
        box(core, ACTIV, west + 0.3, y - 0.25, east - 0.3, y + 0.25)
        edges = [west + 0.3] + [edge for gap in gaps if y == broken for edge in gap] + [east - 0.3]
        for x1, x2 in zip(edges[::2], edges[1::2]):
            hwire(core, METAL1, x1, x2, y, 0.36)
            contacts(core, x1 + 0.1, y - 0.08, x2 - 0.1, y + 0.08)
    for x in (west + 0.55, east - 0.55):
        box(core, ACTIV, x - 0.25, bottom - 0.25, x + 0.25, top + 0.25)
        vwire(core, METAL1, x, bottom - 0.18, top + 0.18, 0.36)
        contacts(core, x - 0.08, bottom + 0.6, x + 0.08, top - 0.6)
    if p_type:
        for y in (bottom, top):
            box(core, PSD, west + 0.1, y - 0.45, east - 0.1, y + 0.45)
        for x in (west + 0.55, east - 0.55):
            box(core, PSD, x - 0.45, bottom - 0.45, x + 0.45, top + 0.45)


crossings = [(column_x[j] - 0.45, column_x[j] + 0.45) for j, (kind, _) in enumerate(columns) if kind != "dummy"]
box(core, NWELL, west, NWELL_BOTTOM, east, NTAP_Y[1] + 0.55)
tie_ring(*NTAP_Y, False, NTAP_Y[0], crossings)
hwire(core, METAL1, west + 0.3, east - 0.3, NTAP_Y[1], 0.7)
label(core, METAL1, "vdd", west + 0.6, NTAP_Y[1])

tie_ring(*PTAP_Y, True, PTAP_Y[1], crossings)
hwire(core, METAL1, west + 0.3, east - 0.3, PTAP_Y[0], 0.7)
label(core, METAL1, "vss", west + 0.6, PTAP_Y[0])
for x in mesh_x[1:-1]:
    vwire(core, METAL1, x, top, PTAP_Y[0], 0.6)

#--- units ----------------------------------------------------------------
# Turned by 90 degrees: drain at the bottom, source at the top, gate
# contact on the right at mid-length.
gate_y = UNIT_Y + 2.34
for j, (kind, index) in enumerate(columns):
    x = column_x[j]
    if kind == "sense":
        continue
    place(core, unit, x + 0.5, UNIT_Y, rotation=1)
    box(core, GATPOLY, x + 0.5, gate_y - 0.18, x + 1.25, gate_y + 0.18)
    gate_contact(core, x + 1.07, gate_y)
    vwire(core, METAL1, x, UNIT_Y + 4.45, NTAP_Y[1], 0.6)
    if kind == "dummy":
        box(core, METAL1, x - 0.5, UNIT_Y + 0.07, x + 1.22, UNIT_Y + 0.23)
        vwire(core, METAL1, x + 1.07, UNIT_Y + 0.07, NTAP_Y[1], 0.3)
hwire(core, METAL1, column_x[1], column_x[9] + 1.07, gate_y, 0.3)
via1(core, column_x[1] + 1.07, gate_y)
vwire(core, METAL2, column_x[1] + 1.07, gate_y, TOP, 0.3)
label(core, METAL2, "vbp", column_x[1] + 1.07, TOP - 0.2)

#--- gate columns -----------------------------------------------------------
def gate_column(x, p_cell, n_cell, p_height, n_height, left_line, right_line):
    """Left pair to qa, right pair to qb, centre strap between them.
    Left PMOS and right NMOS take the left line, the other two the right."""
    for y, cell, height in ((PMOS_Y, p_cell, p_height), (NMOS_Y, n_cell, n_height)):
        place(core, cell, x - 1.11, y)
        place(core, cell, x + 0.30, y)
        box(core, METAL1, x - 0.53, y, x + 0.53, y + height)
        for side in (-1, 1):
            vwire(core, METAL1, x + side * 0.96, y, y + height + 0.35, 0.16)
            via1(core, x + side * 0.96, y + height + 0.35)
    box(core, PSD, x - 1.29, PMOS_Y - 0.30, x + 1.29, PMOS_Y + p_height + 0.30)
    vwire(core, METAL1, x, NMOS_Y + n_height, PMOS_Y, 0.4)

    # qa, qb down to the channel
    vwire(core, METAL2, x - 0.96, CHANNEL_Y["A"], PMOS_Y + p_height + 0.35, TRACK)
    vwire(core, METAL2, x + 0.96, CHANNEL_Y["B"], PMOS_Y + p_height + 0.35, TRACK)
    via2(core, x - 0.96, CHANNEL_Y["A"])
    via2(core, x + 0.96, CHANNEL_Y["B"])

    # gate contacts: PMOS below their gates, NMOS on two levels
    pmos_gate, nmos_left, nmos_right = PMOS_Y - 0.45, NMOS_Y - 0.45, NMOS_Y - 1.15
    for side, y in ((-1, pmos_gate), (1, pmos_gate), (-1, nmos_left), (1, nmos_right)):
        base = PMOS_Y if y == pmos_gate else NMOS_Y
        vwire(core, GATPOLY, x + side * 0.705, y, base, 0.13)
        gate_contact(core, x + side * 0.705, y)
    hwire(core, METAL1, x - GATE_LINE, x - 0.705, pmos_gate, 0.31)
    hwire(core, METAL1, x + 0.705, x + GATE_LINE, pmos_gate, 0.31)
    hwire(core, METAL1, x - 0.705, x + GATE_LINE, nmos_left, 0.31)
    hwire(core, METAL1, x - GATE_LINE, x + 0.705, nmos_right, 0.31)
    for side, y in ((-1, pmos_gate), (1, pmos_gate), (1, nmos_left), (-1, nmos_right)):
        via1(core, x + side * GATE_LINE, y)
        via2(core, x + side * GATE_LINE, y)
    vwire(core, METAL3, x - GATE_LINE, nmos_right - 0.155, TOP, 0.3)
    vwire(core, METAL3, x + GATE_LINE, nmos_left - 0.155, TOP, 0.3)
    if left_line:
        label(core, METAL3, left_line, x - GATE_LINE, TOP - 0.2)
    if right_line:
        label(core, METAL3, right_line, x + GATE_LINE, TOP - 0.2)


for j, (kind, index) in enumerate(columns):
    x = column_x[j]
    if kind == "unit":
        gate_column(x, dem_p, dem_n, 0.5, 0.5, f"dem{index}b", f"dem{index}")
        vwire(core, METAL1, x, PMOS_Y + 0.5, UNIT_Y + 0.23, 0.4)
    elif kind == "sense":
        gate_column(x, sense_p, sense_n, 2.0, 1.0, None, None)
        vwire(core, METAL1, x, PMOS_Y + 2.0, PMOS_Y + 2.75, 0.4)
        via1(core, x, PMOS_Y + 2.75)
        vwire(core, METAL2, x, PMOS_Y + 2.75, TOP, 0.3)
        label(core, METAL2, f"vbe{index}", x, TOP - 0.2)

# swp: right line of the vbe0 column, left line of the vbe1 column (Metal3);
# swpb: the other two, joined on Metal4 over them
sense0, sense1 = column_x[11], column_x[12]
hwire(core, METAL3, sense0 + GATE_LINE - 0.15, sense1 - GATE_LINE + 0.15, TOP - 0.4, 0.4)
label(core, METAL3, "swp", sense0 + 2.0, TOP - 0.4)
via3(core, sense0 - GATE_LINE, TOP - 1.2)
via3(core, sense1 + GATE_LINE, TOP - 1.2)
hwire(core, METAL4, sense0 - GATE_LINE - 0.155, sense1 + GATE_LINE + 0.155, TOP - 1.2, 0.31)
label(core, METAL4, "swpb", sense0 + 2.0, TOP - 1.2)

#--- channel: force onto the collectors at the left, sense at the right -------
dem_east = column_x[9] + 0.96 + 0.195
for role in "AB":
    hwire(core, METAL3, FORCE_X[role] - 0.15, dem_east, CHANNEL_Y[role], 0.3)
    hwire(core, METAL3, SENSE_X[role] - 0.15, column_x[12] + 0.96 + 0.195, CHANNEL_Y[role], 0.3)

options = db.SaveLayoutOptions()
options.write_context_info = False
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT, options)
print(f"core: {core.dbbox().width():.2f} x {core.dbbox().height():.2f} um, written to {OUT}")
