import argparse
import os
import pathlib

import gdstk

# LAYERS
LAYER = {
    "nwell": (64, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
TEXT, PIN = 5, 16

# CUTS
# size, spacing, enclosure by the lower and by the upper metal (the larger of each pair of rules)
CUT = {
    "mcon": (0.17, 0.19, "li", "met1", 0.0, 0.06),
    "via1": (0.15, 0.17, "met1", "met2", 0.085, 0.085),
    "via2": (0.20, 0.20, "met2", "met3", 0.085, 0.065),
    "via3": (0.20, 0.20, "met3", "met4", 0.09, 0.065),
}

# TYPICAL SHEET AND CUT RESISTANCE (kit documentation, Ohm per square and Ohm per cut)
SHEET = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
CUT_OHM = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}

GRID = 0.005
PNP_CELL = "libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/sky130_fd_pr__pnp_05v5_W3p40L3p40.gds"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.paths = {}

    def rect(self, layer, x1, y1, x2, y2, path=None, along=None):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.add(gdstk.rectangle((x1, y1), (x2, y2), *LAYER[layer]))
        if path:
            # current along the longer side unless told
            if along is None:
                along = "x" if x2 - x1 > y2 - y1 else "y"
            length, width = (x2 - x1, y2 - y1) if along == "x" else (y2 - y1, x2 - x1)
            self.paths.setdefault(path, []).append(SHEET[layer] * length / width)

    def cuts(self, kind, x1, y1, x2, y2, path=None):
        """Fill the overlap x1..x2, y1..y2 of two metals with cuts; both metals are drawn over it."""
        size, space, lower, upper, _, _ = CUT[kind]
        margin = max(CUT[kind][4], CUT[kind][5])
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-9)
        rows = int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-9)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {kind} in {x1} {y1} {x2} {y2}")
        left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * (size + space))
                y = snap(bottom + row * (size + space))
                self.cell.add(gdstk.rectangle((x, y), (snap(x + size), snap(y + size)), *LAYER[kind]))
        self.rect(lower, x1, y1, x2, y2)
        self.rect(upper, x1, y1, x2, y2)
        if path:
            self.paths.setdefault(path, []).append(CUT_OHM[kind] / (columns * rows))
        return columns * rows

    def stack(self, lower, upper, x1, y1, x2, y2, path=None):
        order = ["li", "met1", "met2", "met3", "met4"]
        kinds = ["mcon", "via1", "via2", "via3"]
        for index in range(order.index(lower), order.index(upper)):
            self.cuts(kinds[index], x1, y1, x2, y2, path)

    def segment(self, path, layer, length, width):
        """The part of a longer wire that lies in series with a path."""
        if path:
            self.paths.setdefault(path, []).append(SHEET[layer] * length / width)

    def label(self, net, layer, x1, y1, x2, y2):
        self.cell.add(gdstk.rectangle((snap(x1), snap(y1)), (snap(x2), snap(y2)), LAYER[layer][0], PIN))
        self.cell.add(gdstk.Label(net, (snap((x1 + x2) / 2), snap((y1 + y2) / 2)), layer=LAYER[layer][0],
                                  texttype=TEXT))

    def place(self, unit, x, y):
        self.cell.add(gdstk.Reference(unit.cell, (snap(x - unit.origin[0]), snap(y - unit.origin[1]))))


class Unit:
    """A generated device, read from its GDS and measured from its first metal."""

    def __init__(self, path, well_origin=False):
        library = gdstk.read_gds(str(path))
        self.cell = library.top_level()[0]
        self.children = [cell for cell in library.cells if cell is not self.cell]
        flat = self.cell.copy(self.cell.name + "_flat").flatten()
        boxes = [polygon.bounding_box() for polygon in flat.polygons
                 if (polygon.layer, polygon.datatype) == LAYER["met1"]]
        (left, bottom), _ = flat.bounding_box()
        nwell = [polygon.bounding_box() for polygon in flat.polygons
                 if (polygon.layer, polygon.datatype) == LAYER["nwell"]]
        # local frame: the lower left corner of the well or of the ring
        self.origin = (nwell[0][0][0], nwell[0][0][1]) if well_origin else (left, bottom)
        shift = lambda box: (box[0][0] - self.origin[0], box[0][1] - self.origin[1],
                             box[1][0] - self.origin[0], box[1][1] - self.origin[1])
        self.metal = sorted((shift(box) for box in boxes), key=lambda box: (box[0], box[1]))
        (x1, y1), (x2, y2) = flat.bounding_box()
        self.width, self.height = x2 - x1, y2 - y1


class Transistor(Unit):
    def __init__(self, path):
        super().__init__(path, well_origin=True)
        tall = [box for box in self.metal if box[3] - box[1] > 5]
        self.ring = [tall[0], tall[-1]]
        self.strips = tall[1:-1]
        middle = self.height / 2
        self.gate_top = [box for box in self.metal if box[3] - box[1] < 1 and box[1] > middle]
        self.gate_bottom = [box for box in self.metal if box[3] - box[1] < 1 and box[1] < middle]


class Resistors(Unit):
    def __init__(self, path):
        super().__init__(path)
        pads = [box for box in self.metal if box[3] - box[1] < 5]
        self.ring = [box for box in self.metal if box[3] - box[1] > 5]
        self.top = sorted((box for box in pads if box[1] > self.height / 2), key=lambda box: box[0])
        self.bottom = sorted((box for box in pads if box[1] < self.height / 2), key=lambda box: box[0])


def strip_cuts(drawing, strip, x, y, track, kind="via1", path=None):
    """Via from a narrow generator strip up to a track crossing it; the strip is widened locally."""
    center = snap(x + (strip[0] + strip[2]) / 2)
    size = CUT[kind][0]
    half = size / 2 + 0.055
    drawing.rect("met1", center - half, y + track[0], center + half, y + track[1])
    rows = int((track[1] - track[0] - 2 * 0.085 + 0.17) / (size + 0.17))
    bottom = y + (track[0] + track[1] - rows * size - (rows - 1) * 0.17) / 2
    for row in range(rows):
        y1 = snap(bottom + row * (size + 0.17))
        drawing.cell.add(gdstk.rectangle((snap(center - size / 2), y1), (snap(center + size / 2), snap(y1 + size)),
                                         *LAYER[kind]))
    if path:
        drawing.paths.setdefault(path, []).append(CUT_OHM[kind] / rows)


def bar_cuts(drawing, bar, x, y):
    """Via1 on a gate contact bar, which is narrower than the via's enclosure."""
    x1, x2 = x + bar[0] + 0.2, x + bar[2] - 0.2
    middle = snap(y + (bar[1] + bar[3]) / 2)
    drawing.rect("met1", x1, middle - 0.13, x2, middle + 0.13)
    count = int((x2 - x1 - 2 * 0.085 + 0.17) / 0.32)
    left = (x1 + x2 - count * 0.15 - (count - 1) * 0.17) / 2
    for index in range(count):
        x0 = snap(left + index * 0.32)
        drawing.cell.add(gdstk.rectangle((x0, snap(middle - 0.075)), (snap(x0 + 0.15), snap(middle + 0.075)),
                                         *LAYER["via1"]))
    drawing.rect("met2", x1, middle - 0.15, x2, middle + 0.15)


def tie_dummy(drawing, unit, x, y):
    """Source, drain and gate of a dummy onto its own ring, which is the well's net."""
    left_ring, right_ring = unit.ring
    drawing.rect("met1", x + left_ring[2], y + 5, x + unit.strips[-1][0], y + 7)
    drawing.rect("met1", x + unit.strips[-1][2] - 0.01, y + 5, x + right_ring[0], y + 7)
    first, last = unit.gate_top[0], unit.gate_top[-1]
    drawing.rect("met1", x + left_ring[2], y + first[1], x + first[0], y + first[3])
    drawing.rect("met1", x + last[2], y + last[1], x + right_ring[0], y + last[3])


# PAIR
# Cross-quad of the eight pair devices, one dummy at each end of both rows.
PAIR_ROWS = [["dummy", "M1A", "M2A", "M2B", "M1B", "dummy"],
             ["dummy", "M2C", "M1C", "M1D", "M2D", "dummy"]]
PAIR_PITCH = 8.5
PAIR_ROW_PITCH = 34.0
PAIR_TRACKS = {"BODY": (2.5, 3.7), "S": (8.0, 9.2), "D1": (14.0, 15.2), "D2": (19.5, 20.7)}
PAIR_RISERS = {"BODY": -2.5, "S": -5.0, "D1": -7.5, "D2": -10.0}
PAIR_GATES = {"G1": (27.4, 28.4), "G2": (30.8, 31.8)}


def draw_pair(library, unit):
    drawing = Drawing(library.new_cell("amavref_pair"))
    right = (len(PAIR_ROWS[0]) - 1) * PAIR_PITCH + unit.width

    for row, names in enumerate(PAIR_ROWS):
        y = row * PAIR_ROW_PITCH
        for column, name in enumerate(names):
            x = column * PAIR_PITCH
            drawing.place(unit, x, y)
            for ring in unit.ring:
                strip_cuts(drawing, ring, x, y, PAIR_TRACKS["BODY"])
            if name == "dummy":
                tie_dummy(drawing, unit, x, y)
                continue
            source, drain = unit.strips
            strip_cuts(drawing, source, x, y, PAIR_TRACKS["S"])
            strip_cuts(drawing, drain, x, y, PAIR_TRACKS["D" + name[1]])

            # gates into the channel between the rows, offset so that the two rows never meet
            gate = "G" + name[1]
            if row == 0:
                bar = unit.gate_top[0]
                stub = (x + bar[0] + 0.3, x + bar[0] + 1.8)
                drawing.rect("met1", stub[0], y + bar[1], stub[1], PAIR_GATES[gate][1])
            else:
                bar = unit.gate_bottom[0]
                stub = (x + bar[2] - 1.8, x + bar[2] - 0.3)
                drawing.rect("met1", stub[0], PAIR_GATES[gate][0], stub[1], y + bar[3])
            drawing.cuts("via1", stub[0], PAIR_GATES[gate][0], stub[1], PAIR_GATES[gate][1])

        for net, track in PAIR_TRACKS.items():
            riser = PAIR_RISERS[net]
            drawing.rect("met2", riser - 0.75, y + track[0], right, y + track[1])

    # risers joining the rows
    for net, track in PAIR_TRACKS.items():
        riser = PAIR_RISERS[net]
        drawing.rect("met3", riser - 0.75, track[0], riser + 0.75, PAIR_ROW_PITCH + track[1])
        for row in range(2):
            y = row * PAIR_ROW_PITCH
            drawing.cuts("via2", riser - 0.75, y + track[0], riser + 0.75, y + track[1])
        drawing.label(net, "met3", riser - 0.75, track[1] + 1, riser + 0.75, track[1] + 2)

    for net, track in PAIR_GATES.items():
        drawing.rect("met2", -1.0, track[0], right, track[1])
        drawing.label(net, "met2", -1.0, track[0], 0.0, track[1])

    # one well under both rows
    drawing.rect("nwell", 0, 0, right, PAIR_ROW_PITCH + unit.height)
    return drawing


# CORE
# RESISTOR ARRAY
# Two rows of 65 units, each in its own guard ring, the upper row straight above the lower. Most
# columns join their two units across the strip between the rows, so a string has as many units in
# one row as in the other and its centroid lies on the strip. A dummy closes each row at both ends.
RESISTOR_COLUMNS = 65
ROW_Y = (0.0, 116.71)
RESISTOR_PITCH = 6.21
RESISTOR_FIRST_X = 3.64
RESISTOR_MIDDLE_Y = 57.855
RESISTOR_DUMMIES = [0, RESISTOR_COLUMNS - 1]

# Common centroid along x, every ratio group within about 1.5 columns of column 27.5:
# - R3 on both sides of R1 and of the B divider's first column, so R1 starts at node B.
# - A and B interleaved column by column, each half of each divider spread over both sides so that
#   its centroid matches the other half's (column lists from a search over the divider columns).
# - The three degeneration strings interleaved 1 2 3 3 2 1 1 2 3 at the right end.
# A string of odd length has one single unit. The last upper and the first lower unit of A sit side
# by side in the upper row, so both halves keep the same y, with R3's first unit beside them and one
# unit of each degeneration string under the three.
DIVIDER_A_UPPER = [3, 9, 13, 15, 17, 19, 42, 48, 50, 52]
DIVIDER_A_LOWER = [38, 40, 44, 46, 54, 21, 11, 7, 5, 1]
DIVIDER_B_UPPER = [29, 37, 41, 45, 49, 51, 8, 6, 4, 2]
DIVIDER_B_LOWER = [10, 12, 14, 16, 18, 20, 39, 43, 47, 53]

# A path step is a column (both units) or a single unit (column, row). The start is the end of the
# first unit where the string begins: top, bottom, or middle (the strip between the rows).
STRINGS = {
    "R3": {"path": [(34, 1), 33, 32, 31, 30, 26, 25, 24, 23, 22], "start": "middle", "nodes": {0: "VREF", 19: "VSS"}},
    "R1": {"path": [28, 27], "start": "top", "nodes": {0: "B", 4: "EMITTER2"}},
    "A": {"path": DIVIDER_A_UPPER + [(35, 1), (36, 1)] + DIVIDER_A_LOWER, "start": "top",
          "nodes": {0: "A", 21: "TA", 42: "VSS"}},
    "B": {"path": DIVIDER_B_UPPER + DIVIDER_B_LOWER, "start": "top", "nodes": {0: "B", 20: "TB", 40: "VSS"}},
    "RS1": {"path": [(36, 0), 55, 60, 61], "start": "middle", "nodes": {0: "VDD", 7: "SOURCE1"}},
    "RS2": {"path": [(35, 0), 56, 59, 62], "start": "middle", "nodes": {0: "VDD", 7: "SOURCE2"}},
    "RS3": {"path": [(34, 0), 57, 58, 63], "start": "middle", "nodes": {0: "VDD", 7: "SOURCE3"}},
}

# the channel each pad faces, by row and side
FACING = {(1, "top"): "top", (1, "bottom"): "middle", (0, "top"): "middle", (0, "bottom"): "bottom"}

STUB, WIDE_STUB, LINK = 2.0, 4.0, 4.0
LANE, WIDE_LANE, LANE_SPACE = 0.8, 4.0, 0.6
TOP_LANES_Y, BOTTOM_LANES_Y = 234.3, -1.9
EDGE_X = -4.0

# MIRROR ROW
# Interdigitated units with a dummy at each end, buses in the unit's own frame
MIRROR_ROW = ["dummy", 1, 2, 3, 3, 2, 1, 1, 2, 3, 3, 2, 1, "dummy"]
MIRROR_DRAIN = {1: "A", 2: "B", 3: "VREF"}
MIRROR_X, MIRROR_PITCH = 262.0, 11.0
MIRROR_TRACKS = {"SOURCE1": (2.5, 3.7), "SOURCE2": (5.0, 6.2), "SOURCE3": (7.5, 8.7), "VDD": (12.0, 13.2),
                 "A": (16.5, 17.7), "B": (19.0, 20.2), "VREF": (21.5, 22.7)}
MIRROR_RISERS = {"A": 259.0, "B": 256.0, "SOURCE1": 253.0, "SOURCE2": 250.0, "SOURCE3": 247.0,
                 "VREF": 419.0, "VDD": 423.0}

# PNP ARRAY
# Q1 in the centre of the 3 by 3, its emitter on A, the other eight on EMITTER2, inside a ring of 16
# dummies whose emitters are tied to their base and collector.
PNP_X, PNP_PITCH, PNP_SIZE = 154.5, 8.0, 5
PNP_EMITTER = (1.825, 4.875)
PNP_COLLECTOR = (0.13, 0.625)
PNP_BASE = (0.945, 1.305)
PNP_VSS_RISER = 150.0


def string_units(string):
    """(column, row, near side, far side) of each unit of a string, in order, where a side is the
    unit's top or bottom pad."""
    units, end = [], string["start"]
    for step in string["path"]:
        if isinstance(step, tuple):
            column, row = step
            sides = {1: {"top": ("top", "bottom", "middle"), "middle": ("bottom", "top", "top")},
                     0: {"middle": ("top", "bottom", "bottom"), "bottom": ("bottom", "top", "middle")}}[row]
            if end not in sides:
                raise ValueError(f"the single unit at column {column} cannot be entered from the {end}")
            near, far, end = sides[end]
            units.append((column, row, near, far))
        elif end == "top":
            units += [(step, 1, "top", "bottom"), (step, 0, "top", "bottom")]
            end = "bottom"
        elif end == "bottom":
            units += [(step, 0, "bottom", "top"), (step, 1, "bottom", "top")]
            end = "top"
        else:
            raise ValueError(f"column {step} cannot be entered from the {end}")
    return units


for _string in STRINGS.values():
    _string["units"] = string_units(_string)


def resistor_nodes(strings):
    """The pads (column, row, side) of every net of the strings; inner nodes are named STRING_INDEX."""
    nets = {}
    for name, string in strings.items():
        units = string_units(string)
        for index in range(len(units) + 1):
            pads = nets.setdefault(string["nodes"].get(index, f"{name}_{index}"), [])
            if index > 0:
                pads.append((units[index - 1][0], units[index - 1][1], units[index - 1][3]))
            if index < len(units):
                pads.append(units[index][:3])
    return nets


def resistor_positions(strings=None):
    """Drawn centre (x, y) in um of every active resistor unit, by string name and index in it."""
    strings = STRINGS if strings is None else strings
    return {(name, index): (RESISTOR_FIRST_X + column * RESISTOR_PITCH, ROW_Y[row] + RESISTOR_MIDDLE_Y)
            for name, string in strings.items() for index, (column, row, _, _) in enumerate(string_units(string))}


def resistor_array_centre():
    return (RESISTOR_FIRST_X + (RESISTOR_COLUMNS - 1) * RESISTOR_PITCH / 2, sum(ROW_Y) / 2 + RESISTOR_MIDDLE_Y)


def groups(pads):
    """Pads joined without a lane: neighbours at the same end, or the two ends facing the middle strip
    in one column."""
    parent = {pad: pad for pad in pads}

    def root(pad):
        while parent[pad] != pad:
            pad = parent[pad]
        return pad

    for first in pads:
        for second in pads:
            (c1, r1, s1), (c2, r2, s2) = first, second
            if (r1 == r2 and s1 == s2 and abs(c1 - c2) == 1) or (
                    c1 == c2 and r1 != r2 and FACING[(r1, s1)] == FACING[(r2, s2)] == "middle"):
                parent[root(first)] = root(second)
    found = {}
    for pad in pads:
        found.setdefault(root(pad), []).append(pad)
    return sorted(sorted(group) for group in found.values())


class Lanes:
    """Horizontal second-metal lanes of one channel, stacked away from the rows."""

    def __init__(self, start, direction):
        self.start, self.direction = start, direction
        self.rows = []

    def take(self, x1, x2, width):
        for index, (lane_width, used) in enumerate(self.rows):
            if lane_width == width and all(x2 + 0.6 < a or x1 - 0.6 > b for a, b in used):
                used.append((x1, x2))
                return index
        self.rows.append((width, [(x1, x2)]))
        return len(self.rows) - 1

    def span(self, index):
        edge = self.start
        for width, _ in self.rows[:index]:
            edge += self.direction * (width + LANE_SPACE)
        return tuple(sorted((edge, edge + self.direction * self.rows[index][0])))

    def outer(self):
        return self.span(len(self.rows) - 1)[1 if self.direction > 0 else 0] if self.rows else self.start


def contacts(drawing, left, right, y1, y2, kind, size, space):
    count = int((right - left + space) / (size + space) + 1e-9)
    start = snap((left + right - count * size - (count - 1) * space) / 2)
    for index in range(count):
        x = round(start + index * (size + space), 3)
        drawing.cell.add(gdstk.rectangle((x, snap(y1)), (snap(x + size), snap(y2)), *LAYER[kind]))
    return count


def ring_strap(drawing, x1, x2, lines, metal, cut, rail, gaps, line_x):
    """First metal over guard ring sides (lines, local interconnect) with a contact on every free
    stretch, and a via up to a second-metal rail; gaps leave room for wires that cross the ring."""
    drawing.rect("met2", x1, rail[0], x2, rail[1])
    edges = [x1] + [value for gap in sorted(gaps) for value in (gap[0] - 0.3, gap[1] + 0.3)] + [x2]
    stretches = []
    for left, right in zip(edges[0::2], edges[1::2]):
        left, right = max(left, x1), min(right, x2)
        if right - left < 0.8:
            continue
        drawing.rect("met1", left, metal[0], right, metal[1])
        inner = (max(left, line_x[0]) + 0.06, min(right, line_x[1]) - 0.06)
        if inner[1] - inner[0] > 0.3:
            for line in lines:
                contacts(drawing, inner[0], inner[1], line[0], line[1], "mcon", 0.17, 0.19)
        vias = contacts(drawing, left + 0.085, right - 0.085, cut[0], cut[1], "via1", 0.15, 0.17)
        stretches.append((left, right, vias))
    return stretches


def draw_core(library, resistors, mirror, pnp):
    drawing = Drawing(library.new_cell("amavref_core"))
    if len(resistors.top) != RESISTOR_COLUMNS or abs(resistors.top[1][0] - resistors.top[0][0] - RESISTOR_PITCH) > 1e-6:
        raise SystemExit("the generated resistor row does not have the plan's count or pitch")
    for y in ROW_Y:
        drawing.place(resistors, 0, y)
    left_ring, right_ring = sorted(resistors.ring)
    array_left, array_right = left_ring[0], right_ring[2]

    def pad(column, row, side):
        box = (resistors.top if side == "top" else resistors.bottom)[column]
        return (box[0], box[1] + ROW_Y[row], box[2], box[3] + ROW_Y[row])

    def centre(column):
        return RESISTOR_FIRST_X + column * RESISTOR_PITCH

    # guard ring lines (local interconnect) of each row's top and bottom side
    ring_line = {(row, side): (ROW_Y[row] + offset, ROW_Y[row] + offset + 0.17)
                 for row in (0, 1) for side, offset in (("bottom", 0.125), ("top", 115.415))}
    nets = resistor_nodes(STRINGS)
    named = {node for string in STRINGS.values() for node in string["nodes"].values()}
    last = STRINGS["R3"]["units"][-1]
    r3_vss = (last[0], last[1], last[3])

    def path_of(net):
        if net.startswith("R1_") or net == "EMITTER2":
            return "R1"
        if net.startswith("R3_"):
            return "R3"
        return None

    # DUMMY RESISTORS
    for column, ring in ((RESISTOR_DUMMIES[0], left_ring), (RESISTOR_DUMMIES[1], right_ring)):
        for row in (0, 1):
            for side in ("top", "bottom"):
                box = pad(column, row, side)
                if ring is left_ring:
                    drawing.rect("met1", ring[2], box[1], box[0], box[3])
                else:
                    drawing.rect("met1", box[2], box[1], ring[0], box[3])

    # JOINTS
    # Neighbours at one end share a first-metal bridge, the two units of a column meet across the
    # middle strip, and every other joint takes stubs to a second-metal lane of its channel.
    gaps = {"top": [], "bottom": [], "middle": []}
    requests = []
    middle = {}
    for net, pads in nets.items():
        path = path_of(net)
        bridge_path = "R1" if net == "B" else path
        found = groups(pads)
        for group in found:
            for first in group:
                for second in group:
                    (c1, r1, s1), (c2, r2, s2) = first, second
                    if r1 == r2 and s1 == s2 and c2 == c1 + 1:
                        drawing.rect("met1", pad(*first)[2], pad(*first)[1], pad(*second)[0], pad(*first)[3],
                                     path=bridge_path, along="x")
                    elif c1 == c2 and r1 == 0 and r2 == 1:
                        x = centre(c1)
                        drawing.rect("met1", x - LINK / 2, pad(*first)[3], x + LINK / 2, pad(*second)[1], path=path,
                                     along="y")
                        gaps["middle"].append((x - LINK / 2, x + LINK / 2))
        if len(found) == 1 and net not in named:
            continue

        if net == "VSS":
            for column, row, side in pads:
                box, line, x = pad(column, row, side), ring_line[(row, side)], centre(column)
                tag = "R3" if (column, row, side) == r3_vss else None
                if side == "top":
                    drawing.rect("met1", x - WIDE_STUB / 2, box[3], x + WIDE_STUB / 2, line[1] + 0.8, path=tag)
                else:
                    drawing.rect("met1", x - WIDE_STUB / 2, line[0] - 0.8, x + WIDE_STUB / 2, box[1], path=tag)
            continue

        # one pad of each group faces a lane, or the middle strip where a stack takes it up
        by_channel = {}
        for group in found:
            first = next((item for item in group if FACING[(item[1], item[2])] != "middle"), None)
            if first is None:
                by_channel.setdefault("middle", []).extend(group)
            else:
                by_channel.setdefault(FACING[(first[1], first[2])], []).append(first)
        if net not in named and (len(by_channel) != 1 or "middle" in by_channel):
            raise SystemExit(f"the joint {net} has ends that no lane can join: {pads}")
        for channel, chosen in by_channel.items():
            if channel == "middle":
                middle[net] = chosen
                continue
            stub = WIDE_STUB if path else STUB
            spans = [(centre(column) - stub / 2, centre(column) + stub / 2, (column, row, side))
                     for column, row, side in chosen]
            requests.append({"channel": channel, "net": net, "spans": spans, "points": [],
                             "width": WIDE_LANE if path or net == "TB" else LANE, "path": path})
            gaps[channel].extend((a, b) for a, b, _ in spans)

    # MIDDLE STRIP
    # One strap covers both rings' sides, with a rail between them. TA leaves on fourth metal to the
    # left edge, beside TB; VREF and VDD rise on third metal to their lanes above the array.
    lower, upper = ring_line[(0, "top")], ring_line[(1, "bottom")]
    centre_y = (lower[1] + upper[0]) / 2
    line_x = (left_ring[2] + 0.3, right_ring[0] - 0.3)
    ring_strap(drawing, array_left - 3.0, array_right + 3.0, [lower, upper], (lower[0] - 0.06, upper[1] + 0.06),
               (centre_y - 0.075, centre_y + 0.075), (centre_y - 0.26, centre_y + 0.26), gaps["middle"], line_x)
    risers = {}
    for net, chosen in middle.items():
        column, row, side = min(chosen) if net == "TA" else max(chosen)
        box = pad(column, row, side)
        x = centre(column)
        stack = (x - 1.5, box[1] + 0.25, x + 1.5, box[3] - 0.25)
        if net == "TA":
            drawing.stack("met1", "met4", *stack, path="TA")
            drawing.rect("met4", EDGE_X, stack[1], x, stack[1] + 5.0, path="TA", along="x")
            drawing.label("TA", "met4", EDGE_X, stack[1], EDGE_X + 1.0, stack[1] + 5.0)
        else:
            drawing.stack("met1", "met3", *stack, path="R3" if net == "VREF" else None)
            risers[net] = (x - 1.5, x + 1.5, stack[1])
            if net == "VREF":
                drawing.label("VREF", "met3", stack[0], stack[1], stack[2], stack[3])

    # TOP AND BOTTOM STRAPS
    line = ring_line[(1, "top")]
    top_rail = (line[1] + 0.4, line[1] + 1.2)
    ring_strap(drawing, array_left - 3.0, array_right + 3.0, [line], (line[0] - 0.06, line[1] + 0.8),
               (line[1] + 0.51, line[1] + 0.66), top_rail, gaps["top"], line_x)
    line = ring_line[(0, "bottom")]
    bottom_rail = (line[0] - 1.2, line[0] - 0.4)
    stretches = ring_strap(drawing, array_left - 3.0, array_right + 3.0, [line], (line[0] - 0.8, line[1] + 0.06),
                           (line[0] - 0.66, line[0] - 0.51), bottom_rail, gaps["bottom"], line_x)
    r3_end = STRINGS["R3"]["units"][-1]
    r3_x = centre(r3_end[0])
    vias = next(count for left, right, count in stretches if left < r3_x < right)
    drawing.paths.setdefault("R3", []).append(CUT_OHM["via1"] / vias)
    drawing.label("VSS", "met2", r3_x - 0.5, bottom_rail[0], r3_x + 0.5, bottom_rail[1])

    # the rails meet on third metal outside both ends of the array
    middle_rail = (centre_y - 0.26, centre_y + 0.26)
    for x in (array_left - 2.5, array_right + 0.5):
        drawing.rect("met3", x, bottom_rail[0], x + 2.0, top_rail[1])
        for rail in (bottom_rail, middle_rail, top_rail):
            drawing.cuts("via2", x, rail[0], x + 2.0, rail[1])

    # CHANNEL LANES
    pnp_column = lambda column: PNP_X + column * PNP_PITCH
    emitter_x = {"A": [(pnp_column(2) + PNP_EMITTER[0], pnp_column(2) + PNP_EMITTER[1])],
                 "EMITTER2": [(pnp_column(column) + PNP_EMITTER[0], pnp_column(column) + PNP_EMITTER[1])
                              for column in (1, 3)]}
    outside = {net: [(riser - 0.75, riser + 0.75)] for net, riser in MIRROR_RISERS.items()}
    for net, spans in emitter_x.items():
        outside.setdefault(net, []).extend(spans)
    for net, (x1, x2, _) in risers.items():
        outside.setdefault(net, []).append((x1, x2))
        requests.append({"channel": "top", "net": net, "spans": [], "points": [], "width": LANE, "path": None})
    outside["TB"] = [(EDGE_X, EDGE_X + 1.0)]
    lanes = {"top": Lanes(TOP_LANES_Y, 1), "bottom": Lanes(BOTTOM_LANES_Y, -1)}
    for request in sorted(requests, key=lambda item: (-item["width"], min([a for a, _, _ in item["spans"]] or [0]))):
        if request["channel"] == "top":
            request["points"] = outside.get(request["net"], [])
        edges = [x for a, b, _ in request["spans"] for x in (a, b)] + [x for a, b in request["points"] for x in (a, b)]
        request["x"] = (min(edges), max(edges))
        request["lane"] = lanes[request["channel"]].take(*request["x"], request["width"])

    lane_of = {}
    for request in requests:
        channel, path = request["channel"], request["path"]
        y1, y2 = lanes[channel].span(request["lane"])
        lane_of[(channel, request["net"])] = (y1, y2)
        drawing.rect("met2", request["x"][0], y1, request["x"][1], y2)
        for a, b, (column, row, side) in request["spans"]:
            box = pad(column, row, side)
            if channel == "top":
                drawing.rect("met1", a, box[3], b, y2, path=path)
            else:
                drawing.rect("met1", a, y1, b, box[1], path=path)
            count = drawing.cuts("via1", a, y1, b, y2, path=path)
            if request["net"] == "TB" and (a, b, (column, row, side)) == min(request["spans"]):
                drawing.segment("TB", "met1", y1 - box[3], b - a)
                drawing.paths.setdefault("TB", []).append(CUT_OHM["via1"] / count)
                drawing.segment("TB", "met2", (a + b) / 2 - EDGE_X, y2 - y1)
        if path and len(request["spans"]) == 2:
            (a1, b1, _), (a2, b2, _) = request["spans"]
            drawing.segment(path, "met2", abs(a2 + b2 - a1 - b1) / 2, y2 - y1)
        if request["net"] == "TB":
            drawing.label("TB", "met2", EDGE_X, y1, EDGE_X + 1.0, y2)

    # middle risers onto their lanes
    for net, (x1, x2, bottom) in risers.items():
        y1, y2 = lane_of[("top", net)]
        drawing.rect("met3", x1, bottom, x2, y2)
        drawing.cuts("via2", x1, y1, x2, y2)

    top_out = lanes["top"].outer()

    # MIRROR ROW
    mirror_y = top_out + 14.0
    row_right = MIRROR_X + (len(MIRROR_ROW) - 1) * MIRROR_PITCH + mirror.width
    active = []
    for column, device in enumerate(MIRROR_ROW):
        x = MIRROR_X + column * MIRROR_PITCH
        drawing.place(mirror, x, mirror_y)
        for ring in mirror.ring:
            strip_cuts(drawing, ring, x, mirror_y, MIRROR_TRACKS["VDD"])
        if device == "dummy":
            tie_dummy(drawing, mirror, x, mirror_y)
            continue
        active.append(x)
        left, drain, right = mirror.strips
        strip_cuts(drawing, left, x, mirror_y, MIRROR_TRACKS[f"SOURCE{device}"])
        strip_cuts(drawing, right, x, mirror_y, MIRROR_TRACKS[f"SOURCE{device}"])
        strip_cuts(drawing, drain, x, mirror_y, MIRROR_TRACKS[MIRROR_DRAIN[device]])
        for bar in mirror.gate_top:
            bar_cuts(drawing, bar, x, mirror_y)
    gate_y = mirror_y + (mirror.gate_top[0][1] + mirror.gate_top[0][3]) / 2
    drawing.rect("met2", active[0], gate_y - 0.15, active[-1] + mirror.width, gate_y + 0.15)
    drawing.label("PG", "met2", active[0], gate_y - 0.15, active[0] + 1.0, gate_y + 0.15)
    drawing.rect("nwell", MIRROR_X, mirror_y, row_right, mirror_y + mirror.height)
    for net, track in MIRROR_TRACKS.items():
        riser = MIRROR_RISERS[net]
        y1, y2 = mirror_y + track[0], mirror_y + track[1]
        drawing.rect("met2", min(riser - 0.75, MIRROR_X), y1, max(riser + 0.75, row_right), y2)
        low = lane_of[("top", net)]
        drawing.rect("met3", riser - 0.75, low[0], riser + 0.75, y2)
        drawing.cuts("via2", riser - 0.75, y1, riser + 0.75, y2)
        drawing.cuts("via2", riser - 0.75, low[0], riser + 0.75, low[1])
    drawing.label("VDD", "met2", row_right - 1.0, mirror_y + MIRROR_TRACKS["VDD"][0],
                  row_right, mirror_y + MIRROR_TRACKS["VDD"][1])

    # PNP ARRAY
    pnp_y = top_out + 6.0
    vss_line = (top_out + 3.5, top_out + 4.5)
    for row in range(PNP_SIZE):
        for column in range(PNP_SIZE):
            x, y = pnp_column(column), pnp_y + row * PNP_PITCH
            drawing.place(pnp, x, y)
            dummy = not (1 <= row <= 3 and 1 <= column <= 3)
            # base onto collector, both on VSS; a dummy's emitter too
            drawing.rect("li", x + PNP_COLLECTOR[0], y + 3.1, x + (1.9 if dummy else PNP_BASE[1]), y + 3.6)
            for side in (PNP_COLLECTOR[0], 6.7 - PNP_COLLECTOR[1]):
                middle_x = snap(x + side + (PNP_COLLECTOR[1] - PNP_COLLECTOR[0]) / 2)
                for index in range(12):
                    y0 = y + 0.9 + index * 0.42
                    drawing.cell.add(gdstk.rectangle((snap(middle_x - 0.085), snap(y0)),
                                                     (snap(middle_x + 0.085), snap(y0 + 0.17)), *LAYER["mcon"]))
    for column in range(PNP_SIZE):
        for side in (PNP_COLLECTOR[0], 6.7 - PNP_COLLECTOR[1]):
            middle_x = pnp_column(column) + side + (PNP_COLLECTOR[1] - PNP_COLLECTOR[0]) / 2
            drawing.rect("met1", middle_x - 0.145, vss_line[0], middle_x + 0.145, pnp_y + (PNP_SIZE - 1) * PNP_PITCH + 6.0)
            drawing.cuts("via1", middle_x - 0.25, vss_line[0], middle_x + 0.25, vss_line[1])
    vss_right = pnp_column(PNP_SIZE - 1) + 6.7
    drawing.rect("met2", PNP_VSS_RISER - 1.0, vss_line[0], vss_right, vss_line[1])
    drawing.rect("met3", PNP_VSS_RISER - 1.0, top_rail[0], PNP_VSS_RISER + 1.0, vss_line[1])
    drawing.cuts("via2", PNP_VSS_RISER - 1.0, vss_line[0], PNP_VSS_RISER + 1.0, vss_line[1])
    drawing.cuts("via2", PNP_VSS_RISER - 1.0, top_rail[0], PNP_VSS_RISER + 1.0, top_rail[1])

    # emitters of the 3 by 3: its rows 1 and 3 on second metal, columns 1 and 3 on third, Q1 straight
    # down to A on third
    emitter = lambda column, row: (pnp_column(column) + PNP_EMITTER[0], pnp_y + row * PNP_PITCH + PNP_EMITTER[0],
                                   pnp_column(column) + PNP_EMITTER[1], pnp_y + row * PNP_PITCH + PNP_EMITTER[1])
    for row in (1, 3):
        x1, y1, _, y2 = emitter(1, row)
        _, _, x2, _ = emitter(3, row)
        drawing.rect("met2", x1, y1, x2, y2)
        for column in (1, 2, 3):
            drawing.cuts("via1", *emitter(column, row), path="R1" if (row, column) == (1, 1) else None)
    for column, net in ((1, "EMITTER2"), (2, "A"), (3, "EMITTER2")):
        x1, y1, x2, y2 = emitter(column, 2)
        lane = lane_of[("top", net)]
        top = emitter(column, 3)[3] if net == "EMITTER2" else y2
        drawing.rect("met3", x1, lane[0], x2, top)
        drawing.stack("met1", "met3", x1, y1, x2, y2)
        drawing.cuts("via2", x1, lane[0], x2, lane[1], path="R1" if column == 1 else None)
        if column == 1:
            drawing.segment("R1", "met3", emitter(1, 1)[1] - lane[1], x2 - x1)
        if net == "EMITTER2":
            for row in (1, 3):
                drawing.cuts("via2", *emitter(column, row), path="R1" if (row, column) == (1, 1) else None)

    # series wiring of R1 along the EMITTER2 lane, from R1's stub to the first emitter column
    stub = centre(STRINGS["R1"]["units"][-1][0])
    lane = lane_of[("top", "EMITTER2")]
    drawing.segment("R1", "met2", abs(stub - (emitter(1, 2)[0] + emitter(1, 2)[2]) / 2), lane[1] - lane[0])
    return drawing


def count_devices(netlist, subcircuit):
    counts, inside = {}, False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subcircuit
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            model = [word for word in words if word.startswith("sky130_fd_pr__")]
            if model:
                counts[model[0]] = counts.get(model[0], 0) + 1
    return counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--units", default="build/layout/units")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--netlist", help="the core's extracted netlist, checked to hold the devices drawn here")
    parser.add_argument("--pdk", default=os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A"))
    arguments = parser.parse_args()
    units = pathlib.Path(arguments.units)
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    pair_unit = Transistor(units / "amavref_unit_pair.gds")
    library = gdstk.Library("amavref_pair")
    for cell in [pair_unit.cell] + pair_unit.children:
        library.add(cell)
    draw_pair(library, pair_unit)
    library.write_gds(str(out / "amavref_pair.gds"))

    resistors = Resistors(units / "amavref_unit_resistors.gds")
    mirror = Transistor(units / "amavref_unit_mirror.gds")
    pnp = Unit(pathlib.Path(arguments.pdk) / PNP_CELL)
    library = gdstk.Library("amavref_core")
    for unit in (resistors, mirror, pnp):
        for cell in [unit.cell] + unit.children:
            library.add(cell)
    core = draw_core(library, resistors, mirror, pnp)
    library.write_gds(str(out / "amavref_core.gds"))

    # WIRING ESTIMATE
    # The estimate belongs to this drawing only, so the netlist under sign-off must hold the same devices.
    if arguments.netlist:
        drawn = {"sky130_fd_pr__res_high_po_5p73": 2 * len(resistors.top),
                 "sky130_fd_pr__pnp_05v5_W3p40L3p40": PNP_SIZE ** 2,
                 "sky130_fd_pr__pfet_01v8_lvt": len(MIRROR_ROW) * len(mirror.gate_top)}
        found = count_devices(pathlib.Path(arguments.netlist), "amavref_core")
        if found != drawn:
            raise SystemExit(f"{arguments.netlist} is not the drawn core: {found} against {drawn}")
    print("Metal and via resistance in series, estimated from the drawn geometry with typical sheet values:")
    for path, figure in (("R1", "r1_wiring_ohm"), ("R3", "r3_wiring_ohm"), ("TA", "ta_wiring_ohm"),
                         ("TB", "tb_wiring_ohm")):
        print(f"{figure} = {sum(core.paths[path]):.3f}")


if __name__ == "__main__":
    main()
