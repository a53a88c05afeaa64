import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import held_code  # noqa: E402
import supply_step  # noqa: E402

TIME = np.arange(0.0, supply_step.STOP_S + 1e-9, 50e-9)
SUPPLY = 1.8
VREF = 0.6
LAG = 0.5e-6


def supply():
    """The bench's supply: up by the step at RISE_AT_S and back at FALL_AT_S, 1 us edges."""
    edges = (supply_step.RISE_AT_S, supply_step.FALL_AT_S)
    up = np.clip((TIME - edges[0]) / supply_step.EDGE_S, 0, 1)
    down = np.clip((TIME - edges[1]) / supply_step.EDGE_S, 0, 1)
    return SUPPLY + supply_step.STEP_V * (up - down)


def kick(start, size, decay):
    """A jump of size volts halfway up the supply's edge, decaying with the time constant given."""
    start = start + LAG
    after = TIME >= start - 1e-12
    return np.where(after, size * np.exp(-(TIME - start) / decay), 0.0)


def vref(up=3e-3, down=-2e-3, decay=20e-6):
    return VREF + kick(supply_step.RISE_AT_S, up, decay) + kick(supply_step.FALL_AT_S, down, decay)


def recovery_us(size, decay):
    return 1e6 * (LAG + decay * np.log(abs(size) / (supply_step.RECOVER_BAND * VREF)))


def test_known_steps():
    figures = supply_step.step_figures(TIME, supply(), vref(3e-3, -2e-3, 20e-6))
    assert figures["step_up_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["step_down_mv"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["step_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["step_up_recover_us"] == pytest.approx(recovery_us(3e-3, 20e-6), abs=0.1)
    assert figures["step_down_recover_us"] == pytest.approx(recovery_us(2e-3, 20e-6), abs=0.1)
    assert figures["step_recover_us"] == figures["step_up_recover_us"]


@pytest.mark.parametrize("up, down", [(2e-3, -5e-3), (5e-3, -2e-3), (-5e-3, 2e-3)])
def test_the_larger_step_in_either_order_and_sign(up, down):
    figures = supply_step.step_figures(TIME, supply(), vref(up, down, 10e-6))
    assert figures["step_mv"] == pytest.approx(5.0, abs=1e-3)
    assert np.sign(figures["step_up_mv"]) == np.sign(up)
    assert np.sign(figures["step_down_mv"]) == np.sign(down)
    assert figures["step_recover_us"] == pytest.approx(recovery_us(5e-3, 10e-6), abs=0.1)


def test_the_slower_recovery_in_either_order():
    signal = VREF + kick(supply_step.RISE_AT_S, 3e-3, 10e-6) + kick(supply_step.FALL_AT_S, -3e-3, 30e-6)
    figures = supply_step.step_figures(TIME, supply(), signal)
    assert figures["step_recover_us"] == pytest.approx(recovery_us(3e-3, 30e-6), abs=0.1)
    signal = VREF + kick(supply_step.RISE_AT_S, 3e-3, 30e-6) + kick(supply_step.FALL_AT_S, -3e-3, 10e-6)
    figures = supply_step.step_figures(TIME, supply(), signal)
    assert figures["step_recover_us"] == pytest.approx(recovery_us(3e-3, 30e-6), abs=0.1)


def test_a_step_inside_the_band_recovers_at_once():
    figures = supply_step.step_figures(TIME, supply(), vref(0.3e-3, -0.3e-3))
    assert figures["step_recover_us"] == 0.0
    assert figures["step_mv"] == pytest.approx(0.3, abs=1e-3)


def test_a_vref_that_never_returns_fails():
    shifted = vref() + np.where(TIME > supply_step.RISE_AT_S, 2e-3, 0.0)
    with pytest.raises(held_code.BenchError, match="still outside"):
        supply_step.step_figures(TIME, supply(), shifted)


def test_a_supply_that_did_not_step_fails():
    with pytest.raises(held_code.BenchError, match="supply moved"):
        supply_step.step_figures(TIME, np.full_like(TIME, SUPPLY), vref())


def test_a_short_run_fails():
    short = TIME < supply_step.FALL_AT_S + 10e-6
    with pytest.raises(held_code.BenchError, match="covers"):
        supply_step.step_figures(TIME[short], supply()[short], vref()[short])


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(held_code.BenchError, match="missing"):
        held_code.read_columns(tmp_path / "step.txt")
    (tmp_path / "step.txt").write_text("time v(vdd) v(vref_found)\n0 1.8 0.6\n1e-6 1.8 O.6\n")
    with pytest.raises(held_code.BenchError):
        held_code.read_columns(tmp_path / "step.txt")


def test_deck_steps_the_supply_through_its_source_resistance():
    env = {"header": "header.spice", "netlist": "netlist.spice", "supply": 1.4}
    code = held_code.held(3, "found")
    deck = supply_step.step_deck({**env, "netlist": str(Path(__file__).parent / "cases/core_devices.spice")}, code)
    assert "pwl(0 1.4 2e-05 1.4 2.1e-05 1.5 0.00022 1.5 0.000221 1.4)" in deck
    assert "rsupply supply_source vdd 10" in deck
    assert "rfilter_found vdd filter_found 1k" in deck
