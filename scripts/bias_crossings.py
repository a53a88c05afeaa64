#!/usr/bin/env python3
import argparse
import itertools
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "typical", "high")
TEMPERATURES = (-20, 27, 85)
SUPPLIES = (1.4, 1.95)
RAMPS = ("10u", "100n", "dropout")
# A 3 us dropout of VDD with a 100 ns fall and a fresh 10 us ramp, as in the dropout bench, here at 60 us.
DROPOUT = "0 0 10u {vdd} 60u {vdd} 60.1u 0 63.1u 0 73.1u {vdd}"
# The bias has settled well before 90 us after a 10 us ramp; the calibration's DONE comes near 88 us.
WINDOW = ("90u", "150u")
EARLY = "80u"
STARTED_DRIVE = 0.25
FIGURES = ("kick_max", "kick_min", "drive_max", "drive_min", "drive_early", "drive_end", "start")


def amplifier(scale):
    """The amplifier netlist, with the start-up pull-up's width scaled for a margin run."""
    text = Path("cells/amavref_amp.spice").read_text()
    if scale == 1:
        return text

    # Junction areas follow the width, as in the netlist: 0.29 um of diffusion beyond the gate.
    def wider(match):
        width = float(match.group(2)) * scale
        area, perimeter = 0.29 * width, 2 * (width + 0.29)
        return (f"{match.group(1)}W={width:.4g}{match.group(3)}"
                f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")

    scaled, count = re.subn(r"^(XMS1\w* .*? )W=([0-9.]+)(.*? )ad=\S+ as=\S+ pd=\S+ ps=\S+", wider, text,
                            flags=re.MULTILINE)
    if count == 0:
        raise RuntimeError("no start-up pull-up (XMS1) found in cells/amavref_amp.spice")
    return scaled


def supply_points(ramp, supply):
    if ramp == "dropout":
        return DROPOUT.format(vdd=supply)
    return f"0 0 {ramp} {supply}"


def deck(process, passives, temp, supply, ramp, cells):
    return f"""Amavref amplifier bias start-up, {process} {passives} {temp} C {supply} V, {ramp} ramp
{kit.corner_header(process, passives, temp, supply)}
.option reltol=1e-3
{cells}

* SUPPLY AND INPUTS
vsupply supply_source 0 pwl({supply_points(ramp, supply)})
rsupply supply_source vdd 0.5
vta ta 0 0.3
vtb tb 0 0.3
cpg pg 0 2p
vcal cal 0 0
veq eq 0 0
xamp vdd 0 ta tb pg x1 x2 ref cal eq amavref_amp

.control
set num_threads=1
save v(vdd) v(xamp.bp) v(xamp.kick)
tran 20n {WINDOW[1]}
let drive = v(vdd) - v(xamp.bp)
meas tran kick_max max v(xamp.kick) from={WINDOW[0]} to={WINDOW[1]}
meas tran kick_min min v(xamp.kick) from={WINDOW[0]} to={WINDOW[1]}
meas tran drive_max max drive from={WINDOW[0]} to={WINDOW[1]}
meas tran drive_min min drive from={WINDOW[0]} to={WINDOW[1]}
meas tran drive_early find drive at={EARLY}
meas tran drive_end find drive at={WINDOW[1]}
meas tran start when drive={STARTED_DRIVE} rise=1
.endc
.end
"""


def run(job, cells, folder):
    process, passives, temp, supply, ramp = job
    name = f"{process}_{passives}_{temp}_{supply}_{ramp}"
    path = folder / f"{name}.sp"
    path.write_text(deck(process, passives, temp, supply, ramp, cells))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE))
    if result.returncode != 0 or any(figure not in values for figure in FIGURES):
        return job, None
    return job, {figure: float(values[figure]) for figure in FIGURES}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pullup-scale", type=float, default=1.0)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/bias_crossings")
    args = parser.parse_args()

    folder = Path(args.out) / f"pullup_x{args.pullup_scale:g}"
    folder.mkdir(parents=True, exist_ok=True)
    cells = Path("cells/amavref_pair.spice").read_text() + amplifier(args.pullup_scale)
    jobs = list(itertools.product(PROCESSES, PASSIVES, TEMPERATURES, SUPPLIES, RAMPS))
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(job, cells, folder), jobs))

    print(f"pull-up at {args.pullup_scale:g} times its width, KICK and VDD - BP from {WINDOW[0]} to {WINDOW[1]}")
    print("| process | passives | temp (C) | VDD (V) | ramp | KICK high (mV) | VDD - BP p-p (mV) |"
          f" VDD - BP at {EARLY}s less at {WINDOW[1]}s (mV) | started at (us) |")
    print("|---|---|---|---|---|---|---|---|---|")
    failed = []
    for job, figures in results:
        if figures is None:
            failed.append(job)
            print("| " + " | ".join(str(part) for part in job) + " | failed to run | | | |")
            continue
        ripple = 1e3 * (figures["drive_max"] - figures["drive_min"])
        early = 1e3 * (figures["drive_early"] - figures["drive_end"])
        print("| " + " | ".join(str(part) for part in job)
              + f" | {1e3 * figures['kick_max']:.1f} | {ripple:.3f} | {early:+.2f} | {1e6 * figures['start']:.2f} |")
    done = [(job, figures) for job, figures in results if figures is not None]
    if done:
        job, figures = max(done, key=lambda item: item[1]["kick_max"])
        print(f"highest KICK: {1e3 * figures['kick_max']:.1f} mV at {job}")
        job, figures = max(done, key=lambda item: item[1]["drive_max"] - item[1]["drive_min"])
        print(f"largest VDD - BP p-p: {1e3 * (figures['drive_max'] - figures['drive_min']):.3f} mV at {job}")
        for ramp in RAMPS[:2]:
            job, figures = max(((j, f) for j, f in done if j[4] == ramp), key=lambda item: item[1]["start"])
            print(f"latest start on the {ramp} ramp: {1e6 * figures['start']:.2f} us at {job}")
        for ramp in RAMPS:
            job, figures = max(((j, f) for j, f in done if j[4] == ramp),
                               key=lambda item: abs(item[1]["drive_early"] - item[1]["drive_end"]))
            early = 1e3 * (figures["drive_early"] - figures["drive_end"])
            print(f"largest VDD - BP at {EARLY}s from its final value, {ramp}: {early:+.2f} mV at {job}")
    if failed:
        print(f"{len(failed)} of {len(jobs)} runs failed (logs in {folder})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
