import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import held_code  # noqa: E402
import measure  # noqa: E402
import supply_step  # noqa: E402

TIME = np.arange(0.0, supply_step.STOP_S + 1e-9, 50e-9)
SUPPLY = 1.8
VREF = 0.6
LAG = 0.5e-6


def supply(time=TIME):
    """The bench's supply: up by the step at RISE_AT_S and back at FALL_AT_S, 1 us edges."""
    edges = (supply_step.RISE_AT_S, supply_step.FALL_AT_S)
    up = np.clip((time - edges[0]) / supply_step.EDGE_S, 0, 1)
    down = np.clip((time - edges[1]) / supply_step.EDGE_S, 0, 1)
    return SUPPLY + supply_step.STEP_V * (up - down)


def kick(start, size, decay):
    """A jump of size volts halfway up the supply's edge, decaying with the time constant given."""
    start = start + LAG
    after = TIME >= start - 1e-12
    return np.where(after, size * np.exp(-(TIME - start) / decay), 0.0)


def vref(up=3e-3, down=-2e-3, decay=2e-6):
    return VREF + kick(supply_step.RISE_AT_S, up, decay) + kick(supply_step.FALL_AT_S, down, decay)


def recovery_us(size, decay):
    return 1e6 * (LAG + decay * np.log(abs(size) / (supply_step.RECOVER_BAND * VREF)))


# STEP FIGURES
def test_known_steps():
    figures = supply_step.step_figures(TIME, supply(), vref(3e-3, -2e-3, 2e-6))
    assert figures["step_up_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["step_down_mv"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["step_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["step_up_recover_us"] == pytest.approx(recovery_us(3e-3, 2e-6), abs=0.1)
    assert figures["step_down_recover_us"] == pytest.approx(recovery_us(2e-3, 2e-6), abs=0.1)
    assert figures["step_recover_us"] == figures["step_up_recover_us"]


@pytest.mark.parametrize("up, down", [(2e-3, -5e-3), (5e-3, -2e-3), (-5e-3, 2e-3)])
def test_the_larger_step_in_either_order_and_sign(up, down):
    figures = supply_step.step_figures(TIME, supply(), vref(up, down, 2e-6))
    assert figures["step_mv"] == pytest.approx(5.0, abs=1e-3)
    assert np.sign(figures["step_up_mv"]) == np.sign(up)
    assert np.sign(figures["step_down_mv"]) == np.sign(down)
    assert figures["step_recover_us"] == pytest.approx(recovery_us(5e-3, 2e-6), abs=0.1)


def test_the_slower_recovery_in_either_order():
    signal = VREF + kick(supply_step.RISE_AT_S, 3e-3, 2e-6) + kick(supply_step.FALL_AT_S, -3e-3, 4e-6)
    figures = supply_step.step_figures(TIME, supply(), signal)
    assert figures["step_recover_us"] == pytest.approx(recovery_us(3e-3, 4e-6), abs=0.1)
    signal = VREF + kick(supply_step.RISE_AT_S, 3e-3, 4e-6) + kick(supply_step.FALL_AT_S, -3e-3, 2e-6)
    figures = supply_step.step_figures(TIME, supply(), signal)
    assert figures["step_recover_us"] == pytest.approx(recovery_us(3e-3, 4e-6), abs=0.1)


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


def test_the_steps_wait_for_done_and_for_each_other():
    assert supply_step.RISE_AT_S - 90e-6 >= 15e-6
    assert supply_step.DONE_BY_S < supply_step.RISE_AT_S - supply_step.REFERENCE_S
    assert supply_step.FALL_AT_S - supply_step.RISE_AT_S >= 20e-6
    assert supply_step.STOP_S - supply_step.FALL_AT_S >= 20e-6


# DONE AND THE CLOCK
def done_wave(at, fall=None):
    high = TIME > at
    if fall is not None:
        high &= TIME < fall
    return np.where(high, SUPPLY, 0.0)


CLOCK_TIME = np.arange(60e-6, supply_step.STOP_S, 1e-9)


def clock_wave(pulses, start=10.5e-6, edge=5e-9):
    """A 1 MHz clock of 5 ns edges on CLOCK_TIME, starting at start, that stops low after the number of
    pulses given."""
    phase = np.zeros_like(CLOCK_TIME)
    for index in range(pulses):
        rise = start + index * 1e-6
        up = np.clip((CLOCK_TIME - rise) / edge, 0, 1)
        down = np.clip((CLOCK_TIME - rise - 0.5e-6) / edge, 0, 1)
        phase += up - down
    return supply(CLOCK_TIME) * phase


def edges_after(clock, after):
    return supply_step.clock_edges_after(CLOCK_TIME, clock, supply(CLOCK_TIME), after)


def test_done_time_is_where_done_rises():
    assert supply_step.done_time(TIME, done_wave(90.0e-6), SUPPLY) == pytest.approx(90.0e-6, abs=60e-9)


@pytest.mark.parametrize("wave, message", [
    (np.zeros_like(TIME), "never rose"),
    (done_wave(97e-6), "after the 94 us"),
    (done_wave(90e-6, fall=100e-6), "fell again"),
])
def test_a_done_that_is_missing_late_or_falls_fails(wave, message):
    with pytest.raises(held_code.BenchError, match=message):
        supply_step.done_time(TIME, wave, SUPPLY)


# DONE rises 6 ns after the falling edge that ends pulse 80, at 90.0 us.
@pytest.mark.parametrize("extra, edges", [(0, 0), (1, 2), (3, 6)])
def test_clock_edges_after_done_are_counted(extra, edges):
    assert edges_after(clock_wave(80 + extra), 90.006e-6) == edges


def test_a_clock_that_runs_on_after_done_fails():
    edges = edges_after(clock_wave(149), 90.006e-6)
    assert edges == 2 * (149 - 80)
    with pytest.raises(held_code.BenchError, match="did not stop"):
        supply_step.check_clock_stopped(edges)
    with pytest.raises(held_code.BenchError, match="did not stop"):
        supply_step.check_clock_stopped(1)
    supply_step.check_clock_stopped(0)


def test_an_edge_just_before_done_is_not_counted():
    clock = clock_wave(80)
    assert edges_after(clock, 89.999e-6) == 1
    assert edges_after(clock, 90.004e-6) == 0


# DECK
def test_deck_calibrates_then_steps_the_supply(tmp_path):
    env = {"header": "/run/header.spice", "netlist": str(ROOT / "tests/cases/core_devices.spice"), "supply": 1.4}
    deck = supply_step.step_deck(env, tmp_path).splitlines()
    assert deck[1:3] == [".include /run/header.spice", f".include {env['netlist']}"]
    assert ("vsupply supply_source 0 pwl(0 0 {ramp} {vdd} 0.00011 {vdd} 0.000111 {vdd + 0.1}"
            " 0.000135 {vdd + 0.1} 0.000136 {vdd})") in deck
    assert "rsupply supply_source vdd {rsource}" in deck
    assert "vreset reset_source 0 pwl(0 0 {ramp} 0 {ramp + tedge} {vdd})" in deck
    assert "xdut vdd 0 vref clk rst_n done amavref" in deck
    assert "tran 100n 0.00016 0 100n" in deck
    assert f".include {tmp_path / 'stimulus_stopped.spice'}" in deck
    assert f".include {tmp_path / 'amavref_top.spice'}" in deck
    assert not any(line.startswith(("rfilter", ".temp", "xheld")) for line in deck)


def test_stopped_clock_gates_the_bench_clock(tmp_path):
    lines = supply_step.stopped_clock(tmp_path).read_text().splitlines()
    assert "bclock clock_source 0 v = v(vdd) * v(clock_phase) * (1 - v(clock_stop))" in lines
    assert "rclock clock_source clk {rclock}" in lines
    assert any(line.startswith("vclock clock_phase 0 pulse(") and line.endswith(
        "{tclock} {floor((9.4e-05 - ramp) / tclock)})") for line in lines)
    assert any(line.startswith("aclock_stop stop_set") for line in lines)
    assert ".model clock_stop_phase_in adc_bridge in_low=1m in_high=1m" in lines


def test_stopped_clock_needs_the_bench_clock(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    stimulus = (ROOT / "benches/stimulus.spice").read_text()
    monkeypatch.setattr(supply_step, "ROOT", tmp_path)
    (tmp_path / "benches/stimulus.spice").write_text(stimulus.replace("bclock ", "eclock "))
    with pytest.raises(held_code.BenchError, match="bclock"):
        supply_step.stopped_clock(tmp_path)
    (tmp_path / "benches/stimulus.spice").write_text(stimulus.replace(" {tclock})", " {tclock} 3)"))
    with pytest.raises(held_code.BenchError, match="vclock"):
        supply_step.stopped_clock(tmp_path)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.load(tmp_path / "step.txt")
    (tmp_path / "step.txt").write_text("time v(vdd) v(vref)\n0 1.8 0.6\n1e-6 1.8 O.6\n2e-6 1.8 0.6\n")
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "step.txt")
