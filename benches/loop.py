#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import held_code  # noqa: E402
from held_code import BenchError  # noqa: E402

# METHOD
# The loop is broken where the amplifier drives PG, between its PG pin (x) and the net PG (y) that
# carries the core's mirror gates, the DAC's copy of the core current and the start-up sense, with all
# the loading of the closed loop in place. Tian's probe is a 0 V source from x to y and a current
# source into x. Two AC runs, one injecting 1 V in the source and one 1 A from the current source, give
# the return ratio T = 1/D - 1 with D = (1 - I2) Vy1 - I2 Vx1 + 2 I1 V2, where I is the current from x
# to y through the source and the digits name the run. T is positive at DC for negative feedback; the
# phase margin is 180 deg plus the phase of T where |T| = 1, the gain margin -|T| in dB where the
# phase of T reaches -180 deg. The Miller loop and the hold capacitor stay on the amplifier's side.
#
# A break at the core's mirror gates alone leaves the DAC's copy of PG on the driving side. That path
# is a second loop through the amplifier, positive feedback for positive codes, and at code +31 it
# made the opened circuit unstable (T = -13 at 10 Hz, tt), so no margin could be read there.
START, STOP, POINTS_PER_DECADE = 10.0, 1e9, 20


def probed_top(text):
    """The analog top with the amplifier's PG pin brought out as DRIVE and the net PG as a port."""
    header = re.search(r"^\.subckt\s+amavref_analog\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if header is None:
        raise BenchError("cells/amavref_analog.spice holds no subcircuit amavref_analog")
    amplifiers = [line for line in text.splitlines() if line.split() and line.split()[-1].lower() == "amavref_amp"]
    if len(amplifiers) != 1:
        raise BenchError(f"the analog top holds {len(amplifiers)} amplifiers, not one")
    fields = amplifiers[0].split()
    if len(fields) != 12 or fields[5].lower() != "pg":
        raise BenchError(f"the amplifier's PG pin is not on PG: {amplifiers[0]}")
    fields[5] = "DRIVE"
    text = text.replace(amplifiers[0], " ".join(fields))
    text = text.replace(header.group(0), f".subckt amavref_analog_probed {header.group(1).strip()} DRIVE PG")
    ends = re.compile(r"^\.ends\s+amavref_analog\b", re.MULTILINE | re.IGNORECASE)
    return ends.sub(".ends amavref_analog_probed", text)


def probe_lines(name):
    return "\n".join([
        f"vprobe_{name} gates_{name} drive_{name} dc 0 ac 1",
        f"iprobe_{name} 0 drive_{name} dc 0 ac 0",
    ])


def probe_control(labels):
    """The two AC runs of Tian's probe for every probe named in labels."""
    probes = " ".join(f"v(drive_{name}) v(gates_{name}) i(vprobe_{name})" for name in labels)
    sweep = f"ac dec {POINTS_PER_DECADE} {START:g} {STOP:g}"
    lines = []
    for run, (voltage, current) in (("voltage", (1, 0)), ("current", (0, 1))):
        for name in labels:
            lines.append(f"alter @vprobe_{name}[acmag] = {voltage}")
            lines.append(f"alter @iprobe_{name}[acmag] = {current}")
        lines.append(sweep)
        lines.append(f"wrdata {run}.txt {probes}")
    return probes, "\n".join(lines)


def loop_deck(env, codes, probed_path):
    blocks = []
    for code in codes:
        top = held_code.held_top(code, "amavref_analog_probed", f"drive_{code.label} gates_{code.label}")
        blocks.append(top + "\n" + probe_lines(code.label))
    points = held_code.point_vectors(codes)
    probes, control = probe_control([code.label for code in codes])
    title = "Amavref reference loop broken at the amplifier's drive, code held"
    return f"""{held_code.deck_head(title, env, [str(probed_path)])}

* SUPPLY
vsupply vdd 0 dc {{vdd}}

{chr(10).join(blocks)}

.control
set num_threads=1
{held_code.OP_FALLBACK}
set wr_singlescale
set wr_vecnames
save {points} {probes}
op
wrdata point.txt {points}
{control}
rusage time
.endc
.end
"""


def return_ratio(voltage_run, current_run):
    """Tian's T from the two runs, each (Vx, Vy, I from x to y) as complex arrays."""
    vx1, vy1, i1 = (np.asarray(value) for value in voltage_run)
    vx2, _, i2 = (np.asarray(value) for value in current_run)
    d = (1 - i2) * vy1 - i2 * vx1 + 2 * i1 * vx2
    if np.any(d == 0):
        raise BenchError("the probe runs give no return ratio")
    return 1 / d - 1


def crossing(x, y, level):
    """x where y crosses level between two points, interpolated linearly, or None."""
    if (y[0] - level) * (y[1] - level) > 0 or y[0] == y[1]:
        return None
    return x[0] + (level - y[0]) * (x[1] - x[0]) / (y[1] - y[0])


def margins(frequency, ratio):
    """Phase margin (deg), gain margin (dB), unity-gain frequency (Hz) and DC loop gain (dB)."""
    frequency = np.real(np.asarray(frequency))
    ratio = np.asarray(ratio)
    if len(frequency) < 2 or len(frequency) != len(ratio):
        raise BenchError("the loop run holds too few points")
    if np.real(ratio[0]) <= 0 or abs(ratio[0]) <= 1:
        raise BenchError(f"the return ratio at {frequency[0]:g} Hz is {ratio[0]:.3g}: no negative feedback loop")
    gain_db = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    logf = np.log10(frequency)

    phase_margins = []
    unity = None
    for index in range(len(frequency) - 1):
        where = crossing(logf[index:index + 2], gain_db[index:index + 2], 0.0)
        if where is not None:
            phase_at = np.interp(where, logf[index:index + 2], phase[index:index + 2])
            phase_margins.append(180.0 + phase_at)
            unity = unity or 10 ** where
    if not phase_margins:
        raise BenchError("the loop gain never falls to 1 in the run")

    gain_margins = []
    for index in range(len(frequency) - 1):
        for level in (-180.0, 180.0):
            where = crossing(logf[index:index + 2], phase[index:index + 2], level)
            if where is not None:
                gain_margins.append(-float(np.interp(where, logf[index:index + 2], gain_db[index:index + 2])))
    if not gain_margins:
        raise BenchError(f"the phase of the loop never reaches -180 deg up to {frequency[-1]:g} Hz")
    return min(phase_margins), min(gain_margins), unity, float(gain_db[0])


def loop_figures(frequency, ratios, found):
    """ratios by code label: found, plus31, minus31."""
    figures = {"code": found.value, "code_sign": found.sign}
    pms, gms = [], []
    for label in ("found", "plus31", "minus31"):
        if label not in ratios:
            raise BenchError(f"no loop run for code {label}")
        pm, gm, unity, dc = margins(frequency, ratios[label])
        name = "code_found" if label == "found" else f"code_{label}"
        figures[f"pm_{name}_deg"] = pm
        figures[f"gm_{name}_db"] = gm
        figures[f"unity_{name}_mhz"] = unity / 1e6
        figures[f"loop_dc_{name}_db"] = dc
        pms.append(pm)
        gms.append(gm)
    figures["pm_deg"] = min(pms)
    figures["gm_db"] = min(gms)
    return figures


def probe_run(columns, name):
    return (
        held_code.column(columns, f"v(drive_{name})"),
        held_code.column(columns, f"v(gates_{name})"),
        -held_code.column(columns, f"i(vprobe_{name})"),
    )


def bench():
    env = held_code.environment()
    folder = env["folder"]
    found, calibration_seconds = held_code.calibrate(env)
    wanted = [found, held_code.held(31, "plus31"), held_code.held(-31, "minus31")]
    codes = held_code.distinct(wanted)

    probed = folder / "amavref_analog_probed.spice"
    probed.write_text(probed_top((held_code.ROOT / "cells/amavref_analog.spice").read_text()))
    log = held_code.run(loop_deck(env, codes, probed), "loop.sp", folder)
    held_code.check_points(held_code.read_columns(folder / "point.txt"), codes, "at the loop's operating point")

    voltage = held_code.read_columns(folder / "voltage.txt")
    current = held_code.read_columns(folder / "current.txt")
    frequency = np.real(held_code.column(voltage, "frequency"))
    if not np.array_equal(frequency, np.real(held_code.column(current, "frequency"))):
        raise BenchError("the two probe runs have different frequencies")
    ratios = {}
    for code in codes:
        ratios[code.label] = return_ratio(probe_run(voltage, code.label), probe_run(current, code.label))

    figures = loop_figures(frequency, held_code.alias(ratios, wanted, codes), found)
    return held_code.finish(figures, env, calibration_seconds, log)


if __name__ == "__main__":
    held_code.main(bench, "loop")
