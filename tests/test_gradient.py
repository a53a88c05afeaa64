import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gradient  # noqa: E402
from held_code import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases"
LINE = {"D": {"units": list(range(8)), "start": "top", "nodes": {0: "TOP", 4: "TAP", 8: "VSS"}}}
PITCH = 6.0
# unit i of the line sits at x = i * PITCH, the line's centre at 3.5 pitches
POSITIONS = {("D", index): (index * PITCH, 0.0) for index in range(8)}
CENTRE = (3.5 * PITCH, 0.0)


def lengths(text):
    """l of each unit by its netlist name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "sky130_fd_pr__res_high_po_5p73" in words:
            found[words[0]] = float(next(word for word in words if word.startswith("l="))[2:])
    return found


def tap_fraction(text):
    """Lower share of the divider, with each body proportional to its l (contacts left out)."""
    units = lengths(text)
    upper = sum(units[name] for name in ("X2", "X3", "X1", "X4"))
    lower = sum(units[name] for name in ("X5", "X7", "X8"))
    return lower / (upper + lower)


# MAPPING
def test_units_map_by_connectivity():
    text = (CASES / "gradient_line.spice").read_text()
    resistors = gradient.resistor_lines(text)
    mapping = gradient.map_units(resistors, {"D": dict(LINE["D"], units=list(range(7)),
                                                      nodes={0: "TOP", 4: "TAP", 7: "VSS"})})
    names = {key: text.splitlines()[number].split()[0] for number, key in mapping.items()}
    assert names == {("D", 0): "X2", ("D", 1): "X3", ("D", 2): "X1", ("D", 3): "X4",
                     ("D", 4): "X5", ("D", 5): "X7", ("D", 6): "X8"}


def test_a_string_of_the_wrong_length_fails():
    text = (CASES / "gradient_line.spice").read_text()
    with pytest.raises(BenchError, match="chains"):
        gradient.map_units(gradient.resistor_lines(text), LINE)


def test_a_unit_outside_every_string_fails():
    text = (CASES / "gradient_line.spice").read_text().replace(".ends", "X10 TOP n_9 VSS sky130_fd_pr__res_high_po_5p73 l=110\n.ends")
    strings = {"D": dict(LINE["D"], units=list(range(7)), nodes={0: "TOP", 4: "TAP", 7: "VSS"})}
    with pytest.raises(BenchError):
        gradient.map_units(gradient.resistor_lines(text), strings)


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(BenchError):
        gradient.resistor_lines(".subckt amavref_core A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(BenchError):
        gradient.resistor_lines(".subckt amavref_core A B\nX1 A sky130_fd_pr__res_high_po_5p73 l=110\n.ends\n")
    strings = {"D": dict(LINE["D"], units=list(range(7)), nodes={0: "TOP", 4: "TAP", 7: "VSS"})}
    garbled = (CASES / "gradient_line.spice").read_text().replace("X5 TAP n_5 VSS sky130_fd_pr__res_high_po_5p73 l=110",
                                                                   "X5 TAP n_5 VSS sky130_fd_pr__res_high_po_5p73 l=abc")
    positions = {key: value for key, value in POSITIONS.items() if key[1] < 7}
    with pytest.raises(BenchError, match="unreadable"):
        gradient.scaled_netlist(garbled, gradient.factors(positions, CENTRE, (1, 0)), strings)
    with pytest.raises(BenchError, match="missing"):
        gradient.read_netlist(tmp_path / "none.spice")


# SCALING
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tap_of_a_divider_in_a_line(sign):
    # Four units above the tap at 0..3 pitches and three below at 4..6: with each unit scaled by
    # 1 + g (x - c), the tap fraction is 3 (1 + g (5 p - c)) / (7 + g (21 p - 7 c)), to first order
    # 3/7 + (3/7)(4/7) g (5 p - 1.5 p).
    text = (CASES / "gradient_line.spice").read_text()
    strings = {"D": dict(LINE["D"], units=list(range(7)), nodes={0: "TOP", 4: "TAP", 7: "VSS"})}
    positions = {key: value for key, value in POSITIONS.items() if key[1] < 7}
    g = sign * gradient.PER_UM
    scaled = gradient.scaled_netlist(text, gradient.factors(positions, CENTRE, (sign, 0)), strings)
    c, p = CENTRE[0], PITCH
    expected = 3 * (1 + g * (5 * p - c)) / (7 + g * (21 * p - 7 * c))
    assert tap_fraction(scaled) == pytest.approx(expected, rel=1e-9)
    assert tap_fraction(scaled) - 3 / 7 == pytest.approx(sign * 3 / 7 * 4 / 7 * 3.5 * p * 1e-5, rel=2e-3)
    assert lengths(scaled)["X9"] == 110.0


def test_a_gradient_along_y_leaves_a_line_along_x_alone():
    text = (CASES / "gradient_line.spice").read_text()
    strings = {"D": dict(LINE["D"], units=list(range(7)), nodes={0: "TOP", 4: "TAP", 7: "VSS"})}
    positions = {key: value for key, value in POSITIONS.items() if key[1] < 7}
    scaled = gradient.scaled_netlist(text, gradient.factors(positions, CENTRE, (0, 1)), strings)
    assert set(lengths(scaled).values()) == {110.0}


def test_a_failed_stepping_fails():
    gradient.check_stepping("Note: Starting source stepping\nNote: Source stepping completed\n")
    with pytest.raises(BenchError):
        gradient.check_stepping("Note: Starting source stepping\nWarning: source stepping failed\n")


# FIGURES
def test_chord_slope():
    vref = {-20.0: 600.0 - 105 * 0.003 * 47 / 105, 27.0: 600.0, 85.0: 600.0 + 0.003 * 58}
    assert gradient.chord_ppm(vref) == pytest.approx(1e6 * 0.003 / 600.0, rel=1e-9)
    with pytest.raises(BenchError):
        gradient.chord_ppm({27.0: 600.0, 85.0: 600.0})


def test_worst_case_in_both_orders():
    nominal = {-20.0: 600.0, 27.0: 600.0, 85.0: 600.0}
    small = {-20.0: 600.0, 27.0: 600.1, 85.0: 600.0}
    large = {-20.0: 600.105, 27.0: 599.5, 85.0: 600.0}
    for cases in ({"x_plus": small, "x_minus": large}, {"x_plus": large, "x_minus": small}):
        figures = gradient.gradient_figures(nominal, cases)
        assert figures["gradient_vref_mv"] == pytest.approx(0.5)
        assert figures["gradient_tc_ppm"] == pytest.approx(1e6 * 0.105 / (105 * 599.5), rel=1e-9)
    with pytest.raises(BenchError):
        gradient.gradient_figures(nominal, {})
