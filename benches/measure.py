#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# The offset that counts as calibrated, the specification's "calibrate", and the trim's design step at
# the amplifier input (the real step follows the corner and the part: trim_step bench).
CALIBRATED_MV = 0.15
DESIGN_LSB_MV = 0.10
NOMINAL_SUPPLY = 1.8
SETTLE_BAND = 0.005
KICK_LEAD_S = 0.1e-6
KICK_WINDOW_S = 2.5e-6
FINAL_WINDOW_S = 5e-6
BIAS_WINDOW_S = 20e-6
CODE_BITS = ("mag4", "mag3", "mag2", "mag1", "mag0")


USAGE = "usage: measure.py calibrate|lowv|dropout (a signoff post script, run from the project root)"


class MeasureError(RuntimeError):
    pass


# READING
def load(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = [simple_name(name) for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    if "time" not in columns:
        raise MeasureError(f"{path} has no time column")
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def simple_name(name):
    """v(xdut.done) -> done, i(vsupply) -> i_vsupply."""
    match = re.fullmatch(r"([vi])\((.+)\)", name)
    if not match:
        return name.lower()
    kind, net = match.groups()
    net = net.lower().split(".")[-1]
    return net if kind == "v" else f"i_{net}"


def need(columns, *names):
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError("missing column(s): " + ", ".join(missing))
    return [columns[name] for name in names]


# WAVEFORM FIGURES
def first_rise(time, signal, threshold):
    """Time at which signal first crosses threshold upwards, or None."""
    above = signal > threshold
    if above[0]:
        return float(time[0])
    index = np.argmax(above)
    if not above[index]:
        return None
    t0, t1 = time[index - 1], time[index]
    v0, v1 = signal[index - 1], signal[index]
    return float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))


def first_fall(time, signal, threshold, after):
    """Time at which signal first crosses threshold downwards after time `after`, or None."""
    mask = time >= after
    indices = np.nonzero(mask & (signal < threshold))[0]
    if len(indices) == 0:
        return None
    index = indices[0]
    if index == 0 or not mask[index - 1]:
        return float(time[index])
    t0, t1 = time[index - 1], time[index]
    v0, v1 = signal[index - 1], signal[index]
    return float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))


def window_mean(time, signal, start, stop):
    """Time-weighted mean of signal over [start, stop]."""
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(area / (stop - start))


def final_value(time, signal):
    return window_mean(time, signal, time[-1] - FINAL_WINDOW_S, time[-1])


def settle_time(time, signal, final, band, ready_time):
    """Last time the signal is outside final*(1 +- band), and never before ready_time."""
    outside = np.abs(signal - final) > band * abs(final)
    if outside[-1]:
        return None
    indices = np.nonzero(outside)[0]
    last_outside = float(time[indices[-1] + 1]) if len(indices) else float(time[0])
    return max(last_outside, ready_time)


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} lies outside the run")
    return float(np.interp(when, time, signal))


def largest_move(time, signal, reference_time, stop):
    """Largest |signal - signal(reference_time)| over [reference_time, stop]."""
    reference = value_at(time, signal, reference_time)
    stop = min(stop, time[-1])
    if stop <= reference_time:
        raise MeasureError(f"empty window {reference_time:g} to {stop:g}")
    mask = (time >= reference_time) & (time <= stop)
    values = np.concatenate(([reference], signal[mask], [value_at(time, signal, stop)]))
    return float(np.max(np.abs(values - reference)))


def excursion_beyond(time, signal, start, stop, held, settled):
    """Largest distance of signal outside the span from held to settled over [start, stop]."""
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run")
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    low, high = min(held, settled), max(held, settled)
    mask = (time >= start) & (time <= stop)
    values = np.concatenate(([value_at(time, signal, start)], signal[mask], [value_at(time, signal, stop)]))
    return float(max(np.max(values - high), np.max(low - values), 0.0))


def logic_level(value, supply):
    if value > 0.7 * supply:
        return 1
    if value < 0.3 * supply:
        return 0
    raise MeasureError(f"logic level {value:.3f} V is neither high nor low on a {supply:.3f} V supply")


def signed_code(sign, magnitude_bits):
    magnitude = 0
    for bit in magnitude_bits:
        magnitude = 2 * magnitude + bit
    return magnitude if sign else -magnitude


# BENCH FIGURES
def calibrate_figures(columns, supply):
    """Figures of one calibration run; a figure that the run does not define is left out and named in `undefined`."""
    time, vdd, vref, done, current, pg, cal, sign = need(
        columns, "time", "vdd", "vref", "done", "i_vsupply", "pg", "cal", "sign"
    )
    bits = need(columns, *CODE_BITS)

    figures = {}
    undefined = []
    end = time[-1]
    done_time = first_rise(time, done, supply / 2)
    final = final_value(time, vref)
    figures["vref_mv"] = 1e3 * final
    figures["vref_peak_mv"] = 1e3 * float(np.max(vref))
    figures["done"] = 1 if done_time is not None and logic_level(done[-1], supply) else 0
    figures["code"] = signed_code(logic_level(sign[-1], supply), [logic_level(bit[-1], supply) for bit in bits])
    if done_time is None:
        undefined.append("idd_ua, settle_us and pg_kick_mv, because DONE never rose")
        return figures, undefined

    # the supply source's current flows into its positive node, hence the sign
    figures["idd_ua"] = -1e6 * window_mean(time, current, done_time, end)
    settled = settle_time(time, vref, final, SETTLE_BAND, done_time)
    if settled is None:
        undefined.append("settle_us, because VREF is still outside its band at the end of the run")
    else:
        figures["settle_us"] = 1e6 * settled
    # The mirrors' gate drive VDD - PG, read from just before each CAL edge because the switches act
    # before CAL crosses VDD/2. PG alone follows the supply's bounce at every clock edge through the
    # hold capacitor.
    drive = vdd - pg
    cal_rise = first_rise(time, cal, supply / 2)
    cal_fall = first_fall(time, cal, supply / 2, cal_rise) if cal_rise is not None else None
    if cal_fall is None:
        undefined.append("pg_kick_mv and pg_hold_mv, because CAL never completed a pulse")
    else:
        # The loop's own move to its trimmed level is no kick: only what lies beyond the span from
        # the held drive to the settled one counts.
        if end - FINAL_WINDOW_S < cal_fall + KICK_WINDOW_S:
            raise MeasureError("the run ends before the gate drive has settled after CAL falls")
        held = value_at(time, drive, cal_fall - KICK_LEAD_S)
        settled = final_value(time, drive)
        figures["pg_kick_mv"] = 1e3 * excursion_beyond(
            time, drive, cal_fall - KICK_LEAD_S, cal_fall + KICK_WINDOW_S, held, settled
        )
        figures["pg_trim_move_mv"] = 1e3 * (settled - held)
        figures["pg_hold_mv"] = 1e3 * largest_move(time, drive, cal_rise - KICK_LEAD_S, cal_fall - KICK_LEAD_S)
    return figures, undefined


def bias_ripple_mv(columns, supply):
    """Peak-to-peak of the amplifier tail's gate drive VDD - BP from DONE to the end of the run."""
    time, vdd, bias, done = need(columns, "time", "vdd", "bp", "done")
    done_time = first_rise(time, done, supply / 2)
    if done_time is None:
        raise MeasureError("DONE never rose, so the bias after it is undefined")
    if time[-1] - done_time < BIAS_WINDOW_S:
        raise MeasureError(f"the run ends {1e6 * (time[-1] - done_time):.1f} us after DONE, short of the bias window")
    drive = vdd - bias
    mask = time >= done_time
    values = np.concatenate(([value_at(time, drive, done_time)], drive[mask]))
    return 1e3 * float(np.max(values) - np.min(values))


def offset_before_calibration_mv(columns, supply):
    """Amplifier input offset with code 0: TA - TB with the loop closed, over the 5 us before CAL rises."""
    time, tap_a, tap_b, cal = need(columns, "time", "ta", "tb", "cal")
    cal_rise = first_rise(time, cal, supply / 2)
    if cal_rise is None:
        raise MeasureError("CAL never rose")
    return 1e3 * (window_mean(time, tap_a, cal_rise - 5.5e-6, cal_rise - 0.5e-6)
                  - window_mean(time, tap_b, cal_rise - 5.5e-6, cal_rise - 0.5e-6))


def expected_code(offset_before_mv):
    """Code that the search should find, from the offset measured before calibration.

    That offset is read at the reset code -0, whose half LSB raises TA - TB by half a step, so the
    amplifier's own offset is half an LSB lower. The search takes the sign of that offset (TA above
    TB gives SIGN = 1, a positive code) and truncates its size to whole LSBs; the half LSB of the
    final code then rounds.
    """
    offset_mv = offset_before_mv - 0.5 * DESIGN_LSB_MV
    return int(math.copysign(min(math.floor(abs(offset_mv) / DESIGN_LSB_MV), 31), offset_mv))


def residual_offset_mv(columns):
    """Amplifier input offset left after trim: TA - TB with the loop closed, at the end of the run."""
    time, tap_a, tap_b = need(columns, "time", "ta", "tb")
    return 1e3 * (final_value(time, tap_a) - final_value(time, tap_b))


def offset_left_mv(residual_mv):
    """Size of the offset left after trim, in mV at the amplifier input."""
    if not math.isfinite(residual_mv):
        raise MeasureError(f"offset left after trim is {residual_mv}")
    return abs(residual_mv)


def calibrated(figures, residual_mv):
    """1 when the run started, DONE rose, the code ended inside its range and the offset left is within
    CALIBRATED_MV."""
    started = figures["vref_mv"] > 300.0
    inside = abs(figures["code"]) < 31
    return int(started and figures["done"] == 1 and inside and offset_left_mv(residual_mv) <= CALIBRATED_MV)


def shift_percent(vref_low, vref_nominal):
    """Size of the change of Vref at the low supply against its own value at 1.8 V."""
    if vref_nominal <= 0:
        raise MeasureError(f"Vref at the nominal supply is {vref_nominal:g} mV")
    return 100.0 * abs(vref_low - vref_nominal) / vref_nominal


def lowv_figures(low, nominal, supply_low, supply_nominal):
    figures = {}
    verdicts = []
    for label, columns, supply in (("low", low, supply_low), ("nominal", nominal, supply_nominal)):
        result, undefined = calibrate_figures(columns, supply)
        residual = residual_offset_mv(columns)
        verdicts.append(calibrated(result, residual) if not undefined else 0)
        figures[f"vref_{label}_mv"] = result["vref_mv"]
        figures[f"residual_{label}_mv"] = residual
        figures[f"offset_left_{label}_mv"] = offset_left_mv(residual)
        figures[f"code_{label}"] = result["code"]
    figures["calibrated"] = int(all(verdicts))
    figures["shift_pct"] = shift_percent(figures["vref_low_mv"], figures["vref_nominal_mv"])
    figures["vref_mv"] = figures["vref_low_mv"]
    return figures


def split_power_cycle(columns, supply_low):
    """The run at the low supply and the run after the power cycle, each with time from its own ramp.

    The first run ends where RST_N falls, ahead of the power-down, since the code returns to its
    reset value from there on.
    """
    time, supply, reset = need(columns, "time", "vdd", "rst_n")
    powered = np.nonzero(supply > 0.999 * supply_low)[0]
    if len(powered) == 0:
        raise MeasureError("the supply never reached its low value")
    first_up = powered[0]
    released = np.nonzero(reset[first_up:] > supply_low / 2)[0]
    if len(released) == 0:
        raise MeasureError("RST_N was never released at the low supply")
    asserted = np.nonzero(reset[first_up + released[0]:] < supply_low / 2)[0]
    if len(asserted) == 0:
        raise MeasureError("RST_N never fell before the power-down")
    end_first = first_up + released[0] + asserted[0]
    falling = np.nonzero(supply[end_first:] < 0.995 * supply_low)[0]
    if len(falling) == 0:
        raise MeasureError("the supply never powered down")
    off = np.nonzero(supply[end_first:] < 0.05)[0]
    if len(off) == 0:
        raise MeasureError("the supply never reached 0 V in the power cycle")
    start_second = end_first + off[-1]
    if time[-1] - time[start_second] < 2 * FINAL_WINDOW_S:
        raise MeasureError("the run after the power cycle is too short")
    first = {name: values[:end_first] for name, values in columns.items()}
    second = {name: values[start_second:].copy() for name, values in columns.items()}
    second["time"] = second["time"] - time[start_second]
    return first, second


def dropout_figures(columns, supply):
    """Highest VREF from the dropout on, and the codes of the calibrations before and after it."""
    first, second = split_power_cycle(columns, supply)
    figures = {}
    for label, run in (("first", first), ("second", second)):
        result, _ = calibrate_figures(run, supply)
        if not result["done"]:
            raise MeasureError(f"DONE never rose in the {label} calibration")
        figures[f"code_{label}"] = result["code"]
    time, vref = need(columns, "time", "vref")
    after = time >= first["time"][-1]
    figures["dropout_peak_mv"] = 1e3 * float(np.max(vref[after]))
    figures["code_change"] = abs(figures["code_second"] - figures["code_first"])
    return figures


def analysis_seconds(log_text):
    """Analysis times that ngspice reported in a run log, in order."""
    values = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log_text)
    return [float(value) for value in values]


def emit(figures):
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            continue
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("calibrate", "lowv", "dropout"):
        print(USAGE, file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if supply is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    if argv[1] == "calibrate":
        columns = load(folder / "calibrate.txt")
        figures, undefined = calibrate_figures(columns, supply)
        offset = offset_before_calibration_mv(columns, supply)
        figures["offset_before_mv"] = offset
        figures["code_expected"] = expected_code(offset)
        figures["residual_mv"] = residual_offset_mv(columns)
        figures["offset_left_mv"] = offset_left_mv(figures["residual_mv"])
        figures["bias_ripple_mv"] = bias_ripple_mv(columns, supply)
        for reason in undefined:
            print(f"measure: not printed: {reason}", file=sys.stderr)
        log = folder / "run.log"
        times = analysis_seconds(log.read_text()) if log.is_file() else []
        if not times:
            raise MeasureError("run.log reports no analysis time")
        figures["cpu_s"] = times[-1]
    elif argv[1] == "lowv":
        low, nominal = split_power_cycle(load(folder / "lowv.txt"), supply)
        figures = lowv_figures(low, nominal, supply, NOMINAL_SUPPLY)
    else:
        figures = dropout_figures(load(folder / "dropout.txt"), supply)
    emit(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
