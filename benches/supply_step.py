#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import held_code  # noqa: E402
from held_code import BenchError  # noqa: E402

STEP_V = 0.1
EDGE_S = 1e-6
RISE_AT_S = 20e-6
FALL_AT_S = 220e-6
STOP_S = 420e-6
REFERENCE_S = 2e-6
RECOVER_BAND = 0.001
SOURCE_OHM = 10


def step_deck(env, code):
    supply = env["supply"]
    high = supply + STEP_V
    points = held_code.point_vectors([code])
    wave = (f"0 {supply:g} {RISE_AT_S:g} {supply:g} {RISE_AT_S + EDGE_S:g} {high:g}"
            f" {FALL_AT_S:g} {high:g} {FALL_AT_S + EDGE_S:g} {supply:g}")
    return f"""{held_code.deck_head("Amavref supply step with the code held", env)}

* SUPPLY
vsupply supply_source 0 pwl({wave})
rsupply supply_source vdd {SOURCE_OHM}

{held_code.held_top(code)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) {points}
tran 50n {STOP_S:g} 0 100n
wrdata step.txt v(vdd) {points}
rusage time
.endc
.end
"""


# FIGURES
def before(time, signal, at):
    """Mean of the signal over the REFERENCE_S before a step."""
    return held_code.measure.window_mean(time, signal, at - REFERENCE_S, at)


def excursion_mv(time, vref, start, stop):
    """Largest |VREF - its value before the step| from the step to stop, in mV, with its sign."""
    reference = before(time, vref, start)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"the run holds no points from {start:g} to {stop:g} s")
    moves = vref[inside] - reference
    return 1e3 * float(moves[int(np.argmax(np.abs(moves)))])


def recover_us(time, vref, start, stop, band=RECOVER_BAND):
    """Time from the step until VREF is back within band of its value before the step for good."""
    reference = before(time, vref, start)
    inside = (time >= start) & (time <= stop)
    outside = np.abs(vref[inside] - reference) > band * abs(reference)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"the run holds no points from {start:g} to {stop:g} s")
    if outside[-1]:
        raise BenchError(f"VREF is still outside {100 * band:g}% of its value before the step at {stop:g} s")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return 1e6 * (float(time[inside][last + 1]) - start)


def check_supply(time, vdd, start, step):
    """Fails unless the supply pin moved by the step; the source resistance takes a little of it."""
    moved = held_code.measure.value_at(time, vdd, start + EDGE_S + REFERENCE_S) - before(time, vdd, start)
    if abs(moved - step) > 0.05 * abs(step):
        raise BenchError(f"the supply moved by {1e3 * moved:.1f} mV at {start:g} s, not by {1e3 * step:.0f} mV")


def step_figures(time, vdd, vref, rise=RISE_AT_S, fall=FALL_AT_S, stop=STOP_S):
    time = np.asarray(time)
    if time[0] > rise - REFERENCE_S or time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the run covers {time[0]:g} to {time[-1]:g} s, not {rise - REFERENCE_S:g} to {stop:g} s")
    check_supply(time, vdd, rise, STEP_V)
    check_supply(time, vdd, fall, -STEP_V)
    figures = {
        "step_up_mv": excursion_mv(time, vref, rise, fall),
        "step_down_mv": excursion_mv(time, vref, fall, stop),
        "step_up_recover_us": recover_us(time, vref, rise, fall),
        "step_down_recover_us": recover_us(time, vref, fall, stop),
    }
    figures["step_mv"] = max(abs(figures["step_up_mv"]), abs(figures["step_down_mv"]))
    figures["step_recover_us"] = max(figures["step_up_recover_us"], figures["step_down_recover_us"])
    return figures


def bench():
    env = held_code.environment()
    found, calibration_seconds = held_code.calibrate(env)
    log = held_code.run(step_deck(env, found), "step.sp", env["folder"])

    columns = held_code.read_columns(env["folder"] / "step.txt")
    time = np.real(held_code.column(columns, "time"))
    quiet = time < RISE_AT_S
    held_code.check_points({name: values[quiet] for name, values in columns.items()}, [found],
                           "before the step")
    vref = np.real(held_code.column(columns, f"v(vref_{found.label})"))
    figures = step_figures(time, np.real(held_code.column(columns, "v(vdd)")), vref)
    figures["code"] = found.value
    figures["vref_mv"] = 1e3 * before(time, vref, RISE_AT_S)
    return held_code.finish(figures, env, calibration_seconds, log)


if __name__ == "__main__":
    held_code.main(bench, "supply_step")
