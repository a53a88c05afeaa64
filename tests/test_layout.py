import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import amavref_layout as layout  # noqa: E402

CASES = Path(__file__).parent / "cases"


def drawing():
    return layout.Drawing(gdstk.Cell("test"))


# WIRE AND CUT RESISTANCE
def test_wire_counts_squares_along_the_longer_side():
    sheet = drawing()
    sheet.rect("met1", 0, 0, 10, 1, path="wire")
    sheet.rect("met3", 0, 0, 1, 20, path="wire")
    assert sum(sheet.paths["wire"]) == pytest.approx(0.125 * 10 + 0.047 * 20)


def test_wire_across_a_short_gap():
    sheet = drawing()
    sheet.rect("met1", 0, 0, 0.5, 2.0, path="bridge", along="x")
    assert sum(sheet.paths["bridge"]) == pytest.approx(0.125 * 0.25)


def test_cuts_in_parallel():
    sheet = drawing()
    assert sheet.cuts("via1", 0, 0, 0.32, 0.32, path="one") == 1
    assert sheet.cuts("via1", 0, 0, 0.81, 0.32, path="two") == 2
    assert sheet.paths["one"] == [pytest.approx(4.5)]
    assert sheet.paths["two"] == [pytest.approx(2.25)]


def test_no_room_for_a_cut():
    with pytest.raises(ValueError):
        drawing().cuts("via1", 0, 0, 0.2, 0.32)


# STRINGS
def test_a_string_snakes_through_columns_and_single_units():
    units = layout.string_units({"path": [(5, 1), 6, 7], "start": "middle"})
    assert units == [(5, 1, "bottom", "top"), (6, 1, "top", "bottom"), (6, 0, "top", "bottom"),
                     (7, 0, "bottom", "top"), (7, 1, "bottom", "top")]
    assert layout.string_units({"path": [7, (8, 0)], "start": "top"})[-1] == (8, 0, "bottom", "top")
    with pytest.raises(ValueError):
        layout.string_units({"path": [3], "start": "middle"})
    with pytest.raises(ValueError):
        layout.string_units({"path": [3, (4, 0)], "start": "bottom"})


def test_nets_of_a_string():
    nets = layout.resistor_nodes({"S": {"path": [2, 3], "start": "top", "nodes": {0: "X", 4: "Y"}}})
    assert nets["X"] == [(2, 1, "top")]
    assert nets["S_1"] == [(2, 1, "bottom"), (2, 0, "top")]
    assert nets["S_2"] == [(2, 0, "bottom"), (3, 0, "bottom")]
    assert nets["Y"] == [(3, 1, "top")]
    assert layout.groups(nets["S_2"]) == [[(2, 0, "bottom"), (3, 0, "bottom")]]
    assert len(layout.groups([(2, 0, "bottom"), (4, 0, "bottom")])) == 2


def test_core_strings_hold_the_schematic_counts():
    counts = {name: len(string["units"]) for name, string in layout.STRINGS.items()}
    assert counts == {"R3": 19, "R1": 4, "A": 42, "B": 40, "RS1": 7, "RS2": 7, "RS3": 7}
    places = [unit[:2] for string in layout.STRINGS.values() for unit in string["units"]]
    assert len(set(places)) == len(places) == 2 * (layout.RESISTOR_COLUMNS - 2)
    assert all(0 < column < layout.RESISTOR_COLUMNS - 1 for column, _ in places)
    assert layout.STRINGS["A"]["nodes"][21] == "TA" and layout.STRINGS["B"]["nodes"][20] == "TB"


def centroid(name, first, last):
    positions = layout.resistor_positions()
    points = [positions[(name, index)] for index in range(first, last)]
    return tuple(sum(point[axis] for point in points) / len(points) for axis in (0, 1))


def test_ratio_groups_share_a_centroid():
    halves = {"A_upper": centroid("A", 0, 21), "A_lower": centroid("A", 21, 42),
              "B_upper": centroid("B", 0, 20), "B_lower": centroid("B", 20, 40),
              "R1": centroid("R1", 0, 4), "R3": centroid("R3", 0, 19)}
    for axis in (0, 1):
        assert abs(halves["A_upper"][axis] - halves["A_lower"][axis]) < 0.5
        assert abs(halves["B_upper"][axis] - halves["B_lower"][axis]) < 0.5
        values = [point[axis] for point in halves.values()]
        assert max(values) - min(values) < 10.0
    sources = [centroid(name, 0, 7) for name in ("RS1", "RS2", "RS3")]
    for axis in (0, 1):
        assert max(point[axis] for point in sources) - min(point[axis] for point in sources) < 2.5


# NETLIST CHECK
def test_device_count_of_one_subcircuit():
    counts = layout.count_devices(CASES / "core_devices.spice", "amavref_core")
    assert counts == {"sky130_fd_pr__pfet_01v8_lvt": 1, "sky130_fd_pr__res_high_po_5p73": 2}


def test_device_count_of_a_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout.count_devices(tmp_path / "none.spice", "amavref_core")


def run_estimate(tmp_path, netlist):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "amavref_layout.py"), "--units",
                           str(ROOT / "build" / "layout" / "units"), "--out", str(tmp_path), "--netlist",
                           str(netlist)], capture_output=True, text=True, cwd=ROOT)


def test_estimate_refuses_a_netlist_that_is_not_the_drawing(tmp_path):
    result = run_estimate(tmp_path, ROOT / "cells" / "amavref_core.spice")
    assert result.returncode != 0
    assert "not the drawn core" in result.stderr
    assert "r1_wiring_ohm" not in result.stdout

    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt amavref_core A B\nX0 A B\n")
    assert run_estimate(tmp_path, garbled).returncode != 0


def test_estimate_of_the_drawing(tmp_path):
    devices = (["sky130_fd_pr__res_high_po_5p73 l=110"] * 130 + ["sky130_fd_pr__pnp_05v5_W3p40L3p40"] * 25
               + ["sky130_fd_pr__pfet_01v8_lvt w=25 l=4"] * 28)
    netlist = tmp_path / "drawn.spice"
    netlist.write_text(".subckt amavref_core VDD VSS PG TA TB VREF\n"
                       + "".join(f"X{index} a b c {device}\n" for index, device in enumerate(devices))
                       + ".ends amavref_core\n")
    result = run_estimate(tmp_path, netlist)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(figures) == {"r1_wiring_ohm", "r3_wiring_ohm", "ta_wiring_ohm", "tb_wiring_ohm"}
    assert all(0 < float(value) < 100 for value in figures.values())
    assert (tmp_path / "amavref_core.gds").exists() and (tmp_path / "amavref_pair.gds").exists()
