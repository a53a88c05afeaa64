import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import held_code  # noqa: E402
import psrr  # noqa: E402

FREQUENCY = np.logspace(1, 7, 121)
SUPPLY = np.arange(1.4, 1.9501, 0.05)
FOUND = held_code.Code(1, 2, "found", found=True)


def supply_gain(rejection_db, peak=None):
    """Flat rejection with, optionally, a resonant peak of the given gain at 800 kHz."""
    gain = 10 ** (-rejection_db / 20) * np.ones_like(FREQUENCY, dtype=complex)
    if peak is not None:
        gain = gain + peak / (1 + 1j * 4 * (FREQUENCY / 8e5 - 8e5 / FREQUENCY))
    return gain


def test_psrr_at_1_khz():
    assert psrr.psrr_at(FREQUENCY, supply_gain(40.0), 1e3) == pytest.approx(40.0, abs=1e-9)
    assert psrr.psrr_at(FREQUENCY, 2 * supply_gain(40.0), 1e3) == pytest.approx(40.0 - 6.0206, abs=1e-3)


def test_psrr_between_points_is_interpolated_in_log_frequency():
    frequency = np.array([100.0, 1e4])
    gain = np.array([0.01, 0.001])
    assert psrr.psrr_at(frequency, gain, 1e3) == pytest.approx(50.0, abs=1e-9)


def test_psrr_outside_the_run_fails():
    with pytest.raises(held_code.BenchError):
        psrr.psrr_at(FREQUENCY[FREQUENCY > 2e3], supply_gain(40.0)[FREQUENCY > 2e3], 1e3)


def test_psrr_min_finds_the_peak():
    gain = supply_gain(60.0, peak=1.35)
    assert psrr.psrr_min(FREQUENCY, gain) == pytest.approx(-20 * np.log10(1.35), abs=0.05)


def test_psrr_min_needs_the_whole_band():
    inside = FREQUENCY < 1e6
    with pytest.raises(held_code.BenchError):
        psrr.psrr_min(FREQUENCY[inside], supply_gain(40.0)[inside])


def test_zero_gain_fails():
    with pytest.raises(held_code.BenchError):
        psrr.psrr_at(FREQUENCY, 0 * FREQUENCY, 1e3)


def test_line_sensitivity_of_a_ramp():
    vref = 600.0 + 3.0 * (SUPPLY - 1.4)
    assert psrr.line_mv_per_v(SUPPLY, vref) == pytest.approx(3.0, rel=1e-9)
    assert psrr.line_mv_per_v(SUPPLY, 1200.0 - vref) == pytest.approx(3.0, rel=1e-9)


def test_line_sensitivity_needs_the_whole_range():
    inside = SUPPLY < 1.81
    with pytest.raises(held_code.BenchError):
        psrr.line_mv_per_v(SUPPLY[inside], 600.0 + 0 * SUPPLY[inside])


def results(plus_rejection=45.0, minus_rejection=45.0, plus_line=1.0, minus_line=1.0):
    gains = {
        "found": supply_gain(50.0, peak=1.2),
        "zero": supply_gain(50.0),
        "plus31": supply_gain(plus_rejection),
        "minus31": supply_gain(minus_rejection),
    }
    vref = {
        "found": 600.0 + 0.2 * (SUPPLY - 1.4),
        "zero": 600.0 - 0.3 * (SUPPLY - 1.4),
        "plus31": 650.0 + plus_line * (SUPPLY - 1.4),
        "minus31": 550.0 - minus_line * (SUPPLY - 1.4),
    }
    return gains, vref


def test_figures_of_known_results():
    gains, vref = results()
    figures = psrr.supply_figures(FREQUENCY, gains, SUPPLY, vref, FOUND)
    assert figures["psrr_db"] == pytest.approx(50.0, abs=0.1)
    assert figures["psrr_min_db"] == pytest.approx(-20 * np.log10(1.2), abs=0.05)
    assert figures["psrr_min_hz"] == pytest.approx(8e5, rel=0.1)
    assert figures["line_code0_mv_per_v"] == pytest.approx(0.3)
    assert figures["code"] == 2


@pytest.mark.parametrize("plus, minus", [(31.0, 45.0), (45.0, 31.0)])
def test_worse_code31_psrr_in_either_order(plus, minus):
    gains, vref = results(plus_rejection=plus, minus_rejection=minus)
    figures = psrr.supply_figures(FREQUENCY, gains, SUPPLY, vref, FOUND)
    assert figures["psrr_code31_db"] == pytest.approx(31.0, abs=1e-6)


@pytest.mark.parametrize("plus, minus", [(9.0, 1.0), (1.0, 9.0)])
def test_worst_line_in_either_order(plus, minus):
    gains, vref = results(plus_line=plus, minus_line=minus)
    figures = psrr.supply_figures(FREQUENCY, gains, SUPPLY, vref, FOUND)
    assert figures["line_mv_per_v"] == pytest.approx(9.0)


def test_missing_code_fails():
    gains, vref = results()
    del gains["minus31"]
    with pytest.raises(held_code.BenchError):
        psrr.supply_figures(FREQUENCY, gains, SUPPLY, vref, FOUND)


def test_line_points_are_read_by_supply(tmp_path):
    for value in psrr.SUPPLIES:
        vref = 0.6 + 1e-3 * float(value)
        (tmp_path / f"line_{value}").write_text(f" vdd v(vdd) v(vref_found)\n {value} {value} {vref}\n")
    supply, columns = psrr.read_line(tmp_path)
    assert list(supply) == [1.4, 1.6, 1.8, 1.95]
    assert psrr.line_mv_per_v(supply, 1e3 * columns["v(vref_found)"]) == pytest.approx(1.0)


def test_line_point_at_a_wrong_supply_fails(tmp_path):
    for value in psrr.SUPPLIES:
        (tmp_path / f"line_{value}").write_text(f" vdd v(vdd) v(vref_found)\n 1.8 1.8 0.6\n")
    with pytest.raises(held_code.BenchError):
        psrr.read_line(tmp_path)


def test_output_impedance_of_an_rc():
    impedance = 120e3 / (1 + 1j * 2 * np.pi * FREQUENCY * 120e3 * 2e-12)
    assert psrr.impedance_kohm(FREQUENCY, impedance, 10.0) == pytest.approx(120.0, rel=1e-3)
    pole = 1 / (2 * np.pi * 120e3 * 2e-12)
    assert psrr.impedance_kohm(FREQUENCY, impedance, pole) == pytest.approx(120.0 / np.sqrt(2), rel=2e-2)


def test_output_impedance_outside_the_run_or_zero_fails():
    with pytest.raises(held_code.BenchError):
        psrr.impedance_kohm(FREQUENCY[FREQUENCY > 100], np.ones(np.sum(FREQUENCY > 100)), 10.0)
    with pytest.raises(held_code.BenchError):
        psrr.impedance_kohm(FREQUENCY, np.zeros_like(FREQUENCY), 10.0)


# LOWEST PSRR OVER THE CODES
def peaked(peak, at):
    """Rejection of 40 dB with a resonant peak of the given gain at the frequency given."""
    return 0.01 + peak / (1 + 1j * 4 * (FREQUENCY / at - at / FREQUENCY))


@pytest.mark.parametrize("worst", ["found", "plus31", "minus31"])
def test_lowest_psrr_picks_the_worst_code_and_its_frequency(worst):
    gains = {label: peaked(0.1, 1e4) for label in ("found", "plus31", "minus31")}
    gains[worst] = peaked(1.5, 10 ** 5.65)
    value, where, label = psrr.lowest_psrr(FREQUENCY, gains, ("found", "plus31", "minus31"))
    assert label == worst
    assert value == pytest.approx(-20 * np.log10(1.51), abs=1e-6)
    assert where == pytest.approx(10 ** 5.65, rel=1e-6)


@pytest.mark.parametrize("plus, minus", [(0.3, 0.5), (0.5, 0.3)])
def test_lowest_psrr_in_either_order(plus, minus):
    gains = {"found": peaked(0.05, 1e5), "plus31": peaked(plus, 10 ** 5.3), "minus31": peaked(minus, 10 ** 5.5)}
    value, where, label = psrr.lowest_psrr(FREQUENCY, gains, ("found", "plus31", "minus31"))
    assert label == ("minus31" if minus > plus else "plus31")
    assert value == pytest.approx(-20 * np.log10(0.51), abs=1e-6)
    assert where == pytest.approx(10 ** (5.5 if minus > plus else 5.3), rel=1e-6)


def test_lowest_psrr_reads_only_the_band():
    gains = {"found": peaked(3.0, 5e6)}
    value, where, _ = psrr.lowest_psrr(FREQUENCY, gains, ("found",), band=(10.0, 1e5))
    assert where <= 1e5
    assert value > 20.0


def test_lowest_psrr_fails_without_a_code():
    with pytest.raises(held_code.BenchError, match="plus31"):
        psrr.lowest_psrr(FREQUENCY, {"found": peaked(0.1, 1e4)}, ("found", "plus31"))
    with pytest.raises(held_code.BenchError):
        psrr.lowest_psrr(FREQUENCY, {}, ())


def test_figures_name_the_worst_code():
    gains, vref = results()
    gains["minus31"] = peaked(2.0, 10 ** 5.5)
    figures = psrr.supply_figures(FREQUENCY, gains, SUPPLY, vref, FOUND)
    assert figures["psrr_min_code"] == -31
    assert figures["psrr_min_db"] == pytest.approx(-20 * np.log10(2.01), abs=1e-6)
    assert figures["psrr_min_hz"] == pytest.approx(10 ** 5.5, rel=1e-6)
    assert figures["psrr_min_code_found_db"] == pytest.approx(-20 * np.log10(1.2), abs=0.05)
