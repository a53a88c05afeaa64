#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))
import amavref_layout as layout  # noqa: E402
import held_code  # noqa: E402
from held_code import BenchError  # noqa: E402

CELL = "amavref_core"
UNIT_MODEL = "sky130_fd_pr__res_high_po_5p73"
PER_UM = 1e-5  # 1% per mm of sheet resistance
COLD, ROOM, HOT = -20.0, 27.0, 85.0
TEMPERATURES = (COLD, ROOM, HOT)
CASES = {"x_plus": (1.0, 0.0), "x_minus": (-1.0, 0.0), "y_plus": (0.0, 1.0), "y_minus": (0.0, -1.0)}


# NETLIST OF THE CORE
# The netlist scaled is the one under sign-off, so the extracted core once the core is drawn. Magic
# renumbers the devices and names the inner nodes of each string by position, so every unit is found
# by walking its string from the named node where the layout script starts it, and takes the drawn
# position of that string's unit. The schematic core maps the same way, by connectivity and not by name.
def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def resistor_lines(netlist_text, cell=CELL):
    """Index in the netlist's lines, and the two terminals, of every unit resistor of the cell."""
    lines = netlist_text.splitlines()
    found, inside = {}, False
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x" and any(word.lower() == UNIT_MODEL for word in words):
            if len(words) < 5 or words[4].lower() != UNIT_MODEL:
                raise BenchError(f"line {number + 1}: unit resistor without its three terminals: {line}")
            found[number] = (words[1].lower(), words[2].lower())
    if not found:
        raise BenchError(f"the netlist holds no {UNIT_MODEL} in {cell}")
    return found


def segments(strings):
    """(string, first index, start node, end node, units) between the named nodes of each string."""
    result = []
    for name, string in strings.items():
        named = sorted(string["nodes"].items())
        if named[0][0] != 0 or named[-1][0] != len(string["units"]):
            raise BenchError(f"string {name} does not start and end on named nodes")
        for (first, start), (last, end) in zip(named, named[1:]):
            result.append((name, first, start.lower(), end.lower(), last - first))
    return result


def map_units(resistors, strings):
    """The (string, index) of every unit resistor, found by walking the strings through inner nodes."""
    named = {node.lower() for string in strings.values() for node in string["nodes"].values()}
    at = {}
    for number, (first, second) in resistors.items():
        if first == second:
            continue  # a dummy, both ends on one net
        at.setdefault(first, []).append(number)
        at.setdefault(second, []).append(number)

    def walk(start, number):
        chain, node = [], start
        while True:
            chain.append(number)
            first, second = resistors[number]
            node = second if first == node else first
            onward = [other for other in at[node] if other != number]
            if node in named or len(onward) != 1:
                return chain, node
            number = onward[0]

    mapping = {}
    for name, index, start, end, count in segments(strings):
        fits = []
        for number in at.get(start, []):
            chain, reached = walk(start, number)
            if reached == end and len(chain) == count:
                fits.append(chain)
        if len(fits) != 1:
            raise BenchError(f"{len(fits)} chains of {count} units join {start} and {end} (string {name}),"
                             " where the layout has one")
        for offset, number in enumerate(fits[0]):
            if number in mapping:
                raise BenchError(f"netlist line {number + 1} lies in two strings")
            mapping[number] = (name, index + offset)
    left = [number for number, (first, second) in resistors.items() if first != second and number not in mapping]
    if left:
        raise BenchError(f"{len(left)} unit resistors lie in no string of the layout, first at line {left[0] + 1}")
    return mapping


def scaled_netlist(netlist_text, factors, strings, cell=CELL):
    """A copy of the netlist with each unit's l scaled by its factor; the body, not the contacts, follows
    the sheet resistance, and the model's body is l times its sheet resistance."""
    lines = netlist_text.splitlines()
    mapping = map_units(resistor_lines(netlist_text, cell), strings)
    for number, key in mapping.items():
        words = lines[number].split()
        lengths = [index for index, word in enumerate(words) if word.lower().startswith("l=")]
        if len(lengths) != 1:
            raise BenchError(f"line {number + 1} gives no single l: {lines[number]}")
        try:
            length = float(words[lengths[0]][2:])
        except ValueError:
            raise BenchError(f"line {number + 1}: unreadable l: {lines[number]}") from None
        words[lengths[0]] = f"l={length * factors[key]:.9g}"
        lines[number] = " ".join(words)
    return "\n".join(lines) + "\n"


def factors(positions, centre, direction):
    """1 + 1% per mm of distance from the centre along the direction, for every unit."""
    return {key: 1.0 + PER_UM * (direction[0] * (x - centre[0]) + direction[1] * (y - centre[1]))
            for key, (x, y) in positions.items()}


# DECK
def deck(env, code):
    vectors = held_code.point_vectors([code])
    points = "\n".join(f"option temp={temperature:g}\nop\nwrdata point_{index} {vectors}"
                       for index, temperature in enumerate(TEMPERATURES))
    return f"""{held_code.deck_head("Amavref VREF under a resistor gradient, code held at 0", env)}

* SUPPLY
vsupply vdd 0 dc {{vdd}}

{held_code.held_top(code)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
{points}
rusage time
.endc
.end
"""


def check_stepping(log):
    """A point whose stepping failed may have fallen back to a transient one, which can sit within the
    started-point window and still be off by more than the changes read here."""
    if re.search(r"stepping failed", log, re.IGNORECASE):
        raise BenchError("an operating point's stepping failed; see gradient.sp.log")


def read_points(folder, log, code):
    check_stepping(log)
    ran = held_code.analysis_temperatures(log)
    if len(ran) != len(TEMPERATURES) or any(abs(a - b) > 1e-6 for a, b in zip(ran, TEMPERATURES)):
        raise BenchError(f"the operating points ran at {ran} C, not at {list(TEMPERATURES)} C")
    vref = []
    for index, temperature in enumerate(TEMPERATURES):
        columns = held_code.read_columns(folder / f"point_{index}")
        vref.append(held_code.check_points(columns, [code], f"at {temperature:g} C")[code.label].item())
    return dict(zip(TEMPERATURES, vref))


# FIGURES
def chord_ppm(vref):
    """Slope of the chord from -20 to 85 C against VREF at 27 C, in ppm/C."""
    for temperature in TEMPERATURES:
        if temperature not in vref:
            raise BenchError(f"no VREF at {temperature:g} C")
    if vref[ROOM] <= 0:
        raise BenchError(f"VREF at 27 C is {vref[ROOM]:g}")
    return 1e6 * (vref[HOT] - vref[COLD]) / ((HOT - COLD) * vref[ROOM])


def gradient_figures(nominal, cases):
    """Changes of VREF at 27 C (mV) and of the chord slope (ppm/C) from the nominal, by case and worst."""
    if not cases:
        raise BenchError("no gradient case ran")
    figures = {"vref_nominal_mv": nominal[ROOM], "chord_nominal_ppm": chord_ppm(nominal)}
    for name, vref in cases.items():
        figures[f"{name}_vref_mv"] = vref[ROOM] - nominal[ROOM]
        figures[f"{name}_tc_ppm"] = chord_ppm(vref) - chord_ppm(nominal)
    figures["gradient_vref_mv"] = max(abs(figures[f"{name}_vref_mv"]) for name in cases)
    figures["gradient_tc_ppm"] = max(abs(figures[f"{name}_tc_ppm"]) for name in cases)
    return figures


def bench():
    env = held_code.environment()
    folder = env["folder"]
    text = read_netlist(env["netlist"])
    code = held_code.held(0, "zero", sign=0)
    positions = layout.resistor_positions()
    centre = layout.resistor_array_centre()

    def simulate(name, netlist_text):
        path = folder / f"netlist_{name}.spice"
        path.write_text(netlist_text)
        case_folder = folder / name
        case_folder.mkdir(exist_ok=True)
        log = held_code.run(deck(dict(env, netlist=str(path)), code), "gradient.sp", case_folder)
        return read_points(case_folder, log, code), held_code.analysis_seconds(log)

    unscaled = {key: 1.0 for key in positions}
    nominal, seconds = simulate("nominal", scaled_netlist(text, unscaled, layout.STRINGS))
    cases = {}
    for name, direction in CASES.items():
        cases[name], spent = simulate(name, scaled_netlist(text, factors(positions, centre, direction),
                                                            layout.STRINGS))
        seconds += spent
    figures = gradient_figures(nominal, cases)
    figures.update(held_code.provenance(env))
    figures["analysis_s"] = seconds
    held_code.emit(figures)
    return 0


if __name__ == "__main__":
    held_code.main(bench, "gradient")
