import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import held_code  # noqa: E402
import trim_budget  # noqa: E402

LSB_V = 0.1e-3
HALF_V = 0.05e-3


def trim_inputs(offset_v=0.02e-3, steps_v=None):
    """TA - TB at every code of CODES for an ideal DAC with its half LSB: offset - s (m + 1/2) LSB."""
    values = []
    for sign, magnitude in trim_budget.CODES:
        direction = 1 if sign else -1
        values.append(offset_v - direction * (magnitude * LSB_V + HALF_V))
    values = np.array(values)
    if steps_v is not None:
        values = values[0] - np.concatenate([[0.0], np.cumsum(steps_v)])
    return values


# CODES
def test_codes_run_from_minus_31_to_plus_31_through_both_zeros():
    values = [trim_budget.code_value(code) for code in trim_budget.CODES]
    assert len(values) == 64
    assert values[0] == -31 and values[-1] == 31
    assert values[31] == 0 and values[32] == 0
    assert trim_budget.CODES[31] == (0, 0) and trim_budget.CODES[32] == (1, 0)


def test_code_alters_drive_sign_first_then_the_magnitude_from_its_top_bit():
    lines = trim_budget.code_alters((1, 0b10011), 1.8)
    assert lines == ["alter vsign dc = 1.8", "alter vmag4 dc = 1.8", "alter vmag3 dc = 0", "alter vmag2 dc = 0",
                     "alter vmag1 dc = 1.8", "alter vmag0 dc = 1.8"]


# STEPS
def test_steps_of_an_ideal_dac_are_one_lsb():
    steps = trim_budget.code_steps_mv(trim_inputs())
    assert steps == pytest.approx(np.full(63, 0.1), abs=1e-12)


def test_step_figures_of_an_ideal_dac():
    figures = trim_budget.step_figures(trim_inputs(offset_v=0.02e-3))
    assert figures["lsb_mv"] == pytest.approx(0.1)
    assert figures["step_max_mv"] == pytest.approx(0.1)
    assert figures["half_lsb_mv"] == pytest.approx(0.05)
    assert figures["range_mv"] == pytest.approx(3.15)
    assert figures["offset_closed_mv"] == pytest.approx(0.02)


@pytest.mark.parametrize("where", [5, 40])
def test_step_max_finds_the_largest_step_wherever_it_lies(where):
    steps = np.full(63, 0.1e-3)
    steps[where] = 0.14e-3
    steps[62 - where] = 0.12e-3
    figures = trim_budget.step_figures(trim_inputs(steps_v=steps))
    assert figures["step_max_mv"] == pytest.approx(0.14)
    assert figures["step_max_from_code"] == trim_budget.code_value(trim_budget.CODES[where])


def test_a_small_backward_step_at_a_carry_is_measured_not_refused():
    steps = np.full(63, 0.1e-3)
    steps[47] = -0.02e-3
    figures = trim_budget.step_figures(trim_inputs(steps_v=steps))
    assert figures["step_min_mv"] == pytest.approx(-0.02)


def test_a_step_of_many_lsb_fails():
    steps = np.full(63, 0.1e-3)
    steps[20] = 60e-3
    with pytest.raises(held_code.BenchError):
        trim_budget.code_steps_mv(trim_inputs(steps_v=steps))


def test_a_trim_that_moves_the_wrong_way_fails():
    with pytest.raises(held_code.BenchError):
        trim_budget.code_steps_mv(trim_inputs()[::-1])


@pytest.mark.parametrize("inputs", [np.zeros(10), np.full(64, np.nan)])
def test_missing_or_garbled_codes_fail(inputs):
    with pytest.raises(held_code.BenchError):
        trim_budget.code_steps_mv(inputs)


# DECISIONS
def sweep(threshold_a, hysteresis_a, zero_a, slope_v_per_a, levels=40, center=0.0, width=4e-9):
    """X2 - REF at the strobe and the decisions of a comparator that trips at threshold_a
    +- hysteresis_a / 2, towards its last decision, on an integration that crosses zero at zero_a."""
    currents = trim_budget.sweep_levels(center, width, levels)
    differences = slope_v_per_a * (currents - zero_a)
    decisions = []
    last = 0
    for current in currents:
        trip = threshold_a + (hysteresis_a / 2 if last == 0 else -hysteresis_a / 2)
        last = int(current > trip)
        decisions.append(last)
    return currents, differences, np.array(decisions)


@pytest.mark.parametrize("probe_v_per_a", [-60e3, 60e3])
def test_decision_figures_of_a_known_comparator(probe_v_per_a):
    zero_a = 0.5e-9
    currents, differences, decisions = sweep(threshold_a=1.0e-9, hysteresis_a=0.4e-9, zero_a=zero_a,
                                             slope_v_per_a=2.4e6, levels=401)
    offset_closed_v = -zero_a * probe_v_per_a - 0.01e-3
    figures = trim_budget.decision_figures(currents, differences, decisions, probe_v_per_a, offset_closed_v)
    assert figures["calibration_offset_error_mv"] == pytest.approx(0.01, abs=1e-9)
    assert figures["calibration_offset_size_mv"] == pytest.approx(0.01, abs=1e-9)
    # trips at 1.2 nA going up and 0.8 nA going down, against a zero at 0.5 nA
    assert figures["decision_error_mv"] == pytest.approx(0.7e-9 * 60e3 * 1e3, rel=0.02)
    assert figures["hysteresis_mv"] == pytest.approx(0.4e-9 * 60e3 * 1e3, rel=0.05)
    assert figures["integrate_gain"] == pytest.approx(2.4e6 / 60e3)


def test_decision_error_takes_the_worse_of_the_two_directions():
    up_far = sweep(threshold_a=1.0e-9, hysteresis_a=0.4e-9, zero_a=0.0, slope_v_per_a=1e6, levels=401)
    down_far = sweep(threshold_a=-1.0e-9, hysteresis_a=0.4e-9, zero_a=0.0, slope_v_per_a=1e6, levels=401)
    first = trim_budget.decision_figures(*up_far, 50e3, 0.0)
    second = trim_budget.decision_figures(*down_far, 50e3, 0.0)
    assert first["decision_error_mv"] == pytest.approx(1.2e-9 * 50e3 * 1e3, rel=0.02)
    assert second["decision_error_mv"] == pytest.approx(1.2e-9 * 50e3 * 1e3, rel=0.02)


def test_decisions_that_never_change_fail():
    currents, differences, decisions = sweep(threshold_a=10e-9, hysteresis_a=0.0, zero_a=0.0, slope_v_per_a=1e6)
    with pytest.raises(held_code.BenchError):
        trim_budget.decision_figures(currents, differences, decisions, 50e3, 0.0)


def test_decisions_that_chatter_fail():
    currents, differences, decisions = sweep(threshold_a=0.0, hysteresis_a=0.0, zero_a=0.0, slope_v_per_a=1e6)
    decisions[5] = 1 - decisions[5]
    with pytest.raises(held_code.BenchError):
        trim_budget.decision_figures(currents, differences, decisions, 50e3, 0.0)


def test_an_integration_zero_outside_the_sweep_fails():
    currents, differences, decisions = sweep(threshold_a=0.0, hysteresis_a=0.0, zero_a=20e-9, slope_v_per_a=1e6)
    with pytest.raises(held_code.BenchError):
        trim_budget.decision_figures(currents, differences, decisions, 50e3, 0.0)


def test_a_sweep_that_is_not_up_then_down_fails():
    currents, differences, decisions = sweep(threshold_a=0.0, hysteresis_a=0.0, zero_a=0.0, slope_v_per_a=1e6)
    with pytest.raises(held_code.BenchError):
        trim_budget.decision_figures(np.sort(currents), differences, decisions, 50e3, 0.0)


def test_sweep_levels_go_up_and_back_down_around_the_center():
    levels = trim_budget.sweep_levels(1e-9, 2e-9, 5)
    assert levels == pytest.approx([-1e-9, 0, 1e-9, 2e-9, 3e-9, 3e-9, 2e-9, 1e-9, 0, -1e-9])


def test_strobe_samples_read_before_the_strobe_and_after_the_decision():
    supply = 1.8
    edges = trim_budget.cycle_times(3)
    time = np.linspace(0, edges[-1] + 1e-6, 20001)
    reference = np.full_like(time, 0.55)
    x2 = 0.55 + 1e-3 * np.floor((time - edges[0]) / 1e-6 + 1)
    cmp = np.where((time % 1e-6) > 0.6e-6, supply, 0.0)
    differences, decisions = trim_budget.strobe_samples(time, reference, x2, cmp, supply, edges)
    assert differences == pytest.approx([1e-3, 2e-3, 3e-3], abs=1e-6)
    assert list(decisions) == [1, 1, 1]


# STARTED CORE
def test_check_started_passes_a_started_core():
    trim_budget.check_started(np.full(5, 0.39), np.full(5, 0.389))


@pytest.mark.parametrize("ta, tb", [(np.full(5, 0.05), np.full(5, 0.05)), (np.full(5, 0.39), np.full(5, 0.38)),
                                    (np.linspace(0.39, 0.3901, 5), np.full(5, 0.39))])
def test_check_started_fails_a_dead_core_wide_taps_or_moving_taps(ta, tb):
    with pytest.raises(held_code.BenchError):
        trim_budget.check_started(ta, tb)
