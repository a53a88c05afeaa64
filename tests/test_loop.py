import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import held_code  # noqa: E402
import loop  # noqa: E402

# KNOWN LOOP
# tests/cases/known_loop.spice: three transconductors, each into an RC node, closed from X back to Y.
# Seen through the probe, X and Y are one node: T = 1e4 over poles at 100 Hz, 2 MHz and 5 MHz.
G1, R1, C1 = 1e-3, 100e3, 15.915e-9
G2, R2, C2 = 100e-6, 100e3, 0.7958e-12
G3, RX, CX, RY, CY = 100e-6, 200e3, 0.2e-12, 200e3, 0.1183e-12
GAIN = G1 * R1 * G2 * R2 * G3 / (1 / RX + 1 / RY)
POLES = (1 / (2 * np.pi * R1 * C1), 1 / (2 * np.pi * R2 * C2), (1 / RX + 1 / RY) / (2 * np.pi * (CX + CY)))


def poles_ratio(frequency, gain=GAIN, poles=POLES):
    result = gain * np.ones(np.shape(frequency), dtype=complex)
    for pole in poles:
        result = result / (1 + 1j * np.asarray(frequency) / pole)
    return result


def known_ratio(frequency):
    return poles_ratio(frequency)


def bisect(function, low, high):
    for _ in range(200):
        middle = np.sqrt(low * high)
        if function(low) * function(middle) <= 0:
            high = middle
        else:
            low = middle
    return np.sqrt(low * high)


def known_margins(gain=GAIN, poles=POLES):
    """Margins from the pole positions: the phase is -sum(atan(f/p)), with no unwrapping to go wrong."""
    def phase(f):
        return -sum(np.degrees(np.arctan(f / pole)) for pole in poles)

    unity = bisect(lambda f: abs(poles_ratio(f, gain, poles)) - 1, 1, 1e10)
    inverted = bisect(lambda f: phase(f) + 180, 1, 1e10)
    return 180 + phase(unity), -20 * np.log10(abs(poles_ratio(inverted, gain, poles))), unity


def known_loop_deck(folder, sign=""):
    cell = (ROOT / "tests/cases/known_loop.spice").read_text()
    if sign:
        cell = cell.replace("g3 X 0 n2 0 100u", "g3 X 0 n2 0 -100u")
    probes, control = loop.probe_control(["known"])
    return f"""Known loop through Tian's probe
{cell}
xloop drive_known gates_known known_loop
{loop.probe_lines("known")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {probes}
{control}
.endc
.end
"""


def run_known(tmp_path, sign=""):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the probe cannot be checked")
    (tmp_path / "known.sp").write_text(known_loop_deck(tmp_path, sign))
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    voltage = held_code.read_columns(tmp_path / "voltage.txt")
    current = held_code.read_columns(tmp_path / "current.txt")
    frequency = np.real(voltage["frequency"])
    ratio = loop.return_ratio(loop.probe_run(voltage, "known"), loop.probe_run(current, "known"))
    return frequency, ratio


def test_probe_recovers_the_known_return_ratio(tmp_path):
    frequency, ratio = run_known(tmp_path)
    assert np.allclose(ratio, known_ratio(frequency), rtol=1e-3)
    assert abs(ratio[0]) == pytest.approx(10000 / abs(1 + 0.1j), rel=1e-3)


def test_margins_of_the_known_loop(tmp_path):
    frequency, ratio = run_known(tmp_path)
    pm, gm, unity, dc = loop.margins(frequency, ratio)
    known_pm, known_gm, known_unity = known_margins()
    assert 50 < known_pm < 65 and 12 < known_gm < 22
    assert pm == pytest.approx(known_pm, abs=0.5)
    assert gm == pytest.approx(known_gm, abs=0.2)
    assert unity == pytest.approx(known_unity, rel=0.02)
    assert dc == pytest.approx(20 * np.log10(abs(known_ratio(10.0))), abs=0.01)


def test_voltage_ratio_alone_is_not_the_return_ratio(tmp_path):
    """Across a probe loaded on both sides, -Vx/Vy of the voltage run is not T."""
    run_known(tmp_path)
    voltage = held_code.read_columns(tmp_path / "voltage.txt")
    vx, vy, _ = loop.probe_run(voltage, "known")
    naive = -vx / vy
    assert abs(naive[0]) / abs(known_ratio(voltage["frequency"][0])) == pytest.approx(2.0, rel=1e-2)


def test_positive_feedback_fails(tmp_path):
    frequency, ratio = run_known(tmp_path, sign="-")
    with pytest.raises(held_code.BenchError):
        loop.margins(frequency, ratio)


# MARGINS ON ANALYTIC RATIOS
FREQUENCY = np.logspace(1, 9, 161)


def three_poles(frequency, gain=1e4, poles=(100, 2e6, 5e6)):
    return poles_ratio(frequency, gain, poles)


@pytest.mark.parametrize("poles", [(100, 2e6, 5e6), (1e3, 3e6, 3e6), (1e3, 1e6, 1e6)])
def test_margins_match_the_pole_positions(poles):
    pm, gm, unity, dc = loop.margins(FREQUENCY, three_poles(FREQUENCY, poles=poles))
    known_pm, known_gm, known_unity = known_margins(1e4, poles)
    assert pm == pytest.approx(known_pm, abs=0.5)
    assert gm == pytest.approx(known_gm, abs=0.2)
    assert unity == pytest.approx(known_unity, rel=0.02)
    assert dc == pytest.approx(20 * np.log10(abs(three_poles(10.0, poles=poles))), abs=0.01)


def test_a_loop_whose_phase_never_reaches_180_fails():
    with pytest.raises(held_code.BenchError):
        loop.margins(FREQUENCY, three_poles(FREQUENCY, poles=(1e3,)))


def test_worst_margin_is_picked_in_either_order():
    frequency = np.logspace(1, 9, 161)
    good = three_poles(frequency, poles=(1e3, 3e6, 3e6))
    poor = three_poles(frequency, poles=(1e3, 1e6, 1e6))
    found = held_code.Code(0, 0, "found", found=True)
    poor_pm, poor_gm, _, _ = loop.margins(frequency, poor)
    for ratios in ({"found": good, "plus31": poor, "minus31": good},
                   {"found": good, "plus31": good, "minus31": poor}):
        figures = loop.loop_figures(frequency, ratios, found)
        assert figures["pm_deg"] == pytest.approx(poor_pm)
        assert figures["gm_db"] == pytest.approx(poor_gm)


def test_missing_code_fails():
    frequency = np.logspace(1, 9, 161)
    found = held_code.Code(0, 0, "found", found=True)
    with pytest.raises(held_code.BenchError):
        loop.loop_figures(frequency, {"found": three_poles(frequency), "plus31": three_poles(frequency)}, found)


# PROBED TOP
def test_probed_top_moves_only_the_amplifier_pin():
    text = (ROOT / "cells/amavref_analog.spice").read_text()
    probed = loop.probed_top(text)
    assert ".subckt amavref_analog_probed VDD VSS VREF CAL STROBE SIGN MAG4 MAG3 MAG2 MAG1 MAG0 CMP FILTER DRIVE PG" in probed
    assert "xamp VDD VSS ta tb DRIVE x1 x2 ref CAL rdy amavref_amp" in probed
    assert "xcore VDD VSS pg ta tb vcore amavref_core" in probed
    assert "xdac VDD VSS pg CAL" in probed
    assert ".ends amavref_analog_probed" in probed


def test_probed_top_without_an_amplifier_fails():
    text = (ROOT / "cells/amavref_analog.spice").read_text().replace("amavref_amp", "other_amp")
    with pytest.raises(held_code.BenchError):
        loop.probed_top(text)
