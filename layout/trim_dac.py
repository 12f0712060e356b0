# ----------------------------------------------------------------------------
# trim_dac.py    trim DAC layout, unit array in common centroid
# ----------------------------------------------------------------------------

import itertools
import math
import os
import sys
import tempfile

import gdstk

KIT   = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
TECH  = os.path.join(KIT, "libs.tech", "klayout")
CELLS = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
OUT   = os.path.join("build", "layout", "trim_dac.gds")

os.environ.setdefault("KLAYOUT_PATH", TECH)
sys.path += [os.path.join(TECH, "python"), os.path.join(TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as kdb  # noqa: E402

# The PCell library writes and removes a file of a fixed name in the temporary
# folder as it loads, so two drawings at once collide. Each drawing gets a
# folder of its own.
SCRATCH = tempfile.TemporaryDirectory()
tempfile.tempdir = SCRATCH.name
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

# ============================================================================
# Layers
# ============================================================================

POLY    = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
METAL2  = (10, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
NWELL   = (31, 0)
LABEL   = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# ============================================================================
# Floorplan (um)
# ============================================================================

# unit row: strips of w=1u l=100u, source at the bottom, drain at the top
PITCH      = 1.6
DUMMIES    = 2
GATE_Y     = 50.34
TAP        = 0.8

# tie columns: a substrate tie as wide as a strip, in a slot of the strip
# pitch, between runs of these many strips, so that every strip's active sees
# active 0.6 um away on both sides, no part of a strip is over 18 um from a
# tie (LU.b: 20), and the row stays mirror symmetric. Each column breaks for
# the gate strap.
RUNS       = [22, 22, 22, 22, 21, 22, 22, 22, 22]
TIE_BREAK  = 0.8

# routing above the row: Metal3 across, Metal2 up and down
TRACK_Y    = 103.15
TRACK_STEP = 0.6
TRACKS     = ["ib", "g6", "g5", "g4", "g3", "g2", "g1", "g0", "gc", "gh"]
BUSES      = {"outn": 109.3, "outp": 109.9, "vdd": 110.5}
IB_GAPS    = [50, 153]

# switches, and the code inverters over them
SWITCH_Y   = 111.8
ROW_Y      = 118.4
PORT_Y     = ROW_Y + 4.6
FIRST_GAP  = 161
GAP_STEP   = 4

# sg13g2_inv_1 pins, from its origin
PIN_A      = (0.465, 1.685)
PIN_Y      = (0.97, 1.685)
PIN_Y_LOW  = (0.97, 1.0)
RAIL_VDD   = 3.78

# ============================================================================
# Unit order
# ============================================================================

# The row is one half, the three single units, then the half mirrored, so
# each group's centroid is the centre of the row. Within the half, each slot
# goes to the group furthest behind its even share.
HALF_ROW = {"ib": 32, "g6": 32, "g5": 16, "g4": 8, "g3": 4, "g2": 2, "g1": 1}


def unit_order():
    size, placed, half = sum(HALF_ROW.values()), dict.fromkeys(HALF_ROW, 0), []
    for slot in range(size):
        net = max(HALF_ROW, key=lambda name: (HALF_ROW[name] * (slot + 0.5) / size - placed[name], HALF_ROW[name]))
        placed[net] += 1
        half.append(net)
    return half + ["gc", "g0", "gh"] + half[::-1]


# ============================================================================
# Switch columns
# ============================================================================

# (group, left switch, right switch, input port); a switch is (drain, gate,
# w, ng) and its source is the group node
COLUMNS = [
    ("g6", ("outn", "code6b", 19.2, 4), ("outp", "on6", 19.2, 4),     "code6"),
    ("g5", ("outn", "code5b", 9.6, 2),  ("outp", "on5", 9.6, 2),      "code5"),
    ("g4", ("outn", "code4b", 4.8, 1),  ("outp", "on4", 4.8, 1),      "code4"),
    ("g3", ("outn", "code3b", 2.4, 1),  ("outp", "on3", 2.4, 1),      "code3"),
    ("g2", ("outn", "code2b", 1.2, 1),  ("outp", "on2", 1.2, 1),      "code2"),
    ("g1", ("outn", "code1b", 0.6, 1),  ("outp", "on1", 0.6, 1),      "code1"),
    ("g0", ("outn", "code0b", 0.3, 1),  ("outp", "on0", 0.3, 1),      "code0"),
    ("gc", ("outn", "vdd", 0.3, 1),     None,                          None),
    ("gh", ("outn", "search", 0.3, 1),  ("vdd", "searchb", 0.3, 1),   "search"),
]

# ============================================================================
# Kit cells
# ============================================================================


def pcell(device, name, **params):
    """One SG13_dev PCell variant as a gdstk cell, without its pins and texts."""
    layout = kdb.Layout()
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(device, "SG13_dev", params)
    cell = gdstk.Cell(name)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 2 or info.layer == 63:
            continue
        for polygon in kdb.Region(variant.begin_shapes_rec(index)).merged().each():
            points = [(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
            cell.add(gdstk.Polygon(points, info.layer, info.datatype))
    return cell


def stdcell(name):
    return next(cell for cell in gdstk.read_gds(CELLS).cells if cell.name == name)


# ============================================================================
# Drawing helpers
# ============================================================================

top = gdstk.Cell("trim_dac")


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), *layer))


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def wire2(x, y0, y1):
    """Vertical Metal2, 0.2 wide, with a via's end cover past both ends."""
    box(METAL2, x - 0.1, min(y0, y1) - 0.145, x + 0.1, max(y0, y1) + 0.145)


def label(layer, text, x, y):
    top.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def place(cell, x, y, rotation=0.0, mirror=False):
    top.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=mirror))


def track_y(net):
    return TRACK_Y + TRACK_STEP * TRACKS.index(net)


def gap_x(gap):
    """Centre of the space between strips gap and gap + 1."""
    return gap * PITCH + 1.3


def switch_width(fingers):
    return 0.81 + 0.51 * (fingers - 1)


# ============================================================================
# Unit row
# ============================================================================

strips = ["dummy"] * DUMMIES + unit_order() + ["dummy"] * DUMMIES
assert sum(RUNS) == len(strips) and RUNS == RUNS[::-1]
order = []
for run, first in zip(RUNS, [0, *itertools.accumulate(RUNS)]):
    order += (["tie"] if order else []) + strips[first:first + run]
count = len(order)
left, right = -0.8 - TAP, (count - 1) * PITCH + 1.8 + TAP
unit = pcell("nmos", "trim_dac_unit", w="1u", l="100u", ng="1")

for index, net in enumerate(order):
    x = index * PITCH
    if net == "tie":
        continue
    place(unit, x + 1.0, 0.0, rotation=math.pi / 2)
    box(METAL1, x, 0.23, x + 1.0, -0.9)
    if net == "dummy":
        box(METAL1, x, 100.45, x + 1.0, 101.6)
        continue
    box(METAL1, x, 100.45, x + 1.0, 101.0)
    via1(x + 0.5, 100.8)
    box(METAL2, x + 0.35, 100.65, x + 0.65, track_y(net) + 0.15)
    via2(x + 0.5, track_y(net))

# gate strap, a poly bridge and contact in each gap
pairs = list(zip(order, order[1:]))
unit_gaps = [gap for gap, pair in enumerate(pairs) if not {"dummy", "tie"} & set(pair)]
dummy_gaps = [gap for gap, pair in enumerate(pairs) if pair == ("dummy", "dummy")]
assert all(gap in unit_gaps for gap in IB_GAPS) and sum(IB_GAPS) == count - 2
for gap in [*unit_gaps, *dummy_gaps]:
    x = gap * PITCH
    box(POLY, x + 1.18, GATE_Y - 0.15, x + 1.42, GATE_Y + 0.15)
    box(CONT, x + 1.22, GATE_Y - 0.08, x + 1.38, GATE_Y + 0.08)
box(METAL1, gap_x(unit_gaps[0]) - 0.15, GATE_Y - 0.15, gap_x(unit_gaps[-1]) + 0.15, GATE_Y + 0.15)
for gap in IB_GAPS:
    via1(gap_x(gap), GATE_Y)
    wire2(gap_x(gap), GATE_Y, track_y("ib"))
    via2(gap_x(gap), track_y("ib"))

# dummy gates to the side ties
box(METAL1, left, GATE_Y - 0.15, gap_x(dummy_gaps[0]) + 0.15, GATE_Y + 0.15)
box(METAL1, gap_x(dummy_gaps[-1]) - 0.15, GATE_Y - 0.15, right, GATE_Y + 0.15)

# ============================================================================
# Substrate ties
# ============================================================================

# The ring is four PCells with 0.5 um gaps at the corners. Overlapping ones
# would merge their contacts into shapes that are not legal contacts.
row_tie = pcell("ptap1", "trim_dac_tie_row", w=f"{TAP}u", l=f"{right - left:.3f}u")
side_tie = pcell("ptap1", "trim_dac_tie_side", w=f"{TAP}u", l="102u")
place(row_tie, right, -2.2, rotation=math.pi / 2)
place(row_tie, right, 101.6, rotation=math.pi / 2)
place(side_tie, left, -0.9)
place(side_tie, right - TAP, -0.9)

# tie columns, each joined to the ring at both ends
low_tie = pcell("ptap1", "trim_dac_tie_low", w="1u", l=f"{GATE_Y - TIE_BREAK + 0.9:.3f}u")
high_tie = pcell("ptap1", "trim_dac_tie_high", w="1u", l=f"{101.1 - GATE_Y - TIE_BREAK:.3f}u")
for index in (index for index, net in enumerate(order) if net == "tie"):
    x = index * PITCH
    place(low_tie, x, -0.9)
    place(high_tie, x, GATE_Y + TIE_BREAK)
    box(METAL1, x - 0.05, -0.9, x + 1.05, GATE_Y - TIE_BREAK)
    box(METAL1, x - 0.05, GATE_Y + TIE_BREAK, x + 1.05, 101.5)

box(METAL1, left - 0.05, -2.25, right + 0.05, -0.9)
box(METAL1, left - 0.05, 101.5, right + 0.05, 102.5)
box(METAL1, left - 0.05, -2.25, left + TAP + 0.05, 102.5)
box(METAL1, right - TAP - 0.05, -2.25, right + 0.05, 102.5)
label(METAL1, "vss", left + 0.4, -1.6)

# ============================================================================
# Tracks and buses
# ============================================================================

column_x = [gap_x(FIRST_GAP + GAP_STEP * n) for n in range(len(COLUMNS))]
supply_x = column_x[-1] + 2 * PITCH
ground_x = column_x[-1] + 3 * PITCH

for net in TRACKS:
    box(METAL3, left, track_y(net) - 0.15, right, track_y(net) + 0.15)
box(METAL3, column_x[0] - 3.0, BUSES["outn"] - 0.15, right, BUSES["outn"] + 0.15)
box(METAL3, column_x[0] - 3.0, BUSES["outp"] - 0.15, right, BUSES["outp"] + 0.15)
box(METAL3, column_x[-1], BUSES["vdd"] - 0.15, supply_x + 0.15, BUSES["vdd"] + 0.15)
label(METAL3, "ib", right - 0.4, track_y("ib"))
label(METAL3, "outn", right - 0.4, BUSES["outn"])
label(METAL3, "outp", right - 0.4, BUSES["outp"])

# ============================================================================
# Switches
# ============================================================================


def switch(column, drain, width, fingers, x_left, mirror):
    """Draw one switch. Return its source columns and its gate contact nearest the column centre."""
    name = f"trim_dac_switch_{width:g}_{fingers}".replace(".", "p")
    cell = pcell("nmos", name, w=f"{width:g}u", l="0.13u", ng=str(fingers))
    if mirror:
        place(cell, x_left + switch_width(fingers), SWITCH_Y, rotation=math.pi, mirror=True)
    else:
        place(cell, x_left, SWITCH_Y)
    top_y = SWITCH_Y + width / fingers

    # sources down to the bar, drains up to Metal2
    columns = [x_left + 0.15 + 0.51 * n for n in range(fingers + 1)]
    sources = [x for n, x in enumerate(columns) if (fingers - n if mirror else n) % 2 == 0]
    drains = [x for x in columns if x not in sources]
    for x in sources:
        box(METAL1, x - 0.08, SWITCH_Y - 0.2, x + 0.08, SWITCH_Y)
    for x in drains:
        box(METAL1, x - 0.145, SWITCH_Y, x + 0.145, SWITCH_Y + 0.32)
        via1(x, SWITCH_Y + 0.145)
    box(METAL2, drains[0] - 0.1, SWITCH_Y, drains[-1] + 0.1, SWITCH_Y + 0.29)
    riser = max(drains, key=lambda x: abs(x - column))
    wire2(riser, BUSES[drain], SWITCH_Y + 0.145)
    via2(riser, BUSES[drain])

    # gate bar
    gates = [x_left + 0.405 + 0.51 * n for n in range(fingers)]
    for x in gates:
        box(POLY, x - 0.065, top_y, x + 0.065, top_y + 0.54)
    box(POLY, gates[0] - 0.15, top_y + 0.22, gates[-1] + 0.15, top_y + 0.54)
    contact = min(gates, key=lambda x: abs(x - column))
    box(CONT, contact - 0.08, top_y + 0.30, contact + 0.08, top_y + 0.46)
    box(METAL1, contact - 0.15, top_y + 0.22, contact + 0.15, top_y + 0.54)
    via1(contact, top_y + 0.38)
    return sources, (contact, top_y + 0.38)


inverter = stdcell("sg13g2_inv_1")
for column, (group, left_switch, right_switch, port) in zip(column_x, COLUMNS):
    sources, gates = [], []
    for settings, on_left in ((left_switch, True), (right_switch, False)):
        if settings:
            drain, _, width, fingers = settings
            x_left = column - 0.315 - switch_width(fingers) if on_left else column + 0.315
            found, gate = switch(column, drain, width, fingers, x_left, on_left and fingers == 1)
            sources += found
            gates.append(gate)

    # source bar, up from the group track
    box(METAL1, min(sources) - 0.08, SWITCH_Y - 0.5, max(max(sources) + 0.08, column + 0.145), SWITCH_Y - 0.2)
    via1(column, SWITCH_Y - 0.35)
    wire2(column, track_y(group), SWITCH_Y - 0.35)
    via2(column, track_y(group))

    # centring switch, always on
    if group == "gc":
        (gate_x, gate_y), = gates
        wire2(gate_x, gate_y, ROW_Y + RAIL_VDD)
        via1(gate_x, ROW_Y + RAIL_VDD)
        continue

    # search inverter
    if group == "gh":
        (search_x, search_y), (searchb_x, searchb_y) = gates
        origin = column - 0.25
        place(inverter, origin, ROW_Y)
        pin_x, jog_y = origin + PIN_A[0], ROW_Y - 1.0
        via1(pin_x, ROW_Y + PIN_A[1])
        wire2(pin_x, jog_y, PORT_Y - 0.145)
        box(METAL2, search_x - 0.1, jog_y - 0.1, pin_x + 0.1, jog_y + 0.1)
        wire2(search_x, search_y, jog_y)
        via1(searchb_x, ROW_Y + PIN_Y_LOW[1])
        wire2(searchb_x, searchb_y, ROW_Y + PIN_Y_LOW[1])
        label(METAL2, port, pin_x, PORT_Y - 0.1)
        continue

    # code inverters, each output straight over its switch gate
    (bar_x, bar_y), (on_x, on_y) = gates
    first, second = column - 1.69, column - 0.25
    place(inverter, first, ROW_Y)
    place(inverter, second, ROW_Y)
    code_x, link_y = first + PIN_A[0], ROW_Y + PIN_A[1]
    next_x = second + PIN_A[0]
    via1(code_x, link_y)
    wire2(code_x, link_y, PORT_Y - 0.145)
    label(METAL2, port, code_x, PORT_Y - 0.1)
    via1(bar_x, link_y)
    via1(next_x, link_y)
    box(METAL2, bar_x - 0.1, link_y - 0.145, next_x + 0.1, link_y + 0.145)
    wire2(bar_x, bar_y, link_y)
    via1(on_x, ROW_Y + PIN_Y_LOW[1])
    wire2(on_x, on_y, ROW_Y + PIN_Y_LOW[1])

# ============================================================================
# Inverter row supplies
# ============================================================================

rail_left, rail_right = column_x[0] - 3.0, ground_x + 1.0
box(METAL1, rail_left, ROW_Y - 0.22, rail_right, ROW_Y + 0.22)
box(METAL1, rail_left, ROW_Y + 3.56, rail_right, ROW_Y + 4.0)
box(NWELL, rail_left, ROW_Y + 1.75, rail_right, ROW_Y + 4.17)
label(METAL1, "vdd", rail_right - 0.4, ROW_Y + RAIL_VDD)

via2(supply_x, BUSES["vdd"])
wire2(supply_x, BUSES["vdd"], ROW_Y + RAIL_VDD)
via1(supply_x, ROW_Y + RAIL_VDD)

via1(ground_x, 102.0)
wire2(ground_x, 102.0, ROW_Y)
via1(ground_x, ROW_Y)

# ============================================================================
# Output
# ============================================================================

library = gdstk.Library("trim_dac", unit=1e-6, precision=1e-9)
library.add(top, *top.dependencies(True))
os.makedirs(os.path.dirname(OUT), exist_ok=True)
library.write_gds(OUT)
(x0, y0), (x1, y1) = top.bounding_box()
print(f"{OUT}: {len(strips)} strips, {order.count('tie')} tie columns, {x1 - x0:.2f} x {y1 - y0:.2f} um")

# picture for the documents
if "--png" in sys.argv:
    import klayout.lay as klay

    view = klay.LayoutView()
    view.load_layout(OUT)
    view.load_layer_props(os.path.join(TECH, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(sys.argv[sys.argv.index("--png") + 1], 1400, 600)
