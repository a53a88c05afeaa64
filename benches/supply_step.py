#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import held_code  # noqa: E402
from held_code import ROOT, BenchError  # noqa: E402

measure = held_code.measure

STEP_V = 0.1
EDGE_S = 1e-6
# DONE rises 90 us after the ramp starts at every corner, since the sequence counts clock cycles.
DONE_BY_S = 94e-6
RISE_AT_S = 110e-6
FALL_AT_S = 135e-6
STOP_S = 160e-6
REFERENCE_S = 2e-6
RECOVER_BAND = 0.001

STEP_VECTORS = (
    "v(vdd) v(vref) v(clk) v(done) v(xdut.sign) v(xdut.mag4) v(xdut.mag3) v(xdut.mag2) v(xdut.mag1)"
    " v(xdut.mag0) v(xdut.xanalog.ta) v(xdut.xanalog.tb)"
)

# CLOCK STOP
# The latch sets once DONE is high and the clock phase has reached 0, so the last pulse is a whole one
# and the gate only ever acts on a source that is already at 0 V.
CLOCK_STOP = """
* CLOCK STOP
aclock_stop_in [done] [done_level] clock_stop_done_in
aclock_phase_in [clock_phase] [phase_level] clock_stop_phase_in
aclock_stop_arm [done_level ~phase_level] stop_set clock_stop_and
aclock_stop_reset stop_reset clock_stop_low
aclock_stop_enable stop_enable clock_stop_high
aclock_stop stop_set stop_reset stop_enable NULL NULL stop_level NULL clock_stop_latch
aclock_stop_out [stop_level] [clock_stop] clock_stop_out
.model clock_stop_done_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model clock_stop_phase_in adc_bridge in_low=1m in_high=1m
.model clock_stop_and d_and
.model clock_stop_low d_pulldown
.model clock_stop_high d_pullup
.model clock_stop_latch d_srlatch ic=0
.model clock_stop_out dac_bridge out_low=0 out_high=1 out_undef=0.5
"""


# DECK
def stopped_clock(folder):
    """benches/stimulus.spice with its clock source gated off for good at the first clock low after DONE.

    The pulse train also ends at DONE_BY_S, because its breakpoints would keep costing about 15
    timepoints a cycle with the gate shut. The latch stops the clock long before that, and any edge
    it lets through after DONE is counted.
    """
    lines = (ROOT / "benches/stimulus.spice").read_text().splitlines()
    pulses = [index for index, line in enumerate(lines) if line.split()[:1] == ["vclock"]]
    sources = [index for index, line in enumerate(lines) if line.split()[:1] == ["bclock"]]
    if len(pulses) != 1 or not re.fullmatch(r"vclock clock_phase 0 pulse\(.* \{tclock\}\)", lines[pulses[0]]):
        raise BenchError("benches/stimulus.spice has no single vclock pulse line that ends on its period")
    if len(sources) != 1 or not re.fullmatch(r"bclock clock_source 0 v = .*v\(clock_phase\)", lines[sources[0]]):
        raise BenchError("benches/stimulus.spice has no single bclock line driving clock_source from clock_phase")
    lines[pulses[0]] = lines[pulses[0]][:-1] + f" {{floor(({DONE_BY_S:g} - ramp) / tclock)}})"
    lines[sources[0]] += " * (1 - v(clock_stop))"
    path = Path(folder) / "stimulus_stopped.spice"
    path.write_text("\n".join(lines) + "\n" + CLOCK_STOP)
    return path


def supply_wave():
    """The calibration's ramp, then the step up and back down."""
    return (f" {RISE_AT_S:g} {{vdd}} {RISE_AT_S + EDGE_S:g} {{vdd + {STEP_V:g}}}"
            f" {FALL_AT_S:g} {{vdd + {STEP_V:g}}} {FALL_AT_S + EDGE_S:g} {{vdd}}")


def step_deck(env, folder):
    """benches/calibrate.sp at the corner, with the clock stopped at DONE and the supply stepped after it."""
    lines = [
        "Amavref supply step after its own calibration, clock stopped at DONE",
        f".include {env['header']}",
        f".include {env['netlist']}",
        held_code.includes(env["netlist"], ["cells/amavref_analog.spice"]),
    ]
    found = set()
    for line in (ROOT / "benches/calibrate.sp").read_text().splitlines()[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        supply = re.fullmatch(r"(vsupply supply_source 0 pwl\(0 0 \{ramp\} \{vdd\})\)", line)
        if match and match.group(1).startswith("cells/"):
            continue
        if match and match.group(1) == "benches/amavref_top.spice":
            line = f".include {held_code.chip_top(folder)}"
        elif match and match.group(1) == "benches/stimulus.spice":
            line = f".include {stopped_clock(folder)}"
            found.add("clock")
        elif match:
            line = f".include {ROOT / match.group(1)}"
        elif supply:
            line = supply.group(1) + supply_wave() + ")"
            found.add("supply")
        elif line.startswith("tran "):
            line = f"tran 100n {STOP_S:g} 0 100n"
            found.add("tran")
        elif line.startswith("save "):
            line = f"save {STEP_VECTORS}"
        elif line.startswith("wrdata "):
            line = f"wrdata step.txt {STEP_VECTORS}"
        elif line.split()[:1] in (["meas"], ["let"], ["echo"], ["print"]):
            continue
        lines.append(line)
    missing = {"clock", "supply", "tran"} - found
    if missing:
        raise BenchError(f"benches/calibrate.sp lacks the {', '.join(sorted(missing))} line(s) this bench rewrites")
    return "\n".join(lines) + "\n"


# FIGURES
def before(time, signal, at):
    """Mean of the signal over the REFERENCE_S before a step."""
    return measure.window_mean(time, signal, at - REFERENCE_S, at)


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
    moved = measure.value_at(time, vdd, start + EDGE_S + REFERENCE_S) - before(time, vdd, start)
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


def done_time(time, done, supply, latest=DONE_BY_S):
    """When DONE rose; fails unless it rose by latest and stayed high."""
    rise = measure.first_rise(time, done, supply / 2)
    if rise is None:
        raise BenchError("DONE never rose")
    if rise > latest:
        raise BenchError(f"DONE rose at {1e6 * rise:.1f} us, after the {1e6 * latest:g} us the step waits for")
    if measure.first_fall(time, done, supply / 2, rise) is not None:
        raise BenchError(f"DONE rose at {1e6 * rise:.1f} us and fell again")
    return rise


def crossings(time, signal):
    """Times at which the signal changes sign, interpolated between points."""
    above = signal > 0
    changes = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for index in changes:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        times.append(float(t0 + (t1 - t0) * v0 / (v0 - v1)))
    return times


def clock_edges_after(time, clock, vdd, after):
    """Crossings of VDD/2 by CLK after the time given."""
    return sum(1 for when in crossings(time, clock - vdd / 2) if when > after)


def check_clock_stopped(edges):
    if edges != 0:
        raise BenchError(f"CLK crossed VDD/2 {edges} times after DONE rose, so the clock did not stop at DONE")


def bench():
    env = held_code.environment()
    folder = env["folder"]
    log = held_code.run(step_deck(env, folder), "step.sp", folder)
    columns = measure.load(folder / "step.txt")
    time, vdd, vref, clock, done, tap_a, tap_b = measure.need(columns, "time", "vdd", "vref", "clk", "done", "ta", "tb")

    ready = done_time(time, done, env["supply"])
    edges = clock_edges_after(time, clock, vdd, ready)
    check_clock_stopped(edges)
    found = held_code.code_found(columns, env["supply"])
    quiet = (time >= RISE_AT_S - REFERENCE_S) & (time <= RISE_AT_S)
    held_code.check_point(found, 1e3 * vref[quiet], 1e3 * (tap_a - tap_b)[quiet], "before the step")

    figures = step_figures(time, vdd, vref)
    figures["code"] = found.value
    figures["vref_mv"] = 1e3 * before(time, vref, RISE_AT_S)
    figures["done_us"] = 1e6 * ready
    figures["clock_edges_after_done"] = edges
    figures.update(held_code.provenance(env))
    figures["analysis_s"] = held_code.analysis_seconds(log)
    held_code.emit(figures)
    return 0


if __name__ == "__main__":
    held_code.main(bench, "supply_step")
