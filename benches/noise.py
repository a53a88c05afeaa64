#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import held_code  # noqa: E402
from held_code import BenchError  # noqa: E402

FREQUENCY = 1e4
CONTRIBUTORS = 3
SUM_TOLERANCE = 0.02

# NOISE GROUPS
# A contributor is a group of devices that act as one (the four load units, the pair, the core's
# poly units). Any device outside these groups counts alone, under its instance path.
GROUPS = (
    ("amplifier_load", r"\.xamp\.xml[12][ab]\."),
    ("amplifier_pair", r"\.xamp\.xpair\."),
    ("amplifier_tail", r"\.xamp\.xmtc?\d\."),
    ("amplifier_bias", r"\.xamp\.x(mbc?\d[a-d]?|ms\d|rb|rc)\."),
    ("amplifier_second_stage", r"\.xamp\.x(mcs|mrep|mld\d)\."),
    ("amplifier_compensation", r"\.xamp\.x(rz|rff)\."),
    ("core_resistors", r"^r\..*\.xcore\."),
    ("core_mirrors", r"^m\..*\.xcore\."),
    ("core_pnp", r"^[qd]\..*\.xcore\."),
    ("trim_dac", r"\.xdac\."),
    ("startup", r"\.xstartup\."),
    ("comparator", r"\.xcomp\."),
)

# HEADROOM
# VSD - VDSAT of the comparator preamplifier's two tails, whose first stage takes its gates from
# X1 and X2, and of every device of the amplifier's input pair (review P4).
PREAMPLIFIER_TAILS = ("xmp0", "xmq0")
PFET = "msky130_fd_pr__pfet_01v8_lvt"


def pair_devices(netlist_text):
    """Input devices of amavref_pair in the netlist that the bench simulates (signoff renumbers an
    extracted pair's devices), or of cells/amavref_pair.spice when the netlist does not hold it."""
    body = held_code.subckt_body(netlist_text, "amavref_pair")
    if body is None:
        body = held_code.subckt_body((held_code.ROOT / "cells/amavref_pair.spice").read_text(), "amavref_pair")
    if body is None:
        raise BenchError("no amavref_pair subcircuit to read the input devices from")
    devices = []
    gates = set()
    for line in body.splitlines()[1:]:
        fields = line.lower().split()
        if len(fields) > 5 and fields[0].startswith("x") and fields[2] in ("g1", "g2") and fields[3] == "s":
            devices.append(fields[0])
            gates.add(fields[2])
    if gates != {"g1", "g2"}:
        raise BenchError("amavref_pair has no input device on G1 or on G2")
    return devices


def headroom_vectors(code, pair):
    """Device vectors for the headroom figures, in the order that headroom_mv reads them."""
    top = f"xheld_{code.label}"
    paths = [f"{top}.xcomp.{tail}" for tail in PREAMPLIFIER_TAILS]
    paths += [f"{top}.xamp.xpair.{device}" for device in pair]
    return " ".join(f"@m.{path}.{PFET}[{quantity}]" for path in paths for quantity in ("vds", "vdsat"))


def headroom_mv(columns, code, pair):
    """The smallest VSD - VDSAT of the preamplifier's tails and of the input pair, in mV."""
    top = f"xheld_{code.label}"
    groups = {
        "comparator_tail_headroom_mv": [f"{top}.xcomp.{tail}" for tail in PREAMPLIFIER_TAILS],
        "pair_headroom_mv": [f"{top}.xamp.xpair.{device}" for device in pair],
    }
    figures = {}
    for figure, paths in groups.items():
        if not paths:
            raise BenchError(f"no device for {figure}")
        margins = []
        for path in paths:
            vds = held_code.column(columns, f"@m.{path}.{PFET}[vds]")
            vdsat = held_code.column(columns, f"@m.{path}.{PFET}[vdsat]")
            margins.append(1e3 * float(np.min(np.abs(np.real(vds)) - np.abs(np.real(vdsat)))))
        figures[figure] = min(margins)
    return figures


def noise_deck(env, code, pair=()):
    headroom = f"wrdata headroom.txt {headroom_vectors(code, pair)}" if pair else ""
    return f"""{held_code.deck_head("Amavref output noise with the code held", env)}

* SUPPLY
vsupply vdd 0 dc {{vdd}} ac 1

{held_code.held_top(code)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata point.txt {held_code.point_vectors([code])}
{headroom}
noise v(vref_{code.label}) vsupply dec 10 1k 100k 1
setplot noise1
wrdata spectrum.txt all
rusage time
.endc
.end
"""


def spectrum_at(columns, frequency):
    frequencies = columns.get("frequency")
    if frequencies is None:
        raise BenchError("the noise spectrum has no frequency column")
    index = int(abs(frequencies - frequency).argmin())
    if abs(frequencies[index] / frequency - 1) > 1e-6:
        raise BenchError(f"the noise run has no point at {frequency:g} Hz")
    return {name: values[index] for name, values in columns.items()}


def noise_figures(point):
    total = point.get("onoise_spectrum")
    if total is None or total <= 0:
        raise BenchError("the noise run gave no output spectrum")
    poly = [value for name, value in point.items() if re.search(r"^onoise_r\..*thermal$", name)]
    if not poly:
        raise BenchError("no poly resistor thermal noise in the output: the resistors are silent")
    poly_rss = sum(value * value for value in poly) ** 0.5
    figures = {
        "vn_10k_uv": 1e6 * total,
        "poly_resistor_noise_10k_uv": 1e6 * poly_rss,
        "poly_resistor_noise_share": poly_rss / total,
    }
    for label, share in largest_contributors(point)[:CONTRIBUTORS]:
        figures[f"noise_share_{label}"] = share
    return figures


def group_of(name):
    """Group of one device's noise: onoise.m.xheld_found.xamp.xml1a.msky130_fd_pr__nfet_01v8 -> amplifier_load."""
    device = re.sub(r"^onoise[._]", "", name)
    for label, pattern in GROUPS:
        if re.search(pattern, device):
            return label
    if ".xheld_" not in device:
        return "bench_sources"
    path = device.split(".")
    if len(path) < 4:
        raise BenchError(f"noise term {name} names no device inside the analog top")
    return "_".join(path[2:-1])


def device_totals(point):
    """Each device's own noise term, without its parts.

    ngspice writes a device's total (onoise_r.X.r1) and its parts after a dot or an underscore
    (onoise_r.X.r1_thermal, onoise.m.X.m1.id), so a name that extends another is a part.
    """
    names = [name for name in point if name.startswith("onoise") and name not in ("onoise_spectrum", "onoise_total")]
    totals = set(names)
    for name in names:
        for separator in (".", "_"):
            head, _, _ = name.rpartition(separator)
            if head in totals and head != name:
                totals.discard(name)
    return {name: point[name] for name in totals}


def largest_contributors(point):
    """Groups and their shares of the output noise power, largest first.

    The devices must add up to the total, so that a term the grouping missed cannot hide.
    """
    total = point.get("onoise_spectrum")
    if total is None or total <= 0:
        raise BenchError("the noise run gave no output spectrum")
    power = {}
    for name, value in device_totals(point).items():
        value = float(np.real(value))
        if value < 0:
            raise BenchError(f"noise term {name} is negative")
        label = group_of(name)
        power[label] = power.get(label, 0.0) + value * value
    if not power:
        raise BenchError("the noise run holds no device terms")
    summed = sum(power.values())
    if abs(summed / (total * total) - 1) > SUM_TOLERANCE:
        raise BenchError(
            f"the device terms add up to {summed ** 0.5 * 1e6:.3f} uV/rtHz against a total of {total * 1e6:.3f}")
    return sorted(((label, value / summed) for label, value in power.items()), key=lambda item: -item[1])


def operating_point_mv(folder, code):
    """VREF of the .noise run's operating point, which must be the started one."""
    point = held_code.read_columns(Path(folder) / "point.txt")
    return float(held_code.check_points(point, [code], "at the .noise operating point")[code.label][0])


def bench():
    env = held_code.environment()
    code, calibration_seconds = held_code.calibrate(env)
    pair = pair_devices(Path(env["netlist"]).read_text())
    log = held_code.run(noise_deck(env, code, pair), "noise.sp", env["folder"])
    vref_mv = operating_point_mv(env["folder"], code)
    point = spectrum_at(held_code.read_columns(env["folder"] / "spectrum.txt"), FREQUENCY)
    figures = {"code": code.value, "code_sign": code.sign, "vref_mv": vref_mv}
    figures.update(headroom_mv(held_code.read_columns(env["folder"] / "headroom.txt"), code, pair))
    figures.update(noise_figures(point))
    return held_code.finish(figures, env, calibration_seconds, log)


if __name__ == "__main__":
    held_code.main(bench, "noise")
