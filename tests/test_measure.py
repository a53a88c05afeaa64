import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

SUPPLY = 1.8


def write_run(path, columns):
    names = list(columns)
    header = " ".join(names)
    data = np.column_stack([columns[name] for name in names])
    lines = [header] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def synthetic_calibration(tau=8e-6, final=0.6012, kick=0.004, current=-26e-6, code=(1, (0, 0, 1, 0, 1))):
    """A run whose answers are known: VREF settles exponentially, DONE rises at 52 us, PG steps at CAL's fall."""
    time = np.linspace(0, 200e-6, 20001)
    vref = final * (1 - np.exp(-time / tau))
    cal = np.where((time > 42e-6) & (time < 51e-6), SUPPLY, 0.0)
    done = np.where(time > 52e-6, SUPPLY, 0.0)
    pg = 0.9 + np.where(time > 51e-6, kick, 0.0)
    idd = np.full_like(time, current)
    sign, bits = code
    columns = {
        "time": time,
        "v(vdd)": np.full_like(time, SUPPLY),
        "v(xdut.vref)": vref,
        "v(done)": done,
        "i(vsupply)": idd,
        "v(xdut.xanalog.pg)": pg,
        "v(xdut.cal)": cal,
        "v(xdut.sign)": np.full_like(time, SUPPLY * sign),
    }
    for name, bit in zip(measure.CODE_BITS, bits):
        columns[f"v(xdut.{name})"] = np.full_like(time, SUPPLY * bit)
    return columns


# READING
def test_load_reads_names_and_values(tmp_path):
    path = write_run(tmp_path / "run.txt", synthetic_calibration())
    columns = measure.load(path)
    assert set(["time", "vref", "done", "i_vsupply", "pg", "cal", "sign", "mag0"]) <= set(columns)
    assert columns["vref"][-1] == pytest.approx(0.6012, rel=1e-6)


def test_load_fails_on_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "absent.txt")


def test_load_fails_on_garbled_line(tmp_path):
    path = write_run(tmp_path / "run.txt", synthetic_calibration())
    text = path.read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(measure.MeasureError):
        measure.load(path)


def test_load_fails_on_short_line(tmp_path):
    path = write_run(tmp_path / "run.txt", synthetic_calibration())
    text = path.read_text().splitlines()
    text[5] = " ".join(text[5].split()[:-1])
    path.write_text("\n".join(text))
    with pytest.raises(measure.MeasureError):
        measure.load(path)


def test_missing_column_fails(tmp_path):
    columns = synthetic_calibration()
    del columns["i(vsupply)"]
    loaded = measure.load(write_run(tmp_path / "run.txt", columns))
    with pytest.raises(measure.MeasureError):
        measure.calibrate_figures(loaded, SUPPLY)


# CALIBRATE FIGURES
def test_calibrate_known_answers(tmp_path):
    tau = 8e-6
    loaded = measure.load(write_run(tmp_path / "run.txt", synthetic_calibration(tau=tau)))
    figures, undefined = measure.calibrate_figures(loaded, SUPPLY)
    assert undefined == []
    assert figures["vref_mv"] == pytest.approx(601.2, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(26.0, rel=1e-3)
    assert figures["code"] == 5
    assert figures["done"] == 1
    assert figures["pg_kick_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pg_trim_move_mv"] == pytest.approx(-4.0, rel=1e-3)
    # 0.5% band of an exponential is reached at tau ln 200 = 42.4 us, before DONE at 52 us
    assert figures["settle_us"] == pytest.approx(52.0, abs=0.05)


def test_pg_kick_that_starts_before_the_cal_crossing_is_seen(tmp_path):
    # PG starts to fall 20 ns before CAL crosses VDD/2, reaches -6.7 mV 80 ns after it and returns by 52 us
    columns = synthetic_calibration(kick=0.0)
    time = columns["time"]
    dip = np.interp(time, [0, 50.98e-6, 51.08e-6, 52e-6, 200e-6], [0, 0, 1, 0, 0])
    columns["v(xdut.xanalog.pg)"] = 0.9 - 0.0067 * dip
    figures, _ = measure.calibrate_figures(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)
    assert figures["pg_kick_mv"] == pytest.approx(6.7, rel=1e-3)


def calibration_with_drive(step, overshoot=0.0, undershoot=0.0):
    """Gate drive VDD - PG of 0.9 V that leaves calibration at 51 us for 0.9 V + step.

    It first swings undershoot against the step by 51.3 us, then overshoot beyond it by 51.6 us, and
    sits at its new level from 52.5 us.
    """
    columns = synthetic_calibration(kick=0.0)
    time = columns["time"]
    direction = math.copysign(1.0, step)
    drive = np.interp(
        time,
        [0, 51e-6, 51.3e-6, 51.6e-6, 52.5e-6, 200e-6],
        [0, 0, -direction * undershoot, step + direction * overshoot, step, step],
    )
    columns["v(xdut.xanalog.pg)"] = SUPPLY - 0.9 - drive
    return columns


@pytest.mark.parametrize(
    "step, overshoot, undershoot, kick",
    [
        (0.005, 0.0012, 0.0, 1.2),
        (-0.005, 0.0012, 0.0, 1.2),
        (0.005, 0.0, 0.0008, 0.8),
        (-0.005, 0.0, 0.0008, 0.8),
        (0.005, 0.0012, 0.0008, 1.2),
        (0.005, 0.0007, 0.0015, 1.5),
        (-0.0117, 0.00045, 0.0, 0.45),
    ],
)
def test_pg_kick_is_the_excursion_beyond_the_trim_move(tmp_path, step, overshoot, undershoot, kick):
    columns = calibration_with_drive(step, overshoot, undershoot)
    figures, _ = measure.calibrate_figures(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)
    assert figures["pg_kick_mv"] == pytest.approx(kick, rel=1e-3)
    assert figures["pg_trim_move_mv"] == pytest.approx(1e3 * step, rel=1e-3)


@pytest.mark.parametrize("step", [0.005, -0.005, 0.028, -0.028])
def test_pg_kick_of_the_trim_move_alone_is_zero(tmp_path, step):
    columns = synthetic_calibration(kick=0.0)
    time = columns["time"]
    drive = step * (1 - np.exp(-np.clip(time - 51e-6, 0.0, None) / 0.4e-6))
    columns["v(xdut.xanalog.pg)"] = SUPPLY - 0.9 - drive
    figures, _ = measure.calibrate_figures(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)
    assert figures["pg_kick_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pg_trim_move_mv"] == pytest.approx(1e3 * step, rel=1e-3)


def test_pg_kick_fails_when_the_run_ends_before_the_drive_settles(tmp_path):
    columns = calibration_with_drive(0.005, 0.0012)
    keep = columns["time"] <= 55e-6
    columns = {name: values[keep] for name, values in columns.items()}
    with pytest.raises(measure.MeasureError):
        measure.calibrate_figures(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)


def test_pg_kick_fails_without_the_gate_drive(tmp_path):
    columns = calibration_with_drive(0.005, 0.0012)
    del columns["v(xdut.xanalog.pg)"]
    with pytest.raises(measure.MeasureError):
        measure.calibrate_figures(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)


def test_pg_kick_fails_on_a_garbled_gate_drive(tmp_path):
    columns = calibration_with_drive(0.005, 0.0012)
    columns["v(xdut.xanalog.pg)"][5110] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.calibrate_figures(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)


def test_pg_trim_move_is_the_settled_change_with_its_sign(tmp_path):
    for step in (0.004, -0.0065):
        columns = synthetic_calibration(kick=step)
        figures, _ = measure.calibrate_figures(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)
        # the drive VDD - PG moves opposite to PG
        assert figures["pg_trim_move_mv"] == pytest.approx(-1e3 * step, rel=1e-3)


def test_pg_kick_window_reaches_two_microseconds_after_the_edge(tmp_path):
    columns = synthetic_calibration(kick=0.0)
    time = columns["time"]
    columns["v(xdut.xanalog.pg)"] = 0.9 + np.where((time > 52.5e-6) & (time < 52.8e-6), 0.003, 0.0)
    figures, _ = measure.calibrate_figures(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)
    assert figures["pg_kick_mv"] == pytest.approx(3.0, rel=1e-3)


def test_pg_hold_reads_the_largest_change_while_cal_is_high(tmp_path):
    columns = synthetic_calibration(kick=0.0)
    time = columns["time"]
    drift = np.clip((time - 42e-6) / 9e-6, 0.0, 1.0)
    columns["v(xdut.xanalog.pg)"] = 0.9 + 0.0016 * drift * (time < 51e-6)
    figures, _ = measure.calibrate_figures(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)
    assert figures["pg_hold_mv"] == pytest.approx(1.6 * (9e-6 - measure.KICK_LEAD_S) / 9e-6, rel=2e-3)
    columns["v(xdut.xanalog.pg)"] = 0.9 - 0.0016 * drift * (time < 51e-6)
    figures, _ = measure.calibrate_figures(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)
    assert figures["pg_hold_mv"] == pytest.approx(1.6 * (9e-6 - measure.KICK_LEAD_S) / 9e-6, rel=2e-3)


def test_pg_figures_follow_the_gate_drive_not_the_supply_bounce(tmp_path):
    columns = synthetic_calibration(kick=0.0)
    time = columns["time"]
    bounce = np.where(np.abs(time - 51.5e-6) < 5e-9, -0.0024, 0.0)
    columns["v(vdd)"] = columns["v(vdd)"] + bounce
    columns["v(xdut.xanalog.pg)"] = columns["v(xdut.xanalog.pg)"] + bounce
    figures, _ = measure.calibrate_figures(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)
    assert figures["pg_kick_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pg_hold_mv"] == pytest.approx(0.0, abs=1e-6)


def test_vref_peak_is_the_highest_value(tmp_path):
    columns = synthetic_calibration()
    time = columns["time"]
    columns["v(xdut.vref)"] = columns["v(xdut.vref)"] + 0.45 * np.exp(-(((time - 6e-6) / 1e-6) ** 2))
    figures, _ = measure.calibrate_figures(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)
    peak = 1e3 * np.max(columns["v(xdut.vref)"])
    assert peak > 700
    assert figures["vref_peak_mv"] == pytest.approx(peak, rel=1e-6)


def test_settle_after_done_follows_the_waveform(tmp_path):
    tau = 15e-6
    loaded = measure.load(write_run(tmp_path / "run.txt", synthetic_calibration(tau=tau)))
    figures, _ = measure.calibrate_figures(loaded, SUPPLY)
    assert figures["settle_us"] == pytest.approx(1e6 * tau * math.log(200), rel=2e-3)


def test_current_and_settling_start_at_done_after_the_filter(tmp_path):
    # CAL falls at 51 us and DONE rises at 68 us; the core draws 4 uA more until DONE
    columns = synthetic_calibration(tau=8e-6)
    time = columns["time"]
    columns["v(done)"] = np.where(time > 68e-6, SUPPLY, 0.0)
    columns["i(vsupply)"] = np.where(time > 68e-6, -26e-6, -30e-6)
    figures, _ = measure.calibrate_figures(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)
    assert figures["idd_ua"] == pytest.approx(26.0, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(68.0, abs=0.05)
    # a VREF that leaves its band after DONE settles later than DONE
    columns["v(xdut.vref)"] = columns["v(xdut.vref)"] + np.where((time > 70e-6) & (time < 90e-6), 0.006, 0.0)
    figures, _ = measure.calibrate_figures(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)
    assert figures["settle_us"] == pytest.approx(90.0, abs=0.05)


def test_negative_code_and_sign_of_current(tmp_path):
    columns = synthetic_calibration(current=-31e-6, code=(0, (0, 1, 1, 0, 0)))
    figures, _ = measure.calibrate_figures(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)
    assert figures["code"] == -12
    assert figures["idd_ua"] == pytest.approx(31.0, rel=1e-3)


def test_done_never_rising_leaves_timing_figures_out(tmp_path):
    columns = synthetic_calibration()
    columns["v(done)"] = np.zeros_like(columns["time"])
    figures, undefined = measure.calibrate_figures(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)
    assert figures["done"] == 0
    assert "idd_ua" not in figures and "settle_us" not in figures
    assert undefined


def test_undecided_logic_level_fails():
    with pytest.raises(measure.MeasureError):
        measure.logic_level(0.9, SUPPLY)


# BIAS AFTER DONE
def with_bias(columns, amplitude, period=2e-6, start=0.0):
    """Columns with a tail gate drive of 0.55 V that swings by amplitude peak to peak after start."""
    time = columns["time"]
    swing = np.where(time >= start, 0.5 * amplitude * np.sin(2 * np.pi * time / period), 0.0)
    columns["v(xdut.xanalog.xamp.bp)"] = columns["v(vdd)"] - 0.55 - swing
    return columns


@pytest.mark.parametrize("amplitude", [0.0, 0.004, 0.026])
def test_bias_ripple_is_the_peak_to_peak_after_done(tmp_path, amplitude):
    columns = with_bias(synthetic_calibration(), amplitude)
    loaded = measure.load(write_run(tmp_path / "run.txt", columns))
    assert measure.bias_ripple_mv(loaded, SUPPLY) == pytest.approx(1e3 * amplitude, abs=0.01)


@pytest.mark.parametrize("start, expected", [(30e-6, 0.0), (60e-6, 10.0)])
def test_bias_ripple_reads_only_after_done(tmp_path, start, expected):
    columns = synthetic_calibration()
    columns = with_bias(columns, 0.0)
    time = columns["time"]
    # a 10 mV step of the drive before or after DONE at 52 us
    columns["v(xdut.xanalog.xamp.bp)"] = columns["v(xdut.xanalog.xamp.bp)"] - np.where(time >= start, 0.010, 0.0)
    loaded = measure.load(write_run(tmp_path / "run.txt", columns))
    assert measure.bias_ripple_mv(loaded, SUPPLY) == pytest.approx(expected, abs=0.01)


def test_bias_ripple_follows_the_drive_not_the_supply_bounce(tmp_path):
    columns = with_bias(synthetic_calibration(), 0.0)
    bounce = 0.003 * np.sin(2 * np.pi * columns["time"] / 1e-6)
    columns["v(vdd)"] = columns["v(vdd)"] + bounce
    columns["v(xdut.xanalog.xamp.bp)"] = columns["v(xdut.xanalog.xamp.bp)"] + bounce
    loaded = measure.load(write_run(tmp_path / "run.txt", columns))
    assert measure.bias_ripple_mv(loaded, SUPPLY) == pytest.approx(0.0, abs=1e-6)


def test_bias_ripple_fails_when_done_never_rises(tmp_path):
    columns = with_bias(synthetic_calibration(), 0.004)
    columns["v(done)"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError):
        measure.bias_ripple_mv(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)


def test_bias_ripple_fails_when_the_run_ends_soon_after_done(tmp_path):
    columns = with_bias(synthetic_calibration(), 0.004)
    columns["v(done)"] = np.where(columns["time"] > 190e-6, SUPPLY, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.bias_ripple_mv(measure.load(write_run(tmp_path / "run.txt", columns)), SUPPLY)


def test_bias_ripple_fails_without_the_bias(tmp_path):
    loaded = measure.load(write_run(tmp_path / "run.txt", synthetic_calibration()))
    with pytest.raises(measure.MeasureError):
        measure.bias_ripple_mv(loaded, SUPPLY)


# LOW SUPPLY
def test_shift_is_a_magnitude_in_both_orders():
    assert measure.shift_percent(570.0, 600.0) == pytest.approx(5.0)
    assert measure.shift_percent(630.0, 600.0) == pytest.approx(5.0)
    assert measure.shift_percent(600.0, 594.0) == pytest.approx(100 * 6 / 594)


def test_shift_fails_without_a_nominal_value():
    with pytest.raises(measure.MeasureError):
        measure.shift_percent(600.0, 0.0)


def test_calibrated_needs_small_residual_and_code_inside_range():
    good = {"vref_mv": 600.0, "done": 1, "code": 5}
    assert measure.calibrated(good, 0.05) == 1
    assert measure.calibrated(good, -0.05) == 1
    assert measure.calibrated(good, 0.4) == 0
    assert measure.calibrated(good, -0.4) == 0
    assert measure.calibrated({**good, "code": 31}, 0.05) == 0
    assert measure.calibrated({**good, "code": -31}, 0.05) == 0
    assert measure.calibrated({**good, "done": 0}, 0.05) == 0
    assert measure.calibrated({**good, "vref_mv": 150.0}, 0.05) == 0


def test_lowv_figures_from_two_runs(tmp_path):
    low = synthetic_calibration(final=0.5970)
    nominal = synthetic_calibration(final=0.6000)
    for columns, residual in ((low, 0.06e-3), (nominal, -0.02e-3)):
        columns["v(xdut.xanalog.ta)"] = np.full_like(columns["time"], 0.33 + residual)
        columns["v(xdut.xanalog.tb)"] = np.full_like(columns["time"], 0.33)
    figures = measure.lowv_figures(
        measure.load(write_run(tmp_path / "low.txt", low)),
        measure.load(write_run(tmp_path / "nominal.txt", nominal)),
        1.4,
        1.8,
    )
    assert figures["shift_pct"] == pytest.approx(0.5, rel=1e-3)
    assert figures["residual_low_mv"] == pytest.approx(0.06, rel=1e-3)
    assert figures["calibrated"] == 1


def test_lowv_stuck_comparator_is_not_calibrated(tmp_path):
    low = synthetic_calibration(code=(1, (1, 1, 1, 1, 1)))
    nominal = synthetic_calibration(code=(1, (1, 1, 1, 1, 1)))
    for columns in (low, nominal):
        columns["v(xdut.xanalog.ta)"] = np.full_like(columns["time"], 0.33 + 2e-3)
        columns["v(xdut.xanalog.tb)"] = np.full_like(columns["time"], 0.33)
    figures = measure.lowv_figures(
        measure.load(write_run(tmp_path / "low.txt", low)),
        measure.load(write_run(tmp_path / "nominal.txt", nominal)),
        1.4,
        1.8,
    )
    assert figures["calibrated"] == 0
    assert figures["shift_pct"] == pytest.approx(0.0, abs=1e-9)


# LOG
def test_analysis_seconds_reads_every_run():
    log = "x\nTotal analysis time (seconds) = 12.5\ny\nTotal analysis time (seconds) = 3.25\n"
    assert measure.analysis_seconds(log) == [12.5, 3.25]
    assert measure.analysis_seconds("no time here") == []


# POWER CYCLE
def test_split_power_cycle_returns_both_runs():
    time = np.linspace(0, 430e-6, 43001)
    supply = np.interp(time, [0, 10e-6, 200e-6, 210e-6, 220e-6, 230e-6, 430e-6], [0, 1.4, 1.4, 0, 0, 1.8, 1.8])
    reset = np.interp(time, [0, 10e-6, 10.005e-6, 199e-6, 199.005e-6, 230e-6, 230.005e-6], [0, 0, 1.4, 1.4, 0, 0, 1.8])
    vref = np.where(time < 215e-6, 0.597, 0.600)
    first, second = measure.split_power_cycle({"time": time, "vdd": supply, "rst_n": reset, "vref": vref}, 1.4)
    assert first["time"][-1] == pytest.approx(199e-6, abs=0.02e-6)
    assert second["time"][0] == pytest.approx(0.0)
    assert second["vdd"][-1] == pytest.approx(1.8)
    assert second["time"][-1] == pytest.approx(210e-6, abs=0.5e-6)
    assert np.all(first["vref"] == pytest.approx(0.597))


def test_split_power_cycle_fails_without_a_power_down():
    time = np.linspace(0, 430e-6, 4301)
    supply = np.interp(time, [0, 10e-6, 430e-6], [0, 1.4, 1.4])
    reset = np.interp(time, [0, 10e-6, 10.01e-6, 300e-6, 300.01e-6, 430e-6], [0, 0, 1.4, 1.4, 0, 0])
    with pytest.raises(measure.MeasureError):
        measure.split_power_cycle({"time": time, "vdd": supply, "rst_n": reset}, 1.4)


def test_split_power_cycle_fails_without_reset():
    time = np.linspace(0, 430e-6, 43001)
    supply = np.interp(time, [0, 10e-6, 200e-6, 210e-6, 220e-6, 230e-6, 430e-6], [0, 1.4, 1.4, 0, 0, 1.8, 1.8])
    with pytest.raises(measure.MeasureError):
        measure.split_power_cycle({"time": time, "vdd": supply}, 1.4)


# CODE AGAINST THE OFFSET BEFORE CALIBRATION
def test_expected_code_removes_the_reset_half_lsb_and_keeps_the_sign():
    # offset before = own offset + 0.05 mV; the search truncates the own offset to whole design steps
    assert measure.expected_code(0.47) == 4
    assert measure.expected_code(0.56) == 5
    assert measure.expected_code(-1.27) == -13
    assert measure.expected_code(0.05) == 0
    assert measure.expected_code(5.0) == 31
    assert measure.expected_code(0.075) == 0
    assert measure.expected_code(9.0) == 31
    assert measure.expected_code(-9.0) == -31


def test_offset_before_calibration_reads_the_window_before_cal():
    columns = synthetic_calibration()
    time = columns["time"]
    # offset of +0.8 mV before CAL rises at 42 us, and a different value afterwards
    columns["ta"] = np.where(time < 42e-6, 0.3308, 0.3300)
    columns["tb"] = np.full_like(time, 0.3300)
    columns = {measure.simple_name(name): values for name, values in columns.items()}
    assert measure.offset_before_calibration_mv(columns, SUPPLY) == pytest.approx(0.8, abs=1e-6)
    columns["ta"], columns["tb"] = columns["tb"], columns["ta"]
    assert measure.offset_before_calibration_mv(columns, SUPPLY) == pytest.approx(-0.8, abs=1e-6)


# OFFSET LEFT AFTER TRIM
def test_offset_left_is_the_size_in_mv():
    assert measure.offset_left_mv(0.24) == pytest.approx(0.24)
    assert measure.offset_left_mv(-0.06) == pytest.approx(0.06)
    assert measure.offset_left_mv(0.0) == 0.0


def test_offset_left_fails_on_a_value_that_is_not_finite():
    with pytest.raises(measure.MeasureError):
        measure.offset_left_mv(float("nan"))


def test_calibrated_holds_the_offset_left_to_the_calibrated_limit():
    figures = {"vref_mv": 600.0, "done": 1, "code": 5}
    assert measure.calibrated(figures, 0.149) == 1
    assert measure.calibrated(figures, -0.149) == 1
    assert measure.calibrated(figures, 0.151) == 0
    assert measure.calibrated(figures, -0.151) == 0


def calibration_with_taps(residual_v):
    columns = synthetic_calibration()
    time = columns["time"]
    columns["v(xdut.xanalog.ta)"] = np.where(time < 150e-6, 0.3310, 0.3300 + residual_v)
    columns["v(xdut.xanalog.tb)"] = np.full_like(time, 0.3300)
    return columns


@pytest.mark.parametrize("residual_v, expected", [(0.24e-3, 0.24), (-0.06e-3, 0.06)])
def test_calibrate_prints_the_offset_left_from_the_end_of_the_run(tmp_path, monkeypatch, capsys, residual_v, expected):
    write_run(tmp_path / "calibrate.txt", with_bias(calibration_with_taps(residual_v), 0.002))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    assert measure.main(["measure.py", "calibrate"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_left_mv"]) == pytest.approx(expected, rel=1e-3)
    assert float(printed["residual_mv"]) == pytest.approx(1e3 * residual_v, rel=1e-3)
    assert float(printed["bias_ripple_mv"]) == pytest.approx(2.0, abs=0.01)


def test_calibrate_without_the_taps_fails(tmp_path, monkeypatch):
    write_run(tmp_path / "calibrate.txt", synthetic_calibration())
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(measure.MeasureError):
        measure.main(["measure.py", "calibrate"])


# DROPOUT
def synthetic_dropout(code_first=(1, (0, 0, 1, 0, 1)), code_second=(1, (0, 0, 1, 0, 0)), peak=0.64, done=(True, True)):
    """Calibration, a 3 us dropout at 100 us, a fresh ramp to 113.1 us and a second calibration.

    VREF peaks at 0.70 V at 12 us, before the dropout, and at `peak` at 115 us, after it.
    """
    us = 1e-6
    time = np.linspace(0, 180 * us, 18001)
    supply = np.interp(time, np.array([0, 10, 100, 100.1, 103.1, 113.1, 180]) * us, [0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    phase = np.interp(time, np.array([0, 10, 10.005, 100, 100.005, 113.1, 113.105, 180]) * us, [0, 0, 1, 1, 0, 0, 1, 1])
    vref = np.interp(
        time,
        np.array([0, 12, 20, 100, 100.1, 103.1, 115, 120, 180]) * us,
        [0, 0.70, 0.60, 0.60, 0.30, 0.0, peak, 0.60, 0.60],
    )
    cal = ((time > 42 * us) & (time < 51 * us)) | ((time > 145.1 * us) & (time < 154.1 * us))
    first_done = (time > 52 * us) & (time < 100.01 * us)
    second_done = time > 155.1 * us
    done_high = (first_done if done[0] else False) | (second_done if done[1] else False)
    columns = {
        "time": time,
        "v(vdd)": supply,
        "v(rst_n)": supply * phase,
        "v(vref)": vref,
        "v(done)": supply * done_high,
        "i(vsupply)": np.full_like(time, -26e-6),
        "v(xdut.xanalog.pg)": supply - 0.75,
        "v(xdut.cal)": supply * cal,
    }
    bits = {name: np.zeros_like(time) for name in ("sign",) + measure.CODE_BITS}
    for start, stop, (sign, magnitude) in ((52 * us, 100.01 * us, code_first), (155.1 * us, 181 * us, code_second)):
        inside = (time > start) & (time < stop)
        for name, bit in zip(("sign",) + measure.CODE_BITS, (sign,) + tuple(magnitude)):
            bits[name][inside] = bit
    for name, values in bits.items():
        columns[f"v(xdut.{name})"] = supply * values
    return columns


def test_dropout_known_answers(tmp_path):
    loaded = measure.load(write_run(tmp_path / "dropout.txt", synthetic_dropout()))
    figures = measure.dropout_figures(loaded, SUPPLY)
    assert figures["dropout_peak_mv"] == pytest.approx(640.0, abs=0.01)
    assert figures["code_first"] == 5
    assert figures["code_second"] == 4
    assert figures["code_change"] == 1


@pytest.mark.parametrize(
    "first, second, change",
    [
        ((1, (0, 0, 1, 0, 0)), (1, (0, 0, 1, 0, 1)), 1),
        ((1, (0, 0, 1, 0, 1)), (0, (0, 0, 1, 0, 1)), 10),
        ((0, (0, 0, 1, 0, 1)), (1, (0, 0, 1, 0, 1)), 10),
        ((0, (0, 1, 1, 0, 1)), (0, (0, 1, 1, 0, 1)), 0),
    ],
)
def test_dropout_code_change_is_a_size_in_both_orders(tmp_path, first, second, change):
    columns = synthetic_dropout(code_first=first, code_second=second)
    figures = measure.dropout_figures(measure.load(write_run(tmp_path / "dropout.txt", columns)), SUPPLY)
    assert figures["code_change"] == change


def test_dropout_peak_is_read_after_the_dropout_only(tmp_path):
    columns = synthetic_dropout(peak=0.62)
    figures = measure.dropout_figures(measure.load(write_run(tmp_path / "dropout.txt", columns)), SUPPLY)
    assert figures["dropout_peak_mv"] == pytest.approx(620.0, abs=0.01)


@pytest.mark.parametrize("done", [(False, True), (True, False)])
def test_dropout_fails_when_done_never_rises(tmp_path, done):
    columns = synthetic_dropout(done=done)
    with pytest.raises(measure.MeasureError):
        measure.dropout_figures(measure.load(write_run(tmp_path / "dropout.txt", columns)), SUPPLY)


def test_dropout_fails_without_a_power_down(tmp_path):
    columns = synthetic_dropout()
    time = columns["time"]
    columns["v(vdd)"] = np.interp(time, [0, 10e-6, 180e-6], [0, 1.8, 1.8])
    with pytest.raises(measure.MeasureError):
        measure.dropout_figures(measure.load(write_run(tmp_path / "dropout.txt", columns)), SUPPLY)


def test_dropout_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "dropout.txt", synthetic_dropout(peak=0.652))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    assert measure.main(["measure.py", "dropout"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dropout_peak_mv"]) == pytest.approx(652.0, abs=0.01)
    assert printed["code_first"] == "5" and printed["code_second"] == "4"


def test_dropout_post_fails_without_its_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(measure.MeasureError):
        measure.main(["measure.py", "dropout"])
