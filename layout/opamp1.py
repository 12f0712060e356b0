#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# opamp1.py    first opamp layout, written as GDS
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

import gdstk
import klayout.db as kdb

ROOT     = Path(__file__).resolve().parents[1]
OUTPUT   = ROOT / "build/layout/opamp1.gds"
KIT      = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# ============================================================================
# Layers and wiring rules
# ============================================================================

LAYER = {
    "active":    (1, 0),
    "poly":      (5, 0),
    "contact":   (6, 0),
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "psd":       (14, 0),
    "via1":      (19, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "nwell":     (31, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
}
PIN, TEXT = 2, 25
SUPPLIES  = ("vdd", "vss")

CONTACT   = 0.16
CUT       = 0.19    # via1 to via4
PAD       = 0.29    # metal around a cut
WIRE      = 0.29    # straps, tracks and trunks
TRACK     = 0.60    # track pitch
TAP       = 0.40    # tap diffusion and its rail
TAP_GAP   = 0.60    # tap diffusion to transistor diffusion
GAP       = 1.00    # between neighbours in a row
ROW_GAP   = 2.60    # between groups in a row
MARGIN    = 0.30    # row edge to channel, channel edge to row

# gate contacts, measured up from the diffusion edge
ENDCAP    = 0.18    # the PCell's own poly end cap
GATE_CUT  = 0.26    # bottom of the contact
GATE_BUS  = (0.21, 0.47)
GATE_TOP  = 0.49
SHORT     = 0.60    # gates shorter than this take their strap beside the diffusion

# ============================================================================
# Drawing helpers
# ============================================================================


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1, kind=None):
    number, datatype = LAYER[layer]
    corners = (snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1)))
    cell.add(gdstk.rectangle(*corners, layer=number, datatype=datatype if kind is None else kind))


def square(cell, layer, x, y, size, kind=None):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, kind)


def via(cell, x, y, lower, upper):
    """Single cuts stacked from Metal `lower` to Metal `upper`, with a pad on each metal."""
    for level in range(lower, upper + 1):
        square(cell, f"metal{level}", x, y, PAD)
    for level in range(lower, upper):
        square(cell, f"via{level}", x, y, CUT)


def pin(cell, layer, net, x, y):
    square(cell, layer, x, y, PAD)
    square(cell, layer, x, y, PAD, kind=PIN)
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LAYER[layer][0], texttype=TEXT))


def outlines(cell, layer):
    """Bounding boxes of a cell's shapes on one layer, left to right, each once."""
    number, datatype = LAYER[layer]
    found = {tuple(round(value, 3) for corner in polygon.bounding_box() for value in corner)
             for polygon in cell.get_polygons(layer=number, datatype=datatype)}
    return sorted(found)


# ============================================================================
# Kit devices
# ============================================================================


class Kit:
    """IHP's PCells, drawn by KLayout one at a time and read back into gdstk."""

    def __init__(self, library):
        klayout = KIT / "libs.tech/klayout"
        sys.path += [str(klayout / "python"), str(klayout / "python/pycell4klayout-api/source/python")]
        technology = kdb.Technology.create_technology("sg13g2")
        technology.load(str(klayout / "tech/sg13g2.lyt"))

        # The PCell library writes and removes a file of a fixed name in the
        # temporary folder as it loads, so two drawings at once collide. Each
        # drawing gets a folder of its own.
        self.scratch = tempfile.TemporaryDirectory()
        tempfile.tempdir = self.scratch.name
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

        self.library = library
        self.cells = {}

    def device(self, pcell, name, **parameters):
        if name not in self.cells:
            layout = kdb.Layout()
            layout.technology_name = "sg13g2"
            layout.dbu = 0.001
            top = layout.create_cell(name)
            variant = layout.create_cell(pcell, "SG13_dev", parameters)
            if variant is None:
                raise SystemExit(f"the kit has no PCell {pcell}")
            top.insert(kdb.CellInstArray(variant.cell_index(), kdb.Trans()))
            top.flatten(True)
            path = Path(self.scratch.name) / f"{name}.gds"
            layout.write(str(path))
            cell = next(one for one in gdstk.read_gds(str(path)).cells if one.name == name)
            self.library.add(cell)
            self.cells[name] = cell
        return self.cells[name]

    def standard_cell(self, name):
        if name not in self.cells:
            source = gdstk.read_gds(str(STDCELLS))
            cell = next(one for one in source.cells if one.name == name)
            for one in [cell, *cell.dependencies(True)]:
                self.library.add(one)
            self.cells[name] = cell
        return self.cells[name]


# ============================================================================
# Placed items
# ============================================================================
# Every item draws itself at (x, y), the lower left of its body, and returns
# its terminals: points on metal where a strap leaves for the track of a net.


class Terminal:

    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


class Transistors:
    """Fingers of one PCell in one diffusion, wired stripe by stripe.

    stripes names the net of each source or drain stripe from the left, and
    gates the net of each gate. A gate on the rail's net is a dummy, tied to
    the outer stripe beside it.
    """

    def __init__(self, names, kind, width, length, stripes, gates):
        self.names, self.kind, self.width, self.length = names, kind, width, length
        self.stripes, self.gates = stripes.split(), gates.split()
        assert len(self.stripes) == len(self.gates) + 1, names

    def prepare(self, kit):
        fingers = len(self.gates)
        name = f"{self.kind}_w{self.width:g}_l{self.length:g}_ng{fingers}".replace(".", "p")
        self.cell = kit.device(self.kind, name, w=f"{self.width * fingers:g}u", l=f"{self.length:g}u", ng=str(fingers))
        self.stripe_x = [(x0 + x1) / 2 for x0, _, x1, _ in outlines(self.cell, "metal1")]
        self.gate_x = [(x0 + x1) / 2 for x0, _, x1, _ in outlines(self.cell, "poly")]
        assert len(self.stripe_x) == len(self.stripes) and len(self.gate_x) == len(self.gates), self.names
        self.right = max(x1 for _, _, x1, _ in outlines(self.cell, "active"))
        self.beside = self.length < SHORT
        assert not self.beside or len(set(self.gates)) == 1, self.names
        self.extent = (0.0, self.right + (0.6 + PAD / 2 if self.beside else 0.0))
        self.height = self.width + GATE_TOP

    def draw(self, cell, x, y, rail, rail_top):
        cell.add(gdstk.Reference(self.cell, (x, y)))
        top = y + self.width
        terminals = []

        # sources and drains
        for net, offset in zip(self.stripes, self.stripe_x):
            stripe = x + offset
            if net == rail:
                box(cell, "metal1", stripe - 0.08, rail_top - 0.05, stripe + 0.08, top)
                continue
            if self.width < 0.6:
                # a narrow stripe with its via pad is under the least Metal1 area
                box(cell, "metal1", stripe - 0.16, y, stripe + 0.16, top)
            via(cell, stripe, top - PAD / 2, 1, 2)
            terminals.append(Terminal(net, stripe, top - PAD / 2))

        # gate contacts and dummies
        for index, (net, offset) in enumerate(zip(self.gates, self.gate_x)):
            gate = x + offset
            half = max(self.length, 0.30) / 2
            box(cell, "poly", gate - self.length / 2, top, gate + self.length / 2, top + GATE_TOP)
            box(cell, "poly", gate - half, top + ENDCAP, gate + half, top + GATE_TOP)
            square(cell, "contact", gate, top + GATE_CUT + CONTACT / 2, CONTACT)
            if net == rail:
                outer = 0 if index == 0 else len(self.stripes) - 1
                assert index in (0, len(self.gates) - 1) and self.stripes[outer] == rail, self.names
                edge = x + self.stripe_x[outer]
                box(cell, "metal1", edge - 0.08, top - 0.05, edge + 0.08, top + GATE_BUS[1])
                box(cell, "metal1", edge - 0.08, top + GATE_BUS[0], gate + math.copysign(0.13, gate - edge), top + GATE_BUS[1])

        # one Metal1 bus a gate net
        for net in dict.fromkeys(self.gates):
            if net == rail:
                continue
            places = [x + offset for name, offset in zip(self.gates, self.gate_x) if name == net]
            first = self.gates.index(net)
            assert self.gates[first:first + len(places)] == [net] * len(places), f"{self.names}: the gates of {net} are apart"
            left, right = min(places) - 0.13, max(places) + 0.13
            if right - left < 0.5:
                left, right = (left + right) / 2 - 0.25, (left + right) / 2 + 0.25
            if self.beside:
                where = x + self.right + 0.6
                right = where + PAD / 2
            else:
                where = places[len(places) // 2]
            box(cell, "metal1", left, top + GATE_BUS[0], right, top + GATE_BUS[1])
            via(cell, where, top + sum(GATE_BUS) / 2, 1, 2)
            terminals.append(Terminal(net, where, top + sum(GATE_BUS) / 2))
        return terminals


class Inverter:
    """The kit's sg13g2_inv_1, its VSS rail laid on the row's rail."""

    INPUT  = (0.47, 1.685)
    OUTPUT = (0.97, 2.90)
    SUPPLY = (1.99, 3.78)

    def __init__(self, names, input_net, output_net):
        self.names, self.input_net, self.output_net = names, input_net, output_net

    def prepare(self, kit):
        self.cell = kit.standard_cell("sg13g2_inv_1")
        self.extent = (-0.55, 2.34)
        self.height = 4.0

    def draw(self, cell, x, y, rail, rail_top):
        base = rail_top - TAP / 2
        cell.add(gdstk.Reference(self.cell, (x, base)))

        # VDD leaves beside the cell
        box(cell, "metal1", x + 1.44, base + 3.56, x + self.SUPPLY[0] + PAD / 2, base + 4.0)
        terminals = []
        for net, (dx, dy) in ((self.input_net, self.INPUT), (self.output_net, self.OUTPUT), ("vdd", self.SUPPLY)):
            via(cell, x + dx, base + dy, 1, 2)
            terminals.append(Terminal(net, x + dx, base + dy))
        return terminals


class ResistorChain:
    """Straight segments of one resistor PCell in series, both ends on top.

    The PCell joins its segments with Metal1 at alternate ends, so an even
    count leaves both free heads on one side. It is mirrored to put them on top.
    """

    def __init__(self, names, kind, width, length, segments, pitch, ends):
        assert segments % 2 == 0, names
        self.names, self.kind, self.width, self.length = names, kind, width, length
        self.segments, self.pitch = segments, pitch
        self.ends = ends.split()

    def prepare(self, kit):
        name = f"{self.kind}_w{self.width:g}_l{self.length:g}_s{self.segments}".replace(".", "p")
        self.cell = kit.device(self.kind, name, w=f"{self.width:g}u", l=f"{self.length:g}u", b="0",
                               NumberOfSegments=self.segments, SegmentSpacing=f"{self.pitch:g}u")
        heads = [one for one in outlines(self.cell, "metal1") if one[3] < 0]
        self.head_y = -(heads[0][1] + heads[0][3]) / 2
        self.end_x = [(heads[0][0] + heads[0][2]) / 2, (heads[-1][0] + heads[-1][2]) / 2]
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.extent, self.height, self.lift = (x0, x1), y1 - y0, y1

    def draw(self, cell, x, y, rail, rail_top):
        origin = y + self.lift
        cell.add(gdstk.Reference(self.cell, (x, origin), x_reflection=True))
        terminals = []
        for net, offset in zip(self.ends, self.end_x):
            via(cell, x + offset, origin + self.head_y, 1, 2)
            terminals.append(Terminal(net, x + offset, origin + self.head_y))
        return terminals


class Resistor:
    """One straight resistor PCell laid on its side, heads left and right."""

    def __init__(self, names, kind, width, length, ends):
        self.names, self.kind, self.width, self.length = names, kind, width, length
        self.ends = ends.split()

    def prepare(self, kit):
        name = f"{self.kind}_w{self.width:g}_l{self.length:g}".replace(".", "p")
        self.cell = kit.device(self.kind, name, w=f"{self.width:g}u", l=f"{self.length:g}u", b="0")
        heads = outlines(self.cell, "metal1")

        # turned a quarter left, (u, v) goes to (-v, u)
        (u0, v0), (u1, v1) = self.cell.bounding_box()
        self.extent, self.height, self.lift = (-v1, -v0), u1 - u0, -u0
        self.head_x = sorted(-(one[1] + one[3]) / 2 for one in heads)
        self.head_y = (heads[0][0] + heads[0][2]) / 2

    def draw(self, cell, x, y, rail, rail_top):
        origin = y + self.lift
        cell.add(gdstk.Reference(self.cell, (x, origin), rotation=math.pi / 2))
        terminals = []
        for net, offset in zip(self.ends, self.head_x):
            via(cell, x + offset, origin + self.head_y, 1, 2)
            terminals.append(Terminal(net, x + offset, origin + self.head_y))
        return terminals


class Capacitor:
    """A MIM capacitor whose plates leave downwards on Metal4.

    The top plate comes out through a TopMetal1 tab and a TopVia1 below the
    MIM, the bottom plate through a Metal5 tab. tabs places the two along the
    lower edge, as shares of the width.
    """

    TAB = 2.2   # MIM edge to the bottom of the tabs

    def __init__(self, names, size, top_net, bottom_net, tabs=(0.25, 0.75)):
        self.names, self.size, self.top_net, self.bottom_net, self.tabs = names, size, top_net, bottom_net, tabs

    def prepare(self, kit):
        name = f"cmim_{self.size:g}".replace(".", "p")
        self.cell = kit.device("cmim", name, w=f"{self.size:g}u", l=f"{self.size:g}u")
        self.extent = (-0.6, self.size + 0.6)
        self.height = self.size + 0.6 + self.TAB

    def draw(self, cell, x, y, rail, rail_top):
        plate = y + self.TAB
        cell.add(gdstk.Reference(self.cell, (x, plate)))
        top, bottom = (x + snap(share * self.size) for share in self.tabs)
        level = plate - 1.51

        # top plate
        box(cell, "topmetal1", top - 0.82, level - 0.63, top + 0.82, plate + 1.0)
        square(cell, "topvia1", top, level, 0.42)
        square(cell, "metal5", top, level, 0.62)
        via(cell, top, level, 4, 5)

        # bottom plate
        box(cell, "metal5", bottom - 0.5, level - 0.31, bottom + 0.5, plate)
        via(cell, bottom, level, 4, 5)
        return [Terminal(self.top_net, top, level), Terminal(self.bottom_net, bottom, level)]


class Column:
    """Items stacked upwards and placed as one."""

    def __init__(self, items, gap=2.0):
        self.items, self.gap = items, gap
        self.names = " ".join(item.names for item in items)

    def prepare(self, kit):
        for item in self.items:
            item.prepare(kit)
        self.extent = (min(item.extent[0] for item in self.items), max(item.extent[1] for item in self.items))
        self.height = sum(item.height for item in self.items) + self.gap * (len(self.items) - 1)

    def draw(self, cell, x, y, rail, rail_top):
        terminals = []
        for item in self.items:
            terminals += item.draw(cell, x, y, rail, rail_top)
            y += item.height + self.gap
        return terminals


# ============================================================================
# Rows and channels
# ============================================================================


class Group:
    """Items side by side over one tap rail. A passive group has no rail."""

    def __init__(self, kind, rail, items, gap=GAP):
        self.kind, self.rail, self.items, self.gap = kind, rail, items, gap


class Row:
    """Groups side by side, centred on x = 0, drawn in a cell of their own.

    Terminals leave upwards on Metal2 for the channel above, but in a row of
    capacitors they leave downwards on Metal4 for the channel below.
    """

    def __init__(self, name, groups, gap=ROW_GAP, downwards=False):
        self.name, self.groups, self.gap, self.downwards = name, groups, gap, downwards

    def prepare(self, kit):
        for group in self.groups:
            for item in group.items:
                item.prepare(kit)
        widths = [sum(item.extent[1] - item.extent[0] for item in group.items) + group.gap * (len(group.items) - 1) for group in self.groups]
        x = -(sum(widths) + self.gap * (len(widths) - 1)) / 2
        self.places = []
        for group, width in zip(self.groups, widths):
            group.span = (x, x + width)
            for item in group.items:
                self.places.append((group, item, snap(x - item.extent[0])))
                x += item.extent[1] - item.extent[0] + group.gap
            x = group.span[1] + self.gap
        self.span = (self.groups[0].span[0], self.groups[-1].span[1])
        self.height = max(item.height + (TAP + TAP_GAP if group.rail else 0.0) for group, item, _ in self.places)

    def draw(self, library):
        self.cell = library.new_cell(f"opamp1_{self.name}")
        self.rails, self.terminals = [], []
        for group in self.groups:
            left, right = group.span[0] - 0.3, group.span[1] + 0.3
            if not group.rail:
                continue
            self.tap(group, left, right)
            self.rails.append((group.rail, left, right))
            if group.rail not in SUPPLIES:
                # a well tied to a signal leaves on a strap right of its group
                box(self.cell, "metal1", right, 0.0, right + 0.45, TAP)
                via(self.cell, right + 0.3, TAP / 2, 1, 2)
                self.terminals.append(Terminal(group.rail, right + 0.3, TAP / 2))
        for group, item, x in self.places:
            y = TAP + TAP_GAP if group.rail else 0.0
            self.terminals += item.draw(self.cell, x, y, group.rail, TAP)

    def tap(self, group, left, right):
        box(self.cell, "active", left, 0.0, right, TAP)
        box(self.cell, "metal1", left, 0.0, right, TAP)
        if group.kind == "nmos":
            box(self.cell, "psd", left - 0.05, -0.05, right + 0.05, TAP + 0.05)
        else:
            tallest = max(item.width for item in group.items)
            box(self.cell, "nwell", left - 0.3, -0.3, right + 0.3, TAP + TAP_GAP + tallest + 0.31)

        # contacts, but where a standard cell brings its own
        taken = [(x + item.extent[0], x + item.extent[1]) for owner, item, x in self.places if owner is group and isinstance(item, Inverter)]
        count = int((right - left - 0.3) / 0.36) + 1
        start = (left + right) / 2 - (count - 1) * 0.36 / 2
        for n in range(count):
            x = start + n * 0.36
            if not any(low - 0.3 < x < high + 0.3 for low, high in taken):
                square(self.cell, "contact", x, TAP / 2, CONTACT)


class Channel:
    """Metal3 tracks between two rows, one a net, stacked in the order the nets first appear."""

    def __init__(self, below, above, base):
        self.below, self.above, self.base = below, above, base
        terminals = below.terminals + (above.terminals if above else [])
        self.nets = list(dict.fromkeys(terminal.net for terminal in terminals))
        self.track_y = {net: base + MARGIN + n * TRACK for n, net in enumerate(self.nets)}
        self.top = base + MARGIN + len(self.nets) * TRACK
        self.ends = {net: [] for net in self.nets}

    def connect(self, cell, wires, terminal, downwards=False):
        y = self.track_y[terminal.net]
        layer, level = ("metal4", 3) if downwards else ("metal2", 2)
        low, high = sorted((y, terminal.y))
        box(cell, layer, terminal.x - WIRE / 2, low, terminal.x + WIRE / 2, high)
        wires.add(layer, terminal.net, terminal.x - WIRE / 2, low - PAD / 2, terminal.x + WIRE / 2, high + PAD / 2)
        via(cell, terminal.x, y, level, level + 1)
        self.ends[terminal.net].append(terminal.x)

    def draw(self, cell, wires):
        for net, places in self.ends.items():
            y = self.track_y[net]
            left, right = min(places) - PAD / 2, max(places) + PAD / 2
            if right - left < 0.6:
                left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
            box(cell, "metal3", left, y - WIRE / 2, right, y + WIRE / 2)
            wires.add("metal3", net, left, y - WIRE / 2, right, y + WIRE / 2)


class Wires:
    """Straps, tracks and trunks with their nets, to catch a short before DRC and LVS do."""

    SPACE = 0.21

    def __init__(self):
        self.shapes = []

    def add(self, layer, net, x0, y0, x1, y1):
        self.shapes.append((layer, x0, y0, x1, y1, net))

    def conflicts(self):
        found = []
        shapes = sorted(self.shapes, key=lambda shape: shape[1])
        for n, (layer, x0, y0, x1, y1, net) in enumerate(shapes):
            for other, u0, v0, u1, v1, name in shapes[n + 1:]:
                if u0 >= x1 + self.SPACE:
                    break
                if other == layer and name != net and v0 < y1 + self.SPACE and y0 < v1 + self.SPACE:
                    found.append(f"{layer}: {net} at ({x0:.2f}, {y0:.2f}) meets {name} at ({u0:.2f}, {v0:.2f})")
        return found


# ============================================================================
# Assembly
# ============================================================================


def assemble(kit, library, rows, trunks, ports):
    top = library.new_cell("opamp1")
    wires = Wires()
    for row in rows:
        row.prepare(kit)
        row.draw(library)

    # rows and channels, bottom up
    channels, y = [], 0.0
    for index, row in enumerate(rows):
        row.base = y
        top.add(gdstk.Reference(row.cell, (0.0, y)))
        y += row.height
        if not row.downwards:
            above = rows[index + 1] if index + 1 < len(rows) and rows[index + 1].downwards else None
            channels.append(Channel(row, above, y + MARGIN))
            y = channels[-1].top + MARGIN
    height = y

    # straps
    for channel in channels:
        for terminal in channel.below.terminals:
            channel.connect(top, wires, Terminal(terminal.net, terminal.x, terminal.y + channel.below.base))
        for terminal in channel.above.terminals if channel.above else []:
            channel.connect(top, wires, Terminal(terminal.net, terminal.x, terminal.y + channel.above.base), downwards=True)

    # supply buses, vss on the left edge and vdd on the right
    bottom = -1.5
    bus = {"vss": min(row.span[0] for row in rows) - 2.5, "vdd": max(row.span[1] for row in rows) + 2.5}
    for net, x in bus.items():
        box(top, "metal2", x - 0.5, bottom, x + 0.5, height)
        wires.add("metal2", net, x - 0.5, bottom, x + 0.5, height)
        pin(top, "metal2", net, x, bottom + 0.5)
    for row in rows:
        for net, left, right in row.rails:
            if net in bus:
                box(top, "metal1", min(left, bus[net] - 0.5), row.base, max(right, bus[net] + 0.5), row.base + TAP)
                for offset in (-0.25, 0.25):
                    via(top, bus[net] + offset, row.base + TAP / 2, 1, 2)
    for channel in channels:
        for net in SUPPLIES:
            if net in channel.track_y:
                via(top, bus[net], channel.track_y[net], 2, 3)
                channel.ends[net].append(bus[net])

    # trunks between channels, and down to the pins
    reach = {}
    for channel in channels:
        for net in channel.nets:
            reach.setdefault(net, []).append(channel)
    missing = [net for net, found in reach.items() if net not in SUPPLIES and net not in trunks and (len(found) > 1 or net in ports)]
    if missing:
        raise SystemExit(f"these nets need a trunk: {' '.join(missing)}")
    for net, x in trunks.items():
        found = reach.get(net)
        if not found:
            raise SystemExit(f"the trunk of {net} meets no track")
        levels = [channel.track_y[net] for channel in found]
        low, high = (bottom if net in ports else min(levels) - PAD / 2), max(levels) + PAD / 2
        box(top, "metal4", x - WIRE / 2, low, x + WIRE / 2, high)
        wires.add("metal4", net, x - WIRE / 2, low, x + WIRE / 2, high)
        for channel in found:
            via(top, x, channel.track_y[net], 3, 4)
            channel.ends[net].append(x)
        if net in ports:
            pin(top, "metal4", net, x, bottom + PAD / 2)

    # tracks
    for channel in channels:
        channel.draw(top, wires)
    if conflicts := wires.conflicts():
        raise SystemExit("wires too close:\n  " + "\n  ".join(conflicts[:20]))
    return top


# ============================================================================
# Floorplan
# ============================================================================
# Rows from the bottom up. The P half of the circuit is on the left and the N
# half mirrors it on the right.


def floorplan():
    sinks = Row("sinks", [
        Group("nmos", "vss", [
            Transistors("XM2P XM2N", "nmos", 2, 16,
                        "vss vss fp vss fn vss fn vss fp vss fp vss fn vss vss",
                        "vss ib ib ib ib ib ib ib ib ib ib ib ib vss"),
        ]),
    ])

    cascodes = Row("cascodes", [
        Group("nmos", "vss", [
            Transistors("XM6P", "nmos", 1, 1, "vss outp vss outp vss outp vss outp vss outp vss outp vss", "gnp " * 12),
            Transistors("XM8P", "nmos", 0.3, 2, "d1p gnp", "vbn"),
            Transistors("XM3P", "nmos", 8, 2, "fp d1p", "cn"),
            Transistors("XMB5", "nmos", 0.5, 10, "vss cn", "cn"),
            Transistors("XMB1 XMB2", "nmos", 2, 16, "ib vss pb", "ib ib"),
            Transistors("XMC0", "nmos", 2, 16, "vss ct", "ib"),
            Transistors("XMC1 XMC2", "nmos", 2, 1, "cp ct cq", "cms ref"),
            Transistors("XM3N", "nmos", 8, 2, "d1n fn", "cn"),
            Transistors("XM8N", "nmos", 0.3, 2, "gnn d1n", "vbn"),
            Transistors("XM6N", "nmos", 1, 1, "vss outn vss outn vss outn vss outn vss outn vss outn vss", "gnn " * 12),
        ]),
    ])

    floating = Row("floating", [
        Group("nmos", "vss", [
            Transistors("XM10P XM9P", "nmos", 4.8, 8, "vss gsp gnp", "nb nb"),
            Transistors("XMA2", "nmos", 2, 2, "vbn nr", "vbn"),
            Transistors("XMA3", "nmos", 1, 1, "vss nr vss", "nr nr"),
            Transistors("XMS1", "nmos", 1, 0.13, "d1p d1n", "short"),
            Inverter("XIS", "short", "shortb"),
            Transistors("XMS3", "nmos", 2, 0.13, "outp outn", "short"),
            Transistors("XMA6", "nmos", 9.6, 8, "vss vbp", "nb"),
            Transistors("XMA8", "nmos", 8, 8, "vss nb vss", "nb nb"),
            Transistors("XM10N XM9N", "nmos", 4.8, 8, "gnn gsn vss", "nb nb"),
        ]),
    ])

    outputs = Row("outputs", [
        Group("pmos", "vdd", [
            Transistors("XM5P", "pmos", 4, 1, "vdd outp vdd outp vdd outp", "d1p " * 5),
            Transistors("XM7P", "pmos", 0.6, 1, "gnp d1p", "vbp"),
            Transistors("XMA4", "pmos", 2, 1, "vdd pr", "pr"),
            Transistors("XMA5", "pmos", 4, 1, "pr vbp", "vbp"),
            Transistors("XMS2", "pmos", 2, 0.13, "d1p d1n", "shortb"),
            Transistors("XMIP XMIN", "pmos", 4, 2, "vdd vdd d1p vdd d1n vdd vdd", "vdd cp cp cp cp vdd"),
            Transistors("XMS4", "pmos", 4, 0.13, "outp outn", "shortb"),
            Transistors("XMC3 XMC4", "pmos", 4, 2, "cp vdd cq", "cp cq"),
            Transistors("XM7N", "pmos", 0.6, 1, "d1n gnn", "vbp"),
            Transistors("XM5N", "pmos", 4, 1, "outn vdd outn vdd outn vdd", "d1n " * 5),
        ]),
    ])

    # XMT is split in two halves of five fingers, one at each end
    loads = Row("loads", [
        Group("pmos", "vdd", [
            Transistors("XMT", "pmos", 2, 2, "vdd tail vdd tail vdd tail", "pb " * 5),
            Transistors("XMB3 XMB4", "pmos", 2, 2, "pb vdd cn", "pb pb"),
            Transistors("XM4P XM4N", "pmos", 4, 8, "vdd vdd d1p vdd d1n vdd vdd", "vdd pb pb pb pb vdd"),
            Transistors("XMA1", "pmos", 0.6, 2, "vbn vdd", "pb"),
            Transistors("XMA7", "pmos", 1, 2, "nb vdd", "pb"),
            Transistors("XMT", "pmos", 2, 2, "tail vdd tail vdd tail vdd", "pb " * 5),
        ]),
    ])

    # input pair in common centroid, A B B A, each quarter in its own well
    pair = Row("pair", [
        Group(None, None, [Resistor("XRSP", "rppd", 1, 8.43, "tail trimp")]),
        Group("pmos", "trimp", [Transistors("XM1P", "pmos", 6, 3, "trimp trimp fp trimp fp trimp trimp", "trimp inp inp inp inp trimp")]),
        Group("pmos", "trimn", [Transistors("XM1N", "pmos", 6, 3, "trimn trimn fn trimn fn trimn trimn", "trimn inn inn inn inn trimn")]),
        Group("pmos", "trimn", [Transistors("XM1N", "pmos", 6, 3, "trimn trimn fn trimn fn trimn trimn", "trimn inn inn inn inn trimn")]),
        Group("pmos", "trimp", [Transistors("XM1P", "pmos", 6, 3, "trimp trimp fp trimp fp trimp trimp", "trimp inp inp inp inp trimp")]),
        Group(None, None, [Resistor("XRSN", "rppd", 1, 8.43, "trimn tail")]),
    ], gap=3.2)

    # rhigh in 32 segments of 42.25 um, rppd of the zeros in two of 10 um
    resistors = Row("resistors", [
        Group(None, None, [
            ResistorChain("XRZP", "rppd", 0.5, 10, 2, 2.0, "zp d1p"),
            ResistorChain("XRD1", "rhigh", 0.5, 42.25, 32, 0.8, "vdd ref"),
            ResistorChain("XRS1", "rhigh", 0.5, 42.25, 32, 0.8, "outp cms"),
            ResistorChain("XRS2", "rhigh", 0.5, 42.25, 32, 0.8, "cms outn"),
            ResistorChain("XRD2", "rhigh", 0.5, 42.25, 32, 0.8, "ref vss"),
            ResistorChain("XRZN", "rppd", 0.5, 10, 2, 2.0, "d1n zn"),
        ], gap=2.0),
    ])

    # the upper capacitor of a column has its tabs outside the lower one's
    capacitors = Row("capacitors", [
        Group(None, None, [
            Capacitor("XCCP", 32, "outp", "zp"),
            Column([Capacitor("XCS1", 14, "outp", "cms"), Capacitor("XCGP", 14, "d1p", "gnp", tabs=(0.1, 0.9))]),
            Column([Capacitor("XCS2", 14, "outn", "cms", tabs=(0.75, 0.25)), Capacitor("XCGN", 14, "d1n", "gnn", tabs=(0.9, 0.1))]),
            Capacitor("XCCN", 32, "outn", "zn", tabs=(0.75, 0.25)),
        ], gap=2.0),
    ], downwards=True)

    return [sinks, cascodes, floating, outputs, loads, pair, resistors, capacitors]


PORTS = "vdd vss ib inp inn outp outn trimp trimn short".split()

# x of the Metal4 trunk of every net that spans channels or has a pin. The
# tail's is central, so that both trim resistors see the same track length.
TRUNKS = {
    "tail":     0.0,
    "trimp":  -36.0,   "trimn":   36.0,
    "d1p":    -29.3,   "d1n":     29.3,
    "cn":     -27.1,   "nb":      31.5,
    "fp":     -24.8,   "fn":      24.8,
    "gnp":    -22.3,   "gnn":     22.3,
    "vbn":    -20.9,
    "inp":    -19.0,   "inn":     19.0,
    "outp":   -12.1,   "outn":    12.1,
    "short":  -10.0,   "ref":     16.0,
    "shortb":  -8.0,   "cq":      10.0,
    "vbp":      3.0,   "pb":       8.0,
    "ib":       4.2,   "cp":       6.5,
    "cms":      5.1,
}


# ============================================================================
# Output
# ============================================================================


def picture(path, width=900):
    import klayout.lay as klay

    view = klay.LayoutView()
    view.load_layout(str(OUTPUT), True)
    view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("grid-visible", "false")
    view.max_hier()
    frame = view.active_cellview().cell.dbbox().enlarged(kdb.DVector(2.0, 2.0))
    height = round(width * frame.height() / frame.width())
    view.resize(width, height)
    view.zoom_box(frame)
    view.save_image(str(path), width, height)


def main():
    parser = argparse.ArgumentParser(description="Writes the layout of opamp1 to build/layout/opamp1.gds.")
    parser.add_argument("--picture", metavar="PNG", help="also draw the layout into this PNG file")
    arguments = parser.parse_args()

    library = gdstk.Library("opamp1", unit=1e-6, precision=1e-9)
    kit = Kit(library)
    top = assemble(kit, library, floorplan(), TRUNKS, PORTS)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    if arguments.picture:
        picture(arguments.picture)


if __name__ == "__main__":
    main()
