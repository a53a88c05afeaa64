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
# One row of resistor units: dummy, R3, R1, the two dividers unit by unit, the three degenerations, dummy.
# A string starts at the top or bottom end of its first unit and alternates from there.
STRINGS = {
    "R3": {"units": list(range(1, 20)), "start": "bottom", "nodes": {0: "VREF", 19: "VSS"}},
    "R1": {"units": list(range(23, 19, -1)), "start": "top", "nodes": {0: "B", 4: "EMITTER2"}},
    "A": {"units": list(range(24, 104, 2)) + [104, 105], "start": "top", "nodes": {0: "A", 21: "TA", 42: "VSS"}},
    "B": {"units": list(range(25, 105, 2)), "start": "top", "nodes": {0: "B", 20: "TB", 40: "VSS"}},
    "RS1": {"units": list(range(106, 113)), "start": "bottom", "nodes": {0: "VDD", 7: "SOURCE1"}},
    "RS2": {"units": list(range(113, 120)), "start": "bottom", "nodes": {0: "VDD", 7: "SOURCE2"}},
    "RS3": {"units": list(range(120, 127)), "start": "bottom", "nodes": {0: "VDD", 7: "SOURCE3"}},
}
RESISTOR_DUMMIES = [0, 127]
RESISTOR_PITCH = 6.21
RESISTOR_FIRST_X = 3.64
RESISTOR_MIDDLE_Y = 57.855
STUB = 4.0

# channel tracks above and below the row (y, in um)
TOP_TRACKS = {"VSS": (117.0, 121.0), "EMITTER2": (122.0, 124.0), "B": (125.0, 127.0), "A": (128.0, 129.2),
              "SOURCE1": (130.0, 131.2), "SOURCE2": (132.0, 133.2), "SOURCE3": (134.0, 135.2)}
BOTTOM_TRACKS = {"VREF": (-3.2, -2.0), "VDD": (-5.2, -4.0)}

# mirror row: interdigitated units with a dummy at each end, buses in the unit's own frame
MIRROR_ROW = ["dummy", 1, 2, 3, 3, 2, 1, 1, 2, 3, 3, 2, 1, "dummy"]
MIRROR_DRAIN = {1: "A", 2: "B", 3: "VREF"}
MIRROR_X, MIRROR_Y, MIRROR_PITCH = 645.0, 137.0, 11.0
MIRROR_TRACKS = {"SOURCE1": (2.5, 3.7), "SOURCE2": (5.0, 6.2), "SOURCE3": (7.5, 8.7), "VDD": (12.0, 13.2),
                 "A": (16.5, 17.7), "B": (19.0, 20.2), "VREF": (21.5, 22.7)}
MIRROR_RISERS = {"A": 642.0, "B": 639.0, "SOURCE1": 636.0, "SOURCE2": 633.0, "SOURCE3": 630.0,
                 "VREF": 802.0, "VDD": 806.0}

# PNP array: Q1 in the centre, its emitter on net A, the other eight on EMITTER2
PNP_X, PNP_Y, PNP_PITCH = 124.5, 139.0, 8.0
PNP_EMITTER = (1.825, 4.875)
PNP_COLLECTOR = (0.13, 0.625)
PNP_BASE = (0.945, 1.305)
PNP_VSS_LINE = (136.5, 137.5)
PNP_VSS_RISER = 121.0


def resistor_ends(strings):
    """Every unit's net at its top and bottom end."""
    ends = {}
    for name, string in strings.items():
        other = {"top": "bottom", "bottom": "top"}
        end = string["start"]
        for index, unit in enumerate(string["units"]):
            near = string["nodes"].get(index, f"{name}_{index}")
            far = string["nodes"].get(index + 1, f"{name}_{index + 1}")
            ends[unit] = {end: near, other[end]: far}
            end = other[end]
    return ends


def resistor_positions(strings=None):
    """Drawn centre (x, y) in um of every active resistor unit, by string name and index in it."""
    strings = STRINGS if strings is None else strings
    return {(name, index): (RESISTOR_FIRST_X + unit * RESISTOR_PITCH, RESISTOR_MIDDLE_Y)
            for name, string in strings.items() for index, unit in enumerate(string["units"])}


def resistor_array_centre():
    units = len(RESISTOR_DUMMIES) + sum(len(string["units"]) for string in STRINGS.values())
    return (RESISTOR_FIRST_X + (units - 1) * RESISTOR_PITCH / 2, RESISTOR_MIDDLE_Y)


def draw_core(library, resistors, mirror, pnp):
    drawing = Drawing(library.new_cell("amavref_core"))
    drawing.place(resistors, 0, 0)
    ends = resistor_ends(STRINGS)
    pads = {"top": resistors.top, "bottom": resistors.bottom}
    left_ring, right_ring = sorted(resistors.ring)

    # DUMMY RESISTORS AND RING
    for unit, ring in zip(RESISTOR_DUMMIES, (left_ring, right_ring)):
        for pad in (resistors.top[unit], resistors.bottom[unit]):
            if ring is left_ring:
                drawing.rect("met1", ring[2], pad[1], pad[0], pad[3])
            else:
                drawing.rect("met1", pad[2], pad[1], ring[0], pad[3])
    for ring, outward in ((left_ring, -1.0), (right_ring, 1.0)):
        drawing.rect("met1", ring[0], ring[3] - 0.5, ring[2], TOP_TRACKS["VSS"][0])
        outer = ring[0] + outward if outward < 0 else ring[2] + outward
        drawing.cuts("via1", min(outer, ring[0]), TOP_TRACKS["VSS"][0], max(outer, ring[2]), TOP_TRACKS["VSS"][1])

    # JOINTS WITHIN A STRING
    # Neighbours share a first-metal bridge; the interleaved dividers jump over each other on second
    # metal, A in the upper half of the pad and B in the lower.
    for name, string in STRINGS.items():
        band = 1 if name == "B" else 0
        units = string["units"]
        for index in range(len(units) - 1):
            here, there = units[index], units[index + 1]
            end = [side for side in ("top", "bottom") if ends[here][side] == ends[there][side]][0]
            first, second = pads[end][here], pads[end][there]
            path = name if name in ("R1", "R3") else None
            if abs(there - here) == 1:
                left, right = sorted((first, second))
                drawing.rect("met1", left[2], left[1], right[0], left[3], path=path, along="x")
                continue
            y1, y2 = (first[1] + 1.1, first[3] - 0.05) if band == 0 else (first[1] + 0.05, first[1] + 0.95)
            drawing.rect("met2", first[0], y1, second[2], y2)
            drawing.segment(path, "met2", second[0] - first[2] + 2 * 1.0, y2 - y1)
            drawing.cuts("via1", first[0], y1, first[2], y2, path=path)
            drawing.cuts("via1", second[0], y1, second[2], y2, path=path)

    # STUBS TO THE CHANNELS
    stubs = {}
    for unit in range(len(resistors.top)):
        for end in ("top", "bottom"):
            net = ends.get(unit, {}).get(end)
            if net is None or "_" in net:
                continue
            pad = pads[end][unit]
            center = (pad[0] + pad[2]) / 2
            x1, x2 = center - STUB / 2, center + STUB / 2
            stubs.setdefault(net, []).append((x1, x2))
            if net in ("TA", "TB"):
                if net in stubs and len(stubs[net]) > 1:
                    stubs[net].pop()
                    continue
                reach = TOP_TRACKS["SOURCE3"][1] + 1.0 if end == "top" else BOTTOM_TRACKS["VDD"][0] - 2.0
                drawing.rect("met1", x1, pad[1] if end == "top" else reach, x2, reach if end == "top" else pad[3],
                             path=net)
                label = (reach - 1.0, reach) if end == "top" else (reach, reach + 1.0)
                drawing.label(net, "met1", x1, label[0], x2, label[1])
                continue
            track = (TOP_TRACKS if end == "top" else BOTTOM_TRACKS)[net]
            path = {"B": "R1", "EMITTER2": "R1", "VREF": "R3", "VSS": "R3"}.get(net)
            if path == "R1" and unit not in STRINGS["R1"]["units"]:
                path = None
            if path == "R3" and unit not in STRINGS["R3"]["units"]:
                path = None
            if end == "top":
                drawing.rect("met1", x1, pad[1], x2, track[1], path=path)
            else:
                drawing.rect("met1", x1, track[0], x2, pad[3], path=path)
            drawing.cuts("via1", x1, track[0], x2, track[1], path=path)

    # MIRROR ROW
    row_right = MIRROR_X + (len(MIRROR_ROW) - 1) * MIRROR_PITCH + mirror.width
    active = []
    for column, device in enumerate(MIRROR_ROW):
        x = MIRROR_X + column * MIRROR_PITCH
        drawing.place(mirror, x, MIRROR_Y)
        for ring in mirror.ring:
            strip_cuts(drawing, ring, x, MIRROR_Y, MIRROR_TRACKS["VDD"])
        if device == "dummy":
            tie_dummy(drawing, mirror, x, MIRROR_Y)
            continue
        active.append(x)
        left, drain, right = mirror.strips
        strip_cuts(drawing, left, x, MIRROR_Y, MIRROR_TRACKS[f"SOURCE{device}"])
        strip_cuts(drawing, right, x, MIRROR_Y, MIRROR_TRACKS[f"SOURCE{device}"])
        strip_cuts(drawing, drain, x, MIRROR_Y, MIRROR_TRACKS[MIRROR_DRAIN[device]])
        for bar in mirror.gate_top:
            bar_cuts(drawing, bar, x, MIRROR_Y)
    gate_y = MIRROR_Y + (mirror.gate_top[0][1] + mirror.gate_top[0][3]) / 2
    drawing.rect("met2", active[0], gate_y - 0.15, active[-1] + mirror.width, gate_y + 0.15)
    drawing.label("PG", "met2", active[0], gate_y - 0.15, active[0] + 1.0, gate_y + 0.15)
    drawing.rect("nwell", MIRROR_X, MIRROR_Y, row_right, MIRROR_Y + mirror.height)

    for net, track in MIRROR_TRACKS.items():
        riser = MIRROR_RISERS[net]
        y1, y2 = MIRROR_Y + track[0], MIRROR_Y + track[1]
        drawing.rect("met2", min(riser - 0.75, MIRROR_X), y1, max(riser + 0.75, row_right), y2)
        low = TOP_TRACKS.get(net) or BOTTOM_TRACKS.get(net)
        drawing.rect("met3", riser - 0.75, low[0], riser + 0.75, y2)
        drawing.cuts("via2", riser - 0.75, y1, riser + 0.75, y2)
        drawing.cuts("via2", riser - 0.75, low[0], riser + 0.75, low[1])
        stubs.setdefault(net, []).append((riser - 0.75, riser + 0.75))
    drawing.label("VDD", "met2", row_right - 1.0, MIRROR_Y + MIRROR_TRACKS["VDD"][0],
                  row_right, MIRROR_Y + MIRROR_TRACKS["VDD"][1])

    # PNP ARRAY
    for row in range(3):
        for column in range(3):
            x, y = PNP_X + column * PNP_PITCH, PNP_Y + row * PNP_PITCH
            drawing.place(pnp, x, y)
            # base onto collector, both on VSS
            drawing.rect("li", x + PNP_COLLECTOR[0], y + 3.1, x + PNP_BASE[1], y + 3.6)
            for side in (PNP_COLLECTOR[0], 6.7 - PNP_COLLECTOR[1]):
                center = snap(x + side + (PNP_COLLECTOR[1] - PNP_COLLECTOR[0]) / 2)
                for index in range(12):
                    y0 = y + 0.9 + index * 0.42
                    drawing.cell.add(gdstk.rectangle((snap(center - 0.085), snap(y0)),
                                                     (snap(center + 0.085), snap(y0 + 0.17)), *LAYER["mcon"]))
    for column in range(3):
        for side in (PNP_COLLECTOR[0], 6.7 - PNP_COLLECTOR[1]):
            center = PNP_X + column * PNP_PITCH + side + (PNP_COLLECTOR[1] - PNP_COLLECTOR[0]) / 2
            drawing.rect("met1", center - 0.145, PNP_VSS_LINE[0], center + 0.145, PNP_Y + 2 * PNP_PITCH + 6.0)
            drawing.cuts("via1", center - 0.25, PNP_VSS_LINE[0], center + 0.25, PNP_VSS_LINE[1])
    vss_right = PNP_X + 2 * PNP_PITCH + 6.7
    drawing.rect("met2", PNP_VSS_RISER - 1.0, PNP_VSS_LINE[0], vss_right, PNP_VSS_LINE[1])
    drawing.rect("met3", PNP_VSS_RISER - 1.0, TOP_TRACKS["VSS"][0], PNP_VSS_RISER + 1.0, PNP_VSS_LINE[1])
    drawing.cuts("via2", PNP_VSS_RISER - 1.0, PNP_VSS_LINE[0], PNP_VSS_RISER + 1.0, PNP_VSS_LINE[1])
    drawing.cuts("via2", PNP_VSS_RISER - 1.0, TOP_TRACKS["VSS"][0], PNP_VSS_RISER + 1.0, TOP_TRACKS["VSS"][1])
    stubs["VSS"].append((PNP_VSS_RISER - 1.0, PNP_VSS_RISER + 1.0))
    drawing.label("VSS", "met2", PNP_VSS_RISER - 1.0, TOP_TRACKS["VSS"][0], PNP_VSS_RISER + 1.0,
                  TOP_TRACKS["VSS"][1])

    # emitters: rows 0 and 2 on second metal, columns 0 and 2 on third, Q1 straight down on third
    emitter = lambda column, row: (PNP_X + column * PNP_PITCH + PNP_EMITTER[0],
                                   PNP_Y + row * PNP_PITCH + PNP_EMITTER[0],
                                   PNP_X + column * PNP_PITCH + PNP_EMITTER[1],
                                   PNP_Y + row * PNP_PITCH + PNP_EMITTER[1])
    for row in (0, 2):
        x1, y1, _, y2 = emitter(0, row)
        _, _, x2, _ = emitter(2, row)
        drawing.rect("met2", x1, y1, x2, y2)
        for column in range(3):
            drawing.cuts("via1", *emitter(column, row), path="R1" if (row, column) == (0, 0) else None)
    for column, net in ((0, "EMITTER2"), (1, "A"), (2, "EMITTER2")):
        x1, y1, x2, y2 = emitter(column, 1)
        track = TOP_TRACKS[net]
        top = emitter(column, 2)[3] if net == "EMITTER2" else y2
        drawing.rect("met3", x1, track[0], x2, top)
        if column == 0:
            drawing.segment("R1", "met3", emitter(0, 0)[1] - track[1], x2 - x1)
        drawing.stack("met1", "met3", x1, y1, x2, y2)
        drawing.cuts("via2", x1, track[0], x2, track[1], path="R1" if column == 0 else None)
        stubs[net].append((x1, x2))
        if net == "EMITTER2":
            for row in (0, 2):
                drawing.cuts("via2", *emitter(column, row), path="R1" if (row, column) == (0, 0) else None)

    # CHANNEL TRACKS
    for net, track in list(TOP_TRACKS.items()) + list(BOTTOM_TRACKS.items()):
        x1 = min(x for x, _ in stubs[net])
        x2 = max(x for _, x in stubs[net])
        if net == "VSS":
            x1, x2 = left_ring[0] - 1.0, right_ring[2] + 1.0
        drawing.rect("met2", x1, track[0], x2, track[1])

    # series wiring of R1 and R3 along their tracks
    b_stubs = sorted(stubs["B"])
    r1_top = [s for s in b_stubs if s[0] < resistors.top[24][0]][-1]
    b_divider = [s for s in b_stubs if s[0] > resistors.top[24][0]][0]
    drawing.segment("R1", "met2", b_divider[0] - r1_top[0], TOP_TRACKS["B"][1] - TOP_TRACKS["B"][0])
    emitter_stub = [s for s in stubs["EMITTER2"] if s[0] > resistors.top[19][0]][0]
    drawing.segment("R1", "met2", abs(emitter_stub[0] + emitter_stub[1] - emitter(0, 1)[0] - emitter(0, 1)[2]) / 2,
                    TOP_TRACKS["EMITTER2"][1] - TOP_TRACKS["EMITTER2"][0])
    r3_end = [s for s in stubs["VSS"] if abs(s[0] - resistors.top[19][0]) < 5][0]
    drawing.segment("R3", "met2", r3_end[1] - PNP_VSS_RISER, TOP_TRACKS["VSS"][1] - TOP_TRACKS["VSS"][0])
    drawing.label("VREF", "met2", stubs["VREF"][0][0], BOTTOM_TRACKS["VREF"][0], stubs["VREF"][0][0] + 1.0,
                  BOTTOM_TRACKS["VREF"][1])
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
        drawn = {"sky130_fd_pr__res_high_po_5p73": len(resistors.top), "sky130_fd_pr__pnp_05v5_W3p40L3p40": 9,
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
