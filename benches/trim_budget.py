#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import held_code  # noqa: E402
import measure  # noqa: E402
from held_code import BenchError  # noqa: E402

USAGE = "usage: trim_budget.py step|decision (a signoff command bench, run from the project root)"

# CODES
# Every code in the order of its trim at the amplifier input: -31 to -0, then +0 to +31. Once CAL is
# low every code carries the half LSB with its own sign, so -0 and +0 lie one step apart.
CODES = tuple((0, magnitude) for magnitude in range(31, -1, -1)) + tuple((1, magnitude) for magnitude in range(32))
CODE_PINS = ("sign", "mag4", "mag3", "mag2", "mag1", "mag0")

# KNOWN INPUT
# A bench current into X2 moves the amplifier's balance exactly as an input offset does, in calibration
# and in the closed loop alike. Its size at the input is read from the closed loop, so the decision
# bench can step a known input in calibration, where both of the pair's gates sit on TA.
PROBE_A = 2e-9
WILD_STEPS = 5
SWEEP_INPUT_MV = 0.12
SWEEP_LEVELS = 60

# OPERATING LEVELS
# The held analog top has started and settled 30 us after a 10 us ramp at every corner (startup bench).
RAMP_S = 10e-6
LEVEL_STOP_S = 40e-6
LEVEL_WINDOW_S = 5e-6
STARTED_TAP_V = 0.2
SETTLED_TAPS_MV = 0.05

# CALIBRATION TIMING
# As the sequencer runs it: the level changes at each rising clock edge, as a trial code does, and
# STROBE is high while the clock is low. The first cycles only bring the comparator's offset storage
# and the equalize hold into their rhythm.
PERIOD_S = 1e-6
EDGE_S = 5e-9
LEAD_CYCLES = 4
SAMPLE_BEFORE_STROBE_S = 5e-9
DECISION_AFTER_STROBE_S = 0.4e-6


# DECKS
def level_deck(env):
    """The analog top at code -0 on the supply ramp, for the core's TA and PG once it has started. An
    operating point from rest can land the mismatch samples on the core's low-current point."""
    code = held_code.held(0, "found", sign=0)
    return f"""{held_code.deck_head("Amavref operating point for the trim budget", env)}

* SUPPLY RAMP
vsupply supply_source 0 pwl(0 0 {RAMP_S:g} {{vdd}})
rsupply supply_source vdd 10

{held_code.held_top(code)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref_found) v(xheld_found.ta) v(xheld_found.tb) v(xheld_found.pg)
tran 100n {LEVEL_STOP_S:g}
linearize
wrdata level.txt v(vref_found) v(xheld_found.ta) v(xheld_found.tb) v(xheld_found.pg)
rusage time
.endc
.end
"""


def block_lines(ta, pg, calibrating):
    """The amplifier and the DAC at the core's TA and PG. Out of calibration TB closes a DC loop of
    the bench's own that holds PG at the core's level; in calibration PG is driven, as the hold
    capacitor keeps it, and the comparator decides."""
    lines = [
        "vsupply vdd 0 dc {vdd}",
        f"vta ta 0 dc {ta:.9f}",
        f"vpglevel pg_level 0 dc {pg:.9f}",
        "iprobe 0 x2 dc 0",
    ]
    lines += [f"v{pin} {pin} 0 dc 0" for pin in CODE_PINS]
    if calibrating:
        lines += [
            "vtb tb ta dc 0",
            "vpg pg pg_level dc 0",
            "vcal cal_source 0 dc {vdd}",
            "rcal cal_source cal 1k",
            "rstrobe strobe_source strobe 1k",
            "xamp vdd 0 ta tb pg x1 x2 ref cal rdy amavref_amp",
            "xdac vdd 0 pg cal sign mag4 mag3 mag2 mag1 mag0 x1 x2 amavref_dac",
            "xcomp vdd 0 ref x2 strobe cmp rdy amavref_comp",
            "Cw_x1 x1 0 6f",
            "Cw_x2 x2 0 6f",
            "Cw_ref ref 0 6f",
            "Cw_rdy rdy 0 4f",
        ]
    else:
        lines += [
            "etb tb ta pg_level pg 1",
            "vcal cal 0 dc 0",
            "veq eq 0 dc 0",
            "xamp vdd 0 ta tb pg x1 x2 ref cal eq amavref_amp",
            "xdac vdd 0 pg cal sign mag4 mag3 mag2 mag1 mag0 x1 x2 amavref_dac",
        ]
    return "\n".join(lines)


def code_alters(code, supply):
    sign, magnitude = code
    bits = [sign] + [(magnitude >> shift) & 1 for shift in (4, 3, 2, 1, 0)]
    return [f"alter v{pin} dc = {bit * supply:g}" for pin, bit in zip(CODE_PINS, bits)]


def closed_loop_deck(env, ta, pg, codes, probe_code):
    """Operating points of the closed loop at each code, then at probe_code with the probe current."""
    supply = env["supply"]
    lines = [
        "Amavref trim steps at the amplifier input",
        f".include {env['header']}",
        f".include {env['netlist']}",
        held_code.includes(env["netlist"]),
        "",
        "* Gmin stepping stays on. With source stepping alone, some codes of a mismatch sample failed to",
        "* converge and landed on another solution of the bench's loop (60 mV at the input).",
        block_lines(ta, pg, calibrating=False),
        "",
        ".control",
        "set num_threads=1",
    ]
    for index, code in enumerate(codes):
        lines += code_alters(code, supply) + ["op", "let input = v(ta) - v(tb)", f'echo "code_point {index} $&input"']
    lines += code_alters(probe_code, supply) + [f"alter iprobe dc = {PROBE_A:g}", "op",
                                                "let input = v(ta) - v(tb)", 'echo "probe_point $&input"']
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_levels(center_a, half_width_a, levels=SWEEP_LEVELS):
    """The probe current at each cycle: up from below the center, then down again."""
    up = np.linspace(center_a - half_width_a, center_a + half_width_a, levels)
    return np.concatenate([up, up[::-1]])


def cycle_times(count):
    """Rising clock edges of the level cycles, after the lead-in."""
    return (LEAD_CYCLES + np.arange(count)) * PERIOD_S


def decision_deck(env, ta, pg, currents):
    """Calibration with code -0 held and the probe current stepped at every rising clock edge."""
    edges = cycle_times(len(currents))
    points = [f"0 {currents[0]:.6e}"]
    for edge, current in zip(edges, currents):
        points.append(f"{edge:.9e} {points[-1].split()[1]}")
        points.append(f"{edge + EDGE_S:.9e} {current:.6e}")
    stop = edges[-1] + PERIOD_S
    strobe = (f"pulse(0 {{vdd}} {PERIOD_S / 2 + EDGE_S:g} {EDGE_S:g} {EDGE_S:g} "
              f"{PERIOD_S / 2 - EDGE_S:g} {PERIOD_S:g})")
    return "\n".join([
        "Amavref calibration decisions around zero",
        f".include {env['header']}",
        f".include {env['netlist']}",
        held_code.includes(env["netlist"]),
        "",
        block_lines(ta, pg, calibrating=True).replace("iprobe 0 x2 dc 0", f"iprobe 0 x2 pwl({' '.join(points)})"),
        f"vstrobe strobe_source 0 {strobe}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref) v(x2) v(cmp) v(strobe)",
        f"tran 5n {stop:.9e} 0 10n",
        "wrdata decision.txt v(ref) v(x2) v(cmp) v(strobe)",
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


# READING
def echoed(log, name, count):
    """Values printed by the deck as 'name INDEX VALUE', in index order."""
    found = {}
    for index, value in re.findall(rf"^{name} (\d+) (\S+)$", log, re.MULTILINE):
        try:
            found[int(index)] = float(value)
        except ValueError:
            raise BenchError(f"{name} {index} is not a number: {value}") from None
    if sorted(found) != list(range(count)):
        raise BenchError(f"the run printed {len(found)} of {count} {name} values")
    return np.array([found[index] for index in range(count)])


def echoed_one(log, name):
    values = re.findall(rf"^{name} (\S+)$", log, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"the run printed {len(values)} {name} values, not one")
    return float(values[0])


# FIGURES
def code_steps_mv(inputs_v):
    """Steps of TA - TB between codes that lie next to each other at the input, in mV.

    inputs_v: TA - TB at every code in the order of CODES. A positive code pulls TA - TB down, so a
    step is positive unless the DAC is not monotonic there, as at its major carries it can be by a
    few hundredths of a mV. A step of several LSB means that an operating point landed elsewhere.
    """
    inputs_v = np.asarray(inputs_v, dtype=float)
    if inputs_v.shape != (len(CODES),) or not np.all(np.isfinite(inputs_v)):
        raise BenchError(f"need TA - TB at {len(CODES)} codes")
    steps = -1e3 * np.diff(inputs_v)
    mean = float(np.mean(steps))
    if mean <= 0:
        raise BenchError("the trim moves TA - TB the wrong way over its range")
    wild = np.nonzero(np.abs(steps) > WILD_STEPS * mean)[0]
    if len(wild):
        index = int(wild[0])
        raise BenchError(f"TA - TB moves by {steps[index]:.4f} mV between codes {code_value(CODES[index]):+d} and"
                         f" {code_value(CODES[index + 1]):+d}, {WILD_STEPS} LSB or more, so an operating point"
                         " is not the amplifier's")
    return steps


def code_value(code):
    sign, magnitude = code
    return magnitude if sign else -magnitude


def step_figures(inputs_v):
    steps = code_steps_mv(inputs_v)
    middle = len(CODES) // 2
    largest = int(np.argmax(steps))
    return {
        "step_max_mv": float(steps.max()),
        "step_min_mv": float(steps.min()),
        "lsb_mv": float(1e3 * (inputs_v[0] - inputs_v[-1]) / (len(CODES) - 1)),
        "step_max_from_code": code_value(CODES[largest]),
        "half_lsb_mv": float(steps[middle - 1] / 2),
        "range_mv": float(1e3 * (inputs_v[0] - inputs_v[-1]) / 2),
        "offset_closed_mv": float(1e3 * (inputs_v[middle - 1] + inputs_v[middle]) / 2),
    }


def strobe_samples(time, reference, x2, cmp, supply, edges):
    """X2 less the comparator's other input (REF) just before each cycle's strobe, and the decision
    after it."""
    differences = []
    decisions = []
    for edge in edges:
        strobe = edge + PERIOD_S / 2 + EDGE_S
        differences.append(measure.value_at(time, x2, strobe - SAMPLE_BEFORE_STROBE_S)
                           - measure.value_at(time, reference, strobe - SAMPLE_BEFORE_STROBE_S))
        decisions.append(measure.logic_level(measure.value_at(time, cmp, strobe + DECISION_AFTER_STROBE_S), supply))
    return np.array(differences), np.array(decisions)


def zero_crossing(currents, differences):
    """Probe current at which X2 - REF at the strobe is zero, and the slope there, from a straight
    line through every cycle."""
    currents = np.asarray(currents, dtype=float)
    differences = np.asarray(differences, dtype=float)
    if currents.size < 4 or currents.size != differences.size:
        raise BenchError("too few cycles for the integration's zero")
    slope, intercept = np.polyfit(currents, differences, 1)
    if slope == 0:
        raise BenchError("X2 - REF at the strobe does not follow the probe current")
    crossing = -intercept / slope
    if not currents.min() < crossing < currents.max():
        raise BenchError(f"the integration's zero at {crossing:.4g} A lies outside the sweep")
    return float(crossing), float(slope)


def flip(currents, decisions):
    """Probe current halfway between the last cycle of the first decision and the first of the other.
    The decision must change once only, or the sweep is not understood and the bench fails."""
    decisions = np.asarray(decisions)
    changes = np.nonzero(np.diff(decisions))[0]
    if len(changes) != 1:
        raise BenchError(f"the decisions change {len(changes)} times in one direction of the sweep, not once")
    index = int(changes[0])
    return float((currents[index] + currents[index + 1]) / 2)


def decision_figures(currents, differences, decisions, probe_v_per_a, offset_closed_v):
    """Figures at the amplifier input, in mV. probe_v_per_a is the closed loop's TA - TB per ampere
    of probe current, offset_closed_v its TA - TB without the half LSB."""
    currents = np.asarray(currents, dtype=float)
    half = currents.size // 2
    scale = np.max(np.abs(currents)) if currents.size else 0.0
    if (currents.size < 8 or currents.size % 2
            or not np.allclose(currents[:half], currents[half:][::-1], rtol=0, atol=1e-6 * scale)
            or np.any(np.diff(currents[:half]) <= 0)):
        raise BenchError("the sweep is not one run up and the same run down")
    if probe_v_per_a == 0:
        raise BenchError("the probe current does not move the closed loop")
    zero_a, slope = zero_crossing(currents, differences)
    up_a = flip(currents[:half], decisions[:half])
    down_a = flip(currents[half:], decisions[half:])
    to_mv = 1e3 * abs(probe_v_per_a)
    offset_calibration_v = -zero_a * probe_v_per_a
    return {
        "offset_calibration_mv": 1e3 * offset_calibration_v,
        "calibration_offset_error_mv": 1e3 * (offset_calibration_v - offset_closed_v),
        "calibration_offset_size_mv": 1e3 * abs(offset_calibration_v - offset_closed_v),
        "decision_error_mv": max(abs(up_a - zero_a), abs(down_a - zero_a)) * to_mv,
        "hysteresis_mv": abs(up_a - down_a) * to_mv,
        "integrate_gain": abs(slope / probe_v_per_a),
        "comparator_trip_mv": 1e3 * slope * ((up_a + down_a) / 2 - zero_a),
        "sweep_resolution_mv": (currents[1] - currents[0]) * to_mv,
    }


# BENCHES
def operating_levels(env):
    """TA and PG of the analog top at code -0 over the last 5 us of the ramp run."""
    log = held_code.run(level_deck(env), "level.sp", env["folder"])
    columns = held_code.read_columns(env["folder"] / "level.txt")
    time = np.real(held_code.column(columns, "time"))
    settled = time >= time[-1] - LEVEL_WINDOW_S
    if time[-1] < LEVEL_STOP_S * (1 - 1e-6) or np.count_nonzero(settled) < 2:
        raise BenchError(f"the ramp run ends at {time[-1]:g} s, not at {LEVEL_STOP_S:g} s")
    ta = np.real(held_code.column(columns, "v(xheld_found.ta)"))[settled]
    tb = np.real(held_code.column(columns, "v(xheld_found.tb)"))[settled]
    pg = np.real(held_code.column(columns, "v(xheld_found.pg)"))[settled]
    check_started(ta, tb)
    return float(np.mean(ta)), float(np.mean(pg)), held_code.analysis_seconds(log)


def check_started(ta, tb):
    """Fails unless the taps sit at a started core's level and the loop holds them still. VREF
    itself still rises behind the output filter at the end of the ramp run, so it is not read."""
    if np.min(ta) < STARTED_TAP_V:
        raise BenchError(f"TA is {1e3 * np.min(ta):.1f} mV after the supply ramp, below the"
                         f" {1e3 * STARTED_TAP_V:.0f} mV of a started core")
    taps = 1e3 * (ta - tb)
    if np.max(np.abs(taps)) > held_code.HELD_TAPS_MV:
        raise BenchError(f"TA - TB reaches {taps[np.argmax(np.abs(taps))]:.2f} mV after the supply ramp, so the"
                         " loop does not hold the taps")
    if np.ptp(taps) > SETTLED_TAPS_MV:
        raise BenchError(f"TA - TB still moves by {np.ptp(taps):.3f} mV at the end of the ramp run")


def closed_loop(env, ta, pg, codes, probe_code):
    """TA - TB at each code and the closed loop's TA - TB per ampere of probe current at probe_code."""
    log = held_code.run(closed_loop_deck(env, ta, pg, codes, probe_code), "closed.sp", env["folder"])
    inputs = echoed(log, "code_point", len(codes))
    probe = echoed_one(log, "probe_point")
    reference = inputs[codes.index(probe_code)]
    return inputs, (probe - reference) / PROBE_A, held_code.analysis_seconds(log)


def step_bench(env):
    ta, pg, level_seconds = operating_levels(env)
    inputs, probe_v_per_a, closed_seconds = closed_loop(env, ta, pg, list(CODES), (0, 0))
    figures = step_figures(inputs)
    figures["probe_mv_per_na"] = 1e-6 * probe_v_per_a
    figures["analysis_s"] = level_seconds + closed_seconds
    return figures


def decision_bench(env):
    ta, pg, level_seconds = operating_levels(env)
    inputs, probe_v_per_a, closed_seconds = closed_loop(env, ta, pg, [(0, 0), (1, 0)], (0, 0))
    offset_closed_v = (inputs[0] + inputs[1]) / 2
    center = -offset_closed_v / probe_v_per_a
    currents = sweep_levels(center, 1e-3 * SWEEP_INPUT_MV / abs(probe_v_per_a))
    log = held_code.run(decision_deck(env, ta, pg, currents), "decision.sp", env["folder"])
    columns = held_code.read_columns(env["folder"] / "decision.txt")
    time = np.real(held_code.column(columns, "time"))
    differences, decisions = strobe_samples(
        time, *(np.real(held_code.column(columns, f"v({name})")) for name in ("ref", "x2", "cmp")),
        env["supply"], cycle_times(len(currents)))
    figures = decision_figures(currents, differences, decisions, probe_v_per_a, offset_closed_v)
    figures["offset_closed_mv"] = 1e3 * offset_closed_v
    figures["analysis_s"] = level_seconds + closed_seconds + held_code.analysis_seconds(log)
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in ("step", "decision"):
        print(USAGE, file=sys.stderr)
        return 2
    env = held_code.environment()
    figures = step_bench(env) if argv[1] == "step" else decision_bench(env)
    figures.update(held_code.provenance(env))
    held_code.emit(figures)
    return 0


if __name__ == "__main__":
    held_code.main(lambda: main(sys.argv), f"trim_budget {' '.join(sys.argv[1:])}")
